import csv
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import enc

CORNERS = ("tt", "ss_cold", "ff_hot")
RUNS = ROOT / "build" / "signoff" / "ormex.sim.model" / "spec" / "model"
RECORDS = ROOT / "doc" / "records"
PEAKING_US = [0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.25, 1.5, 1.75, 2.0]
DETECTOR_PF = [1, 2, 3, 4, 5, 6, 8, 10]
LEAKAGE_NA = [0.1, 0.2, 0.5, 1, 2, 5, 10]
TARGET_V_C = 20e-3 / 1e-15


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


def at_leakage(noise, leakage_a):
    """Mf carries the leakage and Mpz N times it. Their shares of 2qI are held."""
    scale = leakage_a / noise["leakage"]
    return {**noise, "leakage": leakage_a, "feedback_current": noise["feedback_current"] * scale,
            "pz_current": noise["pz_current"] * scale}


def at_code(run, code):
    bits = [(code >> bit) & 1 for bit in range(4)]
    c_feedback = run["c_cell"] + sum(c for c, on in zip(run["c_units"], bits) if on)
    c_parked = sum(c for c, on in zip(run["c_units"], bits) if not on)
    noise = run["noise"]
    c_total = noise["c_detector"] + run["c_gate"] + c_feedback + c_parked + run["c_inj"]
    return {**run["gain"], "c_feedback": c_feedback, "c_total": c_total,
            "rise_time": enc.rise_time(run["c_out"], c_total, noise["gm"], c_feedback)}


def write(name, header, rows, source):
    RECORDS.mkdir(parents=True, exist_ok=True)
    with (RECORDS / name).open("w", newline="") as out:
        out.write(f"# written by make model-sweeps (model/sweeps.py) from {source}. Figures from the model.\n")
        writer = csv.writer(out, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


def main():
    runs = {corner: bench_run(corner) for corner in CORNERS}
    source = "the model bench's block runs (signoff sim signoff/ormex.toml model --corner tt, ss_cold, ff_hot)"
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
            noise = at_leakage(run["noise"], leakage_na * 1e-9)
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
