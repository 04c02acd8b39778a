from pathlib import Path

import pytest

from tools.ormex.flow import FlowReportError, route_violations, worst_of, worst_slack

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_slack_of_each_check():
    text = case("flow_sta_slow.log")
    assert worst_slack(text, "max") == pytest.approx(12.9543)
    assert worst_slack(text, "min") == pytest.approx(0.9455)


def test_negative_slack_keeps_its_sign():
    assert worst_slack("worst slack max -0.2500\nworst slack min 0.1\n", "max") == pytest.approx(-0.25)


@pytest.mark.parametrize("name, check", [
    ("flow_sta_untimed.log", "max"),
    ("flow_sta_no_hold.log", "min"),
    ("flow_sta_garbled.log", "max"),
])
def test_bad_timing_report_fails(name, check):
    with pytest.raises(FlowReportError):
        worst_slack(case(name), check)


def test_unknown_check_is_refused():
    with pytest.raises(ValueError):
        worst_slack(case("flow_sta_fast.log"), "setup")


@pytest.mark.parametrize("slow, fast, corner", [
    (12.95, 14.88, "slow"),
    (14.88, 12.95, "fast"),
    (0.95, 0.10, "fast"),
    (-0.30, 0.10, "slow"),
])
def test_worst_of_two_corners_in_both_orders(slow, fast, corner):
    expected = min(slow, fast)
    assert worst_of({"slow": slow, "fast": fast}) == (corner, expected)
    assert worst_of({"fast": fast, "slow": slow}) == (corner, expected)


def test_worst_of_nothing_fails():
    with pytest.raises(FlowReportError):
        worst_of({})


def test_route_takes_the_last_iteration():
    # the router reports 2 violations in earlier iterations and 0 at the end
    assert route_violations(case("flow_route.log"), "") == 0


def test_route_report_entries_count():
    assert route_violations(case("flow_route.log"), case("flow_route_drc.rpt")) == 2


def test_route_log_without_count_fails():
    with pytest.raises(FlowReportError):
        route_violations(case("flow_route_no_count.log"), "")


def test_route_garbled_count_fails():
    with pytest.raises(FlowReportError):
        route_violations("[INFO DRT-0199]   Number of violations = many.\n", "")


def test_missing_route_report_fails():
    with pytest.raises(FlowReportError):
        route_violations(case("flow_route.log"), None)
