import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools.ormex.headroom import thermal_voltage  # noqa: E402
from tools.records import RecordError, leakage_curves, threshold_curves  # noqa: E402

RECORDS = ROOT / "doc" / "records"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (4.8, 3.2)
DPI = 110


def read(name):
    """Rows of a record as dicts; the comment lines above the header are skipped."""
    path = RECORDS / name
    if not path.is_file():
        raise RecordError(f"{path}: no such record; run `make records` or `make model-sweeps` first")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise RecordError(f"{path}: no rows")
    return rows


def column(rows, name, where=None):
    try:
        return [float(row[name]) for row in rows if where is None or where(row)]
    except (KeyError, ValueError) as error:
        raise RecordError(f"column {name}: {error}") from None


def figure(xlabel, ylabel):
    fig, axes = plt.subplots(figsize=SIZE)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, linewidth=0.3)
    return fig, axes


def save(fig, out, name):
    fig.tight_layout()
    fig.savefig(out / name, dpi=DPI)
    plt.close(fig)


def pulse(out):
    rows = read("pulse.csv")
    fig, axes = figure("time after the hit (us)", "out - level before the hit (mV)")
    time = column(rows, "t_us")
    for corner in CORNERS:
        name = next(key for key in rows[0] if key.startswith(corner + "_code"))
        axes.plot(time, column(rows, name), color=COLOURS[corner], linewidth=1,
                  label=f"{corner}, gain code {name.removeprefix(corner + '_code')}")
    axes.set_xlim(-1, 10)
    axes.legend(fontsize=8)
    axes.set_title("10 fC hit at the calibrated codes", fontsize=9)
    save(fig, out, "pulse.png")


def inl(out):
    rows = read("inl.csv")
    fig, axes = figure("charge (fC)", "deviation from the fit (% of full scale)")
    for corner in CORNERS:
        at = lambda row, corner=corner: row["corner"] == corner  # noqa: E731
        code = next(row["code"] for row in rows if at(row))
        axes.plot(column(rows, "charge_fc", at), column(rows, "deviation_pct", at), "o-",
                  color=COLOURS[corner], label=f"{corner}, code {code}", markersize=3, linewidth=1)
    axes.axhline(0, color="black", linewidth=0.5)
    axes.legend(fontsize=8)
    axes.set_title("INL at the calibrated code", fontsize=9)
    save(fig, out, "inl.png")


def rest_level(out):
    curves = leakage_curves(RECORDS / "leakage.csv", ["rest_v"])
    fig, axes = figure("detector leakage (nA)", "rest level of out (V)")
    for corner in CORNERS:
        axes.plot(curves[corner]["leakage_na"], curves[corner]["rest_v"], "o-", color=COLOURS[corner], markersize=3,
                  linewidth=1, label=corner)
    axes.legend(fontsize=8)
    axes.set_title("rest level against leakage, nominal codes", fontsize=9)
    save(fig, out, "rest_level.png")


def vsd(out):
    curves = leakage_curves(RECORDS / "leakage.csv", ["vsd_mf_code8_mv", "vsd_mpz_code8_mv"])
    fig, axes = figure("detector leakage (nA)", "Vsd at gain code 8 (mV)")
    for corner in CORNERS:
        curve, colour = curves[corner], COLOURS[corner]
        axes.plot(curve["leakage_na"], curve["vsd_mf_code8_mv"], "o-", color=colour, markersize=3, linewidth=1,
                  clip_on=False)
        axes.plot(curve["leakage_na"], curve["vsd_mpz_code8_mv"], "s--", color=colour, markersize=3, linewidth=1,
                  clip_on=False)
        axes.axhline(3e3 * thermal_voltage(curve["temp_c"]), color=colour, linestyle="-.", linewidth=0.8)
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    handles += [Line2D([], [], color="black", linestyle=style, linewidth=1, label=label)
                for style, label in (("-", "Mf"), ("--", "Mpz"), ("-.", "3 UT"))]
    axes.legend(handles=handles, fontsize=7, ncol=2, loc="lower left")
    axes.set_xscale("log")
    axes.set_xlim(0.1, 5)
    axes.set_xticks([0.1, 0.2, 0.5, 1, 2, 5], ["0.1", "0.2", "0.5", "1", "2", "5"])
    axes.set_xticks([], minor=True)
    axes.set_ylim(0, 200)
    axes.set_title("Vsd of Mf and Mpz against leakage", fontsize=9)
    save(fig, out, "vsd_vs_leakage.png")


