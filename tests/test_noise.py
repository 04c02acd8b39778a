import numpy as np
import pytest

from tools.ormex import noise
from tools.ormex.noise import (NoiseError, device_shares, enc_electrons, ktc_electrons, output_rms, raised_total,
                               shot_fraction, white_parts)


def log_grid(f1, f2, per_decade=100):
    return np.logspace(np.log10(f1), np.log10(f2), int(per_decade * np.log10(f2 / f1)) + 1)


def test_white_band():
    f = log_grid(1e3, 1e7)
    assert output_rms(f, np.full_like(f, 50e-9)) == pytest.approx(50e-9 * np.sqrt(1e7 - 1e3), rel=1e-9, abs=0)


def test_one_pole_spectrum():
    d0, fp, f1, f2 = 100e-9, 1e5, 10.0, 1e9
    f = log_grid(f1, f2)
    exact = d0 * np.sqrt(fp * (np.arctan(f2 / fp) - np.arctan(f1 / fp)))
    assert output_rms(f, d0 / np.sqrt(1 + (f / fp) ** 2)) == pytest.approx(exact, rel=2e-3, abs=0)


@pytest.mark.parametrize("f, d, message", [
    ([1, 2, 3], [1, 1], "equal 1-D"),
    ([1, 3, 2], [1, 1, 1], "strictly increasing"),
    ([0, 1, 2], [1, 1, 1], "positive"),
    ([1, 2, 3], [1, np.nan, 1], "nan"),
    ([1, 2, 3], [1, -1, 1], "negative"),
])
def test_bad_spectrum_fails(f, d, message):
    with pytest.raises(NoiseError, match=message):
        output_rms(f, d)


def test_enc_of_1_mv_at_20_mv_per_fc():
    # 1 mV / (20 mV/fC) = 0.05 fC = 312.1 electrons
    assert enc_electrons(1e-3, 20e-3 / 1e-15) == pytest.approx(0.05e-15 / 1.602176634e-19, rel=1e-12)
    assert enc_electrons(1e-3, 2e13) == pytest.approx(312.1, abs=0.1)


def test_enc_with_no_gain_fails():
    with pytest.raises(NoiseError, match="gain"):
        enc_electrons(1e-3, 0.0)


def test_ktc_of_100_ff():
    assert ktc_electrons(0.1e-12, 298.15) == pytest.approx(126, rel=0.01)

SUMMARY = {
    "onoise_total": 5e-4,
    "onoise_total.m.xch.xcsa.xm1.msky130_fd_pr__pfet_01v8_lvt": 3e-4,
    "onoise_total.m.xch.xcsa.xm1.msky130_fd_pr__pfet_01v8_lvt.id": 2e-4,
    "onoise_total.m.xch.xcsa.xm1.msky130_fd_pr__pfet_01v8_lvt.1overf": 2.2e-4,
    "onoise_total_r.xch.xbias.xrbn.rbody": 1e-4,
    "onoise_total_r.xch.xbias.xrbn.rbody_thermal": 1e-4,
    "onoise_total_r.xch.xbias.xrbn.rhead": 1e-4,
    "onoise_total_d.xdet.dleak": 2e-4,
    "onoise_total_d.xdet.dleak_id": 2e-4,
    "onoise_total_rtp": 4e-5,
    "onoise_total_rtp_thermal": 4e-5,
}


def test_shares_group_parts_and_halves():
    shares = device_shares(SUMMARY)
    assert set(shares) == {"xch.xcsa.xm1", "xch.xbias.xrbn", "xdet.dleak", "rtp"}
    assert shares["xch.xcsa.xm1"] == pytest.approx(36.0)      # (3/5)^2, parts not added again
    assert shares["xch.xbias.xrbn"] == pytest.approx(8.0)     # two halves of (1/5)^2
    assert shares["xdet.dleak"] == pytest.approx(16.0)
    assert shares["rtp"] == pytest.approx(0.64)


def test_shares_ignore_figures_that_are_not_device_totals():
    other = dict(SUMMARY, inoise_total=float("nan"), gain_mv_fc=-19.8)
    assert device_shares(other) == device_shares(SUMMARY)


def test_shares_scale_with_the_total():
    doubled = dict(SUMMARY, onoise_total=1e-3)
    assert device_shares(doubled)["xch.xcsa.xm1"] == pytest.approx(9.0)


@pytest.mark.parametrize("summary, message", [
    ({"onoise_total.m.xch.xm1.msky130_fd_pr__nfet_01v8": 1e-4}, "onoise_total"),
    ({"onoise_total": 0.0, "onoise_total_rtp": 1e-5}, "onoise_total"),
    ({"onoise_total": 1e-4}, "no device"),
    ({"onoise_total": 1e-4, "onoise_total_rtp": float("nan")}, "not a noise figure"),
    ({"onoise_total": 1e-4, "onoise_total_rtp": -1e-5}, "not a noise figure"),
])
def test_shares_bad_summary_fails(summary, message):
    with pytest.raises(NoiseError, match=message):
        device_shares(summary)


# white parts of Mf and Mpz, raised to full shot noise

WHITE = {
    "onoise_total": 5e-4,
    "onoise_total.m.xch.xreset.xmf.msky130_fd_pr__pfet_01v8": 2e-4,
    "onoise_total.m.xch.xreset.xmf.msky130_fd_pr__pfet_01v8.id": 1.9e-4,
    "onoise_total.m.xch.xreset.xmf3.msky130_fd_pr__pfet_01v8.id": 0.5e-4,
    "onoise_total.m.xch.xreset.xmfx.msky130_fd_pr__pfet_01v8.1overf": 0.1e-4,
    "onoise_total.m.xch.xnet.xmpz1.msky130_fd_pr__pfet_01v8.id": 0.3e-4,
    "onoise_total.m.xch.xcsa.xm1.msky130_fd_pr__pfet_01v8_lvt.id": 2e-4,
}


