import numpy as np
import pytest

from tools.ormex.linearity import LinearityError, inl_pct, tracking_pct, worst


def test_inl_of_a_centre_bump():
    # slope stays 2, intercept 0.02; the bump deviates 0.08 of a 10.02 full scale
    q = [1, 2, 3, 4, 5]
    p = [2, 4, 6.1, 8, 10]
    assert inl_pct(q, p) == pytest.approx(0.08 / 10.02 * 100, rel=1e-9)


def test_inl_of_a_straight_line_with_offset_is_zero():
    q = np.array([0.5, 2, 5, 10, 20])
    assert inl_pct(q, 20 * q + 3) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("q, p, message", [
    ([1, 2], [1, 2], "at least 3"),
    ([1, 2, 3], [1, 2], "differ in shape"),
    ([1, 2, 3], [1, np.nan, 3], "nan"),
    ([2, 2, 2], [1, 2, 3], "all charges are equal"),
    ([1, 2, 3], [-1, -2, -3], "not positive"),
])
def test_inl_bad_input_fails(q, p, message):
    with pytest.raises(LinearityError, match=message):
        inl_pct(q, p)


@pytest.mark.parametrize("codes", [[3, 8, 12], [12, 8, 3]])
def test_worst_in_both_orders(codes):
    inl = {3: 0.4, 8: 1.3, 12: 0.9}
    values = {code: {"inl": inl[code]} for code in codes}
    assert worst(values, key=lambda r: r["inl"]) == (8, {"inl": 1.3})


@pytest.mark.parametrize("codes", [[3, 8, 12], [12, 8, 3]])
def test_worst_lowest_gain_in_both_orders(codes):
    gain = {3: 24.0, 8: 19.5, 12: 16.0}
    assert worst({c: gain[c] for c in codes}, key=lambda g: -g) == (12, 16.0)


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(LinearityError, match="no values"):
        worst({}, key=abs)
    with pytest.raises(LinearityError, match="code"):
        worst({1: 0.5, 2: float("nan")}, key=abs)


@pytest.mark.parametrize("charges", [[1.0, 10.0, 20.0], [20.0, 10.0, 1.0]])
def test_tracking_picks_the_largest_error_with_its_sign(charges):
    detector = {1.0: 20.0, 10.0: 200.0, 20.0: 400.0}
    injector = {1.0: 20.2, 10.0: 190.0, 20.0: 404.0}
    reference = {q: detector[q] for q in charges}
    measured = {q: injector[q] for q in charges}
    charge, error = tracking_pct(reference, measured)
    assert charge == 10.0
    assert error == pytest.approx(-5.0, rel=1e-9)


def test_tracking_uses_only_shared_charges_and_keeps_a_positive_sign():
    charge, error = tracking_pct({5.0: 100.0, 10.0: 200.0}, {10.0: 206.0, 14.0: 1.0})
    assert (charge, error) == (10.0, pytest.approx(3.0, rel=1e-9))


@pytest.mark.parametrize("reference, measured, message", [
    ({1.0: 20.0}, {2.0: 40.0}, "share no charge"),
    ({}, {}, "share no charge"),
    ({1.0: 20.0}, {1.0: float("nan")}, "finite"),
    ({1.0: 0.0}, {1.0: 20.0}, "not positive"),
    ({1.0: 20.0}, {1.0: "20 mV"}, "not a number"),
    ({1.0: None}, {1.0: 20.0}, "not a number"),
])
def test_tracking_bad_input_fails(reference, measured, message):
    with pytest.raises(LinearityError, match=message):
        tracking_pct(reference, measured)
