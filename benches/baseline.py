import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.ormex import channel, linearity, pulse

work = channel.workdir()
cal = channel.run_calibration(work)
code = cal.code
print(f"code = {code}")
print(f"peaking_code = {cal.peaking_code}")

shifts = {}
for gain_code, tag in ((code, "cal"), (0, "code0"), (15, "code15")):
    t, (v,) = channel.hit_run(work, f"baseline{gain_code}", gain_code, [(5e-6, 20.0)], 16e-6,
                               peaking_code=cal.peaking_code)
    shifts[gain_code] = pulse.baseline_shift(t, v, 5e-6, 15e-6, channel.FULL_SCALE_V, span=0.5e-6)
    print(f"shift_pct_{tag} = {shifts[gain_code]:.4f}")

worst_code, worst_shift = linearity.worst(shifts, key=abs)
print(f"worst_code = {worst_code}")
print(f"shift_pct = {worst_shift:.4f}")
