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


# LOOP BENCH BLOCK FIGURES

BLOCKS_TT = CASES / "model_blocks_tt.json"


def test_loop_bench_blocks_clip_at_the_printed_limits():
    params = from_benches(BLOCKS_TT)
    # relock bench at tt: 1.36353, 2.18029 and 3.00839 ns
    assert params.delay(-1e-6) == pytest.approx(1.36353e-9, abs=1e-15)
    assert params.delay(1e-6) == pytest.approx(3.00839e-9, abs=1e-15)
    assert params.delay_nominal_s == pytest.approx(2.18029e-9, abs=1e-15)
    assert params.sample_delay_s == pytest.approx(2.41334e-9, abs=1e-15)
    # k1 = 14 on 0.35 V is 0.6125 ns of command, which moved the delay by 0.58513 ns
    assert params.delay(0.6125e-9) == pytest.approx(2.76542e-9, abs=1e-15)
    # slope at zero is the mean of the two secants, (2.76542 - 1.61903) / 2 / 0.6125
    assert params.delay_gain == pytest.approx(0.935828, rel=1e-5)
    for name in ("relock pump per sign", "narrow pump per sign", "hold memory", "relock_dead_zone_s"):
        assert name in params.defaulted
    assert params.relock_gains(1.25) == (params.icp_relock_a, params.icp_relock_a)
    assert params.hold_carry(True) == params.hold_carry(False) == 0.0


def pump_figures(up, down, code=31):
    figures = {}
    for volts, tag in ((0.5, "0p50"), (1.25, "1p25"), (2.0, "2p00")):
        figures[f"relock{code}_{tag}_up_gain_a"] = up[volts]
        figures[f"relock{code}_{tag}_dn_gain_a"] = down[volts]
    return figures


def test_relock_gains_per_sign_from_pump_bench():
    up = {0.5: 1.2e-3, 1.25: 2.0e-3, 2.0: 2.1e-3}
    down = {0.5: 2.2e-3, 1.25: 1.9e-3, 2.0: 1.5e-3}
    data = merged()
    data.update(pump_figures(up, down))
    data.update(pump_figures(down, up, code=63))  # another code, not the one in use
    params = from_benches(data)
    assert params.relock_gains(1.25) == pytest.approx((2.0e-3, 1.9e-3))
    # halfway from 0.5 to 1.25 V, then held past the ends
    assert params.relock_gains(0.875) == pytest.approx((1.6e-3, 2.05e-3))
    assert params.relock_gains(0.1) == pytest.approx((1.2e-3, 2.2e-3))
    assert params.relock_gains(2.4) == pytest.approx((2.1e-3, 1.5e-3))
    assert "relock pump per sign" not in params.defaulted
    assert "narrow pump per sign" in params.defaulted


def test_pump_gains_at_the_lock_voltage_win():
    data = merged()
    data.update(pump_figures({0.5: 1e-3, 1.25: 1e-3, 2.0: 1e-3}, {0.5: 1e-3, 1.25: 1e-3, 2.0: 1e-3}))
    data.update({"relock_up_gain_a": 2.1e-3, "relock_dn_gain_a": 1.8e-3,
                 "figures": {"narrow_up_gain_a": 48e-6, "narrow_dn_gain_a": 53e-6}})
    params = from_benches(data)
    assert params.relock_gains(0.6) == pytest.approx((2.1e-3, 1.8e-3))
    assert params.narrow_gains(1.9) == pytest.approx((48e-6, 53e-6))


def test_hold_memory_from_relock_bench():
    data = merged()
    data.update({"memory_up_carried": 0.2, "memory_down_carried": 1 / 11})
    params = from_benches(data)
    # c = p / (1 + p)
    assert params.hold_carry(True) == pytest.approx(0.25)
    assert params.hold_carry(False) == pytest.approx(0.1)
    data.update({"hold_carry_up": 0.05, "hold_carry_down": 0.15})
    params = from_benches(data)
    assert (params.hold_carry(True), params.hold_carry(False)) == pytest.approx((0.05, 0.15))


@pytest.mark.parametrize("change", [
    {"relock31_1p25_up_gain_a": 2e-3},  # no DN partner
    {"relock_up_gain_a": 2e-3},  # no DN gain
    {"relock_up_gain_a": 2e-3, "relock_dn_gain_a": -2e-3},
    {"narrow_up_gain_a": "50u", "narrow_dn_gain_a": 5e-5},
    {"memory_up_carried": 0.7, "memory_down_carried": 0.1},
    {"memory_up_carried": 0.1},
    {"hold_carry_up": 1.0, "hold_carry_down": 0.0},
])
def test_garbled_per_sign_figures_raise(change):
    data = merged()
    data.update(change)
    with pytest.raises(ParameterError):
        from_benches(data)


def test_zero_error_charge_from_pump_bench():
    data = merged()
    data.update({"relock31_0p50_zero_fc": -827.0, "relock31_1p25_zero_fc": 50.0, "relock31_2p00_zero_fc": 345.0,
                 "relock63_1p25_zero_fc": 900.0, "narrow_0p50_zero_fc": 0.4, "narrow_2p00_zero_fc": -0.2})
    params = from_benches(data)
    assert params.relock_zero_charge(1.25) == pytest.approx(50e-15)
    assert params.relock_zero_charge(0.875) == pytest.approx(-388.5e-15)
    assert params.relock_zero_charge(2.4) == pytest.approx(345e-15)
    assert params.narrow_zero_charge(1.25) == pytest.approx(0.1e-15)
    assert LoopParams().relock_zero_charge(1.25) == 0.0


def test_zero_error_charge_at_the_lock_voltage_wins():
    data = merged()
    data.update({"relock31_1p25_zero_fc": 50.0, "relock_zero_charge_c": -3e-15, "figures": {"narrow_zero_charge_c": 2e-16}})
    params = from_benches(data)
    assert params.relock_zero_charge(0.5) == pytest.approx(-3e-15)
    assert params.narrow_zero_charge(2.0) == pytest.approx(2e-16)


def test_dead_zone_read_from_the_pump_bench_figures():
    data = merged()
    data["figures"] = {"relock_dead_zone_s": 30e-12}
    assert from_benches(data).relock_dead_zone_s == 30e-12
    data["relock_dead_zone_s"] = 10e-12
    assert from_benches(data).relock_dead_zone_s == 10e-12


@pytest.mark.parametrize("change", [
    {"relock31_1p25_zero_fc": "50"},
    {"narrow_zero_charge_c": float("inf")},
])
def test_garbled_zero_error_charge_raises(change):
    data = merged()
    data.update(change)
    with pytest.raises(ParameterError):
        from_benches(data)


def test_printed_figures_as_a_source(tmp_path):
    printed = tmp_path / "memory.txt"
    printed.write_text("memory_up_carried = 0.2\n\nmemory_down_carried = 0.0909091\ncpu_memory_s = 25.4\n")
    params = from_benches(*BENCHES, printed)
    assert (params.hold_carry(True), params.hold_carry(False)) == pytest.approx((0.25, 0.1), rel=1e-5)
    printed.write_text("memory_up_carried = 0.2\nngspice stopped\n")
    with pytest.raises(ParameterError, match="ngspice stopped"):
        from_benches(*BENCHES, printed)
    printed.write_text("memory_up_carried = 2e-1x\n")
    with pytest.raises(ParameterError):
        from_benches(*BENCHES, printed)
