import os
import shutil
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

# the datasheet's wait from a code write to the first hit that meets the gain figure
WRITE_DELAY = 10e-6
WRITE_EDGE = 2e-9
WRITE_TIME = 1e-6
GAIN_BITS = ("eg3", "eg2", "eg1", "eg0")

# injector: the fixture holds vinj_hi at 1.2 V, and Cinj is 62.9 fF at tt (inj block bench),
# so chain.sp's vinj_lo of 1.041 V gives 10 fC; its switches are checked down to the 20 fC level
INJECTOR_HIGH_V = 1.2
INJECTOR_V_FC = 15.9e-3
INJECTOR_MAX_FC = 20.0
# the datasheet's minimum tp low time between two self-test pulses
INJECTOR_LOW_TIME = 1e-3
TP_EDGE = 2e-9
PEAKING_BITS = ("ep1", "ep0")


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


# the detector's leakage in A where a bench does not set it (benches/fixture.spice)
LEAKAGE = 1e-9
LEAKAGE_RANGE = (0.1e-9, 5e-9)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def leakage_value(text):
    """A leakage in A from a number with an optional SPICE suffix (f, p, n, u); fails outside 0.01 to 100 nA."""
    word = str(text).strip().lower()
    scale = SUFFIXES.get(word[-1:], 1.0)
    try:
        value = float(word[:-1] if word[-1:] in SUFFIXES else word) * scale
    except ValueError:
        raise ValueError(f"leakage {text!r} is not a number") from None
    if not 1e-11 <= value <= 1e-7:
        raise ValueError(f"leakage {text!r} is outside 0.01 to 100 nA")
    return value


def default_leakage():
    """The leakage that `signoff ... at = {ileak = ...}` asks for, else the fixture's 1 nA."""
    value = os.environ.get("SIGNOFF_ILEAK")
    return LEAKAGE if value is None else leakage_value(value)


def hit_source(name, hits):
    """Current source drawing each (time, charge in fC) out of `in`: 50 ns flat, 5 ns edges."""
    if not hits:
        raise ValueError("no hits")
    points = ["0 0"]
    for time, charge_fc in sorted(hits):
        current = charge_fc * 1e-15 / (HIT_WIDTH + HIT_EDGE)
        for t, i in ((time, 0.0), (time + HIT_EDGE, current),
                     (time + HIT_EDGE + HIT_WIDTH, current), (time + 2 * HIT_EDGE + HIT_WIDTH, 0.0)):
            points.append(f"{t:.12g} {i:.6g}")
    return f"{name} in 0 pwl({' '.join(points)})"


def code_bits(code, width):
    """Bits of a code, most significant first; fails outside 0 to 2**width - 1."""
    if code != int(code) or not 0 <= code < 2 ** width:
        raise ValueError(f"code {code!r} does not fit {width} bits")
    return [(int(code) >> bit) & 1 for bit in reversed(range(width))]


def write_sources(gain_code, peaking_code, writes):
    """PWL sources in place of the fixture's gain and peaking bit sources.

    writes holds (time, peaking_code, gain_code); every bit of both words moves
    at that time with a WRITE_EDGE ramp, as the shadow register loads them
    together. The operating point is at the first codes.
    """
    times = [time for time, _, _ in writes]
    if times != sorted(times) or len(set(times)) != len(times) or (times and times[0] <= 0):
        raise ValueError(f"write times must rise and be positive: {times}")
    if any(later - earlier <= WRITE_EDGE for earlier, later in zip(times, times[1:])):
        raise ValueError("two writes closer than one edge")
    words = [(peaking_code, gain_code)] + [(p, g) for _, p, g in writes]
    lines = []
    for names, index, width in ((GAIN_BITS, 1, 4), (PEAKING_BITS, 0, 2)):
        levels = [code_bits(word[index], width) for word in words]
        for position, name in enumerate(names):
            bit = [level[position] for level in levels]
            points = [f"0 {{vdd*{bit[0]}}}"]
            for (time, _, _), old, new in zip(writes, bit, bit[1:]):
                points.append(f"{time:.9g} {{vdd*{old}}} {time + WRITE_EDGE:.9g} {{vdd*{new}}}")
            lines.append(f"v{name[1:]}w {name[1:]}s 0 pwl({' '.join(points)})")
    return lines


def fixture_lines(gain_code, peaking_code, writes):
    """The bench fixture with its gain and peaking sources replaced by write_sources()."""
    text = (ROOT / "benches" / "fixture.spice").read_text().splitlines()
    replaced = set(GAIN_BITS + PEAKING_BITS)
    kept = [line for line in text if not line.split() or line.split()[0] not in replaced]
    if len(text) - len(kept) != len(replaced):
        raise RuntimeError("the fixture's gain and peaking sources were not all found")
    return kept + write_sources(gain_code, peaking_code, writes)


