import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import enc, spectra
from model.enc import ModelError
from tools.ormex import noise

CASES = Path(__file__).parent / "cases"
# a grid far wider than the pulse band, on which an inverting amplifier of huge gain closes the loop fully
GRID = np.logspace(0, 9, 361)

# round figures: C_T = 3 + 0.8 + 0.05 + 0.15 = 4 pF, N = 9 / 0.15 = 60
HAND = {
    "temperature": 300.0,
    "peaking_time": 1e-6,
    "c_detector": 3e-12,
    "c_gs": 0.8e-12,
    "c_gd": 0.05e-12,
    "c_feedback": 0.15e-12,
    "c_other": 0.0,
    "gm": 2e-3,
    "gamma": 1.0,
    "flicker": 1e-12,
    "flicker_exponent": 1.0,
    "leakage": 1e-9,
    "feedback_current": 1e-9,
    "feedback_fraction": 0.5,
    "pz_current": 60e-9,
    "pz_fraction": 0.5,
    "c_differentiator": 9e-12,
    "r_differentiator": 100e3,
    "r_integrator": 1e6,
    "fold_white": 1e-23,
    "fold_flicker": 0.0,
    "fold_flicker_exponent": 1.0,
    "shaper_gain": 3.0,
    "shaper_amp_power": 1e-8,
    "parallel_index": 1.0,
    "spectrum_frequencies": GRID,
    "open_loop_real": np.full(len(GRID), -1e9),
    "open_loop_imag": np.zeros(len(GRID)),
    "vbn_line_density": np.full(len(GRID), 1e-18),
    "level_shift_density": np.full(len(GRID), 4e-18),
}

# worked by hand from the weights e^2/8 S_v C^2 / tau, e^2/2 K C^2 and e^2/8 S_i tau, in electrons
HAND_TERMS = {
    "thermal": 69.06,        # S_v = 4 k T / gm, C_T = 4 pF
    "induced_gate": 7.132,   # S_v = 4 k T (4/3) / (5 gm) on Cgs
    "correlation": 17.82,    # 2 (0.395) sqrt(8/3 16/15) k T / gm on sqrt(Cgs C_T)
    "flicker": 47.99,        # K = 1e-12 V^2, a = 1
    "feedback": 75.93,       # 0.5 of 2 q (1 nA)
    "detector": 107.38,      # 2 q (1 nA)
    "fold": 37.94,           # 1e-23 A^2/Hz over gm^2
    "pz": 9.802,             # 0.5 of 2 q (60 nA), over N^2
    "rd": 36.62,             # 4 k T Rd on Cf
    "ri": 18.20,             # e^2/4 (4 k T / Ri) tau over N^2
    "vbn_line": 23.99,       # 1 nV/rtHz white at the gate on C_T, loop closed
    "level_shift": 47.99,    # 2 nV/rtHz, twice the above
    "shaper_amp": 31.21,     # 100 uV rms at out times C_f / g_s = 0.15 pF / 3
}

# the model bench's parameters at tt (signoff sim signoff/ormex.toml model --corner tt), to 6 digits
TT = json.loads((CASES / "model_tt_parameters.json").read_text())
# model_spread's band at every corner
TOLERANCE = 0.05


def test_feedback_ktc_of_100_ff():
    # the reference's ENC_Rf for C_f = 0.1 pF at 298.15 K: about 126 e
    assert enc.feedback_ktc(0.1e-12, 298.15) == pytest.approx(126, rel=0.01)


@pytest.mark.parametrize("name", enc.TERMS)
def test_each_term_by_hand(name):
    assert enc.terms(HAND)[name] == pytest.approx(HAND_TERMS[name], rel=2e-3)


def test_total_is_the_quadrature_sum():
    expected = math.sqrt(sum(value * value for value in HAND_TERMS.values()))
    assert enc.enc(HAND) == pytest.approx(expected, rel=2e-3)


def weight(f, tau, power):
    """CR-RC weight of a current density f^power at the input, e^2 tau^2 / (1 + w^2 tau^2)^2."""
    w = 2 * math.pi * f
    return math.e ** 2 * f ** power * tau ** 2 / (1 + (w * tau) ** 2) ** 2


