import json
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import enc, spectra
from tools.ormex import channel, netlist, noise, pulse, spice, wrdata

GAIN_CODE = channel.NOMINAL_GAIN_CODE
PEAKING_CODE = channel.NOMINAL_PEAKING_CODE
# white floors at 10 MHz, 1/f slopes from 1 and 10 kHz once the floor is taken off, shot at 1 MHz
GRID = (1e3, 1e4, 1e5, 1e6, 1e7)
LOW, MID, SPOT, WHITE = 0, 1, 3, 4
SHAPER_CHARGE = 1e-15
CSA_SCHEMATIC = (ROOT / "ip" / "ormex_csa.spice").read_text()
# spectra of the groups that the model carries beyond the reference's terms
SWEEP = "dec 20 10 100meg"
# every supply pin of a cell is driven from vdd
SUPPLIES = {"vdd": "vdd", "vddi": "vdd", "vss": "0"}
CSA_OFFSET_MAX = 0.02
# leakages at which Mf and Mpz are measured alone, for the model's leakage sweep
SHOT_LEAKAGES = (0.1e-9, 0.2e-9, 0.5e-9, 1e-9, 2e-9, 5e-9, 10e-9)


def under_test():
    return Path(os.environ["SIGNOFF_NETLIST"]).read_text()


def drawn(device):
    """Fingers of a device of the CSA core, schematic or extracted."""
    return netlist.fingers(under_test(), CSA_SCHEMATIC, "ormex_csa", device)


def named(cell, pattern):
    lines = [line for line in netlist.cell_lines(under_test(), cell) if re.fullmatch(pattern, line.split()[0])]
    if not lines:
        raise netlist.NetlistError(f"no device named {pattern} in {cell}")
    return lines


def op_sum(path, lines, parameter, sign=1):
    """ngspice expression: an operating-point parameter summed over the MOS lines, below path."""
    terms = [f"@m.{path}{line.split()[0]}.m{line.split()[5]}[{parameter}]" for line in lines]
    return f"{sign}*({' + '.join(terms)})"


def placed(lines, prefix, nets):
    """The lines renamed with prefix and their terminals moved to nets. A net left out is an error."""
    out = []
    for line in lines:
        words = line.split()
        count = 4 if "fet" in line else 3 if "__res_" in line else 2
        for net in words[1:1 + count]:
            if net not in nets:
                raise netlist.NetlistError(f"{words[0]} reaches net {net}, which the block run does not drive")
        out.append(" ".join([f"x{prefix}{words[0]}", *(nets[net] for net in words[1:1 + count]),
                             *words[1 + count:]]))
    return out


def instance(name, cell, nets):
    """An instance of a cell of the netlist under sign-off, its pins joined by name. A pin left out is an error."""
    for line in under_test().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            missing = [pin for pin in words[2:] if pin not in nets]
            if missing:
                raise netlist.NetlistError(f"{cell} has pins {missing} that the block run does not drive")
            return " ".join([name, *(nets[pin] for pin in words[2:]), cell])
    raise netlist.NetlistError(f"no .subckt {cell} in the netlist")


def fixture(*names):
    """Lines of the bench fixture by their element names, so a block run draws the channel's reference alike."""
    lines = [line for line in (ROOT / "benches" / "fixture.spice").read_text().splitlines()
             if line.split()[:1] and line.split()[0] in names]
    if len(lines) != len(names):
        raise SystemExit(f"benches/fixture.spice does not hold each of {names} once")
    return lines


def in_channel(owners):
    """Device path of a block run as the channel names it, the drawn core's fingers under their schematic devices."""
    def rename(device):
        parent, _, name = device.rpartition(".")
        if parent == "xcsa" and name in owners:
            device = f"xcsa.{owners[name]}"
        return f"xch.{device}"
    return rename


def split_noise(spectrum, what):
    """White floor, and coefficient K and slope a of spectrum = white + K / f^a."""
    white = spectrum[WHITE]
    low, mid = spectrum[LOW] - white, spectrum[MID] - white
    if not (white > 0 and low > mid > 0):
        raise SystemExit(f"{what}: no 1/f part above the white floor in {spectrum}")
    slope = math.log(low / mid) / math.log(GRID[MID] / GRID[LOW])
    return white, low * GRID[LOW] ** slope, slope


