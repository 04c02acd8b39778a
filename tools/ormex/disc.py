"""The discriminator in the channel's benches: its codes, one hit's decision, the threshold in charge."""
from . import channel, spice, threshold

# codes: t, the threshold (0.2 + 0.1 t fC); k, the offset trim; s, the scale trim
THRESHOLD_CODES = range(64)
OFFSET = threshold.TrimRange(0, 127, 64, 0.025)  # 0.5 mV a step: 0.025 fC at 20 mV/fC
SCALE = threshold.TrimRange(0, 31, 16, 0.01)     # 1 % of the threshold above the offset a step
MIDDLE = (OFFSET.start, SCALE.start)
LOW = threshold.Target(1.0, 8)                   # the offset is set here
HIGH = threshold.Target(5.0, 48)                 # and the scale here
BETWEEN = threshold.Target(3.0, 28)              # and this code is judged as well
LOWEST_CODE = 0
RESOLUTION_FC = 0.005
OVERDRIVE_FC = 0.05      # a hit this far above the threshold must give a full swing
HIT_TIME = 1e-6
DECISION_TIME = 3.5e-6  # a hit at threshold fires near its peak, about 1.2 us after it at the slow corner


def target_fc(code):
    """The threshold that code t stands for, 0.2 + 0.1 t fC."""
    if code not in THRESHOLD_CODES:
        raise ValueError(f"threshold code {code!r} is not 0 to 63")
    return 0.2 + 0.1 * code


def code_params(t, k=OFFSET.start, s=SCALE.start, track=0):
    """The .param line that sets the fixture's discriminator codes and track (0 or 1)."""
    for name, value, top in (("t", t, 63), ("k", k, OFFSET.hi_code), ("s", s, SCALE.hi_code), ("track", track, 1)):
        if value != int(value) or not 0 <= value <= top:
            raise ValueError(f"{name} = {value!r} is not 0 to {top}")
    return f".param tcode={int(t)} kcode={int(k)} scode={int(s)} track_on={int(track)}"


def nodeset(workdir, cal, leakage=None):
    """.nodeset lines of every node at the operating point with the trims at their middle codes.

    They only start the operating point's iteration near its solution, which is then solved as
    always; a search runs some fifty operating points of the same channel at nearby codes.
    """
    name = "nodeset" if leakage is None else f"nodeset_l{channel.leakage_value(leakage) * 1e9:g}"
    body = [code_params(LOW.code, *MIDDLE), ".control", "set num_threads=1", "op", "print all", ".endc"]
    text = channel.deck(f"ormex {name}", body, cal.code, peaking_code=cal.peaking_code, leakage=leakage)
    figures = spice.run(text, workdir, name).figures
    lines = [f".nodeset v({node})={value:.9g}" for node, value in figures.items() if "#" not in node]
    if len(lines) < 100 or "out" not in figures or "xch.xdisc.held" not in figures:
        raise spice.SpiceError(f"the operating point printed {len(lines)} nodes, not the channel's; see {name}.log")
    return lines


def swing(workdir, cal, charge_fc, t, k, s, leakage=None, start=()):
    """Largest v(hit) over one hit of charge_fc from the operating point, as a fraction of the supply.

    start holds .nodeset lines (nodeset()), which only speed the operating point up.
    """
    name = f"fire_t{t}_k{k}_s{s}_q{charge_fc:.4f}"
    if leakage is not None:
        name += f"_l{channel.leakage_value(leakage) * 1e9:g}"
    body = [
        *start,
        code_params(t, k, s),
        channel.hit_source("ihit", [(HIT_TIME, charge_fc)]),
        ".control",
        "set num_threads=1",
        f"tran 5n {HIT_TIME + DECISION_TIME:.6g} 0 50n",
        "meas tran hit_max max v(hit)",
        "print hit_max",
        ".endc",
    ]
    text = channel.deck(f"ormex {name}", body, cal.code, peaking_code=cal.peaking_code, leakage=leakage)
    return spice.run(text, workdir, name, expect=["hit_max"]).figures["hit_max"] / channel.supply()


def fires(workdir, cal, charge_fc, t, k, s, leakage=None, start=()):
    """Whether one hit of charge_fc makes a full-swing `hit`; a half swing is a failure of the comparator."""
    x = swing(workdir, cal, charge_fc, t, k, s, leakage, start)
    if 0.3 < x < 0.7:
        raise threshold.ThresholdError(f"hit swings to {x:.2f} of the supply for {charge_fc:g} fC at t = {t}: a runt")
    return x >= 0.7


