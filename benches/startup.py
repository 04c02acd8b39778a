import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.ormex import channel, pulse, timing, wrdata

RAMP = 10e-6
HIT = 1.01e-3
TOLERANCE = 0.01 * channel.FULL_SCALE_V

work = Path(os.environ["SIGNOFF_DIR"])
t_ramp, (out_ramp, vsd_ramp) = wrdata.read_real(work / "startup_ramp.dat", 2)
t_op, (out_op, vsd_op) = wrdata.read_real(work / "startup_op.dat", 2)

level = pulse.baseline(t_op, out_op, HIT - 100e-6, HIT)
settle = timing.settle_time(t_ramp, out_ramp, level, TOLERANCE, RAMP, HIT)
if settle is None:
    # still outside the band when the hit comes: report the whole window, which fails the row
    settle = HIT - RAMP
    print("settled = 0")
else:
    print("settled = 1")
print(f"settle_us = {1e6 * settle:.2f}")
print(f"baseline_op_v = {level:.4f}")
print(f"baseline_ramp_v = {pulse.baseline(t_ramp, out_ramp, HIT - 100e-6, HIT):.4f}")

height_op, _ = pulse.peak_height(t_op, out_op, HIT, 10e-6)
height_ramp, _ = pulse.peak_height(t_ramp, out_ramp, HIT, 10e-6)
print(f"hit_op_mv = {1e3 * height_op:.3f}")
print(f"hit_ramp_mv = {1e3 * height_ramp:.3f}")
print(f"hit_err_pct = {100 * (height_ramp / height_op - 1):.3f}")

# the vsd loop starts where the replica puts vt and trims Vsd of Mf from there
vsd_level = pulse.baseline(t_op, vsd_op, HIT - 100e-6, HIT)
print(f"vsd_op_mv = {1e3 * vsd_level:.2f}")
print(f"vsd_start_err_mv = {1e3 * (pulse.baseline(t_ramp, vsd_ramp, HIT - 10e-6, HIT) - vsd_level):.2f}")
