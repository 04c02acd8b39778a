from pathlib import Path

import numpy as np
import pytest

from tools.ormex import spice
from tools.ormex.loop import LoopError, phase_margin, read_probe, tian_loop_gain

CASES = Path(__file__).parent / "cases"


def two_pole(f, a0, f1, f2):
    return a0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))


def placed_for(pm_deg, fc=1.3e6, f1=100.0):
    """(a0, f2) so that a0 / ((1 + jf/f1)(1 + jf/f2)) crosses 1 at fc with pm_deg."""
    f2 = fc / np.tan(np.radians(180 - pm_deg - np.degrees(np.arctan(fc / f1))))
    return abs((1 + 1j * fc / f1) * (1 + 1j * fc / f2)), f2


def grid(f_lo=1.0, f_hi=1e9, per_decade=20):
    return np.logspace(np.log10(f_lo), np.log10(f_hi), int(per_decade * np.log10(f_hi / f_lo)) + 1)


def test_ideal_inverting_amplifier_gives_its_gain():
    # ideal driver of gain -a: v(drv) = -a / (1 + a) in the voltage run, no current in the other
    a = np.array([10.0, 1000.0])
    assert np.allclose(tian_loop_gain(-a / (1 + a), np.zeros(2)), a)


def test_one_pole_has_90_degrees():
    f = grid()
    pm, fc = phase_margin(f, 1000 / (1 + 1j * f / 1e3))
    assert pm == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(1000**2 - 1))), abs=0.05)
    assert fc == pytest.approx(1e3 * np.sqrt(1000**2 - 1), rel=0.01)


@pytest.mark.parametrize("pm_target", [45.0, 60.0])
def test_two_poles_placed_for_the_margin(pm_target):
    a0, f2 = placed_for(pm_target)
    pm, fc = phase_margin(grid(), two_pole(grid(), a0, 100.0, f2))
    assert pm == pytest.approx(pm_target, abs=0.2)
    assert fc == pytest.approx(1.3e6, rel=0.01)


def test_three_poles_past_180_give_a_negative_margin():
    # 1e4 / (1 + jf/1e2)(1 + jf/1e5)^2 crosses near 2e5 Hz at -90 - 2 atan(2) = -216.9 deg
    f = grid()
    pm, fc = phase_margin(f, 1e4 / ((1 + 1j * f / 1e2) * (1 + 1j * f / 1e5) ** 2))
    assert pm == pytest.approx(-36.9, abs=1.0)
    assert fc == pytest.approx(2e5, rel=0.05)


def test_a_phase_that_climbs_past_180_is_folded():
    # the conjugate loop climbs to +216.9 deg at the same crossing, which is -143.1 deg: a +36.9 deg margin
    f = grid()
    pm, _ = phase_margin(f, np.conj(1e4 / ((1 + 1j * f / 1e2) * (1 + 1j * f / 1e5) ** 2)))
    assert pm == pytest.approx(36.9, abs=1.0)


def test_margin_fails_without_gain_at_low_frequency():
    with pytest.raises(LoopError, match="< 1 at the lowest"):
        phase_margin(grid(), 0.5 / (1 + 1j * grid() / 1e3))


def test_margin_fails_without_a_crossing():
    with pytest.raises(LoopError, match="never falls below 1"):
        phase_margin(grid(1, 1e3), 1000 / (1 + 1j * grid(1, 1e3) / 1e3))


def test_margin_fails_on_positive_feedback():
    with pytest.raises(LoopError, match="not negative feedback"):
        phase_margin(grid(), -1000 / (1 + 1j * grid() / 1e3))


def test_unequal_runs_fail():
    with pytest.raises(LoopError, match="differ in length"):
        tian_loop_gain(np.zeros(3), np.zeros(4))


def analytic_margin(a0, f1, f2):
    """Phase margin of the two-pole loop by bisection on |T| = 1 in log f."""
    lo, hi = np.log10(f1), np.log10(1e3 * f2)
    for _ in range(200):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if abs(two_pole(10**mid, a0, f1, f2)) > 1 else (lo, mid)
    fc = 10**lo
    return 180 - np.degrees(np.arctan(fc / f1) + np.arctan(fc / f2)), fc


def probe_run(tmp_path, deck_text):
    spice.run(deck_text, tmp_path, "loop")
    return read_probe(tmp_path / "loop_vrun.txt", tmp_path / "loop_irun.txt")


# the deck's loop: a0 = 1000, (ro + r1) c1 = 1k x 1.59155u, r2 c2 = 1k x 1n
A0, F1, F2 = 1000.0, 1 / (2 * np.pi * 1e3 * 1.59155e-6), 1 / (2 * np.pi * 1e3 * 1e-9)


def test_probe_deck_end_to_end(tmp_path):
    f, T = probe_run(tmp_path, (CASES / "loop_two_pole.sp").read_text())
    exact = two_pole(f, A0, F1, F2)
    visible = abs(exact) > 0.01  # below that the 9-digit files limit X = i2 - v1
    assert np.allclose(T[visible], exact[visible], rtol=1e-5)
    pm, fc = phase_margin(f, T)
    pm_exact, fc_exact = analytic_margin(A0, F1, F2)
    assert pm == pytest.approx(pm_exact, abs=0.05)
    assert fc == pytest.approx(fc_exact, rel=0.002)


def test_probe_wired_the_other_way_fails(tmp_path):
    deck = (CASES / "loop_two_pole.sp").read_text().replace("vprobe rcv drv", "vprobe drv rcv")
    f, T = probe_run(tmp_path, deck)
    with pytest.raises(LoopError):
        phase_margin(f, T)


def test_probe_current_into_the_wrong_side_fails(tmp_path):
    deck = (CASES / "loop_two_pole.sp").read_text().replace("iprobe 0 drv", "iprobe 0 rcv")
    f, T = probe_run(tmp_path, deck)
    with pytest.raises(LoopError, match="not negative feedback"):
        phase_margin(f, T)
