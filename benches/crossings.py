import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools.ormex import calibrate, channel, spice

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech"

# name: process, res and cap, temperature, supply, why
CROSSINGS = {
    "ss_1v98_0c": ("ss", "high", 0, 1.98, "slow and cold at high supply"),
    "ff_1v62_70c": ("ff", "low", 70, 1.62, "CSA and shaper headroom: fast and hot at low supply"),
    "ss_1v62_70c": ("ss", "high", 70, 1.62, "noise: slow and hot"),
    "tt_passives_high": ("tt", "high", 27, 1.8, "passives against transistors"),
    "tt_passives_low": ("tt", "low", 27, 1.8, "passives against transistors"),
    "ss_passives_low": ("ss", "low", 0, 1.62, "passives against transistors"),
    "ff_passives_high": ("ff", "high", 70, 1.98, "passives against transistors"),
}
RESET_CORNERS = ["ss_cold", "ff_hot"]
RESET_CODES = [0, 7]
BLOCKS = ["csa_reset", "csa_loop", "csa_start", "shaper", "shaper_loop", "inj"]
CHANNEL = {"chain": ("deck", "benches/chain.sp", "benches/chain.py"),
           "noise": ("command", None, "benches/noise.py"),
           "linearity": ("command", None, "benches/linearity.py")}
# the figures a channel bench's row of the report shows
KEY_FIGURES = {
    "chain": ["peak_mv", "inj_peak_mv", "return_edge_pct", "inj_repeat_pct"],
    "noise": ["peaking_code", "code", "gain_mv_fc", "peaking_us", "enc_e", "enc_full_shot_e", "tau_f_us"],
    "linearity": ["peaking_code", "code", "inl_pct", "headroom_least_mv", "out_margin_mv_cal"],
}
LEAVES = channel.LEAVES
# the function row's window for the self-test, and the margin every crossing keeps inside the peaking window
SELF_TEST_MV = (170.0, 230.0)
PEAKING_MARGIN_PCT = 3.0
# --leakages: the linearity bench at the headroom crossing with the detector's leakage set (SIGNOFF_ILEAK)
LEAKAGE_CROSSINGS = ["ff_1v62_70c"]
LEAKAGES = ["0.1n", "1n", "5n"]
HEADROOM_MV = 50.0
LEAST = re.compile(r"^headroom least: (\S+) (\S+) (\S+)\s*$", re.M)
REPORT = ROOT / "doc" / "crossings.md"


def prepare(work, crossing):
    process, passives, temp, vdd, _ = CROSSINGS[crossing]
    return channel.outside_signoff(work, crossing, process, passives, temp, vdd)


def absolute_includes(lines):
    return [f".include {ROOT / line.split()[1]}" if line.startswith(".include ") and not line.split()[1].startswith("/")
            else line for line in lines]


def run_block(crossing, block):
    work = ROOT / "build" / "crossings" / crossing / block
    env = prepare(work, crossing)
    # leaf benches probe devices by their schematic names, so they run on the schematics
    text = channel.block_deck(ROOT / "benches" / "blocks" / f"{block}.sp", [f".include {env['SIGNOFF_HEADER']}"],
                              {leaf: ROOT / "ip" / f"{leaf}.spice" for leaf in LEAVES})
    return spice.run(text, work, "run").figures


def channel_folder(crossing, bench, leakage=None):
    return ROOT / "build" / "crossings" / crossing / (bench if leakage is None else f"{bench}_ileak_{leakage}")


