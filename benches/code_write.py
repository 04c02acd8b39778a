import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.ormex import channel, pulse, writes

CHARGE_FC = 10.0
SPACING = 2e-6
HOLD = 11e-6
WINDOW = 10e-6
BASE = 1.5e-6

# from the register's reset code: every bit switches on 7 to 8 and 8 to 7, and 8 to 1 is the largest jump
SEQUENCE = list(range(1, 16)) + list(range(14, -1, -1))
PROBED = [(8, 1), (7, 8), (14, 15), (8, 7), (1, 0)]

work = channel.workdir()
peaking = channel.NOMINAL_PEAKING_CODE
start = channel.NOMINAL_GAIN_CODE
sequence, probes = writes.schedule(start, SEQUENCE, PROBED, SPACING, channel.WRITE_DELAY, HOLD)

# the live run
stop = probes[-1].hit_time + HOLD
t, (out,) = channel.hit_run(work, "writes", start, [(probe.hit_time, CHARGE_FC) for probe in probes], stop,
                            peaking_code=peaking, writes=[(time, peaking, code) for time, code in sequence])
live = {probe: pulse.peak_height(t, out, probe.hit_time, WINDOW, base=BASE).height for probe in probes}
kicks = {probe: writes.excursion(t, out, probe.write_time, probe.hit_time, 0.5e-6) for probe in probes}

# the same hit at each code from its operating point
reference = {}
for code in sorted({probe.new_code for probe in probes}):
    t_ref, (out_ref,) = channel.hit_run(work, f"reference{code}", code, [(2e-6, CHARGE_FC)], 2e-6 + HOLD,
                                        peaking_code=peaking)
    reference[code] = pulse.peak_height(t_ref, out_ref, 2e-6, WINDOW, base=BASE).height

errors = {}
for probe in probes:
    label = f"{probe.old_code}_to_{probe.new_code}"
    errors[label] = writes.error_pct(live[probe], reference[probe.new_code])
    print(f"hit_mv_{label} = {1e3 * live[probe]:.3f}")
    print(f"reference_mv_{label} = {1e3 * reference[probe.new_code]:.3f}")
    print(f"err_pct_{label} = {errors[label]:.4f}")
    print(f"kick_mv_{label} = {1e3 * kicks[probe]:.3f}")
    # as the charge of a hit that moves out as far; positive when out falls, as for a hit
    print(f"kick_fc_{label} = {-CHARGE_FC * kicks[probe] / reference[probe.new_code]:.4f}")

# how far the parked plates sit from csa at each code of the probes
levels = {code: channel.op_values(work, f"park{code}", code, {"csa": "v(xch.csa)", "pk": "v(xch.xreset.pk)"},
                                  peaking_code=peaking) for code in sorted({start, *reference})}
for code, level in levels.items():
    print(f"park_offset_mv_g{code} = {1e3 * (level['csa'] - level['pk']):.3f}")

label, error = writes.worst(errors)
print(f"delay_us = {1e6 * channel.WRITE_DELAY:.3g}")
print(f"writes = {len(sequence)}")
print(f"worst step {label}")
print(f"code_write_err_pct = {error:.4f}")
