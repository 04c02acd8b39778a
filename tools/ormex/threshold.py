import math
import numbers
from typing import NamedTuple

import numpy as np

from . import series

# charges in fC, the held level in V and its times in s


class ThresholdError(ValueError):
    """The search, the trim or the record cannot give the asked figure."""


class TrimError(ThresholdError):
    """The target lies beyond an end of the trim range: the trim fails."""


class Trimmed(NamedTuple):
    code: int     # the code whose figure is nearest the target
    value: float  # the figure measured at that code
    step: float   # measured change of the figure per code across the bracketing pair
    calls: int    # codes measured


class Target(NamedTuple):
    charge_fc: float  # the threshold wanted
    code: int         # the threshold code that should give it


class TrimRange(NamedTuple):
    lo_code: int
    hi_code: int
    start: int    # the code to measure first, usually the untrimmed one
    step: float   # nominal change per code: fC for the offset, a fraction of the threshold for the scale


class Equalised(NamedTuple):
    offset_code: int
    scale_code: int
    low_fc: float   # threshold measured at the low target's code with both trims set
    high_fc: float  # the same at the high target's code
    calls: int      # threshold measurements, each one search by bisect


def _real(x, name):
    if isinstance(x, bool) or not (isinstance(x, numbers.Real) and math.isfinite(x)):
        raise ThresholdError(f"{name} must be a finite number, not {x!r}")
    return float(x)


def _integer(x, name):
    if isinstance(x, bool) or not isinstance(x, numbers.Integral):
        raise ThresholdError(f"{name} must be an integer, not {x!r}")
    return int(x)


def bisect(fires, low, high, resolution, per_run=1, max_calls=40):
    """Charge in fC at which the discriminator starts to fire, within resolution / 2.

    fires(charges) takes a list of charges, applied as separate hits in one run, and returns one bool
    per charge. The first call checks that low does not fire and high does. Each later call tests
    per_run charges evenly spaced strictly inside [low, high] and keeps the adjacent miss and fire,
    so the interval shrinks by per_run + 1 (1 is plain bisection). Returns the interval's midpoint
    once it is at most resolution wide. Raises ThresholdError when low fires or high does not, when
    a lower charge fires and a higher one does not within a call, when fires returns the wrong number
    of answers or a non-bool, and when more than max_calls calls would be needed.
    """
    low, high, resolution = _real(low, "low"), _real(high, "high"), _real(resolution, "resolution")
    per_run, max_calls = _integer(per_run, "per_run"), _integer(max_calls, "max_calls")
    if not low < high:
        raise ThresholdError(f"low {low:g} fC is not under high {high:g} fC")
    if resolution <= 0 or per_run < 1:
        raise ThresholdError(f"resolution {resolution:g} fC and per_run {per_run} must be positive")
    calls = 0

    def run(charges):
        nonlocal calls
        if calls >= max_calls:
            raise ThresholdError(f"the threshold is still between {low:g} and {high:g} fC "
                                 f"after {max_calls} calls, resolution {resolution:g} fC")
        calls += 1
        answers = list(fires(list(charges)))
        if len(answers) != len(charges):
            raise ThresholdError(f"fires gave {len(answers)} answers for {len(charges)} charges")
        if not all(isinstance(a, (bool, np.bool_)) for a in answers):
            raise ThresholdError(f"fires gave {answers!r}, not True or False for each charge")
        answers = [bool(a) for a in answers]
        for (q0, a0), (q1, a1) in zip(zip(charges, answers), zip(charges[1:], answers[1:])):
            if a0 and not a1:
                raise ThresholdError(f"{q0:g} fC fires and {q1:g} fC does not: not monotonic")
        return answers

    lowest, highest = run([low, high])
    if lowest or not highest:
        raise ThresholdError(f"the search needs {low:g} fC not to fire and {high:g} fC to fire: "
                             f"{'both fire' if lowest else 'neither fires'}")
    while high - low > resolution:
        charges = [low + (high - low) * k / (per_run + 1) for k in range(1, per_run + 1)]
        answers = run(charges)
        first = answers.index(True) if True in answers else per_run
        if first > 0:
            low = charges[first - 1]
        if first < per_run:
            high = charges[first]
    return (low + high) / 2


