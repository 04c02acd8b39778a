import numpy as np
import pytest

from tools.ormex.threshold import (Target, ThresholdError, TrimError, TrimRange, bisect, equalise, held_shift,
                                   to_charge, trim_code)


def step_at(threshold, calls=None):
    """A discriminator firing at and above threshold fC; calls collects each list of charges."""
    def fires(charges):
        if calls is not None:
            calls.append(list(charges))
        return [q >= threshold for q in charges]
    return fires


@pytest.mark.parametrize("threshold", [1.2345, 0.7, 2.9])
@pytest.mark.parametrize("per_run", [1, 4])
def test_bisect_finds_a_step_within_the_resolution(threshold, per_run):
    assert bisect(step_at(threshold), 0.0, 4.0, 0.001, per_run) == pytest.approx(threshold, abs=0.0005)


@pytest.mark.parametrize("per_run, expected", [(1, 13), (4, 7)])
def test_bisect_narrows_by_per_run_plus_1(per_run, expected):
    # 4 fC to 1 pC: 12 halvings or 6 fifths, after one call at both ends
    calls = []
    bisect(step_at(1.2345), 0.0, 4.0, 0.001, per_run, max_calls=expected)
    with pytest.raises(ThresholdError, match=f"after {expected - 1} calls"):
        bisect(step_at(1.2345), 0.0, 4.0, 0.001, per_run, max_calls=expected - 1)
    bisect(step_at(1.2345, calls), 0.0, 4.0, 0.001, per_run)
    assert calls[0] == [0.0, 4.0]
    assert all(len(c) == per_run for c in calls[1:])
    assert calls[1] == pytest.approx([4.0 * k / (per_run + 1) for k in range(1, per_run + 1)])


def test_bisect_accepts_numpy_answers():
    assert bisect(lambda qs: np.asarray(qs) >= 1.5, 0.0, 4.0, 0.01, 3) == pytest.approx(1.5, abs=0.005)


def test_bisect_low_that_fires_fails():
    with pytest.raises(ThresholdError, match="both fire"):
        bisect(step_at(0.5), 1.0, 4.0, 0.01)


def test_bisect_high_that_does_not_fire_fails():
    with pytest.raises(ThresholdError, match="neither fires"):
        bisect(step_at(5.0), 1.0, 4.0, 0.01)


def test_bisect_swapped_ends_fail():
    with pytest.raises(ThresholdError, match="not under high"):
        bisect(step_at(1.0), 4.0, 0.0, 0.01)


def test_bisect_ends_in_the_wrong_order_of_firing_fail():
    with pytest.raises(ThresholdError, match="not monotonic"):
        bisect(lambda qs: [q < 2.0 for q in qs], 0.0, 4.0, 0.01)


def test_bisect_not_monotonic_within_a_call_fails():
    # 0.8, 1.6, 2.4, 3.2 fC: the gap from 2.0 to 2.5 fC does not fire
    def fires(charges):
        return [q >= 1.2 and not 2.0 < q < 2.5 for q in charges]
    with pytest.raises(ThresholdError, match="1.6 fC fires and 2.4 fC does not"):
        bisect(fires, 0.0, 4.0, 0.01, per_run=4)


@pytest.mark.parametrize("fires, message", [
    (lambda qs: [q >= 1.0 for q in qs][:-1], "1 answers for 2 charges"),
    (lambda qs: [q >= 1.0 for q in qs] + [True], "3 answers for 2 charges"),
    (lambda qs: [int(q >= 1.0) for q in qs], "not True or False"),
    (lambda qs: [None for q in qs], "not True or False"),
])
def test_bisect_garbled_answers_fail(fires, message):
    with pytest.raises(ThresholdError, match=message):
        bisect(fires, 0.0, 4.0, 0.01)


@pytest.mark.parametrize("low, high, resolution, per_run", [
    (float("nan"), 4.0, 0.01, 1), (0.0, 4.0, 0.0, 1), (0.0, 4.0, 0.01, 0), (0.0, 4.0, 0.01, 1.5),
])
def test_bisect_bad_parameters_fail(low, high, resolution, per_run):
    with pytest.raises(ThresholdError):
        bisect(step_at(1.0), low, high, resolution, per_run)


def counted(law):
    calls = []

    def measure(code):
        calls.append(code)
        return law(code)
    return measure, calls


def rising(c):
    return 0.5 + 0.1 * c


def falling(c):
    return 2.0 - 0.1 * c


def bent(c):
    """Rising with a step of 0.1 at code 0 and 0.16 at code 7."""
    return 0.5 + 0.1 * c + 0.004 * c * c


