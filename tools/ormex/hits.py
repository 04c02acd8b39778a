import numbers
from typing import NamedTuple

import numpy as np

from . import series

# seconds and volts; hit is a CMOS output from 0 to vdd. An edge needs a full swing: a rise
# crosses 0.7 vdd after the signal was last under 0.3 vdd, a fall crosses 0.3 vdd after it was
# last over 0.7 vdd. A swing that leaves 0.3 vdd and comes back without reaching 0.7 vdd is a runt.
LOW, HIGH = 0.3, 0.7
VDD_RANGE = (1.6, 2.0)  # the 1.62 to 1.98 V supply, with room for a corner computed in floats
RAIL_MARGIN = 0.25      # a sample this far (times vdd) beyond a rail is not a logic level


class HitError(ValueError):
    """The record cannot give the asked figure."""


class HitCount(NamedTuple):
    error: int    # missing + extra: wrong decisions, a miss and an extra edge do not cancel
    signed: int   # edges - expected hits, which is extra - missing: a miss and an extra edge cancel here
    missing: int  # expected hits with no rising edge in their window
    extra: int    # edges past one per expected hit in each window, and every edge outside all windows
    edges: int    # rising edges in the record


def _check(t, v, vdd):
    if not (isinstance(vdd, numbers.Real) and VDD_RANGE[0] <= vdd <= VDD_RANGE[1]):
        raise HitError(f"vdd {vdd!r} is not a supply of 1.62 to 1.98 V")
    t, v = series.checked(t, v, HitError)
    if v.min() < -RAIL_MARGIN * vdd or v.max() > (1 + RAIL_MARGIN) * vdd:
        raise HitError(f"v spans {v.min():g} to {v.max():g} V, beyond the rails 0 and {vdd:g} V: "
                       "not a logic output in volts")
    return t, v


def _edges(t, v, vdd):
    """(t, v, times, signs, runts): edge times in order, +1 for a rise and -1 for a fall, and the runt count.

    Raises HitError when the record starts or ends between 0.3 and 0.7 vdd, where its state is unknown.
    """
    t, v = _check(t, v, vdd)
    lo, hi = LOW * vdd, HIGH * vdd
    zone = np.where(v >= hi, 1, np.where(v <= lo, -1, 0))
    for k, where in ((0, "starts"), (-1, "ends")):
        if zone[k] == 0:
            raise HitError(f"the record {where} mid-rail at {v[k]:g} V ({v[k] / vdd:.2f} vdd): "
                           "a logic output must start and end at a rail")
    idx = np.flatnonzero(zone)
    z = zone[idx]
    k = idx[np.flatnonzero(z[1:] != z[:-1]) + 1]  # first sample past the far threshold
    signs = zone[k]
    level = np.where(signs > 0, hi, lo)
    times = t[k - 1] + (level - v[k - 1]) / (v[k] - v[k - 1]) * (t[k] - t[k - 1])
    runts = int(np.sum((z[1:] == -1) & (z[:-1] == -1) & (np.diff(idx) > 1)))
    return t, v, times, signs, runts


def rising_edges(t, v, vdd):
    """Times of the rising edges of hit, each a crossing of 0.7 vdd after hit was last under 0.3 vdd.

    The crossing is interpolated linearly between the samples around it. A record that starts high has
    no edge at its start, and a swing that turns back under 0.7 vdd is no edge (see runts). Raises
    HitError on garbled input and on a record that starts or ends between 0.3 and 0.7 vdd.
    """
    _, _, times, signs, _ = _edges(t, v, vdd)
    return times[signs > 0]


def falling_edges(t, v, vdd):
    """Times of the falling edges of hit, each a crossing of 0.3 vdd after hit was last over 0.7 vdd.

    Raises as rising_edges does.
    """
    _, _, times, signs, _ = _edges(t, v, vdd)
    return times[signs < 0]


def runts(t, v, vdd):
    """Number of upward half swings: hit leaves 0.3 vdd and falls back under it without reaching 0.7 vdd.

    A runt that wiggles mid-rail counts once. A dip from high that does not reach 0.3 vdd is not counted.
    Raises as rising_edges does.
    """
    return _edges(t, v, vdd)[4]


