import numpy as np
import pytest

from measure import pump
from measure.pump import ChargeError
from measure.wave import WaveError

NS = 1e-9
PS = 1e-12
FC = 1e-15


# CHARGE PER CYCLE

def pulse_train(amplitudes, width=0.5 * NS, period=8 * NS, first=2 * NS, edge=20 * PS):
    """Current pulses of the given amplitudes (A), one a period, with linear edges."""
    time, current = [0.0], [0.0]
    for k, amplitude in enumerate(amplitudes):
        start = first + k * period
        time += [start, start + edge, start + width, start + width + edge]
        current += [0.0, amplitude, amplitude, 0.0]
    time.append(first + len(amplitudes) * period)
    current.append(0.0)
    return np.array(time), np.array(current)


def test_charge_of_each_pulse():
    time, current = pulse_train([2e-3, -2e-3, 50e-6])
    starts = [0.0, 8 * NS, 16 * NS]
    charges = pump.cycle_charges(time, current, starts, [s + 8 * NS for s in starts])
    # 0.5 ns flat top plus two 20 ps ramps of half height
    np.testing.assert_allclose(charges, [1.0e-12, -1.0e-12, 25 * FC], rtol=1e-9)


def test_window_ends_are_interpolated():
    time = np.array([0.0, 10 * NS])
    current = np.array([1e-3, 1e-3])
    assert pump.cycle_charges(time, current, [2.5 * NS], [3.5 * NS])[0] == pytest.approx(1e-12)


@pytest.mark.parametrize("time, current, start, stop", [
    ([0.0, 1 * NS], [0.0, 1.0], 0.5 * NS, 2 * NS),  # window past the end
    ([0.0, 1 * NS], [0.0, 1.0], 0.6 * NS, 0.4 * NS),  # empty window
    ([0.0, 1 * NS, 0.5 * NS], [0.0, 1.0, 2.0], 0.1 * NS, 0.2 * NS),  # time goes backwards
    ([0.0, 1 * NS], [0.0, np.nan], 0.1 * NS, 0.2 * NS),
    ([0.0], [0.0], 0.0, 0.0),
])
def test_broken_waveform_raises(time, current, start, stop):
    with pytest.raises(WaveError):
        pump.cycle_charges(time, current, [start], [stop])


# FIT AND GAINS

ERRORS = np.array([0.0, -200, -100, -30, -10, 10, 30, 100, 200]) * PS


def test_fit_returns_gain_offset_and_static_offset():
    charges = 50e-6 * ERRORS - 1 * FC
    fit = pump.linear_fit(ERRORS, charges, smallest=30 * PS)
    assert fit.gain == pytest.approx(50e-6)
    assert fit.offset == pytest.approx(-1 * FC)
    assert fit.static_offset == pytest.approx(20 * PS)
    assert fit.residual == pytest.approx(0, abs=1e-20)


def test_dead_zone_and_small_error_gain():
    charges = 50e-6 * ERRORS
    charges[np.abs(ERRORS) <= 10 * PS] = 0.0
    fit = pump.linear_fit(ERRORS, charges, smallest=30 * PS)
    assert pump.dead_zone(ERRORS, charges, fit) == pytest.approx(10 * PS)
    doubled = 2 * 50e-6 * ERRORS
    assert pump.small_error_gain_ratio(ERRORS, doubled, pump.linear_fit(ERRORS, 50e-6 * ERRORS), 10 * PS) == \
        pytest.approx(2)


def test_side_gains_keep_up_and_dn_apart():
    errors = np.array([0.0, 500 * PS, -500 * PS])
    charges = np.array([3 * FC, 3 * FC + 2e-3 * 500 * PS, 3 * FC - 1e-3 * 500 * PS])
    up, dn = pump.side_gains(errors, charges)
    assert up == pytest.approx(2e-3)
    assert dn == pytest.approx(1e-3)


def test_side_slopes_ignore_a_charge_per_pulse():
    errors = np.array([0.0, 500, -500, 1000, -1000]) * PS
    # UP 2 mA with 30 fC extra a pulse, DN 1 mA with a 40 ps dead zone
    charges = np.array([0.0, 2e-3 * 500 * PS + 30 * FC, -1e-3 * 460 * PS, 2e-3 * 1000 * PS + 30 * FC,
                        -1e-3 * 960 * PS])
    up, dn = pump.side_slopes(errors, charges)
    assert up == pytest.approx(2e-3)
    assert dn == pytest.approx(1e-3)
    swapped = pump.side_slopes(errors[[0, 3, 4, 1, 2]], charges[[0, 3, 4, 1, 2]])
    assert swapped == pytest.approx((up, dn))


@pytest.mark.parametrize("errors, charges", [
    ([0.0, 500 * PS, -500 * PS], [0.0, 1 * FC, -1 * FC]),  # one error a side
    ([500 * PS, 1000 * PS, -500 * PS, -1000 * PS], [2 * FC, 1 * FC, -1 * FC, -2 * FC]),  # UP falls with the pulse
    ([500 * PS, 1000 * PS, -500 * PS], [1 * FC, 2 * FC, np.nan, -2 * FC]),
])
def test_side_slopes_reject_a_bad_sweep(errors, charges):
    with pytest.raises(ChargeError):
        pump.side_slopes(errors, charges)