work = channel.workdir()
temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15

# operating point in place
csa = drawn("xm1")
sink = drawn("xm2")
load = drawn("xm5")
cascode = drawn("xm3")
load_cascode = drawn("xm6")
feedback = named("ormex_reset", r"xmf\d*")
pz = named("ormex_shaper_net", r"xmpz\d*")
op = channel.op_values(work, "model_op", GAIN_CODE, {
    "gm": op_sum("xch.xcsa.", csa, "gm"),
    "gds": op_sum("xch.xcsa.", csa, "gds"),
    "id": op_sum("xch.xcsa.", csa, "id", -1),
    "gm_sink": op_sum("xch.xcsa.", sink, "gm"),
    "gds_sink": op_sum("xch.xcsa.", sink, "gds"),
    "id_sink": op_sum("xch.xcsa.", sink, "id"),
    "gm_cascode": op_sum("xch.xcsa.", cascode, "gm"),
    "gds_cascode": op_sum("xch.xcsa.", cascode, "gds"),
    "gds_load": op_sum("xch.xcsa.", load, "gds"),
    "gm_load_cascode": op_sum("xch.xcsa.", load_cascode, "gm"),
    "gds_load_cascode": op_sum("xch.xcsa.", load_cascode, "gds"),
    "i_feedback": op_sum("xch.xreset.", feedback, "id", -1),
    "i_pz": op_sum("xch.xnet.", pz, "id", -1),
    "c_detector": "@c.xdet.cdet[capacitance] + @c.xdet.cwin[capacitance]",
    "leakage": "@d.xdet.dleak[id]",
    "vdd": "v(vdd)", "in": "v(in)", "fold": "v(xch.xcsa.fold)", "sink": "v(xch.xcsa.sink)",
    "ld": "v(xch.xcsa.ld)", "vbn": "v(xch.vbn)", "vbp": "v(xch.vbp)", "csa": "v(xch.csa)",
    "vg": "v(xch.vg)", "x": "v(xch.xnet.x)", "inn": "v(xch.inn)", "out": "v(out)",
    "vref": "v(xch.vref)", "vbs": "v(xch.vbs)", "irst": "v(xch.irst)",
}, peaking_code=PEAKING_CODE)

# devices alone at that point, each drain current read through a 1 ohm transresistance
blocks = {
    "in": (csa, {"fold": "din", "in": "gin", "vdd": "sin", "vddi": "sin"},
           {"din": op["fold"], "gin": op["in"], "sin": op["vdd"]}),
    "sk": (sink + drawn("xrs"), {"fold": "dsk", "vbn": "gsk", "sink": "ssk", "vss": "0"},
           {"dsk": op["fold"], "gsk": op["vbn"]}),
    "ld": (load, {"ld": "dld", "vbp": "gld", "vdd": "sld"},
           {"dld": op["ld"], "gld": op["vbp"], "sld": op["vdd"]}),
    "mf": (named("ormex_reset", "xmf"), {"in": "dmf", "vg": "gmf", "csa": "smf", "vdd": "bmf"},
           {"dmf": op["in"], "gmf": op["vg"], "smf": op["csa"], "bmf": op["vdd"]}),
    "pz": (named("ormex_shaper_net", "xmpz1"), {"x": "dpz", "vg": "gpz", "csa": "spz", "vdd": "bpz"},
           {"dpz": op["x"], "gpz": op["vg"], "spz": op["csa"], "bpz": op["vdd"]}),
}
capacitors = {
    "cf": named("ormex_reset", "xcf"),
    **{f"cu{bit}": named("ormex_reset", f"xcu{bit}") for bit in range(4)},
    "cd": named("ormex_shaper_net", r"xcd\d+"),
    "ci": named("ormex_shaper_net", "xci"),
    "cinj": named("ormex_inj", r"xcinj\d*"),
    "cout": [line for line in netlist.cell_lines(under_test(), "ormex_csa")
             if "cap_mim" in line and set(line.split()[1:3]) == {"core", "vss"}],
}
body = ["model block runs", *spice.header_lines()]
for label, (lines, nets, levels) in blocks.items():
    body += placed(lines, label, nets)
    for net, level in levels.items():
        body.append(f"v{net} {net} 0 dc {level:.6f}" + (" ac 1" if net == "gin" else ""))
    body.append(f"h{label} o{label} 0 vd{label} 1")