def run_channel(crossing, bench, leakage=None):
    work = channel_folder(crossing, bench, leakage)
    env = prepare(work, crossing)
    if leakage is not None:
        env["SIGNOFF_ILEAK"] = leakage
    kind, deck_path, script = CHANNEL[bench]
    if kind == "deck":
        title, *body = (ROOT / deck_path).read_text().splitlines()
        deck = [title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
                *absolute_includes(body)]
        spice.run("\n".join(deck) + "\n", work, "run", timeout=7200)
    done = subprocess.run([sys.executable, script], cwd=ROOT, env=env, capture_output=True, text=True, timeout=3600)
    (work / "script.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"{script} exited {done.returncode}: {(done.stdout + done.stderr).strip().splitlines()[-1:]}")
    figures = spice.figures(done.stdout)
    return {name: value for name, value in figures.items() if name in KEY_FIGURES[bench]}


def run_leakage(crossing, bench, leakage):
    """A channel bench at a crossing and a leakage; the linearity bench's row adds the device of its least headroom."""
    figures = run_channel(crossing, bench, leakage)
    if bench == "linearity":
        found = LEAST.findall((channel_folder(crossing, bench, leakage) / "script.log").read_text())
        if not found:
            raise RuntimeError(f"no 'headroom least' line in {channel_folder(crossing, bench, leakage) / 'script.log'}")
        figures["headroom_least"] = " ".join(found[-1])
    return figures


def run_reset_codes(bench):
    """One bench at both extremes with the reset codes, in turn, since signoff sim has one folder a bench.

    signoff sim exits 1 when a row it prints is missed, so its figures are read from the run folders.
    """
    found = {}
    for corner in RESET_CORNERS:
        codes = ",".join(str(code) for code in RESET_CODES)
        done = subprocess.run(["signoff", "sim", "signoff/ormex.toml", bench, "--corner", corner, "--at", f"rcode={codes}"],
                              cwd=ROOT, capture_output=True, text=True, timeout=7200)
        for code in RESET_CODES:
            folder = ROOT / "build" / "signoff" / f"ormex.sim.{bench}" / "spec" / bench / f"{corner}_rcode_{float(code)}"
            logs = [folder / name for name in ("command.log", "post.log") if (folder / name).is_file()]
            figures = {}
            for log in logs:
                figures.update(spice.figures(log.read_text()))
            if not figures:
                lines = (done.stdout + done.stderr).strip().splitlines()
                raise RuntimeError(f"no figures in {folder} (signoff sim exited {done.returncode}: {lines[-1:]})")
            found.update({f"{name}@{corner}_rcode{code}": value for name, value in figures.items()
                          if name in KEY_FIGURES[bench]})
    return found


def job(task):
    kind, *args = task
    try:
        result = {"block": run_block, "channel": run_channel, "reset": run_reset_codes,
                  "leakage": run_leakage}[kind](*args)
        return task, result, None
    except Exception as error:  # every failure is recorded, none is skipped
        return task, None, f"{type(error).__name__}: {error}"


def figure_text(value):
    return f"{value:.5g}" if isinstance(value, float) else str(value)


def recorded(path):
    """The runs of an earlier report, (task, figures, error), read back from its table of runs."""
    if not path.is_file():
        return []
    results, inside = [], False
    for line in path.read_text().splitlines():
        if line == "| Run | Figures |":
            inside = True
        elif inside and line.startswith("| ") and line != "|---|---|":
            label, text = line[2:-2].split(" | ", 1)
            if text.startswith("FAILED: "):
                results.append((tuple(label.split()), None, text[len("FAILED: "):]))
                continue
            figures = {}
            for item in text.split(", "):
                name, value = item.split(" = ", 1)
                try:
                    figures[name] = float(value)
                except ValueError:
                    figures[name] = value
            results.append((tuple(label.split()), figures, None))
        elif inside and line != "|---|---|":
            break
    if not results:
        raise SystemExit(f"no table of runs in {path}")
    return results


def report(results):
    lines = [
        "# Crossings",
        "",
        "Written by `make crossings` (benches/crossings.py), which ran each bench below once, outside sign-off.",
        "In the channel benches the CSA is its extracted layout (capacitance only) and the other blocks are",
        "schematics, as in the sign-off runs; the leaf benches run on the schematics. Nothing here gates CI.",
        "A failed run is listed with its reason.",
        "",
        "| Crossing | Process | Passives | Temperature | Supply | Why |",
        "|---|---|---|---|---|---|",
    ]
    for name, (process, passives, temp, vdd, why) in CROSSINGS.items():
        lines.append(f"| {name} | {process} | {passives} | {temp} C | {vdd} V | {why} |")
    lines += ["", "| Run | Figures |", "|---|---|"]
    for task, figures, error in results:
        label = " ".join(str(a) for a in task)
        if error:
            lines.append(f"| {label} | FAILED: {error} |")
        else:
            lines.append(f"| {label} | {', '.join(f'{k} = {figure_text(v)}' for k, v in figures.items())} |")
    lines += summary(results)
    lines += leakage_summary(results)
    return "\n".join(lines) + "\n"


def summary(results):
    """Each crossing's calibrated peaking time and 10 fC self-test against their windows."""
    found = {}
    for task, figures, error in results:
        if task[0] == "channel" and not error:
            found.setdefault(task[1], {}).update({f"{task[2]}.{name}": value for name, value in figures.items()})
    lines = ["", "| Crossing | Peaking (us) | Inside 0.8 to 1.25 us | Self-test (mV) | Inside 170 to 230 mV |",
             "|---|---|---|---|---|"]
    for name in CROSSINGS:
        figures = found.get(name, {})
        cells = []
        for key, window, least in (("noise.peaking_us", calibrate.PEAKING_WINDOW_US, PEAKING_MARGIN_PCT),
                                   ("chain.inj_peak_mv", SELF_TEST_MV, 0.0)):
            if key not in figures:
                cells += ["not run", "not run"]
                continue
            margin = calibrate.window_margin_pct(figures[key], window)
            verdict = "yes" if margin >= least else "NO"
            cells += [f"{figures[key]:.4g}", f"{verdict}, {margin:.1f} %"]
        lines.append(f"| {name} | {' | '.join(cells)} |")
    lines += ["", f"A peaking time must lie at least {PEAKING_MARGIN_PCT:g} % inside its window; the margin is"
              " taken from the nearer end."]
    return lines


def leakage_summary(results):
    """The least headroom of the CSA's signal path and its device at each leakage run, against HEADROOM_MV."""
    runs = [(task, figures, error) for task, figures, error in results if task[0] == "leakage"]
    if not runs:
        return []
    lines = ["", "The leakage rows (`benches/crossings.py --leakages`, or `--leakages-only` for them alone) ran the",
             "linearity bench with SIGNOFF_ILEAK set to the detector's leakage. Its least headroom is the smallest",
             "Vds - Vdsat of the CSA's signal path at rest and at 20 fC (q20), at gain codes 0, 15 and the calibrated",
             "one (cal).",
             "", f"| Crossing | Leakage | Least headroom (mV) | Device, window, code | At least {HEADROOM_MV:g} mV |",
             "|---|---|---|---|---|"]
    for (_, crossing, _, leakage), figures, error in runs:
        if error or "headroom_least_mv" not in figures or "headroom_least" not in figures:
            lines.append(f"| {crossing} | {leakage} | FAILED | | NO |")
            continue
        least = figures["headroom_least_mv"]
        verdict = "yes" if least >= HEADROOM_MV else "NO"
        lines.append(f"| {crossing} | {leakage} | {least:.1f} | {figures['headroom_least']} | {verdict} |")
    return lines


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--only", nargs="*", default=None, help="crossing names to run")
    parser.add_argument("--leakages", nargs="*", default=None, metavar="ILEAK",
                        help=f"add the linearity bench at {', '.join(LEAKAGE_CROSSINGS)} at these leakages "
                             f"(default {' '.join(LEAKAGES)})")
    parser.add_argument("--leakages-only", action="store_true",
                        help="run only the leakage runs and keep the other rows of doc/crossings.md")
    args = parser.parse_args(argv)
    leakages = args.leakages or (LEAKAGES if args.leakages == [] or args.leakages_only else [])
    for leakage in leakages:
        try:
            channel.leakage_value(leakage)
        except ValueError as error:
            raise SystemExit(str(error)) from None
    if not KIT.is_dir():
        raise SystemExit(f"no kit under {KIT}")
    names = args.only or list(CROSSINGS)
    unknown = set(names) - set(CROSSINGS)
    if unknown:
        raise SystemExit(f"unknown crossings: {sorted(unknown)}")
    tasks = []
    if not args.leakages_only:
        tasks += [("block", name, block) for name in names for block in BLOCKS]
        tasks += [("channel", name, bench) for name in names for bench in CHANNEL]
        if args.only is None:
            tasks += [("reset", bench) for bench in ("chain", "linearity")]
    tasks += [("leakage", name, "linearity", leakage) for name in LEAKAGE_CROSSINGS if name in names
              for leakage in leakages]
    if not tasks:
        raise SystemExit("no runs: --leakages-only needs a crossing of " + ", ".join(LEAKAGE_CROSSINGS))
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(job, tasks))
    if args.leakages_only:
        # the other rows as the report holds them, this run's rows in place of their earlier ones
        fresh = {task: (task, figures, error) for task, figures, error in results}
        kept = [fresh.pop(task, (task, figures, error)) for task, figures, error in recorded(REPORT)]
        merged = kept + list(fresh.values())
    else:
        merged = results
    REPORT.write_text(report(merged))
    failed = [task for task, _, error in results if error]
    print(f"{len(results) - len(failed)} runs done, {len(failed)} failed; see doc/crossings.md")


if __name__ == "__main__":
    main(sys.argv[1:])
