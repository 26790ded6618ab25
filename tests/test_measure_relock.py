import math

import numpy as np
import pytest

from measure import relock
from measure.relock import RelockError


# CODES

def test_code_pins_msb_first():
    # k1 = 14 is 001110: the pins run k1_5 .. k1_0
    assert relock.code_pins(14) == ["low", "low", "high", "high", "high", "low"]
    assert relock.code_pins(1) == ["low"] * 5 + ["high"]


def test_code_pins_twos_complement():
    assert relock.code_pins(-32) == ["high"] + ["low"] * 5
    assert relock.code_pins(-1) == ["high"] * 6
    assert relock.code_pins(31) == ["low"] + ["high"] * 5


def test_code_pins_levels_and_range():
    assert relock.code_pins(2, high="1", low="0") == ["0", "0", "0", "0", "1", "0"]
    with pytest.raises(ValueError):
        relock.code_pins(32)
    with pytest.raises(ValueError):
        relock.code_pins(-33)


# GEAR CHARGE

def test_worst_magnitude_keeps_the_sign():
    assert relock.worst_magnitude([0.2, -1.01, 0.4]) == -1.01
    assert relock.worst_magnitude([-0.3, 0.9, 0.1]) == 0.9


def test_worst_magnitude_either_order():
    assert relock.worst_magnitude([-0.7, 0.5]) == -0.7
    assert relock.worst_magnitude([0.5, -0.7]) == -0.7


@pytest.mark.parametrize("charges", [[], [0.1, float("nan")], [0.1, "x"], None])
def test_worst_magnitude_bad_input(charges):
    with pytest.raises(RelockError):
        relock.worst_magnitude(charges)


def test_largest_magnitude_of_a_negative_charge():
    assert relock.largest_magnitude([0.2, -1.01, 0.4]) == pytest.approx(1.01)
    assert relock.largest_magnitude([0.4, -1.01, 0.2]) == pytest.approx(1.01)
    assert relock.largest_magnitude([-0.3, 0.9, 0.1]) == pytest.approx(0.9)
    with pytest.raises(RelockError):
        relock.largest_magnitude([])


# DELAY CURVE

def test_side_slopes_known_curve():
    below, above = relock.side_slopes([-0.4, 0.0, 0.4], [1.6e-9, 2.3e-9, 2.9e-9])
    assert below == pytest.approx(1.75e-9, rel=1e-9)
    assert above == pytest.approx(1.5e-9, rel=1e-9)


def test_side_slopes_any_order_and_inner_points():
    below, above = relock.side_slopes([0.4, -0.2, 0.0, -0.4, 0.1], [2.9e-9, 1.9e-9, 2.3e-9, 1.6e-9, 2.5e-9])
    assert below == pytest.approx(1.75e-9, rel=1e-9)
    assert above == pytest.approx(1.5e-9, rel=1e-9)


def test_side_slopes_falling_curve_is_negative():
    below, above = relock.side_slopes([-0.5, 0.0, 0.5], [3.0e-9, 2.5e-9, 2.0e-9])
    assert below == pytest.approx(-1e-9) and above == pytest.approx(-1e-9)


@pytest.mark.parametrize("inputs, delays", [
    ([-0.4, 0.1, 0.4], [1.6e-9, 2.3e-9, 2.9e-9]),       # no zero
    ([0.0, 0.2, 0.4], [2.3e-9, 2.6e-9, 2.9e-9]),        # one side only
    ([-0.4, 0.0], [1.6e-9, 2.3e-9, 2.9e-9]),            # lengths differ
    ([-0.4, 0.0, 0.4], [1.6e-9, float("inf"), 2.9e-9]),
    ([-0.4, 0.0, 0.4], [1.6e-9, None, 2.9e-9]),
])
def test_side_slopes_bad_input(inputs, delays):
    with pytest.raises(RelockError):
        relock.side_slopes(inputs, delays)


def test_end_slope_known_answer():
    # 1.3 ns over 0.7 V, whatever the order of the points
    assert relock.end_slope([-0.35, 0.0, 0.35], [1.6e-9, 2.3e-9, 2.9e-9]) == pytest.approx(1.3e-9 / 0.7, rel=1e-12)
    assert relock.end_slope([0.35, -0.35, 0.0], [2.9e-9, 1.6e-9, 2.3e-9]) == pytest.approx(1.3e-9 / 0.7, rel=1e-12)
    assert relock.end_slope([-0.75, 0.75], [2.9e-9, 2.6e-9]) == pytest.approx(-0.2e-9, rel=1e-12)


@pytest.mark.parametrize("inputs, delays", [
    ([0.2, 0.2], [1e-9, 2e-9]),
    ([-0.35, 0.35], [1e-9]),
    ([-0.35, 0.35], [1e-9, float("nan")]),
    ([], []),
])
def test_end_slope_bad_input(inputs, delays):
    with pytest.raises(RelockError):
        relock.end_slope(inputs, delays)


def test_mismatch_either_order():
    assert relock.mismatch(1.75e-9, 1.5e-9) == pytest.approx(1 / 6)
    assert relock.mismatch(1.5e-9, 1.75e-9) == pytest.approx(1 / 6)
    assert relock.mismatch(-2e-9, -1e-9) == pytest.approx(1.0)
    assert relock.mismatch(1e-9, 1e-9) == 0.0


@pytest.mark.parametrize("first, second", [(1e-9, -1e-9), (0.0, 1e-9), (1e-9, float("nan"))])
def test_mismatch_broken_curve(first, second):
    with pytest.raises(RelockError):
        relock.mismatch(first, second)


