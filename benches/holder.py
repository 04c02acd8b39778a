import random
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.ormex import channel, disc, hits, spice, threshold, wrdata

# the rest-level holder: its shift from an idle pixel to a seeded 20 kcps train of 10 fC hits, read
# from the held level between pulses in one run, and its noise from .noise at the held node
SEED = 20261225
RATE_HZ = 20e3
CHARGE_FC = 10.0
IDLE = (20e-6, 60e-6)          # held sampled here before the train
TRAIN = (80e-6, 880e-6)        # the train; held sampled just before each hit of its second half
MIN_GAP = 8e-6
BEFORE = 0.5e-6

work = Path(channel.workdir())
cal = channel.run_calibration(work, leakage=channel.LEAKAGE)
print(f"peaking_code = {cal.peaking_code}")
print(f"code = {cal.code}")
print(f"gain_mv_fc = {cal.gain_mv_fc:.3f}")

rng = random.Random(SEED)
times, t = [], TRAIN[0]
while True:
    t += max(rng.expovariate(RATE_HZ), MIN_GAP)
    if t > TRAIN[1]:
        break
    times.append(t)
print(f"train: {len(times)} hits of {CHARGE_FC:g} fC, seed {SEED}: " + " ".join(f"{x * 1e6:.2f}" for x in times))
body = [
    disc.code_params(disc.LOW.code, *disc.MIDDLE),
    channel.hit_source("ihit", [(x, CHARGE_FC) for x in times]),
    ".control",
    "set num_threads=1",
    f"tran 5n {TRAIN[1] + 20e-6:.6g} 0 50n",
    "wrdata holder_train.dat v(xch.xdisc.held) v(hit)",
    ".endc",
]
spice.run(channel.deck("ormex holder train", body, cal.code, peaking_code=cal.peaking_code,
                       leakage=channel.LEAKAGE), work, "holder_train")
tt, (held, hit) = wrdata.read_real(work / "holder_train.dat", 2)
edges = len(hits.rising_edges(tt, hit, channel.supply()))
print(f"train_edges = {edges}")
if edges != len(times):
    raise SystemExit(f"the train gave {edges} edges for {len(times)} hits: the held level is not that of a counting pixel")
idle = list(np.linspace(*IDLE, 9))
busy = [x - BEFORE for x in times if x > (TRAIN[0] + TRAIN[1]) / 2]
shift = threshold.held_shift(tt, held, idle, busy)
print(f"held_shift_mv = {1e3 * shift:.4f}")
# a held level that falls lowers the threshold's voltage, so a hit needs more charge
print(f"rate_fc = {-threshold.to_charge(shift, cal.gain_mv_fc):.4f}")

# noise at the held node: .noise at 0.1 and 5 nA, an estimate, since the kit gives the feedback
# devices about half their shot noise and a transient has none
worst = {}
for leakage in channel.LEAKAGE_RANGE:
    name = f"holder_noise_{leakage * 1e9:g}na"
    body = [
        "vnin nin 0 dc 0 ac 1",
        "rnin nin 0 1g",
        ".control",
        "set num_threads=1",
        "noise v(xch.xdisc.held) vnin dec 20 1 100meg 1",
        "setplot noise2",
        "let held_rms = onoise_total",
        "print held_rms",
        ".endc",
    ]
    rms = spice.run(channel.deck(f"ormex {name}", body, cal.code, peaking_code=cal.peaking_code, leakage=leakage),
                    work, name, expect=["held_rms"]).figures["held_rms"]
    worst[leakage] = threshold.to_charge(rms, cal.gain_mv_fc)
    tag = f"{leakage * 1e9:g}".replace(".", "p")
    print(f"held_rms_uv_{tag}na = {1e6 * rms:.2f}")
print(f"noise_fc = {max(worst.values()):.4f}")