def integral(tau, power, law):
    f = np.logspace(-3, 12, 200001)
    y = weight(f, tau, power) * law(f)
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(f)))


def test_weights_match_a_numeric_integral():
    tau = 0.7e-6
    assert enc.parallel_white(1.0, tau) == pytest.approx(integral(tau, 0, lambda f: 1.0), rel=1e-3)
    assert enc.series_white(1.0, 1.0, tau) == pytest.approx(
        integral(tau, 0, lambda f: (2 * np.pi * f) ** 2), rel=1e-3)
    for slope in (1.0, 0.88, 1.2):
        assert enc.series_flicker(1.0, slope, 1.0, tau) == pytest.approx(
            integral(tau, 0, lambda f: (2 * np.pi * f) ** 2 / f ** slope), rel=2e-3)


@pytest.mark.parametrize("first, second", [("c_feedback", "c_differentiator"), ("c_feedback", "c_detector"),
                                           ("leakage", "pz_current"), ("r_differentiator", "r_integrator")])
def test_swapped_parameters_move_the_enc_beyond_the_row(first, second):
    swapped = {**TT, first: TT[second], second: TT[first]}
    assert abs(enc.enc(swapped) / enc.enc(TT) - 1) > TOLERANCE


@pytest.mark.parametrize("gm", [30e-6, 0.4e-3, 10e-3])
def test_gm_swapped_for_another_conductance_moves_the_enc(gm):
    # the input device's gds, the cascode's gm, and four times the input device's gm
    assert abs(enc.enc({**TT, "gm": gm}) / enc.enc(TT) - 1) > TOLERANCE


def test_tt_parameters_give_the_bench_figure():
    assert enc.enc(TT) == pytest.approx(176.0, rel=0.01)


def test_feedback_fraction_moves_the_enc_as_the_equations_say():
    full = enc.terms({**TT, "feedback_fraction": 1.0})
    kit = enc.terms({**TT, "feedback_fraction": 0.49})
    assert full["feedback"] / kit["feedback"] == pytest.approx(math.sqrt(1 / 0.49), rel=1e-9)
    assert enc.total(full) ** 2 - enc.total(kit) ** 2 == pytest.approx(0.51 * full["feedback"] ** 2, rel=1e-9)
    assert all(full[name] == kit[name] for name in enc.TERMS if name != "feedback")


def test_full_shot_raises_mf_and_mpz_only():
    kit, full = enc.terms(TT), enc.terms(TT, full_shot=True)
    for name in ("feedback", "pz"):
        assert full[name] == pytest.approx(kit[name] / math.sqrt(TT[f"{name}_fraction"]), rel=1e-9)
    assert enc.enc(TT, full_shot=True) > enc.enc(TT)


@pytest.mark.parametrize("name", list(enc.PARAMETERS) + list(enc.SPECTRA))
def test_missing_parameter_is_named(name):
    parameters = dict(TT)
    del parameters[name]
    with pytest.raises(ModelError, match=f"{name} .*missing"):
        enc.terms(parameters)


@pytest.mark.parametrize("name, value, message", [
    ("gm", -2e-3, "not physical"),
    ("gm", 0.0, "not physical"),
    ("c_detector", 0.0, "not physical"),
    ("peaking_time", float("nan"), "not finite"),
    ("temperature", float("inf"), "not finite"),
    ("leakage", -1e-9, "not physical"),
    ("feedback_fraction", 2.5, "not physical"),
    ("flicker_exponent", 2.0, "not physical"),
    ("gamma", "1", "not a number"),
    ("r_integrator", None, "missing"),
])
def test_bad_parameter_is_rejected(name, value, message):
    with pytest.raises(ModelError, match=f"{name}.*{message}"):
        enc.terms({**TT, name: value})


def test_spectral_weight_matches_the_closed_forms():
    tau = 0.9e-6
    w = 2 * np.pi * GRID
    assert enc.spectral(GRID, 1.0 / w ** 2, tau) == pytest.approx(enc.parallel_white(1.0, tau), rel=1e-3)
    assert enc.spectral(GRID, np.full(len(GRID), 4e-24), tau) == pytest.approx(
        enc.series_white(1.0, 2e-12, tau), rel=1e-3)


