import numpy as np
import pytest

from tools.ormex import channel, hitbench, wrdata

US = 1e-6
CAL = channel.Calibration(peaking_code=2, peaking_us=1.0, code=9, gain_mv_fc=20.0, error_pct=0.0)


def test_spaced_times_keep_gap_and_spread():
    times = hitbench.spaced_times(np.random.default_rng(1), 200, 100 * US, 20 * US, 10 * US)
    steps = np.diff(times)
    assert len(times) == 200 and 100 * US <= times[0] <= 110 * US
    assert steps.min() >= 20 * US - 1e-12 and steps.max() <= 30 * US + 1e-12
    assert np.mean(steps) == pytest.approx(25 * US, rel=0.05)
    assert times == [round(t, 9) for t in times]


def test_spaced_times_repeat_with_the_seed():
    first = hitbench.spaced_times(np.random.default_rng(5), 10, 0.0, 20 * US, 10 * US)
    assert first == hitbench.spaced_times(np.random.default_rng(5), 10, 0.0, 20 * US, 10 * US)
    assert first != hitbench.spaced_times(np.random.default_rng(6), 10, 0.0, 20 * US, 10 * US)


@pytest.mark.parametrize("count, gap, spread", [(0, 1e-5, 1e-5), (3, -1e-6, 1e-5), (3, 1e-5, -1e-6)])
def test_spaced_times_refuse_bad_arguments(count, gap, spread):
    with pytest.raises(ValueError):
        hitbench.spaced_times(np.random.default_rng(1), count, 0.0, gap, spread)


def test_train_keeps_its_rate_and_dead_time():
    times = hitbench.train_times(np.random.default_rng(2), 10 * US, 0.1, 20e3, 8 * US)
    assert 10 * US < times[0] and times[-1] < 0.1
    assert np.diff(times).min() >= 8 * US - 1e-12
    assert len(times) / (0.1 - 10 * US) == pytest.approx(20e3, rel=0.05)   # about 2000 hits


@pytest.mark.parametrize("rate, dead, stop", [(20e3, 60 * US, 0.01), (20e3, 8 * US, 0.0), (-1.0, 8 * US, 0.01)])
def test_train_refuses_bad_arguments(rate, dead, stop):
    with pytest.raises(ValueError):
        hitbench.train_times(np.random.default_rng(2), 0.0, stop, rate, dead)


def test_hit_source_keeps_its_times_past_a_millisecond():
    # 1.1 fC at 1194.174 us: 20 nA for 55 ns; six digits would put the corners 10 ns apart
    line = hitbench.hit_source("ihit", [(1194.174 * US, 1.1)])
    assert line == ("ihit in 0 pwl(0 0 0.001194174 0 0.001194179 2e-08 0.001194229 2e-08 0.001194234 0)")


def test_hit_source_matches_the_channel_early_on():
    hits = [(2 * US, 5.0), (8 * US, 0.5)]
    points = lambda line: np.array(line.split("pwl(")[1].rstrip(")").split(), dtype=float)
    assert points(hitbench.hit_source("i", hits)) == pytest.approx(points(channel.hit_source("i", hits)), rel=1e-6)


@pytest.mark.parametrize("hits", [[], [(0.0, 1.0)], [(1 * US, 1.0), (1.05 * US, 1.0)]])
def test_hit_source_refuses_no_hits_and_overlaps(hits):
    with pytest.raises(ValueError):
        hitbench.hit_source("ihit", hits)


def test_leak_step_draws_out_of_in():
    assert hitbench.leak_step("il", 20 * US, 4e-9) == "il in 0 pwl(0 0 2e-05 0 2.1e-05 4e-09)"
    for time, current in ((20 * US, -4e-9), (0.0, 4e-9)):
        with pytest.raises(ValueError):
            hitbench.leak_step("il", time, current)


def test_swap_replaces_exactly_one_line():
    assert hitbench.swap(["a 1", "", "b 2"], "b", ["c", "d"]) == ["a 1", "", "c", "d"]
    for lines in (["a 1"], ["b 1", "b 2"]):
        with pytest.raises(RuntimeError):
            hitbench.swap(lines, "b", [])


@pytest.fixture
def header(tmp_path, monkeypatch):
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / var).write_text("* empty\n")
        monkeypatch.setenv(var, str(tmp_path / var))
    monkeypatch.delenv("SIGNOFF_ILEAK", raising=False)


def test_deck_drives_track_from_the_supply_and_ramps_the_supplies(header):
    lines = hitbench.deck("t", [".param tcode=0", "ihit in 0 0"], CAL, track_fall=1e-3, ramp=10 * US).splitlines()
    assert not any("fixture.spice" in line for line in lines)
    assert not any(line.split()[:1] in (["etrack"], ["vdd"], ["vddi"]) for line in lines)
    assert "vtrackon trackon 0 pwl(0 1 0.001 1 0.001000002 0)" in lines
    assert "btrack tracks 0 v = v(vdd) * v(trackon)" in lines and "rtrack tracks track 1k" in lines
    assert "vramp vramp 0 pwl(0 {-vdd} 1e-05 0)" in lines and "vsup vdd vramp {vdd}" in lines
    assert ".param gcode=9 rcode=3 pcode=2 inj_enable=0 vinj_lo_v=1.2" in lines
    # the body's codes come after the fixture's defaults, so they win
    assert lines.index(".param tcode=0") > lines.index(".param tcode=8 kcode=64 scode=16 track_on=0")


def test_deck_without_options_is_the_channel_deck(header):
    assert hitbench.deck("t", ["ihit in 0 0"], CAL) == channel.deck("t", ["ihit in 0 0"], 9, peaking_code=2)


def test_run_fails_without_its_record(header, tmp_path, monkeypatch):
    monkeypatch.setattr(hitbench.spice, "run", lambda *args, **kwargs: None)
    with pytest.raises(wrdata.WrdataError, match="no such file"):
        hitbench.run(tmp_path, "gone", CAL, [], 10 * US)
    (tmp_path / "short.dat").write_text("0 0 1 2 3\n1e-9 0 1 2 3\n")   # four nodes of five
    with pytest.raises(wrdata.WrdataError, match="columns"):
        hitbench.run(tmp_path, "short", CAL, [], 10 * US)


def test_run_reads_the_nodes_in_order(header, tmp_path, monkeypatch):
    monkeypatch.setattr(hitbench.spice, "run", lambda *args, **kwargs: None)
    (tmp_path / "r.dat").write_text("0 0 1.1 1.2 1.8 1.8\n1e-6 1.8 1.0 1.2 0 0\n")
    record = hitbench.run(tmp_path, "r", CAL, [], 1 * US)
    assert list(record.hit) == [0, 1.8] and list(record.out) == [1.1, 1.0] and list(record.track) == [1.8, 0]


def test_between_cuts_the_record_and_refuses_an_empty_part():
    t = np.arange(10) * US
    record = hitbench.Record(t, t * 2, t * 3, t * 4, t * 5, t * 6)
    part = hitbench.between(record, 3 * US, 6 * US)
    assert list(part.t) == pytest.approx([3 * US, 4 * US, 5 * US]) and part.out[0] == pytest.approx(9 * US)
    with pytest.raises(ValueError):
        hitbench.between(record, 9 * US)


def test_listed_gives_us_and_fc():
    assert hitbench.listed([(1194.174 * US, 1.1), (3 * US, 10.0)]) == "1194.174 1.1, 3.000 10"
