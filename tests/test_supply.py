import numpy as np
import pytest

from tools.ormex import supply
from tools.ormex.noise import Q_E

F = np.logspace(3, 7, 41)


def csa(f, cf=150e-15):
    """Output per ampere into an ideal charge amplifier of feedback cf: 1 / (j w cf)."""
    return 1 / (2j * np.pi * f * cf)


def test_three_picofarads_moved_by_1_mv_is_3_fc():
    # a pin that moves the 3 pF pixel's side of the input 1:1 puts 3 fC (18,725 e) per mV at in
    ripple = 3e-12 / 150e-15 + 0j * F
    assert supply.electrons_per_mv(F, ripple, csa(F), 1e5) == pytest.approx(18724.5, rel=1e-4)
    assert supply.electrons_per_mv(F, ripple, csa(F), 1e4) == pytest.approx(18724.5, rel=1e-4)


def test_figure_is_taken_at_its_own_frequency():
    ripple = (F / 1e5) * Q_E * 1e3 / 150e-15 + 0j  # 1 e per mV at 100 kHz, rising with f
    assert supply.electrons_per_mv(F, ripple, csa(F), 1e5) == pytest.approx(1.0)
    assert supply.electrons_per_mv(F, ripple, csa(F), 1e4) == pytest.approx(0.1)
    assert supply.electrons_per_mv(F, ripple, csa(F), 1e6) == pytest.approx(10.0)


def test_phase_does_not_change_the_figure():
    ripple = -1j * Q_E * 1e3 / 150e-15 + 0j * F
    assert supply.electrons_per_mv(F, ripple, csa(F), 1e6) == pytest.approx(1.0)


def test_worst_picks_the_largest_in_either_order():
    assert supply.worst({"a": 3.0, "b": 700.0}) == ("b", 700.0)
    assert supply.worst({"b": 700.0, "a": 3.0}) == ("b", 700.0)


@pytest.mark.parametrize("figures", [{}, {"a": float("nan")}, {"a": -1.0}])
def test_worst_bad_input_fails(figures):
    with pytest.raises(supply.SupplyError):
        supply.worst(figures)


def test_frequency_outside_the_sweep_fails():
    with pytest.raises(supply.SupplyError):
        supply.electrons_per_mv(F, np.ones(F.shape), np.ones(F.shape), 3.3e4)


@pytest.mark.parametrize("f, ripple, charge", [
    (F, np.ones(5), np.ones(F.shape)),
    (F[::-1], np.ones(F.shape), np.ones(F.shape)),
    (F, np.full(F.shape, np.nan), np.ones(F.shape)),
    (F, np.ones(F.shape), np.zeros(F.shape)),
])
def test_garbled_responses_fail(f, ripple, charge):
    with pytest.raises(supply.SupplyError):
        supply.electrons_per_mv(f, ripple, charge, 1e5)


def test_allowed_density_of_a_flat_band():
    f = np.linspace(1e3, 1e6 + 1e3, 1001)
    ripple = np.ones(f.shape) + 0j                # 1 V/V over 1 MHz: 1 mV/rtHz gives 1 V rms
    density = supply.allowed_density(f, ripple, 100.0, 2e13)
    # the pin may make 45.8 e alone, 0.1468 mV rms at the output over a band whose integral is 1e6
    assert density == pytest.approx(100 * np.sqrt(0.21) * Q_E * 2e13 / 1e3, rel=1e-3)


def test_allowed_density_falls_as_the_gain_to_the_pin_rises():
    f = np.linspace(1e3, 1e6, 101)
    low = supply.allowed_density(f, np.ones(f.shape), 100.0, 2e13)
    high = supply.allowed_density(f, 2 * np.ones(f.shape), 100.0, 2e13)
    assert high == pytest.approx(low / 2)


@pytest.mark.parametrize("enc, gain, rise", [(0.0, 2e13, 0.1), (100.0, -1.0, 0.1), (100.0, 2e13, 0.0)])
def test_allowed_density_bad_input_fails(enc, gain, rise):
    f = np.linspace(1e3, 1e6, 101)
    with pytest.raises(supply.SupplyError):
        supply.allowed_density(f, np.ones(f.shape), enc, gain, rise)
