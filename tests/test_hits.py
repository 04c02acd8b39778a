import numpy as np
import pytest

from tools.ormex.hits import (HitError, falling_edges, hit_errors, low_for_good, released, rising_edges,
                              runts)

NS = 1e-9
VDD = 1.8


def record(points, vdd=VDD, stop=None):
    """hit through (time in ns, fraction of vdd) corners, sampled at irregular steps of 0.1 to 0.5 ns."""
    times, levels = zip(*points)
    stop = times[-1] if stop is None else stop
    steps = np.random.default_rng(7).uniform(0.1, 0.5, int(4 * stop) + 10)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t < stop]
    return t * NS, np.interp(t, times, levels) * vdd


def pulse(start, width, rise=2.0, fall=3.0):
    """Corners of a full swing rising from start and falling from start + width, in ns."""
    return [(start, 0.0), (start + rise, 1.0), (start + width, 1.0), (start + width + fall, 0.0)]


def test_edges_at_0_7_of_the_rise_and_of_the_fall():
    # rise 0 to vdd over 2 ns crosses 0.7 vdd 1.4 ns in; fall over 3 ns crosses 0.3 vdd 2.1 ns in
    t, v = record([(0, 0.0)] + pulse(10, 20) + [(60, 0.0)])
    assert rising_edges(t, v, VDD) == pytest.approx([11.4 * NS], abs=1e-15)
    assert falling_edges(t, v, VDD) == pytest.approx([32.1 * NS], abs=1e-15)
    assert runts(t, v, VDD) == 0


@pytest.mark.parametrize("vdd, rise", [(1.62, 12.0), (1.98, 5 + 10 * 0.7 * 1.98 / 1.62)])
def test_edges_scale_with_vdd(vdd, rise):
    # a slow 10 ns rise from 0 to 1.62 V crosses 0.7 vdd 7 ns in at 1.62 V and 8.56 ns in at 1.98 V
    t, v = record([(0, 0.0), (5, 0.0), (15, 1.62 / vdd), (25, 0.0), (40, 0.0)], vdd=vdd)
    assert rising_edges(t, v, vdd) == pytest.approx([rise * NS], abs=1e-15)


def test_two_pulses_in_order():
    t, v = record([(0, 0.0)] + pulse(10, 20) + pulse(50, 10, rise=4.0, fall=2.0) + [(80, 0.0)])
    assert rising_edges(t, v, VDD) == pytest.approx([11.4 * NS, 52.8 * NS], abs=1e-15)
    assert falling_edges(t, v, VDD) == pytest.approx([32.1 * NS, 61.4 * NS], abs=1e-15)


def test_runt_to_mid_rail_is_no_edge():
    t, v = record([(0, 0.0), (10, 0.0), (12, 0.6), (14, 0.0), (30, 0.0)])
    assert len(rising_edges(t, v, VDD)) == 0 and len(falling_edges(t, v, VDD)) == 0
    assert runts(t, v, VDD) == 1


def test_runt_that_wiggles_mid_rail_counts_once():
    t, v = record([(0, 0.0), (10, 0.0), (12, 0.65), (14, 0.35), (16, 0.65), (18, 0.4), (20, 0.0), (30, 0.0)])
    assert len(rising_edges(t, v, VDD)) == 0
    assert runts(t, v, VDD) == 1


def test_wiggle_while_high_is_one_edge_each_way():
    # rises, dips to mid-rail, rises again, then falls: one hit, not two
    t, v = record([(0, 0.0), (10, 0.0), (12, 1.0), (14, 0.4), (16, 1.0), (20, 1.0), (23, 0.0), (30, 0.0)])
    assert rising_edges(t, v, VDD) == pytest.approx([11.4 * NS], abs=1e-15)
    assert falling_edges(t, v, VDD) == pytest.approx([22.1 * NS], abs=1e-15)
    assert runts(t, v, VDD) == 0


def test_two_runts_and_a_full_pulse():
    t, v = record([(0, 0.0), (10, 0.0), (11, 0.5), (12, 0.0), (20, 0.0), (21, 0.5), (22, 0.0)]
                  + pulse(30, 10) + [(50, 0.0)])
    assert runts(t, v, VDD) == 2
    assert len(rising_edges(t, v, VDD)) == 1


