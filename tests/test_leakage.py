from pathlib import Path

import pytest

from tools.ormex import channel
from tools.records import RecordError, leakage_curves, threshold_curves

GOOD = Path(__file__).parent / "cases" / "leakage_good.csv"
THRESHOLDS = Path(__file__).parent / "cases" / "threshold_curve_good.csv"


@pytest.mark.parametrize("text, expected", [("0.1n", 1e-10), (5e-9, 5e-9), ("1n", 1e-9), (" 5N ", 5e-9),
                                            ("100p", 1e-10)])
def test_leakage_value_in_amperes(text, expected):
    assert channel.leakage_value(text) == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("text", ["1nn", "one", "", "n", "nan", "200n", "5p", 0.005e-9, 1e-6])
def test_leakage_value_garbled_or_out_of_range_fails(text):
    with pytest.raises(ValueError):
        channel.leakage_value(text)


def test_default_leakage_from_the_sign_off_parameter(monkeypatch):
    monkeypatch.delenv("SIGNOFF_ILEAK", raising=False)
    assert channel.default_leakage() == pytest.approx(1e-9, rel=1e-9, abs=0)
    monkeypatch.setenv("SIGNOFF_ILEAK", "5n")
    assert channel.default_leakage() == pytest.approx(5e-9, rel=1e-9, abs=0)
    monkeypatch.setenv("SIGNOFF_ILEAK", "0.1n")
    assert channel.default_leakage() == pytest.approx(1e-10, rel=1e-9, abs=0)
    monkeypatch.setenv("SIGNOFF_ILEAK", "leaky")
    with pytest.raises(ValueError):
        channel.default_leakage()


def test_leakage_curves_by_corner_and_rising_leakage():
    curves = leakage_curves(GOOD, ["vsd_mf_code8_mv", "rest_v"])
    assert curves["tt"]["leakage_na"] == [0.1, 1.0]
    assert curves["tt"]["vsd_mf_code8_mv"] == [167.1, 167.9]
    assert curves["ff_hot"]["rest_v"] == [1.481, 1.302]
    assert (curves["tt"]["temp_c"], curves["ss_cold"]["temp_c"], curves["ff_hot"]["temp_c"]) == (27, 0, 70)


@pytest.mark.parametrize("old, new, names", [
    ("167.9", "16x.9", ["vsd_mf_code8_mv"]),
    ("tt,27,1,1.124,167.9", "tt,27,1,1.124", ["vsd_mf_code8_mv"]),
    ("tt,27,1,1.124,167.9", "tt,27,1,1.124,167.9,3", ["vsd_mf_code8_mv"]),
    ("tt,27,1,", "tt,28,1,", ["vsd_mf_code8_mv"]),
    ("ff_hot,70,5,1.302,141.6\n", "", ["vsd_mf_code8_mv"]),
    ("", "", ["vsd_mpz_code8_mv"]),
])
def test_leakage_curves_of_a_bad_record_fail(tmp_path, old, new, names):
    path = tmp_path / "leakage.csv"
    path.write_text(GOOD.read_text().replace(old, new) if old else GOOD.read_text())
    with pytest.raises(RecordError):
        leakage_curves(path, names)


def test_leakage_curves_without_a_record_fail(tmp_path):
    with pytest.raises(RecordError, match="make leakage"):
        leakage_curves(tmp_path / "leakage.csv", ["rest_v"])


def test_threshold_curves_by_corner_and_rising_code():
    curves = threshold_curves(THRESHOLDS)
    assert curves["tt"]["threshold_code"] == [8, 48, 63]
    assert curves["tt"]["threshold_fc"] == [0.9975, 5.0125, 6.5375]
    assert curves["ff_hot"]["error_fc"] == [-0.0275, -0.0075]
    assert (curves["ss_cold"]["temp_c"], curves["ss_cold"]["gain_code"], curves["ss_cold"]["offset_code"],
            curves["ss_cold"]["scale_code"], curves["ss_cold"]["gain_mv_fc"]) == (0, 10, 27, 18, 19.87)


@pytest.mark.parametrize("old, new", [
    ("5.0125", "5.o125"),
    ("8,1.0,0.9975,-0.0025", "8,1.0,0.9975"),
    ("8,1.0,0.9975,-0.0025", "8,1.0,0.9975,-0.0025,1"),
    ("tt,27,1,8,20.012,30,17,63", "tt,27,1,8,20.012,31,17,63"),
    ("48,5.0,5.0125", "48,4.9,5.0125"),
    ("ss_cold,0,1,10,19.870,27,18,0,0.2", "ss_cold,0,1,10,19.870,27,18,8,1.0"),
    ("ss_cold,0,1,10,19.870,27,18,0", "ss_cold,0,1,10.5,19.870,27,18,0"),
    ("ff_hot,70,1,6,20.104,35,15,0,0.2,0.1725,-0.0275\n", ""),
    (",error_fc", ",err_fc"),
])
def test_threshold_curves_of_a_bad_record_fail(tmp_path, old, new):
    path = tmp_path / "threshold_curve.csv"
    path.write_text(THRESHOLDS.read_text().replace(old, new))
    assert path.read_text() != THRESHOLDS.read_text()
    with pytest.raises(RecordError):
        threshold_curves(path)


def test_threshold_curves_without_a_record_fail(tmp_path):
    with pytest.raises(RecordError, match="make threshold-curve"):
        threshold_curves(tmp_path / "threshold_curve.csv")