@pytest.mark.parametrize("step", [0.1, 0.05, 0.15])
@pytest.mark.parametrize("law, sign, target, code", [
    (rising, 1, 1.23, 7), (rising, 1, 1.27, 8),     # 1.2 and 1.3 lie 0.03 and 0.07 off, in both orders
    (falling, -1, 1.23, 8), (falling, -1, 1.27, 7),
    (bent, 1, 1.5, 8), (bent, 1, 1.43, 7),        # 1.396 and 1.556 lie 0.104 and 0.056 from 1.5
])
def test_trim_picks_the_nearest_code(step, law, sign, target, code):
    measure, calls = counted(law)
    trim = trim_code(measure, target, 0, 15, 3, sign * step)
    assert (trim.code, trim.value) == (code, pytest.approx(law(code)))
    assert trim.step == pytest.approx(law(8) - law(7))  # every target lies between codes 7 and 8
    assert trim.calls == len(calls) == len(set(calls)) <= 5
    assert min(abs(law(c) - target) for c in (code - 1, code + 1)) > abs(law(code) - target)


def test_trim_with_the_right_step_measures_3_codes():
    measure, calls = counted(rising)
    assert trim_code(measure, 1.23, 0, 15, 3, 0.1).code == 7
    assert calls == [3, 7, 8]


def test_trim_from_either_end():
    assert trim_code(rising, 1.23, 0, 15, 15, 0.1).code == 7
    assert trim_code(falling, 1.23, 0, 15, 0, -0.15).code == 8


def test_trim_at_the_end_code_inside_the_range_passes():
    # 1.98 lies between codes 14 (1.9) and 15 (2.0)
    assert trim_code(rising, 1.98, 0, 15, 7, 0.1).code == 15
    assert trim_code(falling, 1.98, 0, 15, 7, -0.1).code == 0


@pytest.mark.parametrize("law, step, target, end", [
    (rising, 0.1, 2.2, "high end: code 15 gives 2"), (rising, 0.1, 0.3, "low end: code 0 gives 0.5"),
    (falling, -0.1, 2.2, "low end: code 0 gives 2"), (falling, -0.1, 0.3, "high end: code 15 gives 0.5"),
])
def test_trim_target_beyond_an_end_fails(law, step, target, end):
    with pytest.raises(TrimError, match=end):
        trim_code(law, target, 0, 15, 7, step)


def test_trim_law_against_the_step_sign_fails():
    with pytest.raises(ThresholdError, match="does not rise from code"):
        trim_code(falling, 1.23, 0, 15, 3, 0.1)


def test_trim_law_that_turns_back_fails():
    with pytest.raises(ThresholdError, match="does not rise from code"):
        trim_code(lambda c: 0.5 + 0.1 * c if c < 5 else 1.5 - 0.1 * c, 1.23, 0, 15, 3, 0.1)


def test_trim_flat_law_fails():
    with pytest.raises(ThresholdError, match="does not rise"):
        trim_code(lambda c: 1.0, 1.23, 0, 15, 3, 0.1)


def test_trim_past_max_calls_fails():
    with pytest.raises(ThresholdError, match="after 2 measurements"):
        trim_code(rising, 1.23, 0, 15, 3, 0.01, max_calls=2)


@pytest.mark.parametrize("value", [float("nan"), None, "1.2", float("inf")])
def test_trim_garbled_measurement_fails(value):
    with pytest.raises(ThresholdError, match="at code 3 must be a finite number"):
        trim_code(lambda c: value, 1.23, 0, 15, 3, 0.1)


@pytest.mark.parametrize("lo, hi, start, step", [(0, 15, 16, 0.1), (0, 15, -1, 0.1), (5, 5, 5, 0.1),
                                                 (0, 15, 3, 0.0), (0, 15, 3.0, 0.1)])
def test_trim_bad_parameters_fail(lo, hi, start, step):
    with pytest.raises(ThresholdError):
        trim_code(rising, 1.23, lo, hi, start, step)


def test_trim_measurement_error_propagates():
    def broken(code):
        raise RuntimeError(f"run of code {code} failed")
    with pytest.raises(RuntimeError, match="code 3 failed"):
        trim_code(broken, 1.23, 0, 15, 3, 0.1)


LOW, HIGH = Target(1.0, 8), Target(4.0, 38)  # 0.2 + 0.1 code fC by design
OFFSET = TrimRange(-16, 15, 0, 0.05)          # fC per code
SCALE = TrimRange(-12, 11, 0, 0.02)             # fraction per code


def discriminator(gain_error, offset_fc, offset_step=0.05, scale_step=0.02, calls=None):
    def threshold(k, s, code):
        if calls is not None:
            calls.append((k, s, code))
        return gain_error * (1 + scale_step * s) * (0.2 + 0.1 * code) + offset_fc + offset_step * k
    return threshold


def test_equalise_known_sequence():
    # offset -8 (1.02 fC at the low target), scale -4 (4.12 fC at the high), offset -7 (0.98 fC), and the
    # high target 0.072 fC off, more than half of the scale's 0.0896 fC step, so the scale moves to -5
    calls = []
    result = equalise(discriminator(1.12, 0.3, calls=calls), LOW, HIGH, OFFSET, SCALE)
    assert (result.offset_code, result.scale_code) == (-7, -5)
    assert (result.low_fc, result.high_fc) == (pytest.approx(0.958), pytest.approx(3.982))
    assert result.calls == len(calls) == len(set(calls))


