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
    """(code, peaking_us) of the middle code whose peaking_us = measure(code) is nearest the window's middle.

    Every code is measured and the law must rise strictly with the code. The
    end codes bound the law and are never chosen: when neither middle code lies
    inside the window, only an end code could serve, and that is a failure
    (CalibrationError), as it is for the gain.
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

    # nearest in ratio, so that the window's two ends weigh alike
    middle = math.sqrt(low * high)
    code = min(codes[1:-1], key=lambda c: abs(math.log(times[c] / middle)))
    if not low <= times[code] <= high:
        side = codes[0] if times[code] > high else codes[-1]
        raise CalibrationError(f"no middle peaking code lies inside {low:g} to {high:g} (code {code} gives "
                               f"{times[code]:g}): only end code {side} is left, and an end code is a failure")
    return code, times[code]
