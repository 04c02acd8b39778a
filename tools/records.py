import argparse
import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


from tools.ormex import linearity, netlist, noise, pulse, spice, wrdata

CORNERS = ("tt", "ss_cold", "ff_hot")
BENCHES = ("linearity", "noise", "model")
CONFIG = "signoff/ormex.toml"
RUNS = ROOT / "build" / "records"
RECORDS = ROOT / "doc" / "records"

# benches/linearity.py places its hits here; the pulse is its 10 fC hit
PULSE_SPAN = (-2e-6, 12e-6)
PULSE_STEP = 20e-9
INL_CHARGES_FC = (1.0, 2.0, 5.0, 10.0, 15.0, 20.0)
INL_FIRST = 5e-6
INL_SPACING = 30e-6


def run_folder(bench, corner):
    return RUNS / f"{bench}-{corner}"


def simulate(bench, corner):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "--out", str(run_folder(bench, corner)), "-j", "1"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # a row judged outside its corners (function_tt at ss_cold) exits 1 with its figures written
    judged = result.returncode == 1 and "missed on" in result.stdout and "error" not in result.stdout.lower()
    if result.returncode != 0 and not judged:
        raise SystemExit(f"{' '.join(command)} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")


def case_folder(bench, corner):
    found = sorted((run_folder(bench, corner) / "spec" / bench).glob(f"{corner}*"))
    if len(found) != 1:
        raise SystemExit(f"{run_folder(bench, corner)}: expected one case folder for {corner}, found {len(found)}")
    return found[0]


def figures(log):
    values = {}
    for line in Path(log).read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                values[name.strip()] = float(value)
            except ValueError:
                values[name.strip()] = value.strip()
    return values


class RecordError(ValueError):
    """A record is missing, lacks a row or column, or holds a value that is not a number."""


def write_record(path, comments, columns, rows):
    """A record: its '#' comment lines (where it came from), then columns and rows as CSV."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as file:
        file.writelines(f"# {line}\n" for line in comments)
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)


def corner_rows(path, names, make, what):
    """{corner: [{name: float}]} of a record's rows, for the named columns; a corner of the three with
    fewer than two rows fails, as does a missing record, column or number, or a row with extra values."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record; run `make {make}` first")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    curves = {}
    for row in csv.DictReader(lines):
        try:
            corner = row["corner"]
            values = {name: float(row[name]) for name in names}
        except KeyError as error:
            raise RecordError(f"{path}: no column {error}") from None
        except (TypeError, ValueError):
            raise RecordError(f"{path}: a value that is not a number in {row}") from None
        if None in row:
            raise RecordError(f"{path}: more values than columns in {row}")
        curves.setdefault(corner, []).append(values)
    missing = [corner for corner in CORNERS if len(curves.get(corner, [])) < 2]
    if missing:
        raise RecordError(f"{path}: fewer than two {what} at {', '.join(missing)}")
    return curves


def leakage_curves(path, names):
    """{corner: {name: [values by rising leakage]}} of leakage.csv for leakage_na and the named columns,
    with temp_c, the corner's one temperature, as a number."""
    curves = corner_rows(path, ("temp_c", "leakage_na", *names), "leakage", "leakages")
    found = {}
    for corner, points in curves.items():
        temperatures = {point["temp_c"] for point in points}
        if len(temperatures) != 1:
            raise RecordError(f"{path}: {corner} at more than one temperature: {sorted(temperatures)}")
        points.sort(key=lambda point: point["leakage_na"])
        found[corner] = {"temp_c": temperatures.pop(),
                         **{name: [point[name] for point in points] for name in ("leakage_na", *names)}}
    return found


THRESHOLD_SETTINGS = ("temp_c", "peaking_code", "gain_code", "gain_mv_fc", "offset_code", "scale_code")
THRESHOLD_POINTS = ("threshold_code", "target_fc", "threshold_fc", "error_fc")


def threshold_curves(path):
    """{corner: {setting: value, point: [values by rising threshold code]}} of threshold_curve.csv, where the
    settings (temperature, calibrated codes and gain, trims) are one per corner and each target is 0.2 + 0.1 t fC."""
    curves = corner_rows(path, (*THRESHOLD_SETTINGS, *THRESHOLD_POINTS), "threshold-curve", "threshold codes")
    for corner, points in curves.items():
        for values in points:
            if any(not value.is_integer() for name, value in values.items() if name.endswith("_code")):
                raise RecordError(f"{path}: a code that is not an integer at {corner}: {values}")
            values.update({name: int(value) for name, value in values.items() if name.endswith("_code")})
            if abs(values["target_fc"] - (0.2 + 0.1 * values["threshold_code"])) > 1e-6:
                raise RecordError(f"{path}: target {values['target_fc']} fC is not 0.2 + 0.1 t fC at {corner}")
    found = {}
    for corner, points in curves.items():
        settings = {}
        for name in THRESHOLD_SETTINGS:
            seen = {point[name] for point in points}
            if len(seen) != 1:
                raise RecordError(f"{path}: {corner} has more than one {name}: {sorted(seen)}")
            settings[name] = seen.pop()
        points.sort(key=lambda point: point["threshold_code"])
        codes = [point["threshold_code"] for point in points]
        if len(set(codes)) != len(codes):
            raise RecordError(f"{path}: {corner} has a threshold code twice")
        found[corner] = {**settings, **{name: [point[name] for point in points] for name in THRESHOLD_POINTS}}
    return found


def header(handle, what, bench):
    handle.write(f"# generated by tools/records.py from `signoff sim {CONFIG} {bench} --corner C --samples 0`,"
                 f" C in {', '.join(CORNERS)}, schematic channel with the extracted CSA core: {what}\n")


