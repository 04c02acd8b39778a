import math

import numpy as np
import pytest

from tools.ormex import channel
from tools.ormex.writes import Probe, WriteError, error_pct, excursion, schedule, worst


# schedule

def test_schedule_spaces_writes_and_holds_after_each_hit():
    writes, probes = schedule(8, [1, 2, 3], [(8, 1), (2, 3)], spacing=2e-6, delay=10e-6, hold=11e-6)
    assert [code for _, code in writes] == [1, 2, 3]
    assert [time for time, _ in writes] == pytest.approx([1e-6, 22e-6, 24e-6])
    assert probes == [Probe(pytest.approx(1e-6), pytest.approx(11e-6), 8, 1),
                      Probe(pytest.approx(24e-6), pytest.approx(34e-6), 2, 3)]


def test_schedule_rejects_a_step_that_is_not_written():
    with pytest.raises(WriteError, match="not in the sequence"):
        schedule(8, [1, 2], [(2, 1)], 2e-6, 10e-6, 11e-6)


@pytest.mark.parametrize("codes, spacing", [([], 2e-6), ([1], 0.0), ([1], -1e-6)])
def test_schedule_rejects_empty_or_non_positive(codes, spacing):
    with pytest.raises(WriteError):
        schedule(8, codes, [], spacing, 10e-6, 11e-6)


# per-hit error

def test_error_known_answer_and_sign():
    assert error_pct(198.0, 200.0) == pytest.approx(-1.0)
    assert error_pct(202.0, 200.0) == pytest.approx(1.0)
    assert error_pct(400.0, 200.0) == pytest.approx(100.0)


@pytest.mark.parametrize("height, reference", [(0.0, 200.0), (200.0, 0.0), (-1.0, 200.0),
                                               (math.nan, 200.0), (200.0, math.inf), ("200", 200.0), (None, 1.0)])
def test_error_rejects_garbled_heights(height, reference):
    with pytest.raises(WriteError):
        error_pct(height, reference)


# worst of the hits

def test_worst_keeps_the_sign_of_the_largest_magnitude():
    assert worst({"a": 0.3, "b": -0.7, "c": 0.5}) == ("b", -0.7)
    assert worst({"a": -0.3, "b": 0.7, "c": -0.5}) == ("b", 0.7)


def test_worst_does_not_depend_on_order():
    assert worst({"small": 0.2, "large": 0.9}) == ("large", 0.9)
    assert worst({"large": 0.9, "small": 0.2}) == ("large", 0.9)
    assert worst({"small": -0.2, "large": -0.9}) == ("large", -0.9)
    assert worst({"large": -0.9, "small": -0.2}) == ("large", -0.9)


@pytest.mark.parametrize("errors", [{}, {"a": math.nan}, {"a": 0.1, "b": None}, {"a": "0.1"}])
def test_worst_rejects_missing_or_garbled(errors):
    with pytest.raises(WriteError):
        worst(errors)


# excursion of out after a write

def kicked(amplitude, t_write=2e-6, level=1.1):
    t = np.linspace(0, 10e-6, 1001)
    v = np.full_like(t, level)
    after = t >= t_write
    v[after] += amplitude * np.exp(-(t[after] - t_write) / 1e-6) * (1 - np.exp(-(t[after] - t_write) / 0.1e-6))
    return t, v


@pytest.mark.parametrize("amplitude", [5e-3, -5e-3, 10e-3])
def test_excursion_gives_the_signed_kick(amplitude):
    t, v = kicked(amplitude)
    peak = math.exp(-math.log(11) / 10) * 10 / 11  # the kick's maximum, at ln(11) / 10 us
    assert excursion(t, v, 2e-6, 8e-6, 0.5e-6) == pytest.approx(amplitude * peak, rel=1e-3)