@pytest.mark.parametrize("gain, share", [(-3.0, 0.75), (3.0, 1.5), (-1.0, 0.5)])
def test_loop_share_of_a_flat_open_loop_gain(gain, share):
    # A = gain C_T / C_f, so T = -gain: an inverting A gives T / (1 + T) below 1, a sign slip gives above 1
    flat = {**HAND, "open_loop_real": np.full(len(GRID), gain * 4e-12 / 0.15e-12)}
    assert enc.terms(flat)["vbn_line"] == pytest.approx(HAND_TERMS["vbn_line"] * share, rel=2e-3)
    assert enc.terms(flat)["thermal"] == pytest.approx(HAND_TERMS["thermal"], rel=2e-3)


def test_loop_groups_follow_the_input_capacitance_and_the_shaper_amplifier_does_not():
    larger = enc.terms({**HAND, "c_detector": 7e-12})
    assert larger["vbn_line"] == pytest.approx(HAND_TERMS["vbn_line"] * 8 / 4, rel=2e-3)
    assert larger["level_shift"] == pytest.approx(HAND_TERMS["level_shift"] * 8 / 4, rel=2e-3)
    assert larger["shaper_amp"] == pytest.approx(enc.terms(HAND)["shaper_amp"], rel=1e-9)


def test_shaper_amp_by_hand_both_ways_round():
    base = enc.terms(HAND)["shaper_amp"]
    assert enc.terms({**HAND, "shaper_gain": 6.0})["shaper_amp"] == pytest.approx(base / 2, rel=1e-9)
    assert enc.terms({**HAND, "shaper_amp_power": 4e-8})["shaper_amp"] == pytest.approx(2 * base, rel=1e-9)


@pytest.mark.parametrize("name, value, message", [
    ("vbn_line_density", np.full(len(GRID) - 1, 1e-18), "grid"),
    ("level_shift_density", np.full(len(GRID), -1e-18), "negative"),
    ("open_loop_imag", np.full(len(GRID), np.nan), "not finite"),
    ("spectrum_frequencies", GRID[::-1], "rise"),
    ("vbn_line_density", "garbled", "list"),
])
def test_bad_spectrum_is_rejected(name, value, message):
    with pytest.raises(ModelError, match=message):
        enc.terms({**HAND, name: value})


def test_parallel_index_scales_the_white_parallel_terms_only():
    kit, measured = enc.terms(HAND), enc.terms({**HAND, "parallel_index": 0.81})
    for name in enc.TERMS:
        expected = kit[name] * (0.9 if name in ("feedback", "detector", "pz") else 1.0)
        assert measured[name] == pytest.approx(expected, rel=1e-9)


def cr_rc(t, tau, t_hit=0.0):
    x = np.clip(t - t_hit, 0.0, None) / tau
    return -0.3 * x * np.exp(1 - x)


def test_noise_indices_of_cr_rc_are_one():
    t = np.linspace(0.0, 20e-6, 20001)
    parallel, series = enc.noise_indices(t, cr_rc(t, 1e-6, 2e-6), 2e-6, 1e-6)
    assert parallel == pytest.approx(1.0, rel=2e-3)
    assert series == pytest.approx(1.0, rel=2e-3)


def test_noise_indices_of_a_slower_shaper():
    # twice the time constant: twice the parallel weight, half the series weight
    t = np.linspace(0.0, 30e-6, 30001)
    parallel, series = enc.noise_indices(t, cr_rc(t, 2e-6), 0.0, 1e-6)
    assert parallel == pytest.approx(2.0, rel=2e-3)
    assert series == pytest.approx(0.5, rel=2e-3)


@pytest.mark.parametrize("stop, message", [(5e-6, "not settled"), (2.00001e-6, "fewer than 50")])
def test_noise_indices_reject_a_short_response(stop, message):
    t = np.linspace(0.0, stop, 2001)
    with pytest.raises(ModelError, match=message):
        enc.noise_indices(t, cr_rc(t, 1e-6, 2e-6), 2e-6, 1e-6)


def test_noise_indices_reject_a_flat_or_garbled_response():
    t = np.linspace(0.0, 20e-6, 2001)
    with pytest.raises(ModelError, match="no pulse"):
        enc.noise_indices(t, np.zeros(len(t)), 2e-6, 1e-6)
    with pytest.raises(ModelError, match="equal length"):
        enc.noise_indices(t, cr_rc(t, 1e-6)[:-1], 2e-6, 1e-6)


