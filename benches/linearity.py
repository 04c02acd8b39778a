import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.ormex import channel, headroom, linearity, netlist, pulse

# csa signal path: drain, source (node or rail), polarity, model, gate
CSA_DEVICES = {
    "xm1": ("fold", "vddi", "p", "pfet_01v8_lvt", "in"),
    "xm2": ("fold", "sink", "n", "nfet_01v8", "vbn"),
    "xm3": ("core", "fold", "n", "nfet_01v8", "vcn"),
    "xm5": ("ld", "vdd", "p", "pfet_01v8_lvt", "vbp"),
    "xm6": ("core", "ld", "p", "pfet_01v8_lvt", "vcp"),
    "xm9": ("shift", "vdd", "p", "pfet_01v8_lvt", "vbf"),
    "xm10": ("fg", "shift", "p", "pfet_01v8_lvt", "fg"),
    "xm11": ("fg", "vss", "n", "nfet_01v8", "nd"),
    "xm7": ("vss", "csa", "p", "pfet_01v8_lvt", "fg"),
    "xm8": ("csa", "vdd", "p", "pfet_01v8_lvt", "vbf"),
}
CSA_NODES = ("fold", "sink", "core", "ld", "shift", "fg")


def saturation_voltages():
    """ngspice names of each device's vdsat; a drawn core's fingers are found by their terminals."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    found = {}
    for name, (drain, source, _, model, gate) in CSA_DEVICES.items():
        device = netlist.find_mos(text, "ormex_csa", f"sky130_fd_pr__{model}", gate, drain, source)
        found[name] = f"@m.xch.xcsa.{device}.msky130_fd_pr__{model}[vdsat]"
    found["out_sink"] = "@m.xch.xamp.xm6.msky130_fd_pr__nfet_01v8[vdsat]"
    return found


CHARGES_FC = (1.0, 2.0, 5.0, 10.0, 15.0, 20.0)
INJECTOR_CHARGES_FC = CHARGES_FC
SPACING = 30e-6
FIRST = 5e-6
TP_RISE = 2e-6

work = channel.workdir()
cal = channel.run_calibration(work)
code = cal.code
print(f"code = {code}")
print(f"peaking_code = {cal.peaking_code}")

hits = [(FIRST + index * SPACING, charge) for index, charge in enumerate(CHARGES_FC)]
stop = FIRST + len(hits) * SPACING
vdd = channel.supply()
results = {}
margins = {}
nodes = ("v(out)", "v(xch.csa)") + tuple(f"v(xch.xcsa.{node})" for node in CSA_NODES)
for gain_code, tag in ((code, "cal"), (0, "code0"), (15, "code15")):
    t, waves = channel.hit_run(work, f"linearity{gain_code}", gain_code, hits, stop, nodes=nodes,
                               peaking_code=cal.peaking_code)
    out = waves[0]
    peaks = [pulse.peak_height(t, out, time, 10e-6)[0] for time, _ in hits]
    results[gain_code] = linearity.inl_pct(CHARGES_FC, peaks)
    if tag == "cal":
        detector_peaks = dict(zip(CHARGES_FC, peaks))
    print(f"inl_pct_{tag} = {results[gain_code]:.4f}")

    # headroom at rest and at 20 fC against the operating point's saturation voltages
    trace = dict(zip(("out", "csa") + CSA_NODES, waves))
    rails = {"vdd": vdd, "vddi": vdd, "vss": 0.0}
    last = hits[-1][0]
    windows = {"rest": (t >= FIRST - 1e-6) & (t < FIRST), "q20": (t >= last) & (t <= last + 10e-6)}
    sat = channel.op_values(work, f"vdsat{gain_code}", gain_code, saturation_voltages(), peaking_code=cal.peaking_code)
    for name, (drain, source, polarity, _, _) in CSA_DEVICES.items():
        for when, window in windows.items():
            ends = [trace[node][window] if node in trace else rails[node] for node in (drain, source)]
            margin = headroom.saturation_margin(*ends, sat[name], polarity)
            margins[(name, when, tag)] = margin
            print(f"headroom_{name}_{when}_mv_{tag} = {1e3 * margin:.1f}")
    out_margin = headroom.lower_margin(out[windows["q20"]], 0.0, [sat["out_sink"]])
    print(f"out_margin_mv_{tag} = {1e3 * out_margin:.1f}")

(name, when, tag), least_margin = headroom.least(margins)
print(f"headroom least: {name} {when} {tag}")
print(f"headroom_least_mv = {1e3 * least_margin:.1f}")

worst_code, worst_inl = linearity.worst(results, key=abs)
print(f"worst_code = {worst_code}")
print(f"inl_pct = {worst_inl:.4f}")

# self-test sweep at the calibrated code, each charge its own run from the operating point
inj_peaks = {}
plate_offsets = []
for charge in INJECTOR_CHARGES_FC:
    label = f"q{charge:g}"
    t, (out, plate, low) = channel.injection_run(work, f"inj_{label}", code, charge, TP_RISE, TP_RISE + 12e-6,
                                                 nodes=("v(out)", "v(xch.xinj.plate)", "v(vinj_lo)"),
                                                 peaking_code=cal.peaking_code)
    height, _ = pulse.peak_height(t, out, TP_RISE, 10e-6, base=1.5e-6)
    inj_peaks[charge] = height
    plate_offsets.append(plate[-1] - low[-1])
    print(f"inj_peak_mv_{label} = {1e3 * height:.3f}")

print(f"inj_plate_offset_mv = {1e3 * max(plate_offsets, key=abs):.3f}")
print(f"inj_inl_pct = {linearity.inl_pct(INJECTOR_CHARGES_FC, list(inj_peaks.values())):.4f}")

# self-test against the detector's hits of the same charges
worst_charge, track = linearity.tracking_pct(detector_peaks, inj_peaks)
print(f"inj_track_charge_fc = {worst_charge:g}")
print(f"inj_track_pct = {track:.3f}")
