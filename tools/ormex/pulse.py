from typing import NamedTuple

import numpy as np

# seconds and volts, and out falls for a hit, so polarity -1 gives a positive height


class PulseError(ValueError):
    """The waveform cannot give the asked figure."""


class Pulse(NamedTuple):
    height: float         # V, positive for a pulse of the asked polarity
    peaking_time: float   # s, from t_hit to the extreme


def _check(t, v):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise PulseError(f"t and v differ in shape: {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise PulseError("t or v holds nan or inf")
    if len(t) < 3 or not np.all(np.diff(t) > 0):
        raise PulseError("t must hold at least 3 strictly increasing times")
    return t, v


def _inside(t, t0, t1):
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise PulseError(f"window {t0:g}..{t1:g} s is not inside the data {t[0]:g}..{t[-1]:g} s")
    return (t >= t0) & (t <= t1)


def baseline(t, v, t0, t1):
    """Mean of v over t0 <= t <= t1."""
    t, v = _check(t, v)
    inside = _inside(t, t0, t1)
    if inside.sum() < 3:
        raise PulseError(f"window {t0:g}..{t1:g} s holds {inside.sum()} samples, needs 3")
    return float(v[inside].mean())


def _vertex(t, v, k):
    """Time and value of the parabola through samples k-1, k, k+1."""
    h0, h2 = t[k - 1] - t[k], t[k + 1] - t[k]
    d0, d2 = v[k - 1] - v[k], v[k + 1] - v[k]
    # d = a h^2 + b h through both neighbours
    a = (d0 / h0 - d2 / h2) / (h0 - h2)
    b = d0 / h0 - a * h0
    if a == 0:
        return t[k], v[k]
    dt = float(np.clip(-b / (2 * a), h0, h2))
    return t[k] + dt, v[k] + a * dt * dt + b * dt


def peak_height(t, v, t_hit, window, polarity=-1, base=None):
    """Height of the pulse after t_hit: baseline minus extreme for polarity -1.

    The baseline is the mean over [t_hit - base, t_hit] (base = window / 4 by
    default); the extreme is searched in [t_hit, t_hit + window] and refined by
    a parabola through the extreme sample and its two neighbours.
    """
    if polarity not in (-1, 1):
        raise PulseError(f"polarity must be -1 or +1, not {polarity}")
    if window <= 0:
        raise PulseError(f"window must be positive, not {window}")
    t, v = _check(t, v)
    base = window / 4 if base is None else base
    v0 = baseline(t, v, t_hit - base, t_hit)
    idx = np.flatnonzero(_inside(t, t_hit, t_hit + window))
    swing = polarity * (v[idx] - v0)
    k = idx[np.argmax(swing)]
    if swing.max() <= 0 or -swing.min() > swing.max():
        raise PulseError(f"the pulse after {t_hit:g} s has the wrong sign for polarity {polarity}")
    if k == idx[0] or k == idx[-1]:
        raise PulseError(f"the extreme lies on the window edge at {t[k]:g} s: no peak inside")
    t_peak, v_peak = _vertex(t, v, k)
    return Pulse(polarity * (v_peak - v0), t_peak - t_hit)


def baseline_shift(t, v, t_hit, t_after, full_scale, span=None):
    """Baseline after the pulse minus before it, in percent of full_scale.

    Both means are taken over span seconds: [t_after, t_after + span] and
    [t_hit - span, t_hit]; span defaults to the data left after t_after.
    """
    if full_scale <= 0:
        raise PulseError(f"full_scale must be positive, not {full_scale}")
    if t_after <= t_hit:
        raise PulseError(f"t_after {t_after:g} s is not after t_hit {t_hit:g} s")
    t, v = _check(t, v)
    span = t[-1] - t_after if span is None else span
    before = baseline(t, v, t_hit - span, t_hit)
    after = baseline(t, v, t_after, t_after + span)
    return (after - before) / full_scale * 100
