import numpy as np
import pytest

from tools.ormex.headroom import (HeadroomError, least, lower_margin, saturation_margin, thermal_voltage,
                                  upper_margin)

PULSE = 1.2 + 0.3 * np.sin(np.linspace(0, np.pi, 101))   # 1.2 V rising to 1.5 V


def test_upper_margin_from_the_highest_point():
    assert upper_margin(PULSE, 1.8, [0.18]) == pytest.approx(0.12, abs=1e-9)


def test_upper_margin_stacks_devices():
    assert upper_margin(PULSE, 1.8, [0.18, 0.14]) == pytest.approx(-0.02, abs=1e-9)


def test_lower_margin_from_the_lowest_point():
    falling = 2.4 - PULSE                                   # 1.2 V falling to 0.9 V
    assert lower_margin(falling, 0.0, [0.13]) == pytest.approx(0.77, abs=1e-9)


def test_margins_do_not_swap_extremes():
    both = np.concatenate([PULSE, 2.4 - PULSE])             # 0.9 V to 1.5 V
    assert upper_margin(both, 1.8, [0.1]) == pytest.approx(0.2, abs=1e-9)
    assert lower_margin(both, 0.0, [0.1]) == pytest.approx(0.8, abs=1e-9)
    assert upper_margin(both[::-1], 1.8, [0.1]) == pytest.approx(0.2, abs=1e-9)
    assert lower_margin(both[::-1], 0.0, [0.1]) == pytest.approx(0.8, abs=1e-9)


@pytest.mark.parametrize("v, vdsat, message", [
    ([], [0.1], "non-empty"),
    ([1.0, np.nan], [0.1], "finite"),
    ([1.0, 1.1], [], "positive"),
    ([1.0, 1.1], [-0.1], "positive"),
    ([1.0, 1.1], [np.nan], "positive"),
])
def test_bad_input_fails(v, vdsat, message):
    with pytest.raises(HeadroomError, match=message):
        upper_margin(v, 1.8, vdsat)
    with pytest.raises(HeadroomError, match=message):
        lower_margin(v, 0.0, vdsat)


def test_nmos_margin_at_the_lowest_drain():
    drain = 0.9 - 0.3 * np.sin(np.linspace(0, np.pi, 101))     # 0.9 V dipping to 0.6 V
    assert saturation_margin(drain, 0.2, 0.15, "n") == pytest.approx(0.25, abs=1e-9)


def test_pmos_margin_is_source_minus_drain():
    # a pmos load from 1.8 V with PULSE on its drain: 1.8 - 1.5 - 0.1
    assert saturation_margin(PULSE, 1.8, 0.1, "p") == pytest.approx(0.2, abs=1e-9)
    # the wrong polarity reads the pmos's vds with its sign swapped, far below zero
    assert saturation_margin(PULSE, 1.8, 0.1, "n") == pytest.approx(-0.7, abs=1e-9)


def test_margin_follows_both_waveforms():
    source = np.linspace(1.0, 1.2, 101)
    drain = source + 0.3
    drain[70] = source[70] + 0.1                                  # the one sample where vds dips
    assert saturation_margin(drain, source, 0.05, "n") == pytest.approx(0.05, abs=1e-9)
    assert saturation_margin(drain[::-1], source[::-1], 0.05, "n") == pytest.approx(0.05, abs=1e-9)


def test_least_picks_the_smallest_in_either_order():
    assert least({"xm3": 0.04, "xm5": 0.09}) == ("xm3", 0.04)
    assert least({"xm5": 0.09, "xm3": 0.04}) == ("xm3", 0.04)
    assert least({"xm3": -0.01, "xm5": 0.02}) == ("xm3", -0.01)


@pytest.mark.parametrize("drain, source, vdsat, polarity, message", [
    (np.array([]), 0.0, 0.1, "n", "non-empty"),
    (np.array([1.0, np.nan]), 0.0, 0.1, "n", "finite"),
    (np.ones(3), np.ones(4), 0.1, "n", "differ in length"),
    (np.ones((2, 2)), 0.0, 0.1, "n", "1-D"),
    (np.ones(3), 0.0, 0.0, "n", "positive"),
    (np.ones(3), 0.0, -0.1, "p", "positive"),
    (np.ones(3), 0.0, np.nan, "n", "positive"),
    (np.ones(3), 0.0, 0.1, "pmos", "polarity"),
])
def test_bad_device_input_fails(drain, source, vdsat, polarity, message):
    with pytest.raises(HeadroomError, match=message):
        saturation_margin(drain, source, vdsat, polarity)


def test_least_of_nothing_or_nan_fails():
    with pytest.raises(HeadroomError, match="no margins"):
        least({})
    with pytest.raises(HeadroomError, match="not a finite"):
        least({"xm3": 0.04, "xm5": float("nan")})


@pytest.mark.parametrize("temp_c, expected_mv", [(27, 25.865), (0, 23.538), (70, 29.570), ("27", 25.865)])
def test_thermal_voltage_is_kt_over_q(temp_c, expected_mv):
    assert 1e3 * thermal_voltage(temp_c) == pytest.approx(expected_mv, rel=1e-4)


@pytest.mark.parametrize("temp_c", [-273.15, -300, np.nan, "hot", None])
def test_thermal_voltage_of_a_bad_temperature_fails(temp_c):
    with pytest.raises(HeadroomError):
        thermal_voltage(temp_c)