for label, lines in capacitors.items():
    if not lines:
        raise netlist.NetlistError(f"no capacitor for {label}")
    if label == "cinj":
        # the injector's cells in series from in to the plate, which the hold capacitor grounds;
        # 1 Tohm gives each middle node an operating point
        ends = {"in": f"c{label}", "plate": "0"}
        middle = sorted({net for line in lines for net in line.split()[1:3]} - set(ends))
        body += placed(lines, label, {**ends, **{net: f"{label}_{net}" for net in middle}})
        body += [f"r{label}_{net} {label}_{net} 0 1e12" for net in middle]
    else:
        for k, line in enumerate(lines):
            a, b = line.split()[1:3]
            body += placed([line], f"{label}{k}", {a: f"c{label}", b: "0"})
    body.append(f"v{label} c{label} 0 dc 0 ac 1")
body += ["vnin nin 0 dc 0 ac 1", "rnin nin 0 1g", ".control", "set num_threads=1", "op"]
want = []
for label, (lines, nets, _) in blocks.items():
    inner = placed(lines, label, nets)
    mos = [line for line in inner if "fet" in line]
    body.append(f"let id_{label} = {op_sum('', mos, 'id')}")
    want.append(f"id_{label}")
body.append(f"let gm_in = {op_sum('', placed(csa, 'in', blocks['in'][1]), 'gm')}")
want.append("gm_in")
body += [f"print {' '.join(want)}", "ac lin 1 1meg 1meg"]
for label in capacitors:
    body.append(f"let {label} = abs(imag(i(v{label})))/(2*pi*1e6)")
    want.append(label)
body.append(f"print {' '.join(capacitors)}")

# gate capacitance at 1 MHz: all of it with the drain held, then gate to drain alone
body += ["let c_gate = abs(imag(i(vgin)))/(2*pi*1e6)", "print c_gate", "alter vgin acmag = 0", "alter vdin acmag = 1",
         "ac lin 1 1meg 1meg", "let c_gd = abs(imag(i(vgin)))/(2*pi*1e6)", "alter vdin acmag = 0",
         "alter vgin acmag = 1", "print c_gd"]
want += ["c_gate", "c_gd"]
# a noise analysis ends in its integrated plot: the spectra are one plot back
for label in blocks:
    body += [f"noise v(o{label}) {'vgin' if label == 'in' else 'vnin'} dec 1 {GRID[0]:g} {GRID[-1]:g}",
             "setplot previous"]
    names = []
    for k in range(len(GRID)):
        body.append(f"let s_{label}_{k} = onoise_spectrum[{k}]^2")
        names.append(f"s_{label}_{k}")
        if label == "in":
            body.append(f"let v_{label}_{k} = inoise_spectrum[{k}]^2")
            names.append(f"v_{label}_{k}")
    body.append(f"print {' '.join(names)}")
    want += names
body += [".endc", ".end"]
block = spice.run("\n".join(body) + "\n", work, "model_blocks", expect=want).figures


def spectrum(name):
    return [block[f"{name}_{k}"] for k in range(len(GRID))]


gate_white, gate_flicker, gate_slope = split_noise(spectrum("v_in"), "input device")
fold_white, fold_flicker, fold_slope = split_noise([a + b for a, b in zip(spectrum("s_sk"), spectrum("s_ld"))],
                                                   "fold sink and load")
gamma = block[f"s_in_{WHITE}"] / (4 * noise.K_B * temperature * block["gm_in"])
fraction_feedback = noise.shot_fraction(block[f"s_mf_{SPOT}"] ** 0.5, block["id_mf"])
fraction_pz = noise.shot_fraction(block[f"s_pz_{SPOT}"] ** 0.5, block["id_pz"])

