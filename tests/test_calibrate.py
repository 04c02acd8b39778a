import pytest

from tools.ormex.calibrate import CalibrationError, pick_code, pick_peaking_code


def counted(law):
    calls = []

    def measure(code):
        calls.append(code)
        return law(code)
    return measure, calls


def inverse_cf(code):
    """Gain of Cf = 126 + 3 code fF: 3000 / Cf mV/fC, 20 mV/fC at code 8."""
    return 3000 / (126 + 3 * code)


def test_nominal_law_picks_code_8_in_few_calls():
    measure, calls = counted(inverse_cf)
    code, gain, error = pick_code(measure)
    assert (code, gain, error) == (8, 20.0, 0.0)
    assert len(calls) <= 6


@pytest.mark.parametrize("target, expected", [(21.0, 6), (19.0, 11)])
def test_nearest_code_on_both_sides(target, expected):
    # 21 lies between codes 5 (21.28) and 6 (20.83); 19 between 10 (19.23) and 11 (18.87)
    code, gain, error = pick_code(inverse_cf, target=target)
    assert code == expected
    assert error == pytest.approx((inverse_cf(expected) - target) / target * 100)


def test_nearest_below_target_when_closer():
    code, _, error = pick_code(lambda c: 30.0 - c, target=20.4)  # 10 gives 20, 9 gives 21
    assert (code, error) == (10, pytest.approx(-0.4 / 20.4 * 100))


def test_nearest_above_target_when_closer():
    code, _, error = pick_code(lambda c: 30.0 - c, target=20.6)  # 9 gives 21, 10 gives 20
    assert (code, error) == (9, pytest.approx(0.4 / 20.6 * 100))


def test_gain_too_high_at_every_code_exhausts_the_top():
    with pytest.raises(CalibrationError, match="best code 15 .* end code"):
        pick_code(lambda c: 100.0 - c)


def test_gain_too_low_at_every_code_exhausts_the_bottom():
    with pytest.raises(CalibrationError, match="best code 0 .* end code"):
        pick_code(lambda c: 15.0 - 0.1 * c)


def test_rising_gain_law_fails():
    with pytest.raises(CalibrationError, match="does not fall"):
        pick_code(lambda c: 10.0 + c)


def test_gain_rising_again_past_the_target_fails():
    with pytest.raises(CalibrationError, match="does not fall from code 7"):
        pick_code(lambda c: 30.0 - c if c <= 7 else 15.0 + c)


@pytest.mark.xfail(strict=True, reason="a dip that the bisection steps over is not seen: "
                   "only the probed codes are checked for a falling gain")
def test_dip_between_probed_codes_fails():
    with pytest.raises(CalibrationError, match="does not fall"):
        pick_code(lambda c: 20.0 + abs(c - 7) - (3 if c == 7 else 0))


def test_measure_that_raises_propagates():
    def broken(code):
        raise RuntimeError(f"simulation of code {code} failed")
    with pytest.raises(RuntimeError, match="simulation of code 7 failed"):
        pick_code(broken)


def test_measure_returning_nan_fails():
    with pytest.raises(CalibrationError, match="not a positive gain"):
        pick_code(lambda c: float("nan"))


def peaking_law(code):
    """Peaking time of Rd and Ri at 4 + code units, 0.9 us at code 1: steps of 25, 20 and 16.7 %."""
    return 0.9 * (4 + code) / 5


def test_peaking_nominal_law_picks_code_2():
    # code 1 gives 0.90 us, code 2 1.08 us: 1.08 is nearer 1.0 us in ratio
    assert pick_peaking_code(peaking_law) == (2, pytest.approx(1.08))


def test_peaking_measures_every_code_once():
    measure, calls = counted(peaking_law)
    pick_peaking_code(measure)
    assert calls == [0, 1, 2, 3]


@pytest.mark.parametrize("scale, expected", [(1.2, 1), (0.8, 3)])
def test_peaking_slow_and_fast_corners(scale, expected):
    # slow: 1.08 and 1.296 us for codes 1 and 2; fast: 0.864 and 1.008 us for codes 2 and 3
    code, time = pick_peaking_code(lambda c: scale * peaking_law(c))
    assert (code, time) == (expected, pytest.approx(scale * peaking_law(expected)))


@pytest.mark.parametrize("times, expected", [((0.7, 0.94, 1.1, 1.3), 1), ((0.7, 0.9, 1.06, 1.3), 2)])
def test_peaking_nearest_in_ratio_both_orders(times, expected):
    # 0.94 is 6.2 % under 1.0 us and 1.1 is 9.5 % over; 0.9 is 10.5 % under and 1.06 is 5.8 % over
    assert pick_peaking_code(lambda c: times[c])[0] == expected


def test_peaking_ratio_not_difference_decides():
    # 0.9 lies 0.1 us under and 1.105 lies 0.105 us over, but 1.105 is nearer 1.0 us in ratio
    times = (0.7, 0.9, 1.105, 1.4)
    assert pick_peaking_code(lambda c: times[c])[0] == 2


@pytest.mark.parametrize("times, expected", [((0.6, 0.7, 0.85, 0.98), 3), ((1.02, 1.2, 1.35, 1.5), 0)])
def test_peaking_end_code_nearer_the_middle_is_chosen(times, expected):
    assert pick_peaking_code(lambda c: times[c])[0] == expected


def test_peaking_slow_crossing_takes_code_0():
    # codes 1 and 2 give 1.35 and 1.62 us, code 0 1.08 us
    assert pick_peaking_code(lambda c: 1.5 * peaking_law(c)) == (0, pytest.approx(1.08))


