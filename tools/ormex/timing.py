import math

import numpy as np


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise ValueError("time and value must be equal 1-d arrays of at least 3 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds a non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not increasing")
    return t, v


def settle_time(t, v, reference, tolerance, start, stop):
    """Time after `start` from which v stays within `tolerance` of `reference` up to `stop`.

    Returns None when v is still outside the band at `stop`, so the caller cannot read an
    unsettled run as a quick one.
    """
    t, v = _checked(t, v)
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError("settling window lies outside the waveform")
    inside = (t >= start) & (t <= stop)
    times, values = t[inside], v[inside]
    outside = np.abs(values - reference) > tolerance
    if outside[-1]:
        return None
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return times[last + 1] - start


def decay_time(t, v, t_step, stop):
    """Time for a step's excess over its pre-step level to fall to 1/e of its peak."""
    t, v = _checked(t, v)
    if not (t[0] < t_step < stop <= t[-1]):
        raise ValueError("decay window lies outside the waveform")
    before = (t >= t[0] + 0.5 * (t_step - t[0])) & (t < t_step)
    if before.sum() < 3:
        raise ValueError("too few samples before the step for a baseline")
    level = v[before].mean()
    after = (t >= t_step) & (t <= stop)
    times, excess = t[after], v[after] - level
    top = int(np.argmax(np.abs(excess)))
    peak = excess[top]
    if peak == 0:
        raise ValueError("no step in the window")
    falling = np.nonzero(excess[top:] / peak <= 1 / math.e)[0]
    if falling.size == 0:
        raise ValueError("the step does not decay to 1/e within the window")
    k = top + falling[0]
    x0, x1 = excess[k - 1] / peak, excess[k] / peak
    crossing = times[k - 1] + (x0 - 1 / math.e) / (x0 - x1) * (times[k] - times[k - 1])
    return crossing - times[top]