def test_excursion_measures_from_the_level_before_the_write():
    t, v = kicked(-5e-3, level=0.8)
    assert excursion(t, v, 2e-6, 8e-6, 0.5e-6) == pytest.approx(excursion(*kicked(-5e-3), 2e-6, 8e-6, 0.5e-6))


def test_excursion_rejects_a_window_outside_the_data_or_garbled_data():
    t, v = kicked(5e-3)
    with pytest.raises(WriteError):
        excursion(t, v, 2e-6, 20e-6, 0.5e-6)
    with pytest.raises(WriteError):
        excursion(t, v, 0.1e-6, 8e-6, 0.5e-6)
    v[10] = math.nan
    with pytest.raises(WriteError):
        excursion(t, v, 2e-6, 8e-6, 0.5e-6)


# write sources in the fixture

def source(lines, name):
    (line,) = [line for line in lines if line.startswith(f"v{name}w ")]
    return line


def test_write_sources_move_every_bit_together():
    lines = channel.write_sources(8, 1, [(1e-6, 1, 7), (3e-6, 2, 8)])
    assert source(lines, "g3") == "vg3w g3s 0 pwl(0 {vdd*1} 1e-06 {vdd*1} 1.002e-06 {vdd*0} 3e-06 {vdd*0} 3.002e-06 {vdd*1})"
    assert source(lines, "g0") == "vg0w g0s 0 pwl(0 {vdd*0} 1e-06 {vdd*0} 1.002e-06 {vdd*1} 3e-06 {vdd*1} 3.002e-06 {vdd*0})"
    assert source(lines, "p1") == "vp1w p1s 0 pwl(0 {vdd*0} 1e-06 {vdd*0} 1.002e-06 {vdd*0} 3e-06 {vdd*0} 3.002e-06 {vdd*1})"
    assert source(lines, "p0") == "vp0w p0s 0 pwl(0 {vdd*1} 1e-06 {vdd*1} 1.002e-06 {vdd*1} 3e-06 {vdd*1} 3.002e-06 {vdd*0})"


@pytest.mark.parametrize("writes", [[(1e-6, 1, 16)], [(1e-6, 4, 8)], [(1e-6, 1, 7.5)], [(2e-6, 1, 7), (1e-6, 1, 8)],
                                    [(0.0, 1, 7)], [(1e-6, 1, 7), (1.001e-6, 1, 8)]])
def test_write_sources_reject_bad_codes_and_times(writes):
    with pytest.raises(ValueError):
        channel.write_sources(8, 1, writes)


def test_fixture_keeps_everything_but_the_written_bits():
    fixture = (channel.ROOT / "benches" / "fixture.spice").read_text().splitlines()
    lines = channel.fixture_lines(8, 1, [(1e-6, 1, 7)])
    gone = [line for line in fixture if line not in lines]
    assert sorted(line.split()[0] for line in gone) == ["eg0", "eg1", "eg2", "eg3", "ep0", "ep1"]
    assert "rg3 g3s g3 1k" in lines and "er2 r2s 0 vdd 0 {floor(rcode/4)-2*floor(rcode/8)}" in lines


# the calibration writes each new pair of codes from the pair before

def test_calibration_runs_each_response_after_a_write_from_the_codes_before(monkeypatch):
    calls = []

    def fake(workdir, gain_code, reset_code=None, charge_fc=10.0, peaking_code=1, previous=None, leakage=None):
        calls.append((previous, (peaking_code, gain_code)))
        return channel.Response(3000 / (126 + 3 * gain_code) * (1 + 0.01 * peaking_code), 0.8 + 0.15 * peaking_code)

    monkeypatch.setattr(channel, "response", fake)
    cal = channel.run_calibration("unused")
    assert calls[0] == ((1, 8), (0, 8))
    for (_, before), (previous, _) in zip(calls, calls[1:]):
        assert previous == before
    assert len(set(codes for _, codes in calls)) == len(calls)
    assert (cal.peaking_code, cal.code) == (1, 9)
