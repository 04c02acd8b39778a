import csv
import json
import os
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import enc
from tools.ormex import channel, netlist, noise, pulse, spice, wrdata
from tools.records import TERMS

CORNERS = ("tt", "ss_cold", "ff_hot")
RUNS = ROOT / "build" / "signoff" / "ormex.sim.model" / "spec" / "model"
RECORDS = ROOT / "doc" / "records"
PEAKING_US = [0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.25, 1.5, 1.75, 2.0]
DETECTOR_PF = [1, 2, 3, 4, 5, 6, 8, 10]
LEAKAGE_NA = [0.1, 0.2, 0.5, 1, 2, 5, 10]
TARGET_V_C = 20e-3 / 1e-15
# transistor runs at tt beside the model: (detector capacitance in pF, leakage in nA), the bench's point first
CHECKS = [(3.0, 1.0), (1.5, 1.0), (6.0, 1.0), (3.0, 0.2), (3.0, 5.0)]
TT = ("tt", "nom", 27, 1.8)
CHECK_RUNS = ROOT / "build" / "model_sweeps"


def bench_run(corner):
    """Parameters that the model bench finds at one corner, read right after its run."""
    done = subprocess.run(["signoff", "sim", "signoff/ormex.toml", "model", "--corner", corner, "--samples", "0"],
                          cwd=ROOT, capture_output=True, text=True)
    path = RUNS / corner / "model_parameters.json"
    if done.returncode != 0 or not path.is_file():
        raise SystemExit(f"model bench failed at {corner}:\n{done.stdout}{done.stderr}")
    return json.loads(path.read_text())


def at_peaking(noise, peaking_s):
    """Rd and Ri scale with the peaking time, the capacitors stay."""
    scale = peaking_s / noise["peaking_time"]
    return {**noise, "peaking_time": peaking_s, "r_differentiator": noise["r_differentiator"] * scale,
            "r_integrator": noise["r_integrator"] * scale}


def at_leakage(run, leakage_a):
    """Mf carries the leakage and Mpz N times it. Their shares of 2qI are those measured on each alone
    at the currents of that leakage."""
    noise, table = run["noise"], run["shot_table"]
    scale = leakage_a / noise["leakage"]
    return {**noise, "leakage": leakage_a, "feedback_current": noise["feedback_current"] * scale,
            "pz_current": noise["pz_current"] * scale,
            "feedback_fraction": enc.fraction_at(table["leakage"], table["feedback_fraction"], leakage_a),
            "pz_fraction": enc.fraction_at(table["leakage"], table["pz_fraction"], leakage_a)}


def at_code(run, code):
    bits = [(code >> bit) & 1 for bit in range(4)]
    c_feedback = run["c_cell"] + sum(c for c, on in zip(run["c_units"], bits) if on)
    c_parked = sum(c for c, on in zip(run["c_units"], bits) if not on)
    noise = run["noise"]
    c_total = noise["c_detector"] + run["c_gate"] + c_feedback + c_parked + run["c_inj"]
    return {**run["gain"], "c_feedback": c_feedback, "c_total": c_total,
            "rise_time": enc.rise_time(run["c_out"], c_total, noise["gm"], c_feedback)}


def detector(c_pf):
    """The detector model with its capacitor changed, and nothing else; the leakage is its parameter."""
    text = (ROOT / "benches" / "detector.spice").read_text()
    if text.count("cdet in vss 3p") != 1:
        raise SystemExit("benches/detector.spice no longer holds 'cdet in vss 3p' once")
    return text.replace("cdet in vss 3p", f"cdet in vss {c_pf:g}p")


def transistor_run(c_pf, leakage_na):
    """The channel's .noise and 1 fC gain at tt and the nominal codes, as the model bench makes them, with
    another detector. Returns (ENC in e, the detector model's capacitance and leakage at the operating point,
    {noise group: its ENC alone in e})."""
    work = CHECK_RUNS / f"c{c_pf:g}pf_i{leakage_na:g}na"
    os.environ.update(channel.outside_signoff(work, "tt", *TT))
    (work / "detector.spice").write_text(detector(c_pf))
    stock = f".include {ROOT / 'benches' / 'detector.spice'}"

    def deck(title, body):
        text = channel.deck(title, body, channel.NOMINAL_GAIN_CODE, peaking_code=channel.NOMINAL_PEAKING_CODE,
                            leakage=leakage_na * 1e-9)
        if text.count(stock) != 1:
            raise SystemExit("the channel deck no longer includes benches/detector.spice once")
        return text.replace(stock, f".include {work / 'detector.spice'}")

    body = ["vnin nin 0 dc 0 ac 1", "rnin nin 0 1g", ".control", "set num_threads=1", "op",
            "let c_det = @c.xdet.cdet[capacitance] + @c.xdet.cwin[capacitance]", "let i_det = @d.xdet.dleak[id]",
            "print c_det i_det", "noise v(out) vnin dec 20 1 100meg 1", "setplot noise1",
            "wrdata onoise.dat onoise_spectrum", "setplot noise2", "print all", ".endc"]
    found = spice.run(deck("ormex model check noise", body), work, "noise", expect=["c_det", "i_det"]).figures
    f, (density,) = wrdata.read_real(work / "onoise.dat")
    body = [channel.hit_source("ihit", [(2e-6, 1.0)]), ".control", "set num_threads=1", "tran 5n 14u 0 50n",
            "wrdata hit.dat v(out)", ".endc"]
    spice.run(deck("ormex model check hit", body), work, "hit")
    t, (out,) = wrdata.read_real(work / "hit.dat")
    height, _ = pulse.peak_height(t, out, 2e-6, 10e-6, base=1.5e-6)
    enc_e = noise.enc_electrons(noise.output_rms(f, density), height / 1e-15)
    shares = netlist.merged_shares(noise.device_shares(found), (work / "cells.spice").read_text(),
                                   (ROOT / "ip" / "ormex_csa.spice").read_text())
    groups = {group: noise.group_enc(enc_e, share) for group, share in noise.group_shares(shares).items()}
    return enc_e, found["c_det"], abs(found["i_det"]), groups


