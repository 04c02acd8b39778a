import os
import re
import subprocess
from pathlib import Path
from typing import NamedTuple

# a figure is a log line "name = number", and a later line of the same name wins
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
FAILURES = ("Error", "error:", "fatal", "Timestep too small", "singular matrix")


class SpiceError(RuntimeError):
    """ngspice failed, reported an error, or did not print an expected figure."""


class Run(NamedTuple):
    figures: dict
    log: Path


def figures(text):
    """{name: value} of every "name = number" line."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run(deck_text, workdir, name, expect=(), cwd=None, timeout=600):
    """Write workdir/name.sp, run `ngspice -b` on one thread, return its figures and log.

    ngspice runs in cwd (default: workdir), so files the deck writes land there
    and relative .include paths are taken from there.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck, log = workdir / f"{name}.sp", workdir / f"{name}.log"
    deck.write_text(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck.resolve())], stdout=out,
                              stderr=subprocess.STDOUT, cwd=cwd or workdir, env=env, timeout=timeout)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with {done.returncode}; see {log}")
    bad = [line.strip() for line in text.splitlines() if any(word in line for word in FAILURES)]
    if bad:
        raise SpiceError(f"ngspice reported: {bad[0]} (and {len(bad) - 1} more); see {log}")
    found = figures(text)
    missing = [key for key in expect if key not in found]
    if missing:
        raise SpiceError(f"figure(s) {missing} not printed; see {log}")
    return Run(found, log)


def header_lines():
    """.include lines for the sign-off header (models, corner) and the cells' netlist."""
    lines = []
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(var)
        if not value:
            raise SpiceError(f"${var} is not set: run this under the sign-off command")
        if not Path(value).is_file():
            raise SpiceError(f"${var} names {value}, which is not a file")
        lines.append(f".include {value}")
    return lines


def kit_header(process, passives, temp, vdd, kit=None):
    """Model lines of the kit at a process, res and cap corner ("nom", "high" or "low"), temperature and supply.

    For runs outside the sign-off command; it loads the same files as its header does.
    """
    rescap = {"nom": "typical", "high": "high", "low": "low"}.get(passives)
    if rescap is None or process not in ("tt", "ss", "ff", "sf", "fs"):
        raise SpiceError(f"no kit corner for process {process!r} with passives {passives!r}")
    if kit is None:
        if "PDK_ROOT" not in os.environ:
            raise SpiceError("PDK_ROOT is not set")
        kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    kit = Path(kit)
    if not kit.is_dir():
        raise SpiceError(f"no kit models under {kit}")
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for part in (f"parameters_fet_{process}", f"parameters_res_{passives}", f"parameters_cap_{passives}",
                 "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {kit / 'continuous' / part}.spice")
    lines += [
        f".include {kit / 'corners' / process}.spice",
        f".include {kit / 'corners' / process / 'specialized_cells.spice'}",
        f".include {kit / 'rescap' / f'res_{rescap}__cap_{rescap}.spice'}",
        f".include {kit / 'rescap' / f'res_{rescap}__cap_{rescap}__lin.spice'}",
        ".option seed=1",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return lines
