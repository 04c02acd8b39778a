import numpy as np
import pytest

from tools.ormex.series import checked


class Garbled(ValueError):
    pass


def test_a_good_record_comes_back_as_arrays():
    t, v = checked([0, 1, 2], [3, 4, 5], Garbled)
    assert t.dtype == float and v.tolist() == [3.0, 4.0, 5.0]


@pytest.mark.parametrize("t, v, least, message", [
    ([0, 1, 2], [1, 2], 2, "differ in shape"),
    ([0, 1, 2], [1, np.nan, 2], 2, "nan or inf"),
    ([0, 2, 1], [1, 2, 3], 2, "strictly increasing"),
    ([0, 1], [1, 2], 3, "at least 3"),
    ([], [], 2, "at least 2"),
    ([0, 1], ["a", 2], 2, "not numbers"),
])
def test_a_garbled_record_raises_the_callers_error(t, v, least, message):
    with pytest.raises(Garbled, match=message):
        checked(t, v, Garbled, least=least)