# mf's base device and mpz's first half alone at the currents that other leakages give them. a current
# into the source sets the current, and 1 f holds the source still in the noise band.
scale = [leakage / abs(op["leakage"]) for leakage in SHOT_LEAKAGES]
body = ["model shot fractions against leakage", *spice.header_lines(), f"vdd vdd 0 dc {op['vdd']:.9f}",
        f"vgs gs 0 dc {op['vg']:.9f}", "vnin nin 0 dc 0 ac 1", "rnin nin 0 1g"]
shots = {"mf": (blocks["mf"][0], "in", block["id_mf"]), "pz": (blocks["pz"][0], "x", block["id_pz"])}
for label, (lines, drain, current) in shots.items():
    for k, factor in enumerate(scale):
        name = f"{label}{k}"
        body += placed(lines, f"s{name}", {drain: f"d{name}", "vg": "gs", "csa": f"s{name}", "vdd": "vdd"})
        body += [f"vd{name} d{name} 0 dc {op[drain]:.9f}", f"i{name} 0 s{name} dc {abs(current) * factor:.6g}",
                 f"c{name} s{name} 0 1", f"h{name} o{name} 0 vd{name} 1"]
body += [".control", "set num_threads=1", "op"]
shot_names = []
for label in shots:
    for k in range(len(scale)):
        body += [f"let i_{label}{k} = i(vd{label}{k})", f"print i_{label}{k}"]
        shot_names.append(f"i_{label}{k}")
for label in shots:
    for k in range(len(scale)):
        body += [f"noise v(o{label}{k}) vnin lin 2 {GRID[SPOT]:g} {2 * GRID[SPOT]:g}", "setplot previous",
                 f"let n_{label}{k} = onoise_spectrum[0]", f"print n_{label}{k}"]
        shot_names.append(f"n_{label}{k}")
body += [".endc", ".end"]
shot = spice.run("\n".join(body) + "\n", work, "model_shot", expect=shot_names).figures
shot_table = {"leakage": list(SHOT_LEAKAGES)}
for label, name in (("mf", "feedback_fraction"), ("pz", "pz_fraction")):
    shot_table[name] = [noise.shot_fraction(shot[f"n_{label}{k}"], shot[f"i_{label}{k}"]) for k in range(len(scale))]

# cf of the code, and the parked units that load in
bits = [(GAIN_CODE >> bit) & 1 for bit in range(4)]
c_feedback = block["cf"] + sum(block[f"cu{bit}"] for bit in range(4) if bits[bit])
c_parked = sum(block[f"cu{bit}"] for bit in range(4) if not bits[bit])

# shaper alone behind a stand-in csa: a high-gain source with the kit's cf and mf of the code,
# so mpz cancels mf's decay as in the channel. a 3 ns hit keeps the collection out of its peak.
on_units = [f"xcu{bit}" for bit in range(4) if bits[bit]]
on_feedback = ["xmf"] + [f"xmf{bit}" for bit in range(4) if bits[bit]]
stand_in = [line for line in netlist.cell_lines(under_test(), "ormex_reset")
            if line.split()[0] in ["xcf", *on_units, *on_feedback]]
hit_current = SHAPER_CHARGE / 2e-9
body = [
    "model shaper block", *spice.header_lines(),
    "vdd vdd 0 {vdd}",
    f"vref vref 0 {op['vref']:.6f}",
    f"vbs vbs 0 {op['vbs']:.6f}",
    f"vvg vg 0 {op['vg']:.6f}",
    f"vinref inref 0 {op['in']:.6f}",
    "ecsa csa 0 inref in 1e4",
    *placed(stand_in, "sf", {"in": "in", "csa": "csa", "vg": "vg", "vdd": "vdd", "vss": "0",
                              **{f"u{bit}": "csa" for bit in range(4)}, **{f"m{bit}": "vg" for bit in range(4)}}),
    f"ileak in 0 {abs(op['leakage']):.6g}",
    f"ihit in 0 pwl(0 0 2u 0 2.001u {hit_current:.6g} 2.002u {hit_current:.6g} 2.003u 0)",
    f"vp1 p1s 0 {{vdd*{(PEAKING_CODE >> 1) & 1}}}",
    f"vp0 p0s 0 {{vdd*{PEAKING_CODE & 1}}}",
    "rp1 p1s p1 1k",
    "rp0 p0s p0 1k",
    "xnet csa vg inn out vdd 0 p1 p0 ormex_shaper_net",
    "xamp vref inn out vdd 0 vbs ormex_shaper_amp",
    "cload out 0 1p",
    ".control", "set num_threads=1", "tran 2n 12u 0 20n", "wrdata model_shaper.dat v(out)", ".endc", ".end",
]
spice.run("\n".join(body) + "\n", work, "model_shaper")
t, (out,) = wrdata.read_real(Path(work) / "model_shaper.dat")
height, peak_time = pulse.peak_height(t, out, 2e-6, 8e-6, base=1.5e-6)
shaper_gain = height / (SHAPER_CHARGE / c_feedback)
peaking_time = peak_time - 1.5e-9
base = pulse.baseline(t, out, 1.5e-6, 2e-6)
parallel_index, series_index = enc.noise_indices(t, out - base, 2e-6 + 1.5e-9, peaking_time)

