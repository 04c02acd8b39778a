from pathlib import Path

import pytest

from tools.ormex.ctrl import CtrlBenchError, read_summary

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_clean_run():
    summary = read_summary(case("ctrl_bench_clean.log"))
    assert (summary.checks, summary.failures, summary.unknown_outputs) == (6292, 0, 0)
    assert list(summary.groups) == ["power_up_reset", "fields", "random"]


def test_failures_and_unknown_outputs_are_not_swapped():
    summary = read_summary(case("ctrl_bench_unequal.log"))
    assert summary.failures == 3
    assert summary.unknown_outputs == 1
    assert summary.groups["fields"] == (270, 2, 0)


def test_same_counts_in_the_other_order():
    text = case("ctrl_bench_unequal.log").replace("failures=1 unknown_outputs=1", "failures=0 unknown_outputs=2")
    text = text.replace("failures=3 unknown_outputs=1", "failures=2 unknown_outputs=2")
    summary = read_summary(text)
    assert (summary.failures, summary.unknown_outputs) == (2, 2)


@pytest.mark.parametrize("name", [
    "ctrl_bench_no_summary.log",
    "ctrl_bench_garbled.log",
    "ctrl_bench_sum_differs.log",
    "ctrl_bench_timeout.log",
])
def test_bad_output_fails(name):
    with pytest.raises(CtrlBenchError):
        read_summary(case(name))


def test_empty_output_fails():
    with pytest.raises(CtrlBenchError):
        read_summary("")


def test_two_summaries_fail():
    text = case("ctrl_bench_clean.log")
    with pytest.raises(CtrlBenchError):
        read_summary(text + "summary checks=6292 failures=0 unknown_outputs=0\n")


def test_a_group_without_checks_fails():
    text = "group fields checks=0 failures=0 unknown_outputs=0\nsummary checks=0 failures=0 unknown_outputs=0\n"
    with pytest.raises(CtrlBenchError):
        read_summary(text)
