"""Long transients of the channel's `hit`: seeded hit times, the track, leakage and supply sources, one run."""
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import channel, spice, wrdata

TRACK_EDGE = 2e-9   # track's source falls in this time, then through its 1 kohm
LEAK_EDGE = 1e-6    # a leakage step's edge
RAMP = 10e-6        # the supplies' ramp from 0, as in benches/startup.sp
NODES = ("v(hit)", "v(out)", "v(xch.xdisc.held)", "v(xch.xdisc.conn)", "v(track)")


class Record(NamedTuple):
    t: np.ndarray
    hit: np.ndarray
    out: np.ndarray
    held: np.ndarray   # the held rest level
    conn: np.ndarray   # high while the holder's input is connected
    track: np.ndarray


def spaced_times(rng, count, start, gap, spread):
    """count times in s, rounded to 1 ns: the first start plus up to spread, each next gap plus up to spread on."""
    if count < 1 or gap < 0 or spread < 0:
        raise ValueError(f"no times for count {count}, gap {gap} and spread {spread}")
    steps = rng.uniform(0, spread, count) + gap
    steps[0] -= gap
    return [round(float(t), 9) for t in start + np.cumsum(steps)]


def train_times(rng, start, stop, rate, dead):
    """Times in s from start to stop at rate per s: exponential spacing past a dead time, rounded to 1 ns.

    Each step is dead plus an exponential of mean 1 / rate - dead, so the mean rate is kept and no two
    times are closer than dead.
    """
    if not 0 <= dead * rate < 1 or stop <= start:
        raise ValueError(f"no train at {rate} per s with {dead} s dead from {start} to {stop} s")
    times = [start + dead + rng.exponential(1 / rate - dead)]
    while times[-1] < stop:
        times.append(times[-1] + dead + rng.exponential(1 / rate - dead))
    return [round(float(t), 9) for t in times[:-1]]


def hit_source(name, hits):
    """channel.hit_source() for hits that must not overlap: each (time, charge in fC) drawn out of `in`."""
    edge, width = channel.HIT_EDGE, channel.HIT_WIDTH
    times = sorted(time for time, _ in hits)
    if not times or times[0] <= 0 or any(b - a <= width + 2 * edge for a, b in zip(times, times[1:])):
        raise ValueError(f"hits must be after 0 and {width + 2 * edge:g} s apart: {times}")
    return channel.hit_source(name, hits)


def leak_step(name, time, current):
    """Current source drawing a further current in A out of `in` from time on, with a LEAK_EDGE edge."""
    if not (time > 0 and current > 0):
        raise ValueError(f"no leakage step of {current} A at {time} s")
    return f"{name} in 0 pwl(0 0 {time:.9g} 0 {time + LEAK_EDGE:.9g} {current:.6g})"


def track_lines(fall):
    """track's source in place of the fixture's: it follows the supply, falls at fall in TRACK_EDGE."""
    if not fall > 0:
        raise ValueError(f"track falls at {fall} s, not after the start")
    return [f"vtrackon trackon 0 pwl(0 1 {fall:.9g} 1 {fall + TRACK_EDGE:.9g} 0)",
            "btrack tracks 0 v = v(vdd) * v(trackon)"]


def supply_lines(ramp=RAMP):
    """vdd and vddi ramped from 0 over ramp, in place of the deck's own sources."""
    return ["vsup vdd vramp {vdd}", "vsupi vddi vramp {vdd}", f"vramp vramp 0 pwl(0 {{-vdd}} {ramp:.9g} 0)"]


def swap(lines, first_word, new):
    """lines with the one line whose first word is first_word replaced by the lines in new; fails unless one."""
    found = [k for k, line in enumerate(lines) if line.split()[:1] == [first_word]]
    if len(found) != 1:
        raise RuntimeError(f"{len(found)} lines start with {first_word!r}, not 1")
    k = found[0]
    return lines[:k] + list(new) + lines[k + 1:]


def deck(title, body, cal, leakage=None, track_fall=None, ramp=None):
    """channel.deck() at cal's codes; with track_fall, track high until then (track_lines()); with ramp,
    the supplies ramped from 0 (supply_lines())."""
    lines = channel.deck(title, body, cal.code, peaking_code=cal.peaking_code, leakage=leakage).splitlines()
    if track_fall is not None:
        fixture = f".include {channel.ROOT / 'benches' / 'fixture.spice'}"
        if lines.count(fixture) != 1:
            raise RuntimeError("the deck does not include the fixture once")
        text = (channel.ROOT / "benches" / "fixture.spice").read_text().splitlines()
        k = lines.index(fixture)
        lines[k:k + 1] = swap(text, "etrack", track_lines(track_fall))
    if ramp is not None:
        lines = swap(swap(lines, "vdd", []), "vddi", supply_lines(ramp))
    return "\n".join(lines) + "\n"


def run(workdir, name, cal, body, stop, leakage=None, track_fall=None, ramp=None, max_step=50e-9):
    """Transient to stop of deck() with the body's lines, at most max_step a step; the Record of NODES."""
    control = [".control", "set num_threads=1", "set wr_singlescale", f"tran 5n {stop:.9g} 0 {max_step:.3g}",
               f"wrdata {name}.dat {' '.join(NODES)}", ".endc"]
    spice.run(deck(f"ormex {name}", list(body) + control, cal, leakage, track_fall, ramp), workdir, name)
    t, values = wrdata.read_real(Path(workdir) / f"{name}.dat", len(NODES))
    return Record(t, *values)


def between(record, start, stop=np.inf):
    """The part of a record from start to before stop; fails on fewer than 2 samples."""
    keep = (record.t >= start) & (record.t < stop)
    if keep.sum() < 2:
        raise ValueError(f"the record {record.t[0]:g} to {record.t[-1]:g} s has no samples from {start} to {stop} s")
    return Record(*(column[keep] for column in record))


def listed(hits):
    """Hits (time in s, charge in fC) as text: time in us and charge, comma separated."""
    return ", ".join(f"{1e6 * t:.3f} {q:.4g}" for t, q in hits)