def by_corner(axes, rows, x, y, style="-", label=""):
    for corner in CORNERS:
        at = lambda row, corner=corner: row["corner"] == corner  # noqa: E731
        axes.plot(column(rows, x, at), column(rows, y, at), style, color=COLOURS[corner], linewidth=1,
                  markersize=3, label=f"{corner}{label}")


def enc_sweep(out, record, x, xlabel, name, title, scale="linear"):
    rows = read(record)
    fig, axes = figure(xlabel, "ENC (e rms)")
    by_corner(axes, rows, x, "enc_e", "-", ", kit's Mf noise")
    by_corner(axes, rows, x, "enc_full_shot_e", "--", ", Mf and Mpz at 2qI")
    axes.axhline(250, color="black", linewidth=0.8, linestyle=":")
    axes.set_xscale(scale)
    axes.legend(fontsize=6, ncol=2)
    axes.set_title(f"{title} (model)", fontsize=9)
    save(fig, out, name)


def enc_sweeps(out):
    enc_sweep(out, "enc_vs_peaking.csv", "peaking_us", "peaking time (us)", "enc_vs_peaking.png",
              "ENC against peaking time")
    enc_sweep(out, "enc_vs_detector_capacitance.csv", "c_detector_pf", "detector capacitance (pF)",
              "enc_vs_detector_capacitance.png", "ENC against detector capacitance")
    enc_sweep(out, "enc_vs_leakage.csv", "leakage_na", "detector leakage (nA)", "enc_vs_leakage.png",
              "ENC against leakage", scale="log")


def gain(out):
    rows = read("gain_vs_code.csv")
    fig, axes = figure("gain code", "charge gain (mV/fC)")
    by_corner(axes, rows, "gain_code", "gain_mv_fc", "o-")
    axes.axhspan(20 * 0.97, 20 * 1.03, color="grey", alpha=0.2, label="20 mV/fC +-3 %")
    axes.legend(fontsize=8)
    axes.set_title("gain against code, peaking code 1 (model)", fontsize=9)
    save(fig, out, "gain_vs_code.png")


def decomposition(out):
    rows = [row for row in read("enc_terms.csv") if row["corner"] == "tt"]
    groups = [row["group"] for row in rows]
    transistors = column(rows, "transistors_e")
    model = [float(row["model_e"]) if row["model_e"] else 0.0 for row in rows]
    fig, axes = plt.subplots(figsize=(6.4, 3.4))
    places = range(len(groups))
    axes.barh([place + 0.2 for place in places], transistors, height=0.4, color="tab:blue",
              label="transistors, .noise (noise bench)")
    axes.barh([place - 0.2 for place in places], model, height=0.4, color="tab:orange", label="model")
    axes.set_yticks(list(places), groups, fontsize=8)
    axes.invert_yaxis()
    axes.set_xlabel("ENC (e rms), each alone; total in quadrature")
    axes.grid(True, axis="x", linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title("ENC decomposition at tt", fontsize=9)
    save(fig, out, "enc_decomposition.png")


def threshold(out):
    curves = threshold_curves(RECORDS / "threshold_curve.csv")
    fig, (axes, errors) = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], SIZE[1] + 1.4),
                                       gridspec_kw={"height_ratios": (3, 1.4)})
    for corner, marker in zip(CORNERS, "osd"):
        curve = curves[corner]
        label = f"{corner}, gain code {curve['gain_code']}, k {curve['offset_code']}, s {curve['scale_code']}"
        axes.plot(curve["threshold_code"], curve["threshold_fc"], marker, color=COLOURS[corner], markersize=3,
                  linestyle="none", label=label)
        errors.plot(curve["threshold_code"], curve["error_fc"], marker + "-", color=COLOURS[corner], markersize=3,
                    linewidth=0.8)
    axes.plot([0, 63], [0.2, 6.5], color="black", linewidth=0.8, label="0.2 + 0.1 t fC")
    for limit in (-0.05, 0.05):
        errors.axhline(limit, color="black", linestyle="--", linewidth=0.8)
    axes.set_ylabel("threshold (fC)")
    errors.set_ylabel("error (fC)")
    errors.set_xlabel("threshold code t")
    for panel in (axes, errors):
        panel.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title("threshold after the equalisation at 1 and 5 fC\nschematic blocks with the extracted CSA core"
                   "\n`make threshold-curve`", fontsize=8)
    save(fig, out, "threshold_vs_code.png")


PLOTS = [pulse, inl, rest_level, vsd, enc_sweeps, gain, decomposition, threshold]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    for plot in PLOTS:
        plot(arguments.out)


if __name__ == "__main__":
    main()