def checks(run):
    """Model against transistors at other detectors, from the model bench's block runs at tt alone."""
    with ProcessPoolExecutor(2) as pool:
        measured = list(pool.map(transistor_run, *zip(*CHECKS)))
    rows, group_rows = [], []
    for (c_pf, leakage_na), (enc_transistors, c_detector, leakage, groups) in zip(CHECKS, measured):
        parameters = {**at_leakage(run, leakage), "c_detector": c_detector}
        terms = enc.terms(parameters)
        enc_model = enc.total(terms)
        rows.append([c_pf, leakage_na, f"{1e12 * c_detector:.3f}", f"{1e9 * leakage:.4f}", f"{enc_model:.2f}",
                     f"{enc_transistors:.2f}", f"{100 * (enc_model / enc_transistors - 1):.2f}"])
        for group, enc_group in groups.items():
            names = TERMS.get(group, ())
            model_group = f"{sum(terms[name] ** 2 for name in names) ** 0.5:.1f}" if names else ""
            group_rows.append([c_pf, leakage_na, group, f"{enc_group:.1f}", model_group])
    return rows, group_rows


def write(name, header, rows, source, what="Figures from the model."):
    RECORDS.mkdir(parents=True, exist_ok=True)
    with (RECORDS / name).open("w", newline="") as out:
        out.write(f"# written by make model-sweeps (model/sweeps.py) from {source}. {what}\n")
        writer = csv.writer(out, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


def main():
    runs = {corner: bench_run(corner) for corner in CORNERS}
    source = "the model bench's block runs (signoff sim signoff/ormex.toml model --corner tt, ss_cold, ff_hot)"

    rows, group_rows = checks(runs["tt"])
    tt_source = "the model bench's block runs at tt (signoff sim signoff/ormex.toml model --corner tt)"
    beside = ("Model beside a transistor .noise of the schematic channel with the extracted CSA core at tt, gain code 8,"
              " peaking code 1, with the detector model's capacitor or leakage changed (build/model_sweeps).")
    write("model_vs_transistors.csv", ["c_detector_pf", "leakage_na", "c_detector_at_in_pf", "leakage_at_op_na",
                                      "enc_model_e", "enc_transistors_e", "error_pct"], rows, tt_source, beside)
    write("model_groups_vs_transistors.csv", ["c_detector_pf", "leakage_na", "group", "transistors_e", "model_e"],
          group_rows, tt_source, beside + " Each group's ENC alone, the transistors' from the device shares.")
    term_names = [f"enc_{name}_e" for name in enc.TERMS]

    rows = []
    for corner, run in runs.items():
        for peaking_us in PEAKING_US:
            noise = at_peaking(run["noise"], peaking_us * 1e-6)
            terms = enc.terms(noise)
            rows.append([corner, peaking_us, f"{enc.total(terms):.2f}", f"{enc.enc(noise, full_shot=True):.2f}",
                         *(f"{terms[name]:.2f}" for name in enc.TERMS)])
    write("enc_vs_peaking.csv", ["corner", "peaking_us", "enc_e", "enc_full_shot_e", *term_names], rows, source)

    rows = []
    for corner, run in runs.items():
        for detector_pf in DETECTOR_PF:
            noise = {**run["noise"], "c_detector": detector_pf * 1e-12}
            rows.append([corner, detector_pf, f"{enc.enc(noise):.2f}", f"{enc.enc(noise, full_shot=True):.2f}"])
    write("enc_vs_detector_capacitance.csv", ["corner", "c_detector_pf", "enc_e", "enc_full_shot_e"], rows, source)

    rows = []
    for corner, run in runs.items():
        for leakage_na in LEAKAGE_NA:
            noise = at_leakage(run, leakage_na * 1e-9)
            rows.append([corner, leakage_na, f"{enc.enc(noise):.2f}", f"{enc.enc(noise, full_shot=True):.2f}"])
    write("enc_vs_leakage.csv", ["corner", "leakage_na", "enc_e", "enc_full_shot_e"], rows, source)

    rows = []
    for corner, run in runs.items():
        for code in range(16):
            parameters = at_code(run, code)
            rows.append([corner, code, f"{1e15 * parameters['c_feedback']:.2f}",
                         f"{1e-12 * enc.gain(parameters):.4f}", f"{enc.gain_error_pct(parameters, TARGET_V_C):.2f}"])
    write("gain_vs_code.csv", ["corner", "gain_code", "cf_ff", "gain_mv_fc", "error_pct"], rows,
          source + f", peaking code {runs['tt']['peaking_code']}")


if __name__ == "__main__":
    main()