def hit_errors(t, v, vdd, hits, window):
    """HitCount(error, signed, missing, extra, edges) of the rising edges against the hits.

    hits holds (time, expected) pairs, expected True for a charge above threshold. Each hit owns the
    window [time, time + window]: an expected hit wants one rising edge there and another hit none.
    A window with no edge for an expected hit is one missing; each edge past the wanted count, and
    each edge outside all windows, is one extra. error = missing + extra counts wrong decisions, so a
    miss and an extra edge make 2, not 0; signed = edges - expected hits = extra - missing.
    Raises HitError on an empty hits list, a non-bool expected, windows that overlap or leave the
    record, and on a record rising_edges refuses.
    """
    t, _, times, signs, _ = _edges(t, v, vdd)
    rises = times[signs > 0]
    if not (isinstance(window, numbers.Real) and np.isfinite(window) and window > 0):
        raise HitError(f"window must be a positive time, not {window!r}")
    if len(hits) == 0:
        raise HitError("no hits given: count rising_edges for a record without hits")
    pairs = []
    for hit in hits:
        if len(hit) != 2:
            raise HitError(f"hit {hit!r} is not a (time, expected) pair")
        time, expected = hit
        if not isinstance(expected, (bool, np.bool_)):
            raise HitError(f"expected must be True or False, not {expected!r} for the hit at {time!r}")
        if not (isinstance(time, numbers.Real) and t[0] <= time and time + window <= t[-1]):
            raise HitError(f"the window of the hit at {time!r} s is not inside the record {t[0]:g} to {t[-1]:g} s")
        pairs.append((float(time), bool(expected)))
    pairs.sort()
    for (t0, _), (t1, _) in zip(pairs, pairs[1:]):
        if t1 <= t0 + window:
            raise HitError(f"the windows of the hits at {t0:g} and {t1:g} s overlap")

    missing = extra = 0
    inside = np.zeros(len(rises), dtype=bool)
    for time, expected in pairs:
        here = (rises >= time) & (rises <= time + window)
        inside |= here
        n = int(here.sum())
        missing += int(expected and n == 0)
        extra += max(0, n - int(expected))
    extra += int((~inside).sum())
    edges = len(rises)
    return HitCount(missing + extra, edges - sum(e for _, e in pairs), missing, extra, edges)


def released(t, v, vdd, pulse_times, stop):
    """Number of pulses after which hit did not fall back: 0 when every pulse released.

    Each pulse is judged from its time to the next pulse's (stop for the last). It fired when hit rose
    in that span or was already high at its start, and it released when hit is low at the span's end.
    A hit stuck high through a span is therefore a pulse not released. Raises HitError when hit was
    low at a span's start and never rose in it (the bench then has no case), and on pulse times that
    are empty, not increasing or outside the record, and on a stop not after the last pulse.
    """
    t, v, times, signs, _ = _edges(t, v, vdd)
    try:
        pulses = np.asarray(pulse_times, dtype=float)
    except (TypeError, ValueError) as e:
        raise HitError(f"pulse times are not numbers: {e}") from None
    if pulses.ndim != 1 or len(pulses) == 0 or not np.all(np.isfinite(pulses)):
        raise HitError(f"pulse times must be a list of finite times, not {pulse_times!r}")
    if not np.all(np.diff(pulses) > 0):
        raise HitError("pulse times must be strictly increasing")
    if not (isinstance(stop, numbers.Real) and t[0] <= pulses[0] and pulses[-1] < stop <= t[-1]):
        raise HitError(f"pulses {pulses[0]:g} to {pulses[-1]:g} s and stop {stop!r} s do not lie in order "
                       f"inside the record {t[0]:g} to {t[-1]:g} s")
    def high_at(when):
        before = signs[times < when]
        return bool(before[-1] > 0) if len(before) else bool(v[0] >= HIGH * vdd)

    stuck = 0
    for p, end in zip(pulses, np.append(pulses[1:], stop)):
        s = signs[(times >= p) & (times < end)]
        if not (np.any(s > 0) or high_at(p)):
            raise HitError(f"hit never rose for the pulse at {p:g} s: no case")
        stuck += int(s[-1] > 0) if len(s) else int(high_at(p))
    return stuck


def low_for_good(t, v, vdd, after):
    """Time of the last falling edge of hit after `after`, from which hit stays under 0.3 vdd to the end.

    Returns `after` itself when hit is under 0.3 vdd from `after` to the end with no edge. Raises
    HitError when the record ends high (the figure cannot be given), when hit rises over 0.3 vdd after
    the returned time (a runt), when `after` is outside the record, and on a record rising_edges refuses.
    """
    t, v, times, signs, _ = _edges(t, v, vdd)
    if not (isinstance(after, numbers.Real) and t[0] <= after < t[-1]):
        raise HitError(f"after {after!r} s is not inside the record {t[0]:g} to {t[-1]:g} s")
    lo = LOW * vdd
    if v[-1] > lo:
        raise HitError(f"hit ends high at {v[-1]:g} V: it is not low for good")
    falls = times[(signs < 0) & (times >= after)]
    last = float(falls[-1]) if len(falls) else float(after)
    late = t > last
    if (not len(falls) and np.interp(after, t, v) > lo) or np.any(v[late] > lo):
        k = np.flatnonzero(late & (v > lo))
        when = t[k[0]] if len(k) else last
        raise HitError(f"hit is over 0.3 vdd at {when:g} s, after it was low at {last:g} s: a runt, not low for good")
    return last
