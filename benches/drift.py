import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.ormex import channel, linearity

CHARGES_FC = (10.0, 20.0)

# a pixel calibrated once at 1 nA, then run at the ends of the leakage range with the same codes
work = channel.workdir()
cal = channel.run_calibration(work, leakage=channel.LEAKAGE)
print(f"peaking_code = {cal.peaking_code}")
print(f"code = {cal.code}")

drifts = {}
for charge in CHARGES_FC:
    reference = channel.response(work, cal.code, charge_fc=charge, peaking_code=cal.peaking_code,
                                 leakage=channel.LEAKAGE).gain_mv_fc
    for leakage in channel.LEAKAGE_RANGE:
        gain = channel.response(work, cal.code, charge_fc=charge, peaking_code=cal.peaking_code,
                                leakage=leakage).gain_mv_fc
        tag = f"q{charge:g}_{leakage * 1e9:g}na".replace(".", "p")
        drifts[tag] = 100 * (gain / reference - 1)
        print(f"drift_pct_{tag} = {drifts[tag]:.3f}")

worst, drift = linearity.worst(drifts, key=abs)
print(f"worst case: {worst}")
print(f"drift_pct = {drift:.3f}")