# the csa with its bias cell, open loop: in held at its level, csa loaded by cf to the virtual
# ground and cd through rd, as in the channel. the group spectra at csa over the gain are input-referred.
body = [
    "model csa loop block", *spice.header_lines(),
    "vdd vdd 0 {vdd}",
    *fixture("giref", "rref"),
    f"virst irst 0 dc {op['irst']:.9f}",
    instance("xbias", "ormex_bias", {**SUPPLIES, **{pin: pin for pin in
                                                     ("iref", "vbp", "vcp", "vcn", "vbn", "vbs", "vref", "irst", "vbf", "vbd")}}),
    instance("xcsa", "ormex_csa", {**SUPPLIES, **{pin: pin for pin in ("in", "csa", "vbp", "vcp", "vcn", "vbn", "vbf")}}),
    f"vin in 0 dc {op['in']:.9f} ac 1",
    f"ccf csa 0 {c_feedback:.6g}",
    f"ccd csa cdx {block['cd']:.6g}",
    f"rrd cdx 0 {(op['x'] - op['inn']) / abs(op['i_pz']):.6g}",
    ".control", "set num_threads=1", "op", "let csa_level = v(csa)", "print csa_level",
    f"noise v(csa) vin {SWEEP} 1", "setplot noise1", "set filetype=ascii", "write model_loop_noise.raw",
    f"ac {SWEEP}", "wrdata model_loop_ac.dat v(csa)", ".endc", ".end",
]
loop_run = spice.run("\n".join(body) + "\n", work, "model_loop", expect=["csa_level"]).figures
if abs(loop_run["csa_level"] - op["csa"]) > CSA_OFFSET_MAX:
    raise SystemExit(f"csa loop block: csa rests at {loop_run['csa_level']:.4f} V, the channel's at {op['csa']:.4f} V")
vectors = spectra.read_raw(Path(work) / "model_loop_noise.raw")
frequencies = vectors["frequency"]
f_ac, (csa_gain,) = wrdata.read_complex(Path(work) / "model_loop_ac.dat")
if len(f_ac) != len(frequencies) or not all(abs(f_ac / frequencies - 1) < 1e-6):
    raise SystemExit("csa loop block: the ac and noise grids differ")
power = spectra.device_power(vectors)
rename = in_channel(netlist.finger_owners(under_test(), CSA_SCHEMATIC, "ormex_csa"))
vbn_density = spectra.group_power(power, noise.GROUPS["vbn bias line"], rename) / abs(csa_gain) ** 2
shift_density = spectra.group_power(power, noise.GROUPS["level shift and follower"], rename) / abs(csa_gain) ** 2

# the shaper alone, csa held: the amplifier's noise power at out
nets = {**SUPPLIES, "csa": "csa", "vg": "vg", "inn": "inn", "out": "out", "p1": "p1", "p0": "p0",
        "inp": "vref", "vbs": "vbs"}