def test_peaking_fast_crossing_takes_code_3():
    # codes 1 and 2 give 0.63 and 0.756 us, code 3 0.882 us
    assert pick_peaking_code(lambda c: 0.7 * peaking_law(c)) == (3, pytest.approx(0.882))


def test_peaking_codes_straddling_the_window_fail():
    times = (0.3, 0.5, 1.4, 3.0)  # code 2 is nearest 1.0 us but over 1.25 us
    with pytest.raises(CalibrationError, match="no peaking code lies inside 0.8 to 1.25"):
        pick_peaking_code(lambda c: times[c])


@pytest.mark.parametrize("scale, code", [(2.0, 0), (0.4, 3)])
def test_peaking_law_out_of_reach_at_both_ends_fails(scale, code):
    with pytest.raises(CalibrationError, match=f"the nearest, code {code}"):
        pick_peaking_code(lambda c: scale * peaking_law(c))


@pytest.mark.parametrize("times", [(1.1, 0.9, 1.0, 1.2), (0.9, 1.0, 1.0, 1.1), (0.8, 0.9, 1.05, 1.0)])
def test_peaking_law_that_does_not_rise_fails(times):
    with pytest.raises(CalibrationError, match="does not rise"):
        pick_peaking_code(lambda c: times[c])


def test_peaking_law_in_seconds_is_not_taken_for_microseconds():
    with pytest.raises(CalibrationError, match="no peaking code lies inside"):
        pick_peaking_code(lambda c: 1e-6 * peaking_law(c))


@pytest.mark.parametrize("bad", [float("nan"), -1.0, 0.0, None, "1.0", float("inf")])
def test_peaking_garbled_measure_fails(bad):
    with pytest.raises(CalibrationError, match="not a positive time"):
        pick_peaking_code(lambda c: bad if c == 2 else peaking_law(c))


def test_peaking_too_few_codes_fails():
    with pytest.raises(CalibrationError, match="3 or more"):
        pick_peaking_code(peaking_law, codes=[1, 2])


def test_channel_calibration_picks_peaking_first_then_gain(monkeypatch):
    from tools.ormex import channel

    calls = []

    def fake_response(workdir, gain_code, reset_code=3, charge_fc=10.0, peaking_code=2, previous=None,
                      leakage=None):
        calls.append((peaking_code, gain_code))
        # slow corner: peaking code 1 is chosen; the gain law differs by peaking code so a mix-up shows
        return channel.Response(inverse_cf(gain_code) * (1.0 if peaking_code == 1 else 0.8),
                                1.2 * peaking_law(peaking_code))

    monkeypatch.setattr(channel, "response", fake_response)
    runs = {}
    cal = channel.run_calibration("unused", runs=runs)
    assert (cal.peaking_code, cal.code, cal.gain_mv_fc) == (1, 8, 20.0)
    assert cal.peaking_us == pytest.approx(1.08)
    assert calls[:4] == [(p, channel.NOMINAL_GAIN_CODE) for p in range(4)]
    assert all(p == 1 for p, _ in calls[4:])
    assert len(calls) == len(set(calls))
    assert set(runs) == set(calls)


def test_channel_calibration_fails_with_no_peaking_code_in_the_window(monkeypatch):
    from tools.ormex import channel

    monkeypatch.setattr(channel, "response", lambda workdir, gain_code, reset_code=3, charge_fc=10.0, peaking_code=2,
                        previous=None, leakage=None: channel.Response(20.0, 2.0 * peaking_law(peaking_code)))
    with pytest.raises(CalibrationError, match="no peaking code lies inside"):
        channel.run_calibration("unused")


def test_reset_code_from_the_sign_off_parameter(monkeypatch):
    from tools.ormex import channel
    monkeypatch.delenv("SIGNOFF_RCODE", raising=False)
    assert channel.default_reset_code() == channel.NOMINAL_RESET_CODE
    monkeypatch.setenv("SIGNOFF_RCODE", "7.0")
    assert channel.default_reset_code() == 7
    monkeypatch.setenv("SIGNOFF_RCODE", "0")
    assert channel.default_reset_code() == 0


@pytest.mark.parametrize("value", ["8", "-1", "2.5", "seven"])
def test_reset_code_out_of_range_fails(monkeypatch, value):
    from tools.ormex import channel
    monkeypatch.setenv("SIGNOFF_RCODE", value)
    with pytest.raises(ValueError):
        channel.default_reset_code()


@pytest.mark.parametrize("value, expected", [(1.0, 20.0), (0.824, 3.0), (1.2125, 3.0), (0.9, 12.5), (1.15, 8.0)])
def test_window_margin_from_the_nearer_end(value, expected):
    from tools.ormex.calibrate import window_margin_pct
    assert window_margin_pct(value) == pytest.approx(expected)


def test_window_margin_is_negative_outside():
    from tools.ormex.calibrate import window_margin_pct
    assert window_margin_pct(1.3) == pytest.approx(-4.0)
    assert window_margin_pct(0.76) == pytest.approx(-5.0)
    assert window_margin_pct(200.0, (170.0, 230.0)) == pytest.approx(100 * (30 / 230))


@pytest.mark.parametrize("value, window", [(float("nan"), (0.8, 1.25)), (None, (0.8, 1.25)), (1.0, (1.25, 0.8)),
                                           (-1.0, (0.8, 1.25))])
def test_window_margin_bad_input_fails(value, window):
    from tools.ormex.calibrate import window_margin_pct
    with pytest.raises(CalibrationError):
        window_margin_pct(value, window)
