import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.ormex import channel, pulse, wrdata

HIT = 2e-6
TP_RISE = 22e-6
TP_FALL = 72e-6
TP_RISE_2 = TP_FALL + channel.INJECTOR_LOW_TIME

work = Path(os.environ["SIGNOFF_DIR"])
t, (out,) = wrdata.read_real(work / "chain.dat")

peak, _ = pulse.peak_height(t, out, HIT, 10e-6, base=1.5e-6)
print(f"peak_mv = {1e3 * peak:.3f}")

first, _ = pulse.peak_height(t, out, TP_RISE, 10e-6)
print(f"inj_peak_mv = {1e3 * first:.3f}")

# the plate's return after tp falls: largest excursion of out from the level before tp rose
level = pulse.baseline(t, out, TP_RISE - 5e-6, TP_RISE)
window = (t >= TP_FALL) & (t <= TP_RISE_2)
excursion = abs(out[window] - level).max()
print(f"return_edge_mv = {1e3 * excursion:.3f}")
print(f"return_edge_pct = {100 * excursion / channel.FULL_SCALE_V:.3f}")

second, _ = pulse.peak_height(t, out, TP_RISE_2, 10e-6)
print(f"inj2_peak_mv = {1e3 * second:.3f}")
print(f"inj_repeat_pct = {100 * (second / first - 1):.3f}")
