"""Linearity bench: hits of 1 to 20 fC at the calibrated code and at codes 0 and 15, INL of a least-squares line.

Beside the INL it prints the headroom margins at 20 fC (R1, R5), from the extremes of the largest
hit and the saturation voltages at the operating point: the CSA's at `csa` (its follower source
xm8 from vdd) and at the core (the cascoded load xm5 and xm6 from vdd), and the shaper's at `out`
(its output sink xm6 to vss). A margin is in mV; a negative one means that device left saturation.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.ormex import channel, headroom, linearity, pulse

VDSAT = {
    "csa_source": "@m.xch.xcsa.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat]",
    "core_load": "@m.xch.xcsa.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]",
    "core_cascode": "@m.xch.xcsa.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]",
    "out_sink": "@m.xch.xamp.xm6.msky130_fd_pr__nfet_01v8[vdsat]",
}

CHARGES_FC = (1.0, 2.0, 5.0, 10.0, 15.0, 20.0)
SPACING = 30e-6
FIRST = 5e-6

work = channel.workdir()
cal = channel.run_calibration(work)
code = cal.code
print(f"code = {code}")
print(f"peaking_code = {cal.peaking_code}")

hits = [(FIRST + index * SPACING, charge) for index, charge in enumerate(CHARGES_FC)]
stop = FIRST + len(hits) * SPACING
vdd = channel.supply()
results = {}
for gain_code, tag in ((code, "cal"), (0, "code0"), (15, "code15")):
    t, (out, csa, core) = channel.hit_run(work, f"linearity{gain_code}", gain_code, hits, stop,
                                          nodes=("v(out)", "v(xch.csa)", "v(xch.xcsa.core)"),
                                          peaking_code=cal.peaking_code)
    peaks = [pulse.peak_height(t, out, time, 10e-6)[0] for time, _ in hits]
    results[gain_code] = linearity.inl_pct(CHARGES_FC, peaks)
    print(f"inl_pct_{tag} = {results[gain_code]:.4f}")

    # headroom at 20 fC: the extremes of the largest hit against the saturation voltages
    last = hits[-1][0]
    window = (t >= last) & (t <= last + 10e-6)
    sat = channel.op_values(work, f"vdsat{gain_code}", gain_code, VDSAT)
    csa_margin = headroom.upper_margin(csa[window], vdd, [sat["csa_source"]])
    core_margin = headroom.upper_margin(core[window], vdd, [sat["core_load"], sat["core_cascode"]])
    out_margin = headroom.lower_margin(out[window], 0.0, [sat["out_sink"]])
    print(f"csa_margin_mv_{tag} = {1e3 * csa_margin:.1f}")
    print(f"core_margin_mv_{tag} = {1e3 * core_margin:.1f}")
    print(f"out_margin_mv_{tag} = {1e3 * out_margin:.1f}")

worst_code, worst_inl = linearity.worst(results, key=abs)
print(f"worst_code = {worst_code}")
print(f"inl_pct = {worst_inl:.4f}")