def test_record_that_starts_high_has_no_edge_at_its_start():
    t, v = record([(0, 1.0), (10, 1.0), (13, 0.0), (20, 0.0)])
    assert len(rising_edges(t, v, VDD)) == 0
    assert falling_edges(t, v, VDD) == pytest.approx([12.1 * NS], abs=1e-15)


@pytest.mark.parametrize("points, where", [([(0, 0.5), (10, 0.5), (12, 0.0), (20, 0.0)], "starts mid-rail"),
                                           ([(0, 0.0), (10, 0.0), (12, 0.5), (20, 0.5)], "ends mid-rail")])
def test_record_at_mid_rail_at_an_end_fails(points, where):
    t, v = record(points)
    with pytest.raises(HitError, match=where):
        rising_edges(t, v, VDD)


@pytest.mark.parametrize("t, v, vdd, message", [
    ([], [], VDD, "at least 2"),
    ([0, 1e-9, 2e-9], [0, 0], VDD, "differ in shape"),
    ([0, 1e-9, 2e-9], [0, np.nan, 0], VDD, "nan"),
    ([0, 2e-9, 1e-9], [0, 0, 0], VDD, "strictly increasing"),
    ([0, 1e-9, 1e-9], [0, 0, 0], VDD, "strictly increasing"),
    ([0, 1e-9, 2e-9], [0, 1800, 0], VDD, "not a logic output"),
    ([0, 1e-9, 2e-9], [0, 1.8, 0], 1800, "not a supply"),
    ([0, 1e-9, 2e-9], [0, 1.8, 0], float("nan"), "not a supply"),
    ([0, 1e-9, 2e-9], ["0", "x", "0"], VDD, "not numbers"),
])
def test_garbled_record_fails(t, v, vdd, message):
    with pytest.raises(HitError, match=message):
        rising_edges(t, v, vdd)


HITS_RECORD = [(0, 0.0)] + pulse(10, 10) + pulse(50, 10) + pulse(90, 10) + [(120, 0.0)]


def test_every_expected_hit_found():
    t, v = record(HITS_RECORD)
    hits = [(10 * NS, True), (50 * NS, True), (90 * NS, True)]
    assert hit_errors(t, v, VDD, hits, 5 * NS) == (0, 0, 0, 0, 3)


def test_a_miss_and_an_extra_edge_make_2_not_0():
    # the hit at 30 ns gives no edge, and the edge at 50 ns answers no hit
    t, v = record(HITS_RECORD)
    hits = [(10 * NS, True), (30 * NS, True), (90 * NS, True)]
    count = hit_errors(t, v, VDD, hits, 5 * NS)
    assert count == (2, 0, 1, 1, 3)
    assert count.signed == count.extra - count.missing


def test_edge_for_a_hit_under_threshold_is_extra():
    t, v = record(HITS_RECORD)
    hits = [(10 * NS, True), (50 * NS, False), (90 * NS, True)]
    assert hit_errors(t, v, VDD, hits, 5 * NS) == (1, 1, 0, 1, 3)


def test_missing_hits_count_negative_in_signed():
    t, v = record(HITS_RECORD)
    hits = [(10 * NS, True), (30 * NS, True), (50 * NS, True), (70 * NS, True), (90 * NS, True)]
    assert hit_errors(t, v, VDD, hits, 5 * NS) == (2, -2, 2, 0, 3)


def test_double_edge_in_one_window_is_extra():
    t, v = record([(0, 0.0)] + pulse(10, 4) + pulse(20, 4) + [(40, 0.0)])
    assert hit_errors(t, v, VDD, [(10 * NS, True)], 15 * NS) == (1, 1, 0, 1, 2)


def test_edge_just_past_the_window_is_extra_and_the_hit_missing():
    # the edge lies 1.4 ns after the hit, the window is 1 ns
    t, v = record(HITS_RECORD)
    hits = [(10 * NS, True), (50 * NS, True), (90 * NS, True)]
    assert hit_errors(t, v, VDD, hits, 1 * NS) == (6, 0, 3, 3, 3)


@pytest.mark.parametrize("hits, window, message", [
    ([], 5 * NS, "no hits"),
    ([(10 * NS, 1)], 5 * NS, "True or False"),
    ([(10 * NS, True), (12 * NS, True)], 5 * NS, "overlap"),
    ([(12 * NS, True), (10 * NS, True)], 5 * NS, "overlap"),
    ([(118 * NS, True)], 5 * NS, "not inside the record"),
    ([(10 * NS,)], 5 * NS, "pair"),
    ([(10 * NS, True)], 0.0, "positive"),
    ([(10 * NS, True)], float("nan"), "positive"),
])
def test_garbled_hits_fail(hits, window, message):
    t, v = record(HITS_RECORD)
    with pytest.raises(HitError, match=message):
        hit_errors(t, v, VDD, hits, window)


