"""Channel decks for the command benches: hits from the detector model, code settings, calibration."""

import os
from pathlib import Path
from typing import NamedTuple

from . import calibrate, pulse, spice, wrdata

ROOT = Path(__file__).resolve().parents[2]

NOMINAL_GAIN_CODE = 8
NOMINAL_RESET_CODE = 3
NOMINAL_PEAKING_CODE = 1
TARGET_MV_FC = 20.0
FULL_SCALE_V = 0.4
CAL_CHARGE_FC = 10.0
HIT_WIDTH = 50e-9
HIT_EDGE = 5e-9


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise RuntimeError("SIGNOFF_VDD is not set: run under the sign-off command")
    return float(value)


def default_reset_code():
    """The reset code that `signoff sim --at rcode=N` asks for, else the nominal one."""
    value = os.environ.get("SIGNOFF_RCODE")
    if value is None:
        return NOMINAL_RESET_CODE
    code = float(value)
    if code != int(code) or not 0 <= code <= 7:
        raise ValueError(f"SIGNOFF_RCODE = {value} is not a reset code from 0 to 7")
    return int(code)


def hit_source(name, hits):
    """Current source drawing each (time, charge in fC) out of `in`: 50 ns flat, 5 ns edges."""
    if not hits:
        raise ValueError("no hits")
    points = ["0 0"]
    for time, charge_fc in sorted(hits):
        current = charge_fc * 1e-15 / (HIT_WIDTH + HIT_EDGE)
        for t, i in ((time, 0.0), (time + HIT_EDGE, current),
                     (time + HIT_EDGE + HIT_WIDTH, current), (time + 2 * HIT_EDGE + HIT_WIDTH, 0.0)):
            points.append(f"{t:.6g} {i:.6g}")
    return f"{name} in 0 pwl({' '.join(points)})"


def deck(title, body, gain_code, reset_code=None, inj_en=0, vinj_lo=1.2,
         peaking_code=NOMINAL_PEAKING_CODE):
    reset_code = default_reset_code() if reset_code is None else reset_code
    lines = [title]
    lines += spice.header_lines()
    lines += [
        f".include {ROOT / 'ip' / 'ormex_channel.spice'}",
        f".include {ROOT / 'benches' / 'detector.spice'}",
        f".param gcode={gain_code} rcode={reset_code} pcode={peaking_code} inj_enable={inj_en} vinj_lo_v={vinj_lo}",
        f".include {ROOT / 'benches' / 'fixture.spice'}",
        "vdd vdd 0 {vdd}",
        "vtp tps 0 0",
    ]
    lines += body
    lines.append(".end")
    return "\n".join(lines) + "\n"


def hit_run(workdir, name, gain_code, hits, stop, reset_code=None, nodes=("v(out)",),
            peaking_code=NOMINAL_PEAKING_CODE):
    """Transient from the operating point with the given hits; returns time and one array per node."""
    body = [
        hit_source("ihit", hits),
        ".control",
        "set num_threads=1",
        f"tran 5n {stop:.6g} 0 50n",
        f"wrdata {name}.dat {' '.join(nodes)}",
        ".endc",
    ]
    spice.run(deck(f"ormex {name}", body, gain_code, reset_code, peaking_code=peaking_code), workdir, name)
    return wrdata.read_real(Path(workdir) / f"{name}.dat", len(nodes))


def op_values(workdir, name, gain_code, quantities, reset_code=None,
              peaking_code=NOMINAL_PEAKING_CODE):
    """Operating-point values, {label: value}, of {label: ngspice expression}; fails on a missing one."""
    if not quantities:
        raise ValueError("no quantities")
    body = [".control", "set num_threads=1", "op"]
    body += [f"let op_{label} = {expr}" for label, expr in quantities.items()]
    body += [f"print op_{label}" for label in quantities]
    body.append(".endc")
    figures = spice.run(deck(f"ormex {name}", body, gain_code, reset_code, peaking_code=peaking_code), workdir, name,
                        expect=[f"op_{label}" for label in quantities]).figures
    return {label: figures[f"op_{label}"] for label in quantities}


class Response(NamedTuple):
    gain_mv_fc: float
    peaking_us: float


class Calibration(NamedTuple):
    peaking_code: int
    peaking_us: float
    code: int
    gain_mv_fc: float
    error_pct: float


def response(workdir, gain_code, reset_code=None, charge_fc=CAL_CHARGE_FC,
             peaking_code=NOMINAL_PEAKING_CODE):
    """Charge gain in mV/fC and peaking time in us, from the middle of the hit, of one known charge at 2 us."""
    name = f"hit_p{peaking_code}_g{gain_code}"
    t, (v,) = hit_run(workdir, name, gain_code, [(2e-6, charge_fc)], 14e-6, reset_code,
                      peaking_code=peaking_code)
    height, peaking = pulse.peak_height(t, v, 2e-6, 10e-6, base=1.5e-6)
    return Response(1e3 * height / charge_fc, 1e6 * (peaking - HIT_EDGE - HIT_WIDTH / 2))


def gain_at(workdir, gain_code, reset_code=None, charge_fc=CAL_CHARGE_FC,
            peaking_code=NOMINAL_PEAKING_CODE):
    """Charge gain in mV/fC from one hit of known charge at 2 us."""
    return response(workdir, gain_code, reset_code, charge_fc, peaking_code).gain_mv_fc


def cached_response(workdir, runs, peaking_code, gain_code, reset_code=None):
    """response() at the given codes, kept in runs[peaking_code, gain_code] and taken from there when present."""
    if (peaking_code, gain_code) not in runs:
        runs[peaking_code, gain_code] = response(workdir, gain_code, reset_code, peaking_code=peaking_code)
    return runs[peaking_code, gain_code]


def run_calibration(workdir, reset_code=None, runs=None):
    """The trim: a known charge from the detector model sets the peaking code, then the gain code.

    The peaking code is picked at the nominal gain code, and that run is used
    again by the gain search. Pass a dict as runs to keep every response.
    """
    runs = {} if runs is None else runs

    def measure(peaking_code, gain_code):
        return cached_response(workdir, runs, peaking_code, gain_code, reset_code)

    peaking_code, _ = calibrate.pick_peaking_code(
        lambda p: measure(p, NOMINAL_GAIN_CODE).peaking_us)
    code, gain, error_pct = calibrate.pick_code(
        lambda g: measure(peaking_code, g).gain_mv_fc, TARGET_MV_FC)
    return Calibration(peaking_code, measure(peaking_code, code).peaking_us, code, gain, error_pct)


def block_deck(path, header, leaves):
    """Text of a leaf bench: its title, the header lines, the leaves it does not include itself, its body.

    leaves maps each leaf's name to its netlist file; relative includes of the bench are taken from the root.
    """
    title, *body = Path(path).read_text().splitlines()
    included = {line.split()[1] for line in body if line.startswith(".include ")}
    lines = [title, *header]
    lines += [f".include {file}" for leaf, file in leaves.items() if f"ip/{leaf}.spice" not in included]
    lines += [f".include {ROOT / line.split()[1]}" if line.startswith(".include ") and not line.split()[1].startswith("/")
              else line for line in body]
    return "\n".join(lines) + "\n"


def workdir():
    value = os.environ.get("SIGNOFF_DIR")
    if value is None:
        raise RuntimeError("SIGNOFF_DIR is not set: run under the sign-off command")
    return value