def test_fraction_between_measured_leakages():
    leakages, fractions = [0.1e-9, 1e-9, 10e-9], [0.1, 0.3, 0.5]
    # linear in ln(leakage): halfway between 0.1 and 1 nA on a log scale
    assert enc.fraction_at(leakages, fractions, 10 ** -9.5) == pytest.approx(0.2, rel=1e-9)
    assert enc.fraction_at(leakages, fractions, 1e-9) == pytest.approx(0.3, rel=1e-9)
    assert enc.fraction_at(leakages, fractions, 10e-9) == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("leakages, fractions, leakage, message", [
    ([0.1e-9, 1e-9], [0.1, 0.3], 2e-9, "outside"),
    ([1e-9, 0.1e-9], [0.3, 0.1], 0.5e-9, "rise"),
    ([0.1e-9, 1e-9], [0.1, 2.5], 0.5e-9, "fraction outside"),
    ([0.1e-9, 1e-9], [0.1], 0.5e-9, "two or more"),
    ([0.1e-9, float("nan")], [0.1, 0.3], 0.5e-9, "not finite"),
])
def test_bad_fraction_table_is_rejected(leakages, fractions, leakage, message):
    with pytest.raises(ModelError, match=message):
        enc.fraction_at(leakages, fractions, leakage)


def test_zero_leakage_and_flicker_are_allowed():
    terms = enc.terms({**TT, "leakage": 0.0, "flicker": 0.0})
    assert terms["detector"] == 0 and terms["flicker"] == 0


# gain

GAIN = {
    "c_feedback": 0.2e-12,
    "c_total": 4e-12,
    "open_loop_gain": 1000.0,
    "shaper_gain": 3.5,
    "peaking_time": 1e-6,
    "rise_time": 0.0,
    "collection_time": 0.0,
}


def test_gain_by_hand():
    # 3.5 / 0.2 pF = 17.5 mV/fC, times 1 / (1 + 20 / 1000)
    assert enc.gain(GAIN) == pytest.approx(17.5e12 / 1.02, rel=1e-9)
    assert enc.gain_error_pct(GAIN, 17.5e12) == pytest.approx(100 * (1 / 1.02 - 1), rel=1e-9)


def test_gain_follows_cf_not_the_input_capacitance():
    swapped = {**GAIN, "c_feedback": GAIN["c_total"], "c_total": GAIN["c_feedback"]}
    with pytest.raises(ModelError):
        enc.gain({**GAIN, "c_feedback": 0.0})
    assert enc.gain(swapped) < 0.1 * enc.gain(GAIN)


def test_ballistic_deficit_of_a_flat_collection():
    # the CR-RC peak is 1 - (t - tau)^2 / (2 tau^2) near its top, so a flat charge of width T loses T^2 / (24 tau^2)
    assert enc.ballistic_deficit({**GAIN, "collection_time": 0.2e-6}) == pytest.approx(0.04 / 24, rel=0.02)


def test_ballistic_deficit_of_a_slow_rise_grows_with_it():
    small = enc.ballistic_deficit({**GAIN, "rise_time": 0.02e-6})
    large = enc.ballistic_deficit({**GAIN, "rise_time": 0.05e-6})
    # a one-pole rise of time constant r loses about r^2 / (2 tau^2)
    assert small == pytest.approx(0.0002, rel=0.1)
    assert large == pytest.approx(0.00125, rel=0.1)
    assert enc.ballistic_deficit(GAIN) == 0


def test_folded_cascode_gain_by_hand():
    # r_sink = (1 + 2e-3 * 1e3) / 1e-5 + 1e3 = 301 kohm; r_fold = 1 / (2e-5 + 1 / 301e3) = 42.89 kohm
    # r_down = 42.89k * (1 + 100) + 100k = 4.432 Mohm; r_up = (1 + 50) / 1e-5 + 100k = 5.2 Mohm
    # gm * (r_down || r_up) = 2e-3 * 2.393 Mohm = 4786
    value = enc.folded_cascode_gain(2e-3, 2e-5, 2e-3, 1e-5, 1e3, 1e-3, 1e-5, 1e-5, 5e-4, 1e-5)
    assert value == pytest.approx(4786, rel=2e-3)
    with pytest.raises(ModelError, match="gds"):
        enc.folded_cascode_gain(2e-3, -2e-5, 2e-3, 1e-5, 1e3, 1e-3, 1e-5, 1e-5, 5e-4, 1e-5)


