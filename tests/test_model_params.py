import json
from pathlib import Path

import pytest

from model import params as model_params
from model.params import LoopParams, ParameterError, from_benches, nominal

CASES = Path(__file__).parent / "cases"
BENCHES = [CASES / "model_pump.json", CASES / "model_ring.json", CASES / "model_relock.json"]


def merged():
    data = {}
    for path in BENCHES:
        data.update(json.loads(path.read_text()))
    return data


def test_nominal_design_point():
    params = LoopParams()
    assert (params.n, params.fref_hz, params.kvco_hz_per_v) == (20, 125e6, 500e6)
    assert params.r1a_ohm == params.r1_ohm / 4
    assert params.icp_lsb_a == pytest.approx(2e-6)
    assert params.boost_lsb_a == pytest.approx(64e-6)
    assert params.delay_nominal_s == pytest.approx(2.5e-9, abs=1e-15)
    assert params.delay_gain == pytest.approx(1.0, abs=1e-3)
    assert params.delay(-10e-9) == params.delay_min_s
    assert params.delay(2e-9) == params.delay_max_s


def test_bench_files():
    params = from_benches(*BENCHES)
    assert params.kvco_hz_per_v == pytest.approx(500e6, rel=1e-9)
    assert params.v_lock_v == pytest.approx(1.25, abs=1e-9)
    assert params.icp_relock_a == 1.984e-3 and params.boost_code == 31
    assert params.c2_f == 0.21e-12
    assert params.delay_nominal_s == pytest.approx(2.5e-9, rel=1e-6)
    # 8 codes of 0.125 ns/V is 1 ns/V, so 0.1 V of dv is 100 ps of command
    assert params.delay_command_s[-1] == pytest.approx(0.6e-9, rel=1e-9)
    assert "v_lock_v" not in params.defaulted and "gear_charge_vc1_c" in params.defaulted


def test_delay_goes_on_along_its_end_slopes_to_the_limits():
    params = nominal(delay_command_s=(-0.2e-9, 0.0, 0.3e-9), delay_s=(2.0e-9, 2.4e-9, 2.7e-9),
                     delay_min_s=1.3e-9, delay_max_s=3.2e-9)
    # low end slope 2, high end slope 1
    assert params.delay(-0.4e-9) == pytest.approx(1.6e-9, abs=1e-15)
    assert params.delay(0.6e-9) == pytest.approx(3.0e-9, abs=1e-15)
    assert params.delay(0.1e-9) == pytest.approx(2.5e-9, abs=1e-15)
    assert params.delay(-1e-9) == params.delay_min_s
    assert params.delay(1e-9) == params.delay_max_s


def test_later_source_wins():
    params = from_benches(*BENCHES, {"kvco_hz_per_v": 400e6})
    assert params.kvco_hz_per_v == 400e6


@pytest.mark.parametrize("key", sorted(model_params.REQUIRED))
def test_missing_required_key_raises(key):
    data = merged()
    del data[key]
    with pytest.raises(ParameterError, match=key):
        from_benches(data)


def test_missing_ring_gain_raises():
    data = merged()
    del data["tuning"]
    with pytest.raises(ParameterError, match="kvco_hz_per_v or tuning"):
        from_benches(data)


@pytest.mark.parametrize("change", [
    {"c1_f": "3p"},
    {"c2_f": None},
    {"r1_ohm": -33.6e3},
    {"r1a_ohm": 40e3},
    {"icp_code": 25.5},
    {"n": 21},
    {"sample_delay_s": float("nan")},
    {"delay_vs_dv": {"dv_v": [0, 0.1, 0.2], "delay_s": [2.5e-9, 2.6e-9, 2.7e-9]}},
    {"delay_vs_dv": {"k1_code": 8, "dv_v": [-0.1, 0.0, 0.1], "delay_s": [2.5e-9, 2.4e-9, 2.6e-9]}},
    {"delay_vs_dv": {"k1_code": 8, "dv_v": [-0.1, 0.1], "delay_s": [2.4e-9, 2.6e-9]}},
    {"delay_vs_dv": [1, 2, 3]},
    {"tuning": {"vctrl_v": [0.5, 1.0, 1.5], "freq_hz": [2.6e9, 2.7e9, 2.8e9]}},
    {"tuning": {"vctrl_v": [0.5, 1.0, 1.5], "freq_hz": [2.6e9, 2.4e9, 2.8e9]}},
])
def test_garbled_value_raises(change):
    data = merged()
    data.update(change)
    with pytest.raises(ParameterError):
        from_benches(data)


def test_unreadable_file_raises(tmp_path):
    broken = tmp_path / "broken.json"
    broken.write_text("{ icp_narrow_a: 5e-5")
    with pytest.raises(ParameterError):
        from_benches(broken)
    with pytest.raises(ParameterError):
        from_benches(tmp_path / "absent.json")
    listed = tmp_path / "list.json"
    listed.write_text("[1, 2]")
    with pytest.raises(ParameterError):
        from_benches(listed)


def test_unknown_nominal_parameter_raises():
    with pytest.raises(ParameterError):
        model_params.nominal(kvco=1.0)


def test_ring_curve():
    linear = LoopParams()
    assert linear.ring_offset_hz(0.1) == pytest.approx(50e6)
    measured = from_benches(*BENCHES)
    # 2.61875 GHz at 1.5 V against 2.5 GHz at the 1.25 V lock point
    assert measured.ring_offset_hz(0.25) == pytest.approx(118.75e6, rel=1e-9)
    assert measured.ring_offset_hz(-0.25) == pytest.approx(-131.25e6, rel=1e-9)
    # past the table along the end slope of 375 MHz/V
    assert measured.ring_offset_hz(0.85) == pytest.approx(318.75e6 + 0.1 * 375e6, rel=1e-9)