def test_every_pulse_released():
    t, v = record(HITS_RECORD)
    assert released(t, v, VDD, [5 * NS, 45 * NS, 85 * NS], 115 * NS) == 0


def test_hit_high_at_stop_is_not_released():
    t, v = record([(0, 0.0)] + pulse(10, 10) + [(50, 0.0), (52, 1.0), (80, 1.0)])
    assert released(t, v, VDD, [5 * NS, 45 * NS], 70 * NS) == 1


def test_hit_still_high_at_the_next_pulse_is_not_released():
    # hit falls at 32.1 ns, after the next pulse at 30 ns: the first pulse counts as held, and the
    # second, during which hit was high already, as released
    t, v = record([(0, 0.0)] + pulse(10, 20) + pulse(50, 10) + [(80, 0.0)])
    assert released(t, v, VDD, [5 * NS, 45 * NS], 75 * NS) == 0
    assert released(t, v, VDD, [5 * NS, 30 * NS, 45 * NS], 75 * NS) == 1


def test_hit_stuck_high_releases_no_pulse():
    t, v = record([(0, 1.0), (80, 1.0)])
    assert released(t, v, VDD, [5 * NS, 30 * NS, 45 * NS], 75 * NS) == 3
    t, v = record([(0, 0.0)] + pulse(10, 5) + [(20, 0.0), (22, 1.0), (80, 1.0)])
    assert released(t, v, VDD, [5 * NS, 30 * NS, 45 * NS], 75 * NS) == 3


def test_hit_that_rises_again_before_the_next_pulse_is_not_released():
    t, v = record([(0, 0.0)] + pulse(10, 5) + pulse(20, 30) + [(80, 0.0)])
    assert released(t, v, VDD, [5 * NS], 40 * NS) == 1


def test_pulse_without_a_rise_fails():
    t, v = record(HITS_RECORD)
    with pytest.raises(HitError, match="never rose for the pulse at 3e-08"):
        released(t, v, VDD, [5 * NS, 30 * NS, 45 * NS], 115 * NS)


@pytest.mark.parametrize("pulses, stop, message", [
    ([], 115 * NS, "list of finite"),
    ([45 * NS, 5 * NS], 115 * NS, "strictly increasing"),
    ([5 * NS, 45 * NS], 130 * NS, "inside the record"),
    ([5 * NS, 45 * NS], 40 * NS, "inside the record"),
    ([5 * NS, np.nan], 115 * NS, "list of finite"),
])
def test_garbled_pulses_fail(pulses, stop, message):
    t, v = record(HITS_RECORD)
    with pytest.raises(HitError, match=message):
        released(t, v, VDD, pulses, stop)


def test_low_for_good_after_the_last_fall():
    t, v = record(HITS_RECORD)
    assert low_for_good(t, v, VDD, 40 * NS) == pytest.approx(102.1 * NS, abs=1e-15)


def test_low_for_good_with_no_edge_is_the_start():
    t, v = record(HITS_RECORD)
    assert low_for_good(t, v, VDD, 105 * NS) == 105 * NS


def test_low_for_good_fails_when_the_record_ends_high():
    t, v = record([(0, 0.0)] + pulse(10, 10) + [(50, 0.0), (52, 1.0), (80, 1.0)])
    with pytest.raises(HitError, match="ends high"):
        low_for_good(t, v, VDD, 5 * NS)


def test_low_for_good_fails_on_a_runt_after_the_last_fall():
    t, v = record([(0, 0.0)] + pulse(10, 10) + [(40, 0.0), (41, 0.5), (42, 0.0), (60, 0.0)])
    with pytest.raises(HitError, match="runt"):
        low_for_good(t, v, VDD, 5 * NS)
    with pytest.raises(HitError, match="runt"):
        low_for_good(t, v, VDD, 30 * NS)


@pytest.mark.parametrize("after", [-1 * NS, 120 * NS, float("nan"), None])
def test_low_for_good_outside_the_record_fails(after):
    t, v = record(HITS_RECORD)
    with pytest.raises(HitError, match="not inside the record"):
        low_for_good(t, v, VDD, after)
