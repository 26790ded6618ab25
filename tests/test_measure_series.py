import numpy as np
import pytest

from measure.series import finite_series


class Refused(ValueError):
    pass


def test_values_come_back_as_floats():
    series = finite_series([1, 2.5, -3], "steps", Refused)
    assert series.dtype == float
    assert list(series) == [1.0, 2.5, -3.0]


@pytest.mark.parametrize("values", [[], [[1.0, 2.0]], [1.0, np.nan], [np.inf], ["x"], None])
def test_garbled_input_raises_the_callers_error(values):
    with pytest.raises(Refused):
        finite_series(values, "steps", Refused)


def test_too_few_values():
    with pytest.raises(Refused, match="at least 3"):
        finite_series([1.0, 2.0], "steps", Refused, least=3)
