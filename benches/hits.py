import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.ormex import channel, disc, hitbench, hits

US = 1e-6
WINDOW = 10 * US         # each hit's window for its rising edge
TAIL = 30 * US           # record past the last hit
QUIET_STEP = 100e-9      # the step limit of runs that wait a millisecond or more for hits far above threshold
STARTUP_SEED = 4101
LEAK_SEED = 4102
TRAIN_SEED = 4103

# the gain calibration at 1 nA; then the trims at their middle codes and the threshold at 1 fC or the lowest.
# With --pair, only the short cases (a pair of hits, the lowest code's release); without it, the rest
PAIR = sys.argv[1:] == ["--pair"]
if sys.argv[1:] not in ([], ["--pair"]):
    raise SystemExit(f"usage: hits.py [--pair], not {sys.argv[1:]}")
work = channel.workdir()
vdd = channel.supply()
cal = channel.run_calibration(work, leakage=channel.LEAKAGE)
print(f"peaking_code = {cal.peaking_code}")
print(f"code = {cal.code}")
print(f"gain_mv_fc = {cal.gain_mv_fc:.3f}")
at_1fc = disc.code_params(disc.LOW.code, *disc.MIDDLE)
lowest = disc.code_params(disc.LOWEST_CODE, *disc.MIDDLE)


def run(name, codes, hit_list, *extra, **options):
    body = [codes, hitbench.hit_source("ihit", hit_list), *extra]
    return hitbench.run(work, name, cal, body, max(t for t, _ in hit_list) + TAIL, **options)


def judged(name, record, start, expected):
    """hit_errors of the record from start on against (time, expected) hits; prints error, missing and extra."""
    part = hitbench.between(record, start)
    count = hits.hit_errors(part.t, part.hit, vdd, expected, WINDOW)
    print(f"{name}_hit_err = {count.error}")
    print(f"{name}_missing = {count.missing}")
    print(f"{name}_extra = {count.extra}")


def seeded(rng, times, low, high):
    return [(t, round(float(q), 2)) for t, q in zip(times, rng.uniform(low, high, len(times)))]


if PAIR:
    # two 5 fC hits 6 us apart, the second while the holder is still disconnected after the first
    record = run("pair", at_1fc, [(2 * US, 5.0), (8 * US, 5.0)])
    print(f"pair_edges = {len(hits.rising_edges(record.t, record.hit, vdd))}")

    # lowest threshold: hit must fall after every pulse of a short train
    train = [(10 * US + 30 * US * k, q) for k, q in enumerate((0.5, 5.0, 1.0, 3.0, 0.7, 2.0))]
    record = run("release", lowest, train)
    times = [t for t, _ in train]
    # a pulse that never fired is a miss as well: released() needs every pulse to have fired
    unfired = hits.hit_errors(record.t, record.hit, vdd, [(t, True) for t in times], WINDOW).missing
    print(f"release_unfired = {unfired}")
    misses = unfired if unfired else hits.released(record.t, record.hit, vdd, times, record.t[-1])
    print(f"release_misses = {misses}")
    sys.exit(0)

# start-up: supplies from 0 with track high, track released 1 ms after the ramp, then ten hits of 2 to 10 fC
release = hitbench.RAMP + 1000 * US
rng = np.random.default_rng(STARTUP_SEED)
startup = seeded(rng, hitbench.spaced_times(rng, 10, release + 20 * US, 20 * US, 10 * US), 2, 10)
print(f"startup hits (us fC): {hitbench.listed(startup)}")
record = run("startup", at_1fc, startup, track_fall=release, ramp=hitbench.RAMP, max_step=QUIET_STEP)
early = hitbench.between(record, 0, release)
print(f"startup_early_edges = {len(hits.rising_edges(early.t, early.hit, vdd))}")
judged("startup", record, release, [(t, True) for t, _ in startup])

# leakage step from 1 to 5 nA at the lowest threshold: until hit is low for good, then ten hits of 2 to 10 fC
step = 20 * US
rng = np.random.default_rng(LEAK_SEED)
leak = seeded(rng, hitbench.spaced_times(rng, 10, step + 3000 * US, 20 * US, 10 * US), 2, 10)
print(f"leak step hits (us fC): {hitbench.listed(leak)}")
record = run("leak_step", lowest, leak,
             hitbench.leak_step("ileakstep", step, channel.LEAKAGE_RANGE[1] - channel.LEAKAGE),
             leakage=channel.LEAKAGE, max_step=QUIET_STEP)
before = hitbench.between(record, 0, leak[0][0])
print(f"leak_step_us = {1e6 * (hits.low_for_good(before.t, before.hit, vdd, step) - step):.1f}")
judged("leak_step", record, step + 3000 * US, [(t, True) for t, _ in leak])

# track released inside a train of 10 fC hits at 20 kcps; then five hits at 0.9 and five at 1.1 times the
# threshold at idle, in seeded order; only these ten are judged
idle = disc.Search(work, cal).threshold(disc.LOW.code, *disc.MIDDLE)
print(f"idle_threshold_fc = {idle:.4f}")
rng = np.random.default_rng(TRAIN_SEED)
release = round(float(rng.uniform(100, 200)) * US, 9)
train = [(t, 10.0) for t in hitbench.train_times(rng, 10 * US, release + 100 * US, 20e3, 8 * US)]
factors = rng.permutation([0.9] * 5 + [1.1] * 5)
times = hitbench.spaced_times(rng, 10, train[-1][0] + 100 * US, 100 * US, 10 * US)
margin = [(t, round(f * idle, 4)) for t, f in zip(times, factors)]
print(f"track falls at {1e6 * release:.3f} us; train hits (us fC): {hitbench.listed(train)}")
print(f"margin hits (us fC): {hitbench.listed(margin)}")
record = run("track_release", at_1fc, train + margin, track_fall=release)
judged("track_release", record, train[-1][0] + 20 * US, [(t, bool(f > 1)) for t, f in zip(times, factors)])
