import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RECORDS = ROOT / "doc" / "records"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (4.8, 3.2)
DPI = 110


class RecordError(ValueError):
    pass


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


def leakage(out):
    rows = read("leakage.csv")
    at_tt = lambda row: row["corner"] == "tt"  # noqa: E731
    current = column(rows, "leakage_na", at_tt)
    fig, axes = figure("detector leakage (nA)", "rest level of out (V)")
    axes.plot(current, column(rows, "rest_v", at_tt), "o-", color=COLOURS["tt"], markersize=3, linewidth=1,
              label="tt, nominal codes")
    for corner in ("ss_cold", "ff_hot"):
        at = lambda row, corner=corner: row["corner"] == corner  # noqa: E731
        axes.plot(column(rows, "leakage_na", at), column(rows, "rest_v", at), "s", color=COLOURS[corner],
                  markersize=4, label=f"{corner}, 1 nA")
    axes.legend(fontsize=8)
    axes.set_title("rest level against leakage", fontsize=9)
    save(fig, out, "rest_level.png")


PLOTS = [pulse, inl, leakage]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    for plot in PLOTS:
        plot(arguments.out)


if __name__ == "__main__":
    main()