body = [
    "model shaper noise block", *spice.header_lines(),
    "vdd vdd 0 {vdd}",
    f"vref vref 0 {op['vref']:.9f}",
    f"vbs vbs 0 {op['vbs']:.9f}",
    f"vvg vg 0 {op['vg']:.9f}",
    f"vcsa csa 0 dc {op['csa']:.9f} ac 1",
    f"vp1 p1s 0 {{vdd*{(PEAKING_CODE >> 1) & 1}}}",
    f"vp0 p0s 0 {{vdd*{PEAKING_CODE & 1}}}",
    "rp1 p1s p1 1k",
    "rp0 p0s p0 1k",
    instance("xnet", "ormex_shaper_net", nets),
    instance("xamp", "ormex_shaper_amp", nets),
    "cload out 0 1p",
    ".control", "set num_threads=1",
    f"noise v(out) vcsa {SWEEP} 1", "setplot noise1", "set filetype=ascii", "write model_shaper_noise.raw",
    ".endc", ".end",
]
spice.run("\n".join(body) + "\n", work, "model_shaper_noise")
vectors = spectra.read_raw(Path(work) / "model_shaper_noise.raw")
amp_density = spectra.group_power(spectra.device_power(vectors), noise.GROUPS["shaper amplifier"], lambda d: f"xch.{d}")
shaper_amp_power = noise.output_rms(vectors["frequency"], amp_density ** 0.5) ** 2

# the channel's own .noise and gain at the same codes
body = [
    "vnin nin 0 dc 0 ac 1",
    "rnin nin 0 1g",
    ".control",
    "set num_threads=1",
    "noise v(out) vnin dec 20 1 100meg",
    "setplot noise1",
    "wrdata model_onoise.dat onoise_spectrum",
    ".endc",
]
spice.run(channel.deck("ormex model noise", body, GAIN_CODE, peaking_code=PEAKING_CODE), work, "model_noise")
f, (density,) = wrdata.read_real(Path(work) / "model_onoise.dat")
t, (out,) = channel.hit_run(work, "model_hit", GAIN_CODE, [(2e-6, 1.0)], 14e-6, peaking_code=PEAKING_CODE)
height, _ = pulse.peak_height(t, out, 2e-6, 10e-6, base=1.5e-6)
gain_measured = height / 1e-15
enc_transistors = noise.enc_electrons(noise.output_rms(f, density), gain_measured)

# the model
c_total = op["c_detector"] + block["c_gate"] + c_feedback + c_parked + block["cinj"]
parameters = {
    "temperature": temperature,
    "peaking_time": peaking_time,
    "c_detector": op["c_detector"],
    "c_gs": block["c_gate"] - block["c_gd"],
    "c_gd": block["c_gd"],
    "c_feedback": c_feedback,
    "c_other": c_parked + block["cinj"],
    "gm": op["gm"],
    "gamma": gamma,
    "flicker": gate_flicker,
    "flicker_exponent": gate_slope,
    "leakage": abs(op["leakage"]),
    "feedback_current": abs(op["i_feedback"]),
    "feedback_fraction": fraction_feedback,
    "pz_current": abs(op["i_pz"]),
    "pz_fraction": fraction_pz,
    "c_differentiator": block["cd"],
    "r_differentiator": (op["x"] - op["inn"]) / abs(op["i_pz"]),
    "r_integrator": (op["inn"] - op["out"]) / abs(op["i_pz"]),
    "fold_white": fold_white,
    "fold_flicker": fold_flicker,
    "fold_flicker_exponent": fold_slope,
    "shaper_gain": shaper_gain,
    "shaper_amp_power": shaper_amp_power,
    "parallel_index": parallel_index,
    "spectrum_frequencies": frequencies.tolist(),
    "open_loop_real": csa_gain.real.tolist(),
    "open_loop_imag": csa_gain.imag.tolist(),
    "vbn_line_density": vbn_density.tolist(),
    "level_shift_density": shift_density.tolist(),
}
terms = enc.terms(parameters)
enc_model = enc.total(terms)
enc_full = enc.enc(parameters, full_shot=True)
open_loop = enc.folded_cascode_gain(op["gm"], op["gds"], op["gm_sink"], op["gds_sink"], op["sink"] / op["id_sink"],
                                    op["gm_cascode"], op["gds_cascode"], op["gds_load"], op["gm_load_cascode"],
                                    op["gds_load_cascode"])