# device spectra of a block run

def test_device_power_of_a_raw_file():
    power = spectra.device_power(spectra.read_raw(CASES / "noise_block_raw.txt"))
    # the MOS's own total, both halves of the kit resistor, the diode and the plain resistor; no parts
    assert set(power) == {"xcsa.x5", "xbias.xrfbn", "xdet.dleak", "rref"}
    assert power["xcsa.x5"] == pytest.approx([9e-16, 36e-16])
    assert power["xbias.xrfbn"] == pytest.approx([16e-16 + 9e-16, 64e-16])
    assert spectra.group_power(power, r"xch\.xbias\.xrfbn|xch\.xcsa\.x5", lambda d: f"xch.{d}") == pytest.approx(
        [34e-16, 100e-16])


def test_group_with_no_device_fails():
    power = spectra.device_power(spectra.read_raw(CASES / "noise_block_raw.txt"))
    with pytest.raises(spectra.SpectrumError, match="no device"):
        spectra.group_power(power, r"xch\.xamp\..*")


def test_garbled_or_missing_raw_fails(tmp_path):
    text = (CASES / "noise_block_raw.txt").read_text()
    (tmp_path / "short.raw").write_text(text.rsplit("\n", 3)[0] + "\n")
    (tmp_path / "word.raw").write_text(text.replace("1.2e-08", "oops", 1))
    (tmp_path / "negative.raw").write_text(text.replace("3.0e-08", "-3.0e-08", 1))
    with pytest.raises(spectra.SpectrumError, match="values"):
        spectra.read_raw(tmp_path / "short.raw")
    with pytest.raises(spectra.SpectrumError, match="not a number"):
        spectra.read_raw(tmp_path / "word.raw")
    with pytest.raises(spectra.SpectrumError, match="not a noise density"):
        spectra.device_power(spectra.read_raw(tmp_path / "negative.raw"))
    with pytest.raises(spectra.SpectrumError, match="no raw file"):
        spectra.read_raw(tmp_path / "absent.raw")


def test_groups_of_the_new_terms_take_their_devices_only():
    shares = {"xch.xcsa.xm1": 20.0, "xch.xcsa.xm11": 2.0, "xch.xcsa.xm7": 0.5, "xch.xbias.xrfbn": 3.0,
              "xch.xbias.xmpn1": 0.5, "xch.xbias.xrbp": 1.0, "xch.xamp.xm1": 2.0, "xch.xamp.xrf1": 0.1}
    grouped = noise.group_shares(shares)
    assert grouped["input device"] == 20.0
    assert grouped["level shift and follower"] == 2.5
    assert grouped["vbn bias line"] == 3.5
    assert grouped["shaper amplifier"] == pytest.approx(2.1)
    assert grouped[noise.OTHER_GROUP] == pytest.approx(100 - 28.1)


def test_leakage_sweep_scales_the_currents_and_takes_the_measured_fractions():
    from model import sweeps
    run = {"noise": {**TT, "leakage": 1e-9, "feedback_current": 1e-9, "pz_current": 60e-9},
           "shot_table": {"leakage": [0.1e-9, 1e-9, 10e-9], "feedback_fraction": [0.05, 0.35, 0.55],
                          "pz_fraction": [0.06, 0.36, 0.56]}}
    low = sweeps.at_leakage(run, 0.1e-9)
    assert low["feedback_current"] == pytest.approx(0.1e-9) and low["pz_current"] == pytest.approx(6e-9)
    assert low["feedback_fraction"] == pytest.approx(0.05) and low["pz_fraction"] == pytest.approx(0.06)
    assert sweeps.at_leakage(run, 10e-9)["feedback_fraction"] == pytest.approx(0.55)
    with pytest.raises(ModelError, match="outside"):
        sweeps.at_leakage(run, 20e-9)
