import math
import numbers


class CalibrationError(RuntimeError):
    """The trim range is exhausted or the gain law is not monotonic."""


def pick_code(measure, target=20.0, codes=range(16)):
    """(code, gain, error_pct) with gain = measure(code) in mV/fC nearest target."""
    codes = list(codes)
    if len(codes) < 3 or codes != sorted(set(codes)):
        raise CalibrationError(f"codes must be 3 or more distinct rising codes, not {codes}")
    gains = {}

    def gain(index):
        code = codes[index]
        if code not in gains:
            value = measure(code)
            if not (isinstance(value, numbers.Real) and math.isfinite(value) and value > 0):
                raise CalibrationError(f"code {code} measured {value!r}, not a positive gain")
            gains[code] = float(value)
        return gains[code]

    lo, hi = 0, len(codes) - 1
    while lo < hi:  # first index whose gain is at or below the target
        mid = (lo + hi) // 2
        if gain(mid) > target:
            lo = mid + 1
        else:
            hi = mid
    candidates = [i for i in (lo - 1, lo) if i >= 0]
    best = min(candidates, key=lambda i: abs(gain(i) - target))
    probed = sorted(gains.items())
    for (c0, g0), (c1, g1) in zip(probed, probed[1:]):
        if g1 >= g0:
            raise CalibrationError(f"gain does not fall from code {c0} ({g0:g}) to code {c1} ({g1:g})")
    code = codes[best]
    if code in (codes[0], codes[-1]):
        raise CalibrationError(f"best code {code} ({gains[code]:g} mV/fC for {target:g}) "
                               "is an end code: the trim range is exhausted")
    return code, gains[code], (gains[code] - target) / target * 100


PEAKING_WINDOW_US = (0.8, 1.25)


def pick_peaking_code(measure, window=PEAKING_WINDOW_US, codes=range(4)):
    """(code, peaking_us) of the code whose peaking_us = measure(code) is nearest the window's middle.

    Every code is measured, the end codes too, and the law must rise strictly with the code. The
    middle is the window's geometric mean, so a ratio counts alike at both ends. When even the
    nearest code lies outside the window, the calibration fails (CalibrationError).
    """
    codes = list(codes)
    if len(codes) < 3 or codes != sorted(set(codes)):
        raise CalibrationError(f"codes must be 3 or more distinct rising codes, not {codes}")
    low, high = window
    if not 0 < low < high:
        raise CalibrationError(f"window {window} is not a rising pair of positive times")
    times = {}
    for code in codes:
        value = measure(code)
        if not (isinstance(value, numbers.Real) and math.isfinite(value) and value > 0):
            raise CalibrationError(f"peaking code {code} measured {value!r}, not a positive time")
        times[code] = float(value)
    for c0, c1 in zip(codes, codes[1:]):
        if times[c1] <= times[c0]:
            raise CalibrationError(f"peaking time does not rise from code {c0} ({times[c0]:g}) "
                                   f"to code {c1} ({times[c1]:g})")

    middle = math.sqrt(low * high)
    code = min(codes, key=lambda c: abs(math.log(times[c] / middle)))
    if not low <= times[code] <= high:
        raise CalibrationError(f"no peaking code lies inside {low:g} to {high:g}: the nearest, code {code}, "
                               f"gives {times[code]:g}")
    return code, times[code]


def window_margin_pct(value, window=PEAKING_WINDOW_US):
    """How far inside the window value lies, % of the nearer end; negative outside it."""
    low, high = window
    if not 0 < low < high:
        raise CalibrationError(f"window {window} is not a rising pair of positive limits")
    if not (isinstance(value, numbers.Real) and math.isfinite(value) and value > 0):
        raise CalibrationError(f"{value!r} is not a positive figure")
    return 100 * min(value / low - 1, 1 - value / high)