def injector_low(charge_fc):
    """vinj_lo in V for a nominal self-test charge in fC, at INJECTOR_V_FC below vinj_hi."""
    if not isinstance(charge_fc, (int, float)) or not 0 < charge_fc <= INJECTOR_MAX_FC:
        raise ValueError(f"charge {charge_fc!r} fC is outside the injector's range of 0 to {INJECTOR_MAX_FC} fC")
    return INJECTOR_HIGH_V - charge_fc * INJECTOR_V_FC


def tp_source(rise):
    """tp low, or with rise a time in s, one TP_EDGE ramp to vdd at rise and high after it."""
    if rise is None:
        return "vtp tps 0 0"
    if not rise > 0:
        raise ValueError(f"tp rise at {rise!r} s is not after the operating point")
    return f"vtp tps 0 pwl(0 0 {rise:.9g} 0 {rise + TP_EDGE:.9g} {{vdd}})"


def deck(title, body, gain_code, reset_code=None, inj_en=0, vinj_lo=INJECTOR_HIGH_V,
         peaking_code=NOMINAL_PEAKING_CODE, writes=(), tp_rise=None, leakage=None):
    reset_code = default_reset_code() if reset_code is None else reset_code
    leakage = default_leakage() if leakage is None else leakage_value(leakage)
    if writes:
        fixture = fixture_lines(gain_code, peaking_code, writes)
    else:
        fixture = [f".include {ROOT / 'benches' / 'fixture.spice'}"]
    lines = [title]
    lines += spice.header_lines()
    lines += [
        f".include {ROOT / 'ip' / 'ormex_channel.spice'}",
        f".include {ROOT / 'benches' / 'detector.spice'}",
        f".param gcode={gain_code} rcode={reset_code} pcode={peaking_code} inj_enable={inj_en} vinj_lo_v={vinj_lo:.6g}",
        *fixture,
        f".param ileak={leakage:.6g}",
        "vdd vdd 0 {vdd}",
        "vddi vddi 0 {vdd}",
        tp_source(tp_rise),
    ]
    lines += body
    lines.append(".end")
    return "\n".join(lines) + "\n"


def hit_run(workdir, name, gain_code, hits, stop, reset_code=None, nodes=("v(out)",),
            peaking_code=NOMINAL_PEAKING_CODE, writes=(), leakage=None):
    """Transient from the operating point with the given hits and code writes (see write_sources()).

    Returns time and one array per node.
    """
    body = [
        hit_source("ihit", hits),
        ".control",
        "set num_threads=1",
        f"tran 5n {stop:.6g} 0 50n",
        f"wrdata {name}.dat {' '.join(nodes)}",
        ".endc",
    ]
    spice.run(deck(f"ormex {name}", body, gain_code, reset_code, peaking_code=peaking_code, writes=writes,
                   leakage=leakage), workdir, name)
    return wrdata.read_real(Path(workdir) / f"{name}.dat", len(nodes))


def injection_run(workdir, name, gain_code, charge_fc, tp_rise, stop, nodes=("v(out)",),
                  peaking_code=NOMINAL_PEAKING_CODE):
    """Transient from the operating point with the injector enabled and one tp rise for charge_fc.

    Returns time and one array per node.
    """
    body = [
        ".control",
        "set num_threads=1",
        f"tran 5n {stop:.6g} 0 50n",
        f"wrdata {name}.dat {' '.join(nodes)}",
        ".endc",
    ]
    text = deck(f"ormex {name}", body, gain_code, inj_en=1, vinj_lo=injector_low(charge_fc),
                peaking_code=peaking_code, tp_rise=tp_rise)
    spice.run(text, workdir, name)
    return wrdata.read_real(Path(workdir) / f"{name}.dat", len(nodes))


def noise_run(workdir, name, gain_code, peaking_code=NOMINAL_PEAKING_CODE, leakage=None):
    """.noise at `out` from 1 Hz to 100 MHz with the detector's shot noise.

    Returns the frequencies, the output density in V/rtHz and the figures of the run, which hold
    the `print all` summary of every device's integrated noise.
    """
    body = [
        "* a dummy input for .noise, which wants one; its output noise is not used",
        "vnin nin 0 dc 0 ac 1",
        "rnin nin 0 1g",
        ".control",
        "set num_threads=1",
        "noise v(out) vnin dec 20 1 100meg 1",
        "setplot noise1",
        f"wrdata {name}.dat onoise_spectrum",
        "setplot noise2",
        "print all",
        ".endc",
    ]
    figures = spice.run(deck(f"ormex {name}", body, gain_code, peaking_code=peaking_code, leakage=leakage),
                        workdir, name).figures
    f, (density,) = wrdata.read_real(Path(workdir) / f"{name}.dat")
    return f, density, figures


