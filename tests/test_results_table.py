from pathlib import Path

import pytest

from tools import results_table

CASES = Path(__file__).parent / "cases"


def test_margin_of_an_upper_bound_is_the_worst_value():
    assert results_table.margin({"max": 250}, [180.0, 240.0]) == pytest.approx(10.0)
    assert results_table.margin({"max": 250}, [240.0, 180.0]) == pytest.approx(10.0)


def test_margin_of_a_window_takes_the_nearer_bound():
    assert results_table.margin({"min": -3, "max": 3}, [-2.5, 1.0]) == pytest.approx(0.5)
    assert results_table.margin({"min": -3, "max": 3}, [1.0, -2.5]) == pytest.approx(0.5)
    assert results_table.margin({"min": 55}, [60.0, 50.0]) == pytest.approx(-5.0)


def test_reported_row_has_no_margin():
    assert results_table.margin({"figure": "trim.untrimmed_err_pct"}, [10.0]) is None


def test_values_by_row_and_corner():
    values = results_table.read_values(CASES / "values_good.csv")
    assert values["enc"] == [("tt", 180.0, "e"), ("ff_hot", 240.0, "e")]
    specs = {"enc": {"figure": "noise.enc_e", "max": 250, "unit": "e"}}
    text = results_table.table(specs, values, {"enc": "signoff run signoff/x.toml"})
    assert "| enc | noise.enc_e | at most 250 e | 180.0 |  | 240.0 | 10.0 e |" in text


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_wrong_columns.csv", "no_such_file.csv"])
def test_bad_values_file_fails(name):
    with pytest.raises(results_table.TableError):
        results_table.read_values(CASES / name)


def test_counts_print_as_integers():
    specs = {"ctrl_bench": {"figure": "ctrl_bench.failures", "max": 0}}
    text = results_table.table(specs, {"ctrl_bench": [("tt", 0.0, "")]}, {"ctrl_bench": "run"})
    assert "| ctrl_bench | ctrl_bench.failures | at most 0 | 0 |  |  | 0 |" in text


def test_small_values_keep_their_digits():
    assert results_table.number(0.0032) == "0.0032"
    assert results_table.number(196.0) == "196.0"
    assert results_table.number(-7.1) == "-7.1"


def test_points_of_a_row_at_two_leakages_are_not_called_samples():
    specs = {"gain_leak": {"figure": "trim_leak.gain_err_pct", "min": -3, "max": 3, "unit": "%"}}
    found = {"gain_leak": [("tt ileak=0.1n", 0.9, "%"), ("tt ileak=5n", -1.2, "%")]}
    text = results_table.table(specs, found, {"gain_leak": "run"})
    assert "| -1.2 to 0.9 (2 points) |" in text
    samples = {"gain_leak": [("tt sample 1", 0.9, "%"), ("tt sample 2", -1.2, "%")]}
    assert "(2 samples)" in results_table.table(specs, samples, {"gain_leak": "run"})
    both = {"gain_leak": [(f"tt ileak={leak} sample {n}", 0.1 * n, "%") for leak in ("0.1n", "5n") for n in (1, 2, 3)]}
    assert "(3 samples, 2 points)" in results_table.table(specs, both, {"gain_leak": "run"})