def test_white_parts_pick_the_matching_devices_only():
    assert white_parts(WHITE, r"\.xreset\.xmf\w*$") == {"xch.xreset.xmf": 1.9e-4, "xch.xreset.xmf3": 0.5e-4}
    assert white_parts(WHITE, r"\.xnet\.xmpz\w*$") == {"xch.xnet.xmpz1": 0.3e-4}


def test_white_parts_with_no_match_fail():
    with pytest.raises(NoiseError, match="no white part"):
        white_parts(WHITE, r"\.xnet\.xmq\w*$")


def test_shot_fraction_of_a_full_and_a_half_shot_source():
    q = 1.602176634e-19
    full = np.sqrt(2 * q * 1e-9)
    assert shot_fraction(full, 1e-9) == pytest.approx(1.0, rel=1e-12)
    assert shot_fraction(full, -1e-9) == pytest.approx(1.0, rel=1e-12)   # a PMOS's negative id
    assert shot_fraction(np.sqrt(0.49) * full, 1e-9) == pytest.approx(0.49, rel=1e-12)
    assert shot_fraction(full, 2e-9) == pytest.approx(0.5, rel=1e-12)   # twice the current, same noise


@pytest.mark.parametrize("density, current", [(0.0, 1e-9), (1e-14, 0.0), (np.nan, 1e-9), (1e-14, np.inf)])
def test_shot_fraction_bad_input_fails(density, current):
    with pytest.raises(NoiseError):
        shot_fraction(density, current)


def test_raised_total_follows_the_fraction():
    # half the power of a 3 of 5 total is white at 0.5 of 2qI: raised, it doubles to 9 + 9 of 25 + 9
    assert raised_total(5.0, [3.0], 0.5) == pytest.approx(np.sqrt(25 + 9))
    assert raised_total(5.0, [3.0], 1.0) == pytest.approx(5.0)
    assert raised_total(5.0, [2.0, 1.0], 0.49) == pytest.approx(np.sqrt(25 + 5 * (1 / 0.49 - 1)))
    # a fraction above 1 lowers the total
    assert raised_total(5.0, [3.0], 1.25) < 5.0


@pytest.mark.parametrize("total, white, fraction", [
    (5.0, [3.0], 0.0), (5.0, [3.0], np.nan), (0.0, [3.0], 0.5), (5.0, [], 0.5), (5.0, [6.0], 0.5),
])
def test_raised_total_bad_input_fails(total, white, fraction):
    with pytest.raises(NoiseError):
        raised_total(total, white, fraction)


def test_groups_take_their_devices_and_other_takes_the_rest():
    shares = {"xch.xcsa.xm1": 20.0, "xch.xcsa.xm2": 10.0, "xch.xcsa.xrs": 5.0, "xdet.dleak": 30.0,
              "xch.xreset.xmf2": 4.0, "xch.xbias.xrbp": 6.0}
    grouped = noise.group_shares(shares)
    assert grouped["input device"] == pytest.approx(20.0)
    assert grouped["fold sink and load"] == pytest.approx(15.0)
    assert grouped["feedback device Mf"] == pytest.approx(4.0)
    assert grouped["detector shot"] == pytest.approx(30.0)
    # 31 % is left for the vbp filter and every device under the printing floor
    assert grouped[noise.OTHER_GROUP] == pytest.approx(31.0)


def test_group_does_not_take_a_longer_name():
    grouped = noise.group_shares({"xch.xcsa.xm11": 5.0, "xch.xcsa.xm1": 10.0})
    assert grouped["input device"] == pytest.approx(10.0)


def test_group_enc_is_the_root_of_its_share():
    assert noise.group_enc(200.0, 25.0) == pytest.approx(100.0)
    assert noise.group_enc(200.0, 4.0) == pytest.approx(40.0)


@pytest.mark.parametrize("shares", [{}, {"xch.xcsa.xm1": float("nan")}, {"a": 80.0, "b": 40.0},
                                    {"xch.xcsa.xm1": -1.0}])
def test_bad_group_input_fails(shares):
    with pytest.raises(noise.NoiseError):
        noise.group_shares(shares)


@pytest.mark.parametrize("enc, share", [(0.0, 10.0), (100.0, 120.0), (float("inf"), 1.0)])
def test_bad_group_enc_fails(enc, share):
    with pytest.raises(noise.NoiseError):
        noise.group_enc(enc, share)


def test_outside_budget_holds_the_groups_the_model_adds():
    shares = {"xch.xcsa.xm1": 20.0, "xch.xcsa.xm2": 10.0, "xdet.dleak": 30.0, "xch.xamp.xm1": 6.0,
              "xch.xbias.xrfbn": 4.0, "xch.xcsa.xm11": 2.0}
    grouped = noise.group_shares(shares)
    assert grouped["shaper amplifier"] == pytest.approx(6.0)
    # 40 % outside the input device, the fold and the detector: amplifier, vbn line, level shift, the rest
    assert noise.outside_budget(grouped) == pytest.approx(40.0)
    assert noise.outside_budget(grouped) > grouped[noise.OTHER_GROUP]


def test_outside_budget_without_a_budget_group_fails():
    grouped = noise.group_shares({"xch.xcsa.xm1": 20.0})
    del grouped["Rd"]
    with pytest.raises(noise.NoiseError):
        noise.outside_budget(grouped)
