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


# LOCK DETECTOR REPLAY

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "logic"))

import expect  # noqa: E402

QUIET_FROM_4 = [1, 1, 0, 0, 0, 0, 1]  # four low flags in cycles 2 to 5


def test_lock_known_answers():
    assert expect.lock_edge(QUIET_FROM_4, 0) == 7
    assert expect.lock_edge(QUIET_FROM_4, 0, delay=0) == 6
    assert expect.lock_edge([0] * 10, 3) == 8
    assert expect.lock_edge([0, 0, 0, 1, 0, 0, 0, 0], 0) == 9
    assert expect.lock_edge([0, 0, 0, 1, 0, 0, 0], 0) is None
    assert expect.lock_edge([], 0) is None


def test_lock_three_against_four_quiet_cycles():
    flags = [1, 0, 0, 0, 1, 0, 0, 0, 0, 1]
    assert expect.lock_edge(flags, 0, quiet=3) == 5
    assert expect.lock_edge(flags, 0, quiet=4) == 10


def test_lock_counts_nothing_before_the_hunt():
    # the low flags of cycles 0 to 2 come before the hunt starts in cycle 2
    assert expect.lock_edge([0, 0, 0, 0, 0, 0, 0], 2) == 7


def test_loss_known_answers():
    assert expect.loss_edge([0, 1, 0, 1, 0, 0, 1, 0], 0) == 8
    assert expect.loss_edge([1, 1, 1], 0) == 4
    assert expect.loss_edge([1, 1, 1], 0, delay=0) == 3
    # three wide in nine cycles is never three in any eight
    assert expect.loss_edge([1, 0, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 0, 0, 1], 0) is None
    # the wide flags before the watch does not count
    assert expect.loss_edge([1, 1, 0, 0, 1, 0, 0], 2) is None


def test_loss_three_against_four_wide_cycles():
    flags = [0, 1, 0, 1, 0, 1, 0, 0, 1, 0]
    assert expect.loss_edge(flags, 0, wide=3) == 7
    assert expect.loss_edge(flags, 0, wide=4) == 10


# CODE ALLOWANCES

CONSTANTS = {"K1_NUM": 110822, "K2_NUM": 81597, "ICP_NUM": 1903, "BOOST_NUM": 2376}


def test_allowances_known_answer():
    # D = 2000 * 1500 / 500 = 6000, so K1 = 18 is allowed 18 (1/221644 + 1/12000)
    exact = {"k1": 18.0, "k2": -13.0, "icp": 20.0, "boost": 24.0, "vr": 57.3}
    allowance = expect.allowances(exact, CONSTANTS, (2000, 1500))
    assert allowance["k1"] == pytest.approx(18 * (1 / 221644 + 1 / 12000), rel=1e-12)
    assert allowance["k2"] == pytest.approx(13 * (1 / 163194 + 1 / 12000), rel=1e-12)
    assert allowance["icp"] == pytest.approx(20 / 3806, rel=1e-12)
    assert allowance["boost"] == pytest.approx(24 / 4752, rel=1e-12)
    assert allowance["vr"] == 0.0


def test_allowance_covers_the_integer_arithmetic():
    # the logic's value before rounding from the same counts, against an exact value whose own
    # numerator is the unrounded one (110822.4)
    delay, ring = (2217, 1690), 90
    exact_numerator = 110822.4
    exact = ring * expect.delay_product(delay) * exact_numerator / 2 ** 32
    logic = ring * round(expect.delay_product(delay)) * CONSTANTS["K1_NUM"] / 2 ** 32
    allowance = expect.allowances({"k1": exact, "k2": 0.0, "icp": 0.0, "boost": 0.0, "vr": 0.0},
                                  CONSTANTS, delay)
    assert 0 < abs(logic - exact) <= allowance["k1"]


def codes_at(k1, exact_k1):
    exact = {"k1": exact_k1, "k2": 13.2, "icp": 20.1, "boost": 24.4, "vr": 57.5}
    allowance = expect.allowances(exact, CONSTANTS, (2217, 1690))
    codes = {"k1": k1, "k2": 13, "icp": 20, "boost": 24, "vr": 58}
    return expect.code_misses(codes, exact, allowance)


def test_codes_rounded_half_up_pass():
    assert codes_at(18, 17.5) == {}
    assert codes_at(18, 18.49) == {}
    assert codes_at(17, 17.49) == {}


@pytest.mark.parametrize("fraction", [0.51, 0.6, 0.75, 0.99])
def test_k1_rounded_down_fails(fraction):
    assert set(codes_at(17, 17 + fraction)) == {"k1"}


def test_vr_rounded_the_wrong_way_fails():
    exact = {"k1": 18.0, "k2": 13.0, "icp": 20.0, "boost": 24.0, "vr": 57.6}
    allowance = expect.allowances(exact, CONSTANTS, (2217, 1690))
    codes = {"k1": 18, "k2": 13, "icp": 20, "boost": 24, "vr": 57}
    assert expect.code_misses(codes, exact, allowance) == {"vr": (57, 57.6)}


def test_code_off_by_one_fails_in_both_directions():
    for k1 in (17, 19):
        assert set(codes_at(k1, 18.0)) == {"k1"}


def test_code_against_a_missing_value_fails():
    exact = {"k1": float("nan"), "k2": 13.0, "icp": 20.0, "boost": 24.0, "vr": 57.0}
    allowance = {name: 0.0 for name in exact}
    codes = {"k1": 18, "k2": 13, "icp": 20, "boost": 24, "vr": 57}
    assert set(expect.code_misses(codes, exact, allowance)) == {"k1"}


# BAND SEARCH

def test_search_choice():
    assert expect.search_choice([100, 251, 262, 300], 256) == 1
    assert expect.search_choice([300, 262, 251, 100], 256) == 2
    assert expect.search_choice([100, 250, 262, 300], 257) == 2
    # a tie keeps the lower band
    assert expect.search_choice([250, 262], 256) == 0
    assert expect.search_choice([262, 250], 256) == 0


def test_count_fits():
    assert expect.count_fits(250, 250.4, 256)
    assert expect.count_fits(251, 250.4, 256)
    assert not expect.count_fits(252, 250.4, 256)
    assert not expect.count_fits(248, 250.4, 256)
    # above two edges a cycle the count must saturate, below it must not
    assert expect.count_fits(expect.COUNT_FULL, 520.0, 256)
    assert not expect.count_fits(520, 520.0, 256)
    assert not expect.count_fits(expect.COUNT_FULL, 480.0, 256)
    # within one edge of the limit either is taken
    assert expect.count_fits(expect.COUNT_FULL, 512.6, 256)
    assert expect.count_fits(512, 512.6, 256)