class Search:
    """Thresholds by bisection on one calibrated channel, each search bracketed near the last error."""

    def __init__(self, workdir, cal, leakage=None, width_fc=0.15, near_fc=0.04):
        self.workdir, self.cal, self.leakage = workdir, cal, leakage
        self.width, self.near = width_fc, near_fc
        self.error = None   # last threshold minus its target: the next bracket is centred there, narrower
        self.runs = 0
        self.found = {}     # (t, k, s): threshold, so that no search is run twice
        self.start = None   # .nodeset lines, made at the first search

    def threshold(self, t, k, s):
        """The charge in fC at which hit fires at codes t, k and s, within RESOLUTION_FC / 2."""
        if (t, k, s) in self.found:
            return self.found[t, k, s]
        if self.start is None:
            self.start = nodeset(self.workdir, self.cal, self.leakage)
        answers = {}

        def fire(q):
            if q not in answers:
                self.runs += 1
                answers[q] = fires(self.workdir, self.cal, q, t, k, s, self.leakage, self.start)
            return answers[q]

        if self.error is None:
            guess, width = target_fc(t), self.width
        else:
            guess, width = target_fc(t) + self.error, self.near
        for _ in range(6):
            low, high = max(guess - width, 0.02), guess + width
            if fire(low):
                guess, width = low - width, 2 * width
            elif not fire(high):
                guess, width = high + width, 2 * width
            else:
                break
        else:
            raise threshold.ThresholdError(f"no bracket for the threshold at t = {t}, k = {k}, s = {s}")
        found = threshold.bisect(lambda qs: [fire(q) for q in qs], low, high, RESOLUTION_FC)
        self.error = found - target_fc(t)
        where = "" if self.leakage is None else f" at {channel.leakage_value(self.leakage) * 1e9:g} nA"
        print(f"searched: t {t}, k {k}, s {s}{where}: {found:.4f} fC in {len(answers)} runs")
        self.found[t, k, s] = found
        return found


def equalise(search):
    """The offset trim at LOW, then the scale trim at HIGH (threshold.equalise); returns its Equalised.

    Each trim moves the other target too: an offset step moves both thresholds by about 0.025 fC, and
    a scale step the high one by about 0.05 fC and the low one by about 0.01 fC. Last, the pair of
    codes within one step of each trim's that a linear model of those steps predicts to have the
    smaller worse error of the two targets is measured, and kept when it is better.
    """
    eq = threshold.equalise(lambda k, s, t: search.threshold(t, k, s), LOW, HIGH, OFFSET, SCALE)
    codes = closer_codes((eq.offset_code, eq.scale_code), eq.low_fc - LOW.charge_fc, eq.high_fc - HIGH.charge_fc)
    if codes == (eq.offset_code, eq.scale_code):
        return eq
    k, s = codes
    moved = eq._replace(offset_code=k, scale_code=s, low_fc=search.threshold(LOW.code, k, s),
                        high_fc=search.threshold(HIGH.code, k, s))
    return moved if worst_error(moved) < worst_error(eq) else eq


def worst_error(eq):
    """The worse of an Equalised's two errors against LOW and HIGH, in fC."""
    return max(abs(eq.low_fc - LOW.charge_fc), abs(eq.high_fc - HIGH.charge_fc))


def closer_codes(codes, low_error, high_error):
    """(offset, scale) within one step of codes whose predicted worse error at LOW and HIGH is least."""
    best, choice = None, tuple(codes)
    for dk in (-1, 0, 1):
        for ds in (-1, 0, 1):
            k, s = codes[0] + dk, codes[1] + ds
            if not (OFFSET.lo_code <= k <= OFFSET.hi_code and SCALE.lo_code <= s <= SCALE.hi_code):
                continue
            low = low_error + OFFSET.step * dk + SCALE.step * (LOW.charge_fc - target_fc(0)) * ds
            high = high_error + OFFSET.step * dk + SCALE.step * (HIGH.charge_fc - target_fc(0)) * ds
            score = (max(abs(low), abs(high)), abs(dk) + abs(ds))
            if best is None or score < best:
                best, choice = score, (k, s)
    return choice
