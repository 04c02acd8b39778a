import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.ormex import channel, disc, linearity

# the gain calibration, then the equalisation (offset trim at 1 fC, scale trim at 5 fC) with known
# charges from the detector model; the threshold after it at both targets and a code between, and
# at 0.1 and 5 nA at the 1 fC target with the codes and trims of 1 nA, unless --equalise-only
EQUALISE_ONLY = sys.argv[1:] == ["--equalise-only"]
if sys.argv[1:] not in ([], ["--equalise-only"]):
    raise SystemExit(f"usage: threshold.py [--equalise-only], not {sys.argv[1:]}")
work = channel.workdir()
cal = channel.run_calibration(work, leakage=channel.LEAKAGE)
print(f"peaking_code = {cal.peaking_code}")
print(f"code = {cal.code}")
print(f"gain_mv_fc = {cal.gain_mv_fc:.3f}")

search = disc.Search(work, cal, leakage=channel.LEAKAGE)
middle = search.threshold(disc.LOW.code, *disc.MIDDLE)
print(f"middle_trims_1fc = {middle:.4f}")
eq = disc.equalise(search)
print(f"offset_code = {eq.offset_code}")
print(f"scale_code = {eq.scale_code}")
measured = {disc.LOW: eq.low_fc, disc.HIGH: eq.high_fc,
            disc.BETWEEN: search.threshold(disc.BETWEEN.code, eq.offset_code, eq.scale_code)}
errors = {}
for target, found in measured.items():
    errors[target.code] = found - target.charge_fc
    print(f"threshold_fc_t{target.code} = {found:.4f}")
    print(f"err_fc_t{target.code} = {errors[target.code]:.4f}")
code, err = linearity.worst(errors, key=abs)
print(f"worst case: t = {code}")
print(f"err_fc = {err:.4f}")

# a hit 0.05 fC above the threshold gives a full swing: the top of hit as a fraction of the supply
swings = {target.code: disc.swing(work, cal, measured[target] + disc.OVERDRIVE_FC, target.code, eq.offset_code,
                                  eq.scale_code, channel.LEAKAGE, search.start) for target in (disc.LOW, disc.HIGH)}
for code, swing in swings.items():
    print(f"overdrive_swing_t{code} = {swing:.4f}")
print(f"overdrive_swing = {min(swings.values()):.4f}")

print(f"runs = {search.runs}")
if EQUALISE_ONLY:
    sys.exit(0)

# threshold_leak: one equalisation at 1 nA, the 1 fC target at the ends of the leakage range
ends = {}
for leakage in channel.LEAKAGE_RANGE:
    ends[leakage] = disc.Search(work, cal, leakage=leakage).threshold(disc.LOW.code, eq.offset_code, eq.scale_code)
    tag = f"{leakage * 1e9:g}".replace(".", "p")
    print(f"threshold_fc_{tag}na = {ends[leakage]:.4f}")
low, high = channel.LEAKAGE_RANGE
print(f"leak_fc = {ends[high] - ends[low]:.4f}")