@pytest.mark.parametrize("gain_error, offset_fc", [(1.12, 0.3), (0.88, -0.3), (1.12, -0.3), (0.88, 0.3)])
@pytest.mark.parametrize("offset_step, scale_step", [(0.05, 0.02), (0.075, 0.03), (0.035, 0.013)])
def test_equalise_within_the_trim_steps(gain_error, offset_fc, offset_step, scale_step):
    # the nominal steps stay 0.05 fC and 2 %: the true ones are up to 50 % off either way
    threshold = discriminator(gain_error, offset_fc, offset_step, scale_step)
    result = equalise(threshold, LOW, HIGH, OFFSET, SCALE)
    assert abs(result.low_fc - 1.0) <= offset_step
    assert abs(result.high_fc - 4.0) <= gain_error * scale_step * 4.0 / 2 + offset_step / 2
    assert result.low_fc == threshold(result.offset_code, result.scale_code, LOW.code)
    assert result.high_fc == threshold(result.offset_code, result.scale_code, HIGH.code)
    assert result.calls <= 16


def test_equalise_untrimmed_part_needs_no_second_scale_trim():
    calls = []
    result = equalise(discriminator(1.0, 0.31, calls=calls), LOW, HIGH, OFFSET, SCALE)
    assert (result.offset_code, result.scale_code) == (-6, 0)
    # 4.01 fC at scale 0 lies 0.01 fC off, a quarter of the scale's step: the scale is trimmed once
    assert sorted({(k, s) for k, s, code in calls if code == HIGH.code}) == [(-6, -1), (-6, 0)]


@pytest.mark.parametrize("gain_error, offset_fc, end", [(1.0, 1.0, "low end: code -16"),
                                                        (1.0, -1.0, "high end: code 15"),
                                                        (1.6, -0.6, "low end: code -12"),
                                                        (0.75, 0.75, "high end: code 11")])
def test_equalise_out_of_range_fails(gain_error, offset_fc, end):
    with pytest.raises(TrimError, match=end):
        equalise(discriminator(gain_error, offset_fc), LOW, HIGH, OFFSET, SCALE)


def test_equalise_swapped_targets_fail():
    with pytest.raises(ThresholdError, match="not under the high"):
        equalise(discriminator(1.0, 0.0), HIGH, LOW, OFFSET, SCALE)


RAMP_T = np.array([0.0, 0.7, 1.9, 3.0, 4.4, 5.1, 6.8, 8.0, 10.0]) * 1e-6


def test_held_shift_on_a_ramp():
    # 0.6 V rising 10 mV/us: 0.62 V at 1, 2 and 3 us, 0.68 V at 7, 8 and 9 us
    held = 0.6 + 0.01 * RAMP_T * 1e6
    idle, busy = [1e-6, 2e-6, 3e-6], [7e-6, 8e-6, 9e-6]
    assert held_shift(RAMP_T, held, idle, busy) == pytest.approx(0.06)
    assert held_shift(RAMP_T, held, busy, idle) == pytest.approx(-0.06)
    assert held_shift(RAMP_T, held, [2e-6], busy) == pytest.approx(0.06)


def test_held_shift_of_a_constant_is_0():
    assert held_shift(RAMP_T, np.full(len(RAMP_T), 0.9), [1e-6], [7e-6, 9e-6]) == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("idle, busy, message", [
    ([], [7e-6], "non-empty"), ([1e-6], [], "non-empty"),
    ([-1e-6], [7e-6], "not inside the record"), ([1e-6], [11e-6], "not inside the record"),
    ([1e-6], [float("nan")], "not inside the record"), ([1e-6], ["x"], "not numbers"),
])
def test_held_shift_bad_times_fail(idle, busy, message):
    with pytest.raises(ThresholdError, match=message):
        held_shift(RAMP_T, 0.6 + RAMP_T, idle, busy)


@pytest.mark.parametrize("t, held, message", [
    (RAMP_T, RAMP_T[:-1], "differ in shape"), (RAMP_T[::-1], RAMP_T, "strictly increasing"),
    (RAMP_T, np.where(RAMP_T > 5e-6, np.nan, 0.6), "nan"), ([], [], "at least 2"),
])
def test_held_shift_garbled_record_fails(t, held, message):
    with pytest.raises(ThresholdError, match=message):
        held_shift(t, held, [0.0], [0.0])


def test_to_charge_at_20_mv_per_fc():
    assert to_charge(0.2, 20.0) == pytest.approx(10.0)
    assert to_charge(-0.05, 25.0) == pytest.approx(-2.0)
    assert to_charge([0.02, 0.1], 20.0) == pytest.approx([1.0, 5.0])


@pytest.mark.parametrize("volts, gain", [(0.2, 0.0), (0.2, -20.0), (0.2, float("nan")), (float("nan"), 20.0),
                                         ([0.1, float("inf")], 20.0), (0.2, None)])
def test_to_charge_bad_input_fails(volts, gain):
    with pytest.raises(ThresholdError):
        to_charge(volts, gain)