def trim_code(measure, target, lo_code, hi_code, start, step, max_calls=8):
    """Trimmed(code, value, step, calls) for the code in lo_code..hi_code whose measure(code) is nearest target.

    measure must be strictly monotonic: rising with the code for step > 0, falling for step < 0.
    step is the expected change per code from the design and may be 50 % wrong: the first code is
    start, the next is predicted from step, later ones by the secant through the last two measured,
    each rounded and kept inside the range and between the codes already measured on either side.
    The search stops when two adjacent codes bracket the target and returns the nearer (the lower
    code on a tie); the returned step is the figure's change per code across that pair. Measurements
    are cached. Raises TrimError naming the end when the target lies beyond lo_code or hi_code, and
    ThresholdError when the figure does not move in step's direction, a measurement is not a finite
    number, or more than max_calls codes would be measured.
    """
    target, step = _real(target, "target"), _real(step, "step")
    lo_code, hi_code = _integer(lo_code, "lo_code"), _integer(hi_code, "hi_code")
    start, max_calls = _integer(start, "start"), _integer(max_calls, "max_calls")
    if step == 0:
        raise ThresholdError("step must not be zero")
    if not lo_code <= start <= hi_code or lo_code == hi_code:
        raise ThresholdError(f"start {start} must lie in a range of 2 or more codes, {lo_code} to {hi_code}")
    sign = 1 if step > 0 else -1
    way = "rise" if sign > 0 else "fall"
    values, order = {}, []

    def value(code):
        if code not in values:
            if len(values) >= max_calls:
                raise ThresholdError(f"no two adjacent codes bracket {target:g} after {max_calls} measurements: "
                                     f"{sorted(values.items())}")
            values[code] = _real(measure(code), f"the figure at code {code}")
            order.append(code)
            probed = sorted(values.items())
            for (c0, m0), (c1, m1) in zip(probed, probed[1:]):
                if sign * (m1 - m0) <= 0:
                    raise ThresholdError(f"the figure does not {way} from code {c0} ({m0:g}) to code {c1} ({m1:g})")
        return values[code]

    def trimmed(code, slope):
        return Trimmed(code, values[code], slope, len(values))

    code = start
    while True:
        m = value(code)
        if m == target:
            c0 = order[-2] if len(order) > 1 else None
            return trimmed(code, step if c0 is None else (m - values[c0]) / (code - c0))
        short = [c for c in values if sign * (values[c] - target) < 0]  # codes under the target's code
        over = [c for c in values if sign * (values[c] - target) > 0]
        a, b = max(short, default=None), min(over, default=None)
        if a is not None and b is not None and b - a == 1:
            best = a if abs(values[a] - target) <= abs(values[b] - target) else b
            return trimmed(best, values[b] - values[a])
        if a == hi_code:
            raise TrimError(f"the target {target:g} lies beyond the high end: code {hi_code} gives {values[a]:g}")
        if b == lo_code:
            raise TrimError(f"the target {target:g} lies beyond the low end: code {lo_code} gives {values[b]:g}")
        if len(order) > 1:
            c0, c1 = order[-2], order[-1]
            slope = (values[c1] - values[c0]) / (c1 - c0)
        else:
            slope = step
        guess = code + (target - m) / slope
        first = lo_code if a is None else a + 1
        last = hi_code if b is None else b - 1
        code = int(min(max(math.floor(guess + 0.5), first), last))


