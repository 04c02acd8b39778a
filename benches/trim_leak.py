import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.ormex import channel

# the calibration at the leakage that the run is given (a row's at = {ileak = ...})
leakage = channel.default_leakage()
cal = channel.run_calibration(channel.workdir(), leakage=leakage)
print(f"leakage_na = {leakage * 1e9:.3g}")
print(f"peaking_code = {cal.peaking_code}")
print(f"code = {cal.code}")
print(f"gain_mv_fc = {cal.gain_mv_fc:.4f}")
print(f"gain_err_pct = {cal.error_pct:.3f}")
