import math

import numpy as np


class LinearityError(ValueError):
    """The points cannot give an INL."""


def inl_pct(charges, peaks):
    """Max |peak - fitted line| over the fitted peak at the largest charge, in percent.

    The line is the least-squares fit peak = slope * charge + intercept.
    """
    q, p = np.asarray(charges, dtype=float), np.asarray(peaks, dtype=float)
    if q.ndim != 1 or q.shape != p.shape:
        raise LinearityError(f"charges and peaks differ in shape: {q.shape} and {p.shape}")
    if len(q) < 3:
        raise LinearityError(f"{len(q)} points; an INL needs at least 3")
    if not (np.all(np.isfinite(q)) and np.all(np.isfinite(p))):
        raise LinearityError("charges or peaks hold nan or inf")
    if np.ptp(q) == 0:
        raise LinearityError("all charges are equal")
    slope, intercept = np.polyfit(q, p, 1)
    full = slope * q.max() + intercept
    if full <= 0:
        raise LinearityError(f"fitted peak at the largest charge is {full:g}, not positive")
    return float(np.max(np.abs(p - (slope * q + intercept))) / full * 100)


def worst(values, key):
    """(code, value) whose key(value) is largest; values maps code -> result."""
    if not values:
        raise LinearityError("no values to pick the worst from")
    scored = [(key(value), code) for code, value in values.items()]
    bad = [code for score, code in scored if not math.isfinite(score)]
    if bad:
        raise LinearityError(f"key is not a finite number for code(s) {bad}")
    score, code = max(scored, key=lambda pair: pair[0])
    return code, values[code]


def tracking_pct(reference, measured):
    """(charge, error) of the charge shared by both sweeps whose peak in measured is furthest from reference's.

    Both map a charge to a peak height; error is measured / reference - 1 in percent, with its sign.
    """
    shared = sorted(set(reference) & set(measured))
    if not shared:
        raise LinearityError("the sweeps share no charge")
    errors = {}
    for charge in shared:
        try:
            ref, value = float(reference[charge]), float(measured[charge])
        except (TypeError, ValueError):
            raise LinearityError(f"peak at {charge} is not a number") from None
        if not (math.isfinite(ref) and math.isfinite(value)):
            raise LinearityError(f"peak at {charge} is not a finite number")
        if ref <= 0:
            raise LinearityError(f"reference peak at {charge} is {ref:g}, not positive")
        errors[charge] = 100 * (value / ref - 1)
    return worst(errors, key=abs)
