import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.ormex import channel

work = channel.workdir()
runs = {}
cal = channel.run_calibration(work, runs=runs)

untrimmed = channel.cached_response(work, runs, channel.NOMINAL_PEAKING_CODE, channel.NOMINAL_GAIN_CODE).gain_mv_fc
print(f"untrimmed_mv_fc = {untrimmed:.4f}")
print(f"untrimmed_err_pct = {100 * (untrimmed / channel.TARGET_MV_FC - 1):.3f}")

print(f"peaking_code = {cal.peaking_code}")
print(f"peaking_us = {cal.peaking_us:.4f}")
print(f"code = {cal.code}")
print(f"gain_mv_fc = {cal.gain_mv_fc:.4f}")
print(f"gain_err_pct = {cal.error_pct:.3f}")

# the peaking select must leave the gain alone: each step at the calibrated gain code
steps = [channel.cached_response(work, runs, p, cal.code) for p in range(4)]
for p, step in enumerate(steps):
    print(f"peaking_us_p{p} = {step.peaking_us:.4f}")
for p in range(3):
    print(f"gain_step_pct_p{p}p{p + 1} = {100 * (steps[p + 1].gain_mv_fc / steps[p].gain_mv_fc - 1):.3f}")
