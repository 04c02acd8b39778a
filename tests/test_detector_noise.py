from pathlib import Path

import pytest

from tools.ormex import spice
from tools.ormex.noise import shot_density

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ["det_idc", "det_in_10", "det_in_10k", "det_in_10meg", "det_f_10k"]


def test_shot_noise_of_1_na_is_1_79e_14():
    assert shot_density(1e-9) == pytest.approx(1.79e-14, rel=1e-3, abs=0)


@pytest.fixture(scope="module")
def detector(tmp_path_factory):
    deck = (ROOT / "tests/cases/detector_noise.sp").read_text()
    return spice.run(deck, tmp_path_factory.mktemp("det"), "detector_noise", expect=FIGURES, cwd=ROOT).figures


def test_detector_draws_1_na(detector):
    assert detector["det_idc"] == pytest.approx(1e-9, rel=0.01, abs=0)


@pytest.mark.parametrize("name", ["det_in_10", "det_in_10k", "det_in_10meg"])
def test_detector_current_noise_is_2qi(detector, name):
    assert detector["det_f_10k"] == pytest.approx(1e4)
    assert detector[name] == pytest.approx(shot_density(detector["det_idc"]), rel=0.05, abs=0)


def leaky_deck(ileak):
    """The detector noise deck with the detector at another leakage."""
    deck = (ROOT / "tests/cases/detector_noise.sp").read_text()
    stock = "xdet in 0 ormex_detector\n"
    if deck.count(stock) != 1:
        pytest.fail(f"tests/cases/detector_noise.sp no longer holds {stock.strip()!r} once")
    return deck.replace(stock, f"xdet in 0 ormex_detector ileak={ileak}\n")


@pytest.mark.parametrize("ileak, current", [("0.1n", 1e-10), ("5n", 5e-9)])
def test_detector_draws_ileak_with_2qi_noise(tmp_path, ileak, current):
    found = spice.run(leaky_deck(ileak), tmp_path, "detector_noise", expect=FIGURES, cwd=ROOT).figures
    assert found["det_idc"] == pytest.approx(current, rel=0.01, abs=0)
    for name in ("det_in_10", "det_in_10k", "det_in_10meg"):
        assert found[name] == pytest.approx(shot_density(current), rel=0.05, abs=0)
