import pytest

from measure import devices
from measure.wave import WaveError


def test_highest_of_each_device_over_runs():
    runs = [{"xq1": 0.30, "xq2": -0.10, "xq3": 0.41}, {"xq1": 0.35, "xq2": -0.25, "xq3": 0.12}]
    assert devices.highest_by_device(runs) == {"xq3": 0.41, "xq1": 0.35, "xq2": -0.10}
    assert devices.highest_by_device(runs[::-1]) == {"xq3": 0.41, "xq1": 0.35, "xq2": -0.10}


def test_highest_first_and_ties_in_the_order_met():
    merged = devices.highest_by_device([{"b": 0.2, "a": 0.5, "c": 0.2}])
    assert list(merged) == ["a", "b", "c"]


def test_a_device_in_one_run_only_is_kept():
    assert devices.highest_by_device([{"a": 0.1}, {"b": 0.3}]) == {"b": 0.3, "a": 0.1}


@pytest.mark.parametrize("tables", [[], [{}], [{"a": 0.1}, {}], [{"a": float("nan")}], [{"a": None}],
                                    [{"a": "0.3 V"}]])
def test_broken_tables_raise(tables):
    with pytest.raises(WaveError):
        devices.highest_by_device(tables)
