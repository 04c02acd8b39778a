import pytest

from tools.ormex import disc, threshold


def test_codes_stand_for_their_charge():
    assert disc.target_fc(0) == pytest.approx(0.2)
    assert disc.target_fc(8) == pytest.approx(1.0)
    assert disc.target_fc(48) == pytest.approx(5.0)
    assert disc.target_fc(63) == pytest.approx(6.5)
    assert disc.target_fc(disc.LOW.code) == pytest.approx(disc.LOW.charge_fc)
    assert disc.target_fc(disc.HIGH.code) == pytest.approx(disc.HIGH.charge_fc)
    assert disc.target_fc(disc.BETWEEN.code) == pytest.approx(disc.BETWEEN.charge_fc)


@pytest.mark.parametrize("code", [-1, 64, 8.5, None])
def test_code_outside_the_dac_fails(code):
    with pytest.raises(ValueError):
        disc.target_fc(code)


def test_code_params_line():
    assert disc.code_params(8) == ".param tcode=8 kcode=64 scode=16 track_on=0"
    assert disc.code_params(0, 5, 31, 1) == ".param tcode=0 kcode=5 scode=31 track_on=1"


@pytest.mark.parametrize("args", [(64,), (8, 128), (8, 64, 32), (8, 64, 16, 2), (8, -1), (7.5,)])
def test_code_params_refuse_codes_beyond_their_pins(args):
    with pytest.raises(ValueError):
        disc.code_params(*args)


class FakeChannel:
    """A discriminator whose threshold is offset + 0.1 fC a code, with a trim of 0.025 fC a step."""

    def __init__(self, offset_fc, scale=1.0):
        self.offset_fc, self.scale, self.runs = offset_fc, scale, []

    def threshold(self, t, k, s):
        return self.scale * (1 + 0.01 * (s - 16)) * disc.target_fc(t) + self.offset_fc + 0.025 * (k - 64)

    def fires(self, workdir, cal, q, t, k, s, leakage=None, start=()):
        self.runs.append(q)
        return q >= self.threshold(t, k, s)


@pytest.mark.parametrize("offset", [0.0, 0.33, -0.31, 0.9])
def test_search_finds_a_threshold_off_its_bracket(monkeypatch, offset):
    fake = FakeChannel(offset)
    monkeypatch.setattr(disc, "fires", fake.fires)
    monkeypatch.setattr(disc, "nodeset", lambda *args: [])
    search = disc.Search("unused", None)
    found = search.threshold(8, 64, 16)
    assert found == pytest.approx(1.0 + offset, abs=disc.RESOLUTION_FC / 2 + 1e-9)
    # the next search starts near the last error, with a narrower bracket
    before = len(fake.runs)
    assert search.threshold(10, 64, 16) == pytest.approx(1.2 + offset, abs=disc.RESOLUTION_FC / 2 + 1e-9)
    assert len(fake.runs) - before < before or offset == 0.0


@pytest.mark.parametrize("offset, scale", [(0.3, 0.88), (-0.3, 1.12), (0.0, 1.0)])
def test_equalise_brings_both_targets_within_a_step(monkeypatch, offset, scale):
    fake = FakeChannel(offset, scale)
    monkeypatch.setattr(disc, "fires", fake.fires)
    monkeypatch.setattr(disc, "nodeset", lambda *args: [])
    eq = disc.equalise(disc.Search("unused", None))
    plain = threshold.equalise(lambda k, s, t: fake.threshold(t, k, s), disc.LOW, disc.HIGH, disc.OFFSET, disc.SCALE)
    assert disc.worst_error(eq) <= disc.worst_error(plain) + disc.RESOLUTION_FC
    assert disc.worst_error(eq) < 0.03
    assert fake.threshold(disc.LOW.code, eq.offset_code, eq.scale_code) == pytest.approx(eq.low_fc, abs=0.005)
    assert fake.threshold(disc.HIGH.code, eq.offset_code, eq.scale_code) == pytest.approx(eq.high_fc, abs=0.005)


def test_a_runt_is_a_failure(monkeypatch):
    monkeypatch.setattr(disc, "swing", lambda *args, **kwargs: 0.5)
    with pytest.raises(threshold.ThresholdError, match="runt"):
        disc.fires("unused", None, 1.0, 8, 64, 16)


@pytest.mark.parametrize("swing, fired", [(0.05, False), (0.29, False), (0.71, True), (1.0, True)])
def test_fires_reads_a_full_swing(monkeypatch, swing, fired):
    monkeypatch.setattr(disc, "swing", lambda *args, **kwargs: swing)
    assert disc.fires("unused", None, 1.0, 8, 64, 16) is fired


class FakeRun:
    def __init__(self, figures):
        self.figures, self.log = figures, "unused.log"


class Cal:
    code, peaking_code = 8, 1


def test_nodeset_takes_every_node_and_no_branch(monkeypatch):
    figures = {f"xch.n{i}": 0.5 + i * 1e-3 for i in range(150)}
    figures.update({"out": 1.12, "xch.xdisc.held": 1.12, "vdd#branch": -1e-4})
    monkeypatch.setattr(disc.channel, "deck", lambda *args, **kwargs: "deck")
    monkeypatch.setattr(disc.spice, "run", lambda *args, **kwargs: FakeRun(figures))
    lines = disc.nodeset("unused", Cal())
    assert len(lines) == 152
    assert ".nodeset v(out)=1.12" in lines
    assert not [line for line in lines if "#" in line]


@pytest.mark.parametrize("figures", [{}, {f"n{i}": 0.1 for i in range(150)}, {"out": 1.0, "xch.xdisc.held": 1.0}])
def test_nodeset_of_a_garbled_operating_point_fails(monkeypatch, figures):
    monkeypatch.setattr(disc.channel, "deck", lambda *args, **kwargs: "deck")
    monkeypatch.setattr(disc.spice, "run", lambda *args, **kwargs: FakeRun(figures))
    with pytest.raises(disc.spice.SpiceError):
        disc.nodeset("unused", Cal())


def test_closer_codes_keeps_a_pair_already_best():
    assert disc.closer_codes((64, 16), 0.0, 0.0) == (64, 16)
    assert disc.closer_codes((64, 16), 0.01, -0.01) == (64, 16)


def test_closer_codes_moves_the_scale_up_when_high_reads_low():
    # high 0.038 fC under its target: one scale step up (about +0.048 at 5 fC) beats the rest
    assert disc.closer_codes((32, 27), -0.011, -0.038) == (32, 28)
    # and the reverse sign the other way
    assert disc.closer_codes((32, 27), 0.011, 0.038) == (32, 26)


def test_closer_codes_moves_the_offset_when_both_read_high():
    assert disc.closer_codes((40, 16), 0.02, 0.02) == (39, 16)
    assert disc.closer_codes((40, 16), -0.02, -0.02) == (41, 16)


def test_closer_codes_stays_inside_the_trims():
    assert disc.closer_codes((disc.OFFSET.hi_code, disc.SCALE.hi_code), -0.02, -0.04)[0] <= disc.OFFSET.hi_code
    assert disc.closer_codes((0, 0), 0.02, 0.04) == (0, 0)


@pytest.mark.parametrize("low, high", [(1.03, 5.01), (1.01, 4.97), (0.97, 5.01), (1.01, 5.03)])
def test_worst_error_takes_the_worse_target_either_way(low, high):
    eq = threshold.Equalised(64, 16, low, high, 0)
    assert disc.worst_error(eq) == pytest.approx(0.03)