def equalise(threshold, low, high, offset, scale, max_calls=8):
    """Equalised(offset_code, scale_code, low_fc, high_fc, calls) after trimming a threshold at two targets.

    threshold(offset_code, scale_code, threshold_code) returns the threshold in fC. low and high are
    Targets; offset and scale are TrimRanges, the offset's step in fC per code and the scale's as a
    fraction per code of the threshold above the offset. The sequence: the offset at the low target,
    the scale at the high target, the offset again at the low target, then the scale again only if
    the high threshold lies more than half the scale's measured step from its target. low_fc and
    high_fc are the thresholds measured with the final codes. The first offset trim also sees the
    scale's error at the low target, so the offset range must hold that too. Raises TrimError when a
    target lies beyond a trim's range, and ThresholdError as trim_code does.
    """
    low, high = Target(*low), Target(*high)
    offset, scale = TrimRange(*offset), TrimRange(*scale)
    if not _real(low.charge_fc, "the low target") < _real(high.charge_fc, "the high target"):
        raise ThresholdError(f"the low target {low.charge_fc:g} fC is not under the high {high.charge_fc:g} fC")
    measured = {}

    def at(k, s, target):
        key = (k, s, target.code)
        if key not in measured:
            measured[key] = _real(threshold(*key), f"the threshold at {key}")
        return measured[key]

    def trim_offset(s, start):
        return trim_code(lambda k: at(k, s, low), low.charge_fc, offset.lo_code, offset.hi_code, start,
                         offset.step, max_calls)

    def trim_scale(k, start, step):
        return trim_code(lambda s: at(k, s, high), high.charge_fc, scale.lo_code, scale.hi_code, start,
                         step, max_calls)

    k = trim_offset(scale.start, offset.start).code
    first = trim_scale(k, scale.start, _real(scale.step, "the scale step") * high.charge_fc)
    s = first.code
    k = trim_offset(s, k).code
    if abs(at(k, s, high) - high.charge_fc) > abs(first.step) / 2:
        s = trim_scale(k, s, first.step).code
    return Equalised(k, s, at(k, s, low), at(k, s, high), len(measured))


def _interp(t, held, times, name):
    try:
        times = np.asarray(times, dtype=float)
    except (TypeError, ValueError) as e:
        raise ThresholdError(f"{name} times are not numbers: {e}") from None
    if times.ndim != 1 or len(times) == 0:
        raise ThresholdError(f"{name} times must be a non-empty list")
    if not np.all(np.isfinite(times)) or times.min() < t[0] or times.max() > t[-1]:
        raise ThresholdError(f"{name} times {times.min():g} to {times.max():g} s are not inside "
                             f"the record {t[0]:g} to {t[-1]:g} s")
    return np.interp(times, t, held)


def held_shift(t, held, idle_times, busy_times):
    """Shift of the held level in V: its mean at busy_times minus its mean at idle_times.

    held is sampled at each time by linear interpolation. Raises ThresholdError on garbled records
    (unequal lengths, nan, times not strictly increasing), an empty list of times, or a time outside
    the record.
    """
    t, held = series.checked(t, held, ThresholdError, "held")
    idle = _interp(t, held, idle_times, "idle")
    busy = _interp(t, held, busy_times, "busy")
    return float(busy.mean() - idle.mean())


def to_charge(volts, gain_mv_fc):
    """volts in V as a charge in fC at gain_mv_fc mV/fC: a float, or an array for an array.

    Raises ThresholdError on a gain that is not a positive finite number or volts that are not finite.
    """
    gain = _real(gain_mv_fc, "gain_mv_fc")
    if gain <= 0:
        raise ThresholdError(f"gain must be positive, not {gain:g} mV/fC")
    try:
        v = np.asarray(volts, dtype=float)
    except (TypeError, ValueError) as e:
        raise ThresholdError(f"volts are not numbers: {e}") from None
    if not np.all(np.isfinite(v)):
        raise ThresholdError(f"volts {volts!r} hold nan or inf")
    q = v * 1e3 / gain
    return float(q) if q.ndim == 0 else q
