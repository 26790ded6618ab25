import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import run_logic  # noqa: E402
from run_logic import BenchError, read_checks, read_count  # noqa: E402


def test_count_of_a_clean_run():
    assert read_count("VCD info: nothing\nunknown_outputs = 0\n", "unknown_outputs") == 0
    assert read_count("unknown_outputs = 12", "unknown_outputs") == 12


@pytest.mark.parametrize("text", [
    "",
    "unknown_outputs = ",
    "unknown_outputs = 3x",
    "unknown_outputs = -1",
    "unknown_outputs = 2.5",
    "unknown_outputs: 0",
    "unknown_outputs_total = 0",
    "unknown_outputs = 0\nunknown_outputs = 0",
])
def test_garbled_count_raises(text):
    with pytest.raises(BenchError):
        read_count(text, "unknown_outputs")


def checks(tmp_path, record):
    path = tmp_path / "checks.json"
    path.write_text(record if isinstance(record, str) else json.dumps(record))
    return path


def complete(result="pass"):
    return [{"corner": "tt", "case": case, "check": "ran", "result": result, "detail": ""}
            for case in run_logic.CASES]


def figure(name="relock_settle", value=21, case="cold_start_n20", corner="tt"):
    return {"corner": corner, "case": case, "figure": name, "value": value, "detail": "settled at comparison 21"}


def test_checks_of_a_finished_run(tmp_path):
    items = complete() + [{"corner": "tt", "case": "rate_change", "check": "locks_within_bound",
                           "result": "fail", "detail": "locked 90 cycles after the request"}]
    figures = [figure(), figure("nstep_settle", 1067, "rate_change")]
    read, read_figures = read_checks(checks(tmp_path, {"checks": items, "figures": figures}), "tt")
    assert len(read) == len(run_logic.CASES) + 1
    assert [item["value"] for item in read_figures] == [21, 1067]


def test_checks_with_no_figure(tmp_path):
    assert read_checks(checks(tmp_path, {"checks": complete(), "figures": []}), "tt")[1] == []


@pytest.mark.parametrize("record", [
    "{\"checks\": [{\"corner\": \"tt\",",
    [],
    complete(),
    {"checks": []},
    {"checks": complete()},
    {"checks": [], "figures": []},
    {"checks": complete(), "figures": {}},
    {"checks": complete(), "figures": [], "extra": 1},
    {"checks": complete()[:-1], "figures": []},
    {"checks": complete("passed"), "figures": []},
    {"checks": complete() + [{"corner": "ss_hot", "case": "rate_change", "check": "ran", "result": "pass",
                              "detail": ""}], "figures": []},
    {"checks": complete() + [{"corner": "tt", "case": "rate_change", "result": "pass", "detail": ""}],
     "figures": []},
    {"checks": complete(), "figures": [figure(value=-1)]},
    {"checks": complete(), "figures": [figure(value=21.5)]},
    {"checks": complete(), "figures": [figure(value="21")]},
    {"checks": complete(), "figures": [figure(value=True)]},
    {"checks": complete(), "figures": [figure(name="settle")]},
    {"checks": complete(), "figures": [figure(case="cold_start_n18")]},
    {"checks": complete(), "figures": [figure(corner="ss_hot")]},
    {"checks": complete(), "figures": [{key: value for key, value in figure().items() if key != "value"}]},
    {"checks": complete(), "figures": ["relock_settle = 21"]},
])
def test_garbled_checks_raise(tmp_path, record):
    with pytest.raises(BenchError):
        read_checks(checks(tmp_path, record), "tt")


def test_missing_checks_raise(tmp_path):
    with pytest.raises(BenchError):
        read_checks(tmp_path / "absent.json", "tt")


# LARGEST FIGURES

def test_largest_of_each_figure():
    figures = [figure(value=21), figure(value=33, case="cold_start_n16", corner="ff_cold"),
               figure("nstep_settle", 4, "rate_change"), figure(value=27, case="reference_pause"),
               figure("nstep_settle", 60, "rate_change", "ss_hot")]
    worst = run_logic.largest(figures)
    assert {name: item["value"] for name, item in worst.items()} == {"relock_settle": 33, "nstep_settle": 60}
    assert (worst["relock_settle"]["corner"], worst["relock_settle"]["case"]) == ("ff_cold", "cold_start_n16")


@pytest.mark.parametrize("order", [1, -1])
def test_largest_in_both_orders(order):
    figures = [figure(value=29, corner="tt"), figure(value=1130, corner="ss_hot")][::order]
    assert run_logic.largest(figures)["relock_settle"]["value"] == 1130
    assert run_logic.largest(figures)["relock_settle"]["corner"] == "ss_hot"


def test_largest_of_nothing():
    assert run_logic.largest([]) == {}