def op_values(workdir, name, gain_code, quantities, reset_code=None,
              peaking_code=NOMINAL_PEAKING_CODE, leakage=None):
    """Operating-point values, {label: value}, of {label: ngspice expression}; fails on a missing one."""
    if not quantities:
        raise ValueError("no quantities")
    body = [".control", "set num_threads=1", "op"]
    body += [f"let op_{label} = {expr}" for label, expr in quantities.items()]
    body += [f"print op_{label}" for label in quantities]
    body.append(".endc")
    figures = spice.run(deck(f"ormex {name}", body, gain_code, reset_code, peaking_code=peaking_code,
                             leakage=leakage), workdir, name, expect=[f"op_{label}" for label in quantities]).figures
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
             peaking_code=NOMINAL_PEAKING_CODE, previous=None, leakage=None):
    """Charge gain in mV/fC and peaking time in us, from the middle of the hit, of one known charge.

    Without previous the channel starts at these codes and the hit comes at
    2 us. With previous = (peaking_code, gain_code) the channel starts at those
    codes, the register writes these at WRITE_TIME and the hit follows
    WRITE_DELAY later, as the calibration does on the chip. A leakage in A,
    where given, names the run too.
    """
    name = f"hit_p{peaking_code}_g{gain_code}_q{charge_fc:g}"
    if leakage is not None:
        name += f"_l{leakage_value(leakage) * 1e9:g}"
    writes, hit, start = (), 2e-6, (peaking_code, gain_code)
    if previous is not None and tuple(previous) != start:
        writes, hit, start = [(WRITE_TIME, peaking_code, gain_code)], WRITE_TIME + WRITE_DELAY, tuple(previous)
        name += f"_from_p{start[0]}_g{start[1]}"
    t, (v,) = hit_run(workdir, name, start[1], [(hit, charge_fc)], hit + 12e-6, reset_code,
                      peaking_code=start[0], writes=writes, leakage=leakage)
    height, peaking = pulse.peak_height(t, v, hit, 10e-6, base=1.5e-6)
    return Response(1e3 * height / charge_fc, 1e6 * (peaking - HIT_EDGE - HIT_WIDTH / 2))


def gain_at(workdir, gain_code, reset_code=None, charge_fc=CAL_CHARGE_FC,
            peaking_code=NOMINAL_PEAKING_CODE):
    """Charge gain in mV/fC from one hit of known charge at 2 us."""
    return response(workdir, gain_code, reset_code, charge_fc, peaking_code).gain_mv_fc


def cached_response(workdir, runs, peaking_code, gain_code, reset_code=None, previous=None, leakage=None):
    """response() at the given codes, kept in runs[peaking_code, gain_code] and taken from there when present."""
    if (peaking_code, gain_code) not in runs:
        runs[peaking_code, gain_code] = response(workdir, gain_code, reset_code, peaking_code=peaking_code,
                                                 previous=previous, leakage=leakage)
    return runs[peaking_code, gain_code]


def run_calibration(workdir, reset_code=None, runs=None, leakage=None):
    """The trim: a known charge from the detector model sets the peaking code, then the gain code.

    The channel starts at the register's reset codes, and each new pair of
    codes is written WRITE_DELAY before its hit, from the codes of the run
    before. The peaking code is picked at the nominal gain code, and that run
    is used again by the gain search. Pass a dict as runs to keep every response.
    """
    runs = {} if runs is None else runs
    applied = [(NOMINAL_PEAKING_CODE, NOMINAL_GAIN_CODE)]

    def measure(peaking_code, gain_code):
        if (peaking_code, gain_code) not in runs:
            cached_response(workdir, runs, peaking_code, gain_code, reset_code, previous=applied[-1],
                            leakage=leakage)
            applied.append((peaking_code, gain_code))
        return runs[peaking_code, gain_code]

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


LEAVES = ("ormex_bias", "ormex_csa", "ormex_reset", "ormex_inj", "ormex_shaper_net", "ormex_shaper_amp", "ormex_disc")
DRAWN = ("ormex_csa",)


def leaf_netlist():
    """Every leaf, the drawn ones as extracted by `signoff extract` and the rest as schematics."""
    texts = []
    for leaf in LEAVES:
        path = ROOT / "build" / "extracted" / f"{leaf}.spice" if leaf in DRAWN else ROOT / "ip" / f"{leaf}.spice"
        if not path.is_file():
            raise RuntimeError(f"no {path}: run `signoff extract signoff/ormex_csa.toml {leaf}` first")
        texts.append(path.read_text())
    return "".join(texts)


def outside_signoff(work, corner, process, passives, temp, vdd):
    """A run folder for a record made outside sign-off, and the environment that its benches read."""
    work = Path(work)
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    shutil.copy(kit, work / ".spiceinit")
    (work / "header.spice").write_text("\n".join(spice.kit_header(process, passives, temp, vdd)) + "\n")
    cells = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice"
    (work / "cells.spice").write_text(leaf_netlist() + f".include {cells / 'sky130_fd_sc_hd.spice'}\n")
    return dict(os.environ, SIGNOFF_DIR=str(work), SIGNOFF_HEADER=str(work / "header.spice"),
                SIGNOFF_NETLIST=str(work / "cells.spice"), SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp),
                SIGNOFF_PROCESS=process, SIGNOFF_CORNER=corner, SIGNOFF_SEED="1", OMP_NUM_THREADS="1")


def workdir():
    value = os.environ.get("SIGNOFF_DIR")
    if value is None:
        raise RuntimeError("SIGNOFF_DIR is not set: run under the sign-off command")
    return value