def calibrated_run(corner):
    case = case_folder("linearity", corner)
    code = int(figures(case / "command.log")["code"])
    t, waves = wrdata.read_real(case / f"linearity{code}.dat", n_vectors=8)
    return code, t, waves[0]


def pulses():
    grid = np.arange(PULSE_SPAN[0], PULSE_SPAN[1] + PULSE_STEP / 2, PULSE_STEP)
    hit = INL_FIRST + INL_CHARGES_FC.index(10.0) * INL_SPACING
    columns, rest, codes = {}, {}, {}
    for corner in CORNERS:
        codes[corner], t, out = calibrated_run(corner)
        rest[corner] = pulse.baseline(t, out, INL_FIRST - 1e-6, INL_FIRST)
        base = pulse.baseline(t, out, hit - 1e-6, hit)
        columns[corner] = 1e3 * (np.interp(hit + grid, t, out) - base)
    with open(RECORDS / "pulse.csv", "w", newline="") as handle:
        header(handle, "10 fC hit at the calibrated codes, out minus its level before the hit in mV", "linearity")
        writer = csv.writer(handle)
        writer.writerow(["t_us"] + [f"{corner}_code{codes[corner]}" for corner in CORNERS])
        for index, time in enumerate(grid):
            writer.writerow([f"{1e6 * time:.3f}"] + [f"{columns[c][index]:.3f}" for c in CORNERS])
    with open(RECORDS / "rest_level.csv", "w", newline="") as handle:
        header(handle, "rest level of out before the first hit, calibrated codes, 1 nA leakage", "linearity")
        writer = csv.writer(handle)
        writer.writerow(["corner", "code", "rest_v"])
        for corner in CORNERS:
            writer.writerow([corner, codes[corner], f"{rest[corner]:.4f}"])


def inl():
    rows = []
    for corner in CORNERS:
        code, t, out = calibrated_run(corner)
        hits = [INL_FIRST + index * INL_SPACING for index in range(len(INL_CHARGES_FC))]
        peaks = [pulse.peak_height(t, out, time, 10e-6)[0] for time in hits]
        slope, offset = np.polyfit(INL_CHARGES_FC, peaks, 1)
        full = slope * INL_CHARGES_FC[-1] + offset
        inl_pct = linearity.inl_pct(INL_CHARGES_FC, peaks)
        for charge, peak in zip(INL_CHARGES_FC, peaks):
            deviation = 100 * (peak - (slope * charge + offset)) / full
            rows.append([corner, code, charge, f"{1e3 * peak:.3f}", f"{deviation:.4f}", f"{inl_pct:.4f}"])
    with open(RECORDS / "inl.csv", "w", newline="") as handle:
        header(handle, "hits of 1 to 20 fC at the calibrated code, deviation from the least-squares line", "linearity")
        writer = csv.writer(handle)
        writer.writerow(["corner", "code", "charge_fc", "peak_mv", "deviation_pct", "inl_pct"])
        writer.writerows(rows)


# the model's terms of each noise group
TERMS = {
    "input device": ("thermal", "induced_gate", "correlation", "flicker"),
    "detector shot": ("detector",),
    "feedback device Mf": ("feedback",),
    "fold sink and load": ("fold",),
    "pole-zero device Mpz": ("pz",),
    "Rd": ("rd",),
    "Ri": ("ri",),
    "vbn bias line": ("vbn_line",),
    "level shift and follower": ("level_shift",),
    "shaper amplifier": ("shaper_amp",),
}


def transistor_groups(case):
    """Share of the output noise power of each group, from the noise bench's .noise summary."""
    shares = netlist.merged_shares(noise.device_shares(spice.figures((case / "noise.log").read_text())),
                                   (case / "cells.spice").read_text(), (ROOT / "ip" / "ormex_csa.spice").read_text())
    return noise.group_shares(shares)


def shares():
    rows = []
    for corner in CORNERS:
        case = case_folder("noise", corner)
        measured = figures(case / "command.log")
        model = figures(case_folder("model", corner) / "command.log")
        for group, share in transistor_groups(case).items():
            terms = TERMS.get(group, ())
            model_e = sum(model[f"enc_{term}_e"] ** 2 for term in terms) ** 0.5 if terms else ""
            rows.append([corner, group, f"{share:.2f}", f"{measured['enc_e'] * (share / 100) ** 0.5:.1f}",
                         model_e if model_e == "" else f"{model_e:.1f}"])
        rows.append([corner, "total", "100.00", f"{measured['enc_e']:.1f}", f"{model['enc_model_e']:.1f}"])
    with open(RECORDS / "enc_terms.csv", "w", newline="") as handle:
        header(handle, "each group's ENC alone from .noise at the calibrated codes (noise bench), beside the model's"
               " terms at gain code 8 and peaking code 1 (`signoff sim ... model`)", "noise")
        writer = csv.writer(handle)
        writer.writerow(["corner", "group", "share_pct", "transistors_e", "model_e"])
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--reuse", nargs="*", default=[], choices=BENCHES,
                        help="read these benches' runs already in build/records")
    arguments = parser.parse_args()

    cases = [(bench, corner) for bench in BENCHES for corner in CORNERS if bench not in arguments.reuse]
    if cases:
        with ThreadPoolExecutor(arguments.jobs) as pool:
            list(pool.map(lambda case: simulate(*case), cases))

    RECORDS.mkdir(parents=True, exist_ok=True)
    pulses()
    inl()
    shares()


if __name__ == "__main__":
    main()