def test_limits_either_order():
    assert relock.limits([3.1e-9, 1.36e-9, 1.37e-9, 3.0e-9]) == (1.36e-9, 3.1e-9)
    assert relock.limits([1.37e-9, 3.0e-9, 3.1e-9, 1.36e-9]) == (1.36e-9, 3.1e-9)


@pytest.mark.parametrize("delays", [[], [1e-9, 0.0], [1e-9, -2e-9], [1e-9, float("nan")], [object()]])
def test_limits_bad_input(delays):
    with pytest.raises(RelockError):
        relock.limits(delays)


# SUMMER OFFSET

def test_offset_volts_sign_and_scale():
    # 1.75 ps longer engaged at 1.75 ns/V is +1 mV
    assert relock.offset_volts(delay_engaged=2.30175e-9, delay_released=2.3e-9,
                               gain_s_per_v=1.75e-9) == pytest.approx(1e-3, rel=1e-6)
    assert relock.offset_volts(delay_engaged=2.3e-9, delay_released=2.30175e-9,
                               gain_s_per_v=1.75e-9) == pytest.approx(-1e-3, rel=1e-6)


def test_offset_volts_takes_named_delays_only():
    with pytest.raises(TypeError):
        relock.offset_volts(2.30175e-9, 2.3e-9, 1.75e-9)


@pytest.mark.parametrize("gain", [0.0, -1.75e-9, math.nan])
def test_offset_volts_bad_gain(gain):
    with pytest.raises(RelockError):
        relock.offset_volts(delay_engaged=2.3e-9, delay_released=2.3e-9, gain_s_per_v=gain)


# DELAY OSCILLATOR

def test_period_change_is_high_input_less_low():
    assert relock.period_change([-0.2, 0.2], [9.1e-9, 10.3e-9]) == pytest.approx(1.2e-9, rel=1e-12)
    assert relock.period_change([0.2, -0.2], [10.3e-9, 9.1e-9]) == pytest.approx(1.2e-9, rel=1e-12)
    assert relock.period_change([-0.2, 0.2], [10.3e-9, 9.1e-9]) == pytest.approx(-1.2e-9, rel=1e-12)


@pytest.mark.parametrize("inputs, periods", [
    ([-0.2], [9.1e-9]),
    ([-0.2, 0.2], [9.1e-9]),
    ([0.2, 0.2], [9.1e-9, 10.3e-9]),
    ([-0.2, 0.2], [0.0, 10.3e-9]),
    ([-0.2, 0.2], [9.1e-9, None]),
])
def test_period_change_bad_input(inputs, periods):
    with pytest.raises(RelockError):
        relock.period_change(inputs, periods)


# PRESET

def _exponential(start_level, target, tau, start=2e-9, stop=120e-9, points=2000):
    time = np.linspace(0.0, stop, points)
    values = np.where(time < start, start_level, target + (start_level - target) * np.exp(-(time - start) / tau))
    return time, values


def test_settle_time_exponential():
    # 1.5 V to within 10 mV is tau ln(150), 50.1 ns at 10 ns
    time, values = _exponential(0.5, 2.0, 10e-9)
    assert relock.settle_time(time, values, 2.0, 0.01, 2e-9) == pytest.approx(10e-9 * math.log(150), rel=2e-3)


def test_settle_time_falling_and_tolerance():
    time, values = _exponential(2.0, 0.5, 10e-9)
    assert relock.settle_time(time, values, 0.5, 0.01, 2e-9) == pytest.approx(10e-9 * math.log(150), rel=2e-3)
    assert relock.settle_time(time, values, 0.5, 0.02, 2e-9) == pytest.approx(10e-9 * math.log(75), rel=2e-3)


def test_settle_time_counts_the_last_exit():
    # inside the band at 20 ns, out again at 40 ns, back in at 48 ns
    time = np.array([0, 10, 20, 30, 40, 50, 60]) * 1e-9
    values = np.array([0.5, 1.5, 1.995, 1.995, 1.97, 1.995, 2.0])
    assert relock.settle_time(time, values, 2.0, 0.01, 0.0) == pytest.approx(48e-9)


def test_settle_time_inside_from_the_start():
    time = np.array([0.0, 1e-9, 2e-9])
    assert relock.settle_time(time, [1.0, 1.001, 1.0], 1.0, 0.01, 0.0) == 0.0


@pytest.mark.parametrize("time, values, start", [
    ([0.0, 1e-9, 2e-9], [0.5, 1.0, 1.5], 0.0),          # ends outside the band
    ([0.0, 1e-9, 2e-9], [0.5, 2.0], 0.0),               # lengths differ
    ([0.0, 2e-9, 1e-9], [0.5, 2.0, 2.0], 0.0),          # time goes back
    ([0.0, 1e-9, 2e-9], [0.5, float("nan"), 2.0], 0.0),
    ([0.0, 1e-9, 2e-9], [0.5, 2.0, 2.0], 5e-9),         # start after the record
    ([], [], 0.0),
])
def test_settle_time_bad_input(time, values, start):
    with pytest.raises(RelockError):
        relock.settle_time(time, values, 2.0, 0.01, start)


def test_error_at_sign_and_interpolation():
    time = np.array([0.0, 80e-9, 100e-9])
    assert relock.error_at(time, [0.5, 1.99, 2.0], 2.0, 80e-9) == pytest.approx(-0.01)
    assert relock.error_at(time, [2.5, 0.51, 0.5], 0.5, 90e-9) == pytest.approx(0.005)
    with pytest.raises(RelockError):
        relock.error_at(time, [0.5, 1.99, 2.0], 2.0, 101e-9)


def test_latest_either_order():
    assert relock.latest([35e-9, 54e-9]) == 54e-9
    assert relock.latest([54e-9, 35e-9]) == 54e-9
    with pytest.raises(RelockError):
        relock.latest([])