def test_pulse_dead_zone_takes_the_worst_side():
    errors = np.array([0.0, 100, -100, 500, -500]) * PS
    up_gain, dn_gain = 2e-3, 1e-3
    charges = np.array([0.0, up_gain * 70 * PS, -dn_gain * 40 * PS, up_gain * 470 * PS, -dn_gain * 490 * PS])
    assert pump.pulse_dead_zone(errors, charges, up_gain, dn_gain) == pytest.approx(60 * PS)
    mirrored = -charges[[0, 2, 1, 4, 3]]
    assert pump.pulse_dead_zone(errors, mirrored, dn_gain, up_gain) == pytest.approx(60 * PS)
    # extra charge a pulse counts as a negative dead zone
    assert pump.pulse_dead_zone(errors[[0, 3]], [0.0, up_gain * 520 * PS], up_gain, dn_gain) == \
        pytest.approx(-20 * PS)


def test_pulse_dead_zone_needs_gains_and_an_error():
    with pytest.raises(ChargeError):
        pump.pulse_dead_zone([0.0], [0.0], 1e-3, 1e-3)
    with pytest.raises(ChargeError):
        pump.pulse_dead_zone([100 * PS], [1 * FC], -1e-3, 1e-3)


def test_phase_offset_sign_and_size():
    assert pump.phase_offset(-1 * FC, 50e-6) == pytest.approx(20 * PS)
    assert pump.phase_offset(2 * FC, 50e-6) == pytest.approx(-40 * PS)
    with pytest.raises(ChargeError):
        pump.phase_offset(1 * FC, 0.0)
    with pytest.raises(ChargeError):
        pump.phase_offset(np.nan, 50e-6)


def test_zero_charge_is_the_last_cycle_without_error():
    assert pump.zero_charge([0.0, 1 * PS, 0.0], [5 * FC, 9 * FC, -2 * FC]) == pytest.approx(-2 * FC)


@pytest.mark.parametrize("errors, charges", [
    ([1 * PS, 2 * PS], [1 * FC, 2 * FC]),  # no cycle without error
    ([0.0, 1 * PS], [1 * FC]),  # lengths differ
    ([0.0, 1 * PS], [1 * FC, np.inf]),
    ([], []),
])
def test_garbled_sweep_raises(errors, charges):
    with pytest.raises(ChargeError):
        pump.side_gains(errors, charges)


def test_fit_needs_two_errors():
    with pytest.raises(ChargeError):
        pump.linear_fit([0.0, 10 * PS], [0.0, 1 * FC], smallest=30 * PS)


# WORST CASES

@pytest.mark.parametrize("values, expected", [([1.0, -3.0, 2.0], -3.0), ([-3.0, 1.0, 4.0], 4.0),
                                              ([4.0, -3.0], 4.0), ([-3.0, 4.0], 4.0)])
def test_worst_keeps_sign_in_either_order(values, expected):
    assert pump.worst(values) == expected


@pytest.mark.parametrize("gains, expected", [([1.8e-3, 2.1e-3], -0.1), ([2.1e-3, 1.8e-3], -0.1),
                                             ([2.3e-3, 1.9e-3], 0.15), ([1.9e-3, 2.3e-3], 0.15)])
def test_gain_deviation_in_either_order(gains, expected):
    assert pump.gain_deviation(gains, 2.0e-3) == pytest.approx(expected)


def test_gain_deviation_needs_a_reference():
    with pytest.raises(ChargeError):
        pump.gain_deviation([1.0], 0.0)


def test_ramp_errors_against_eighths():
    steps = np.arange(8)
    gains = 2e-3 * (8 - steps) / 8
    gains[3] += 0.1e-3  # 5 % of full scale high
    errors = pump.ramp_errors(gains, steps)
    assert errors[3] == pytest.approx(0.05)
    np.testing.assert_allclose(np.delete(errors, 3), 0, atol=1e-12)


@pytest.mark.parametrize("steps", [[1, 2, 3], [0, 8], [0, 0.5]])
def test_ramp_steps_must_be_whole_and_hold_zero(steps):
    with pytest.raises(ChargeError):
        pump.ramp_errors(np.ones(len(steps)), steps)


# OUTPUT RANGE

def test_compliance_finds_the_edges():
    volts = np.round(np.arange(0.2, 2.31, 0.05), 3)
    current = np.where(volts < 0.42, 0.8, np.where(volts > 2.08, 0.9, 1.0)) * 2e-3
    assert pump.compliance(volts, current, 2e-3) == pytest.approx((0.45, 2.05))


def test_compliance_fails_when_the_middle_is_out():
    volts = np.arange(0.2, 2.31, 0.05)
    with pytest.raises(ChargeError):
        pump.compliance(volts, np.full(len(volts), 1e-3), 2e-3)


# LOCK WINDOW FLAG

def test_wide_flag_window():
    errors = np.array([0.0, -100, -30, 30, 100]) * PS
    assert pump.wide_flag_correct(errors, [False, True, False, False, True])
    assert not pump.wide_flag_correct(errors, [False, True, True, False, True])
    assert not pump.wide_flag_correct(errors, [False, False, False, False, True])
    with pytest.raises(ChargeError):
        pump.wide_flag_correct(errors[:3], [False, True])
    with pytest.raises(ChargeError):
        pump.wide_flag_correct(errors[[0, 2, 3]], [False, False, False])
