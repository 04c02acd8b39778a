import math
import numbers
from typing import NamedTuple

import numpy as np


class WriteError(ValueError):
    """A schedule or a comparison that cannot give a figure."""


class Probe(NamedTuple):
    write_time: float
    hit_time: float
    old_code: int
    new_code: int


def schedule(start_code, codes, probed, spacing, delay, hold, first=1e-6):
    """Writes of codes in turn, and a hit `delay` after each write whose (old, new) step is in probed.

    A write without a hit comes `spacing` after the one before, and the write
    after a hit waits `hold` past the hit so that its pulse is over. Returns
    (writes, probes) with writes as (time, code) and probes as Probe tuples.
    """
    if not codes:
        raise WriteError("no codes to write")
    if not (0 < spacing and 0 < delay and 0 < hold and 0 < first):
        raise WriteError("spacing, delay, hold and the first write time must be positive")
    steps = list(zip([start_code, *codes], codes))
    missing = set(probed) - set(steps)
    if missing:
        raise WriteError(f"probed steps {sorted(missing)} are not in the sequence")
    writes, probes, time = [], [], first
    for old, new in steps:
        writes.append((time, new))
        if (old, new) in probed:
            probes.append(Probe(time, time + delay, old, new))
            time += delay + hold
        else:
            time += spacing
    return writes, probes


def error_pct(height, reference):
    """Signed error of a pulse height against its reference, in %."""
    for label, value in (("height", height), ("reference", reference)):
        if not (isinstance(value, numbers.Real) and math.isfinite(value) and value > 0):
            raise WriteError(f"{label} {value!r} is not a positive pulse height")
    return 100.0 * (height / reference - 1.0)


def worst(errors):
    """(key, error) of the largest magnitude in {key: signed error}, keeping its sign."""
    if not errors:
        raise WriteError("no errors to pick from")
    for key, value in errors.items():
        if not (isinstance(value, numbers.Real) and math.isfinite(value)):
            raise WriteError(f"error {value!r} at {key!r} is not a number")
    key = max(errors, key=lambda k: abs(errors[k]))
    return key, float(errors[key])


def excursion(t, v, t_write, t_end, span):
    """Signed largest departure of v over t_write..t_end from its mean over the span before t_write."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WriteError("t and v must be finite arrays of one shape")
    if not (span > 0 and t_write < t_end):
        raise WriteError(f"span {span!r} and window {t_write!r}..{t_end!r} are not a rising pair")
    if not (t[0] <= t_write - span and t_end <= t[-1]):
        raise WriteError(f"window {t_write - span:g}..{t_end:g} s is not inside the data {t[0]:g}..{t[-1]:g} s")
    before = (t >= t_write - span) & (t <= t_write)
    after = (t >= t_write) & (t <= t_end)
    if before.sum() < 3 or after.sum() < 3:
        raise WriteError("fewer than 3 samples before or after the write")
    departure = v[after] - v[before].mean()
    return float(departure[np.argmax(np.abs(departure))])
