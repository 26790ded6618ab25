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


def checks(tmp_path, items):
    path = tmp_path / "checks.json"
    path.write_text(items if isinstance(items, str) else json.dumps(items))
    return path


def complete(result="pass"):
    return [{"corner": "tt", "case": case, "check": "ran", "result": result, "detail": ""}
            for case in run_logic.CASES]


def test_checks_of_a_finished_run(tmp_path):
    items = complete() + [{"corner": "tt", "case": "rate_change", "check": "locks_within_bound",
                           "result": "fail", "detail": "locked 90 cycles after the request"}]
    assert len(read_checks(checks(tmp_path, items), "tt")) == len(run_logic.CASES) + 1


@pytest.mark.parametrize("items", [
    "[{\"corner\": \"tt\",",
    [],
    {"checks": []},
    complete()[:-1],
    complete("passed"),
    complete() + [{"corner": "ss_hot", "case": "rate_change", "check": "ran", "result": "pass", "detail": ""}],
    complete() + [{"corner": "tt", "case": "rate_change", "result": "pass", "detail": ""}],
])
def test_garbled_checks_raise(tmp_path, items):
    with pytest.raises(BenchError):
        read_checks(checks(tmp_path, items), "tt")


def test_missing_checks_raise(tmp_path):
    with pytest.raises(BenchError):
        read_checks(tmp_path / "absent.json", "tt")