gain_parameters = {
    "c_feedback": c_feedback,
    "c_total": c_total,
    "open_loop_gain": open_loop,
    "shaper_gain": shaper_gain,
    "peaking_time": peaking_time,
    "rise_time": enc.rise_time(block["cout"], c_total, op["gm"], c_feedback),
    "collection_time": channel.HIT_WIDTH + channel.HIT_EDGE,
}
gain_model = enc.gain(gain_parameters)

# the parameters stay with the run for the model's sweeps (make model-sweeps)
Path(work, "model_parameters.json").write_text(json.dumps({
    "corner": os.environ.get("SIGNOFF_CORNER"), "gain_code": GAIN_CODE, "peaking_code": PEAKING_CODE,
    "noise": parameters, "gain": gain_parameters, "shot_table": shot_table, "c_cell": block["cf"],
    "c_units": [block[f"cu{bit}"] for bit in range(4)], "c_inj": block["cinj"], "c_gate": block["c_gate"],
    "c_out": block["cout"], "enc_e": enc_transistors, "gain_v_c": gain_measured}, indent=1))

print(f"code = {GAIN_CODE}")
print(f"peaking_code = {PEAKING_CODE}")
print(f"enc_model_e = {enc_model:.2f}")
print(f"enc_e = {enc_transistors:.2f}")
print(f"enc_err_pct = {100 * (enc_model / enc_transistors - 1):.2f}")
print(f"enc_model_full_shot_e = {enc_full:.2f}")
for name, value in terms.items():
    print(f"enc_{name}_e = {value:.2f}")
print(f"gain_model_mv_fc = {1e-12 * gain_model:.4f}")
print(f"gain_mv_fc = {1e-12 * gain_measured:.4f}")
print(f"gain_model_err_pct = {100 * (gain_model / gain_measured - 1):.2f}")
print(f"gain_target_err_pct = {enc.gain_error_pct(gain_parameters, channel.TARGET_MV_FC * 1e12):.2f}")
print(f"open_loop_gain = {open_loop:.1f}")
print(f"ballistic_deficit_pct = {100 * enc.ballistic_deficit(gain_parameters):.3f}")
print(f"shaper_gain = {shaper_gain:.4f}")
print(f"peaking_us = {1e6 * peaking_time:.4f}")
print(f"gm_ms = {1e3 * op['gm']:.4f}")
print(f"id_ua = {-1e6 * op['id']:.2f}")
print(f"cgs_ff = {1e15 * parameters['c_gs']:.2f}")
print(f"cgd_ff = {1e15 * parameters['c_gd']:.2f}")
print(f"cf_ff = {1e15 * c_feedback:.2f}")
print(f"ct_pf = {1e12 * c_total:.4f}")
print(f"gamma = {gamma:.4f}")
print(f"gate_white_nv = {1e9 * gate_white ** 0.5:.4f}")
print(f"gate_flicker_slope = {gate_slope:.4f}")
print(f"fold_white_pa = {1e12 * fold_white ** 0.5:.4f}")
print(f"fold_flicker_slope = {fold_slope:.4f}")
print(f"shot_fraction_mf = {fraction_feedback:.4f}")
print(f"shot_fraction_mpz = {fraction_pz:.4f}")
for leakage, mf, mpz in zip(SHOT_LEAKAGES, shot_table["feedback_fraction"], shot_table["pz_fraction"]):
    print(f"shot_fraction_mf_at_{round(1e12 * leakage)}pa = {mf:.4f}")
    print(f"shot_fraction_mpz_at_{round(1e12 * leakage)}pa = {mpz:.4f}")
print(f"rd_kohm = {1e-3 * parameters['r_differentiator']:.2f}")
print(f"ri_kohm = {1e-3 * parameters['r_integrator']:.2f}")
print(f"csa_open_loop_gain = {abs(csa_gain[0]):.1f}")
print(f"parallel_index = {parallel_index:.4f}")
print(f"series_index = {series_index:.4f}")
print(f"shaper_amp_out_uv = {1e6 * shaper_amp_power ** 0.5:.2f}")
