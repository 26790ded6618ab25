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


# SOURCE AND SINK CURRENTS

def test_mismatch_over_the_mean_current():
    # 2.04 and 1.96 mA differ by 4 % of their 2.0 mA mean
    assert pump.source_sink_mismatch([2.04e-3], [1.96e-3]) == pytest.approx(0.04, rel=1e-9)
    assert pump.source_sink_mismatch([1.96e-3], [2.04e-3]) == pytest.approx(0.04, rel=1e-9)


@pytest.mark.parametrize("sources, sinks", [
    ([2.04e-3, 2.01e-3, 1.98e-3], [1.96e-3, 1.99e-3, 2.00e-3]),
    ([1.98e-3, 2.01e-3, 2.04e-3], [2.00e-3, 1.99e-3, 1.96e-3]),
    ([2.01e-3, 1.96e-3], [1.99e-3, 2.04e-3]),
    ([1.96e-3, 2.01e-3], [2.04e-3, 1.99e-3]),
])
def test_mismatch_takes_the_worst_point_in_both_orders(sources, sinks):
    assert pump.source_sink_mismatch(sources, sinks) == pytest.approx(0.04, rel=1e-9)


@pytest.mark.parametrize("sources, sinks", [
    ([2.04e-3], [-1.96e-3]),  # sink with the sign of its ngspice current
    ([2.04e-3, 2.0e-3], [1.96e-3]),
    ([2.04e-3], [np.nan]),
    ([], []),
    (None, [1.96e-3]),
])
def test_mismatch_rejects_a_garbled_input(sources, sinks):
    with pytest.raises(ChargeError):
        pump.source_sink_mismatch(sources, sinks)


# OUTPUT RANGE

def test_compliance_finds_the_edges():
    volts = np.round(np.arange(0.2, 2.31, 0.05), 3)
    current = np.where(volts < 0.42, 0.8, np.where(volts > 2.08, 0.9, 1.0)) * 2e-3
    assert pump.compliance(volts, current, 2e-3) == pytest.approx((0.45, 2.05))


def test_compliance_fails_when_the_middle_is_out():
    volts = np.arange(0.2, 2.31, 0.05)
    with pytest.raises(ChargeError):
        pump.compliance(volts, np.full(len(volts), 1e-3), 2e-3)


@pytest.mark.parametrize("ranges", [
    [(0.45, 2.15), (0.35, 2.05)],
    [(0.35, 2.05), (0.45, 2.15)],
    [(0.35, 2.15), (0.45, 2.05), (0.40, 2.10)],
    [(0.40, 2.10), (0.45, 2.05), (0.35, 2.15)],
])
def test_common_range_in_both_orders(ranges):
    assert pump.common_range(ranges) == pytest.approx((0.45, 2.05))


@pytest.mark.parametrize("ranges", [
    [],
    [(0.45, 2.05), (np.nan, 2.1)],
    [(2.05, 0.45)],  # ends swapped
    [(0.2, 0.8), (1.0, 2.0)],  # nothing shared
    [(0.45,), (0.35,)],
    [(0.45, None)],
    None,
])
def test_common_range_rejects_a_garbled_input(ranges):
    with pytest.raises(ChargeError):
        pump.common_range(ranges)


# SUPPLY CURRENT

def test_delivered_turns_the_ngspice_sign():
    assert pump.delivered(-0.4e-3) == pytest.approx(0.4e-3)
    np.testing.assert_allclose(pump.delivered([-0.4e-3, 0.1e-3]), [0.4e-3, -0.1e-3])


@pytest.mark.parametrize("current", [np.nan, None, "high", [], [-0.4e-3, np.inf], [[-0.4e-3]]])
def test_delivered_rejects_a_garbled_current(current):
    with pytest.raises(ChargeError):
        pump.delivered(current)


def test_mean_supply_current_over_its_window():
    # 0.4 mA delivered from 3 to 11 ns, and 5 mA on either side
    time = np.array([0.0, 2.9, 3.0, 11.0, 11.1, 14.0]) * NS
    current = np.array([-5e-3, -5e-3, -0.4e-3, -0.4e-3, -5e-3, -5e-3])
    assert pump.mean_supply_current(time, current, 3 * NS, 11 * NS) == pytest.approx(0.4e-3, rel=1e-9)


@pytest.mark.parametrize("time, current, start, stop", [
    ([0.0, 10 * NS], [-1e-3, -1e-3], 5 * NS, 12 * NS),  # window past the end
    ([0.0, 10 * NS], [-1e-3, -1e-3], 6 * NS, 4 * NS),
    ([0.0, 10 * NS, 5 * NS], [-1e-3, -1e-3, -1e-3], 1 * NS, 2 * NS),
    ([0.0, 10 * NS], [-1e-3, np.nan], 1 * NS, 2 * NS),
])
def test_mean_supply_current_rejects_a_broken_waveform(time, current, start, stop):
    with pytest.raises(WaveError):
        pump.mean_supply_current(time, current, start, stop)


def test_lock_supply_current_sums_every_block():
    currents = {"pump": 0.7e-3, "bias": 0.4e-3, "dac": 0.2e-3}
    assert pump.lock_supply_current(currents) == pytest.approx(1.3e-3, rel=1e-12)


@pytest.mark.parametrize("currents", [
    {"pump": 0.7e-3, "bias": 0.4e-3, "dac": -0.2e-3},  # a source current left with its sign
    {"pump": 0.7e-3, "bias": 0.4e-3},
    {"pump": 0.7e-3, "bias": 0.4e-3, "dac": 0.2e-3, "dvdd": 0.1e-3},
    {"pump": 0.7e-3, "bias": np.nan, "dac": 0.2e-3},
    [0.7e-3, 0.4e-3, 0.2e-3],
])
def test_lock_supply_current_rejects_a_garbled_budget(currents):
    with pytest.raises(ChargeError):
        pump.lock_supply_current(currents)


# DETECTOR

@pytest.mark.parametrize("up, dn", [(0.9 * NS, 0.6 * NS), (0.6 * NS, 0.9 * NS)])
def test_reset_overlap_is_the_longer_pulse(up, dn):
    assert pump.reset_overlap(up, dn) == pytest.approx(0.9 * NS)


@pytest.mark.parametrize("up, dn", [(0.9 * NS, np.nan), (None, 0.6 * NS), (0.9 * NS, -0.6 * NS), (0.0, 0.0)])
def test_reset_overlap_rejects_a_garbled_width(up, dn):
    with pytest.raises(ChargeError):
        pump.reset_overlap(up, dn)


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


# LATENCY

def charge_ramp(amplitude, start, width, edge=40 * PS, end=8 * NS):
    """A current pulse whose charge is symmetric about start + width / 2."""
    time = np.array([0.0, start, start + edge, start + width, start + width + edge, end])
    current = np.array([0.0, 0.0, amplitude, amplitude, 0.0, 0.0])
    return time, current


@pytest.mark.parametrize("amplitude", [1.8e-3, -1.8e-3])
def test_half_charge_at_the_middle_of_the_pulse(amplitude):
    time, current = charge_ramp(amplitude, 3.0 * NS, 0.5 * NS)
    middle = pump.half_charge_time(time, current, 1 * NS, 7 * NS)
    assert middle == pytest.approx(3.27 * NS, abs=0.1 * PS)


def test_half_charge_of_a_ramp_is_not_its_middle():
    # triangle rising from 2 ns to 4 ns: half of its charge has passed at 2 + 2 / sqrt(2) ns
    time = np.array([0.0, 2 * NS, 4 * NS, 5 * NS])
    current = np.array([0.0, 0.0, 1e-3, 0.0])
    falling = 1e-3 * 1 * NS / 2
    rising = 1e-3 * 2 * NS / 2
    total = rising + falling
    # the half point lies on the rising side, where the charge grows with the square of time
    expected = 2 * NS + np.sqrt(total / 2 / rising) * 2 * NS
    assert pump.half_charge_time(time, current, 0.0, 5 * NS) == pytest.approx(expected, rel=1e-9)


def test_half_charge_needs_a_net_charge():
    time = np.array([0.0, 1 * NS, 1.1 * NS, 2 * NS, 2.1 * NS, 3 * NS])
    current = np.array([0.0, 1e-3, 0.0, -1e-3, 0.0, 0.0])
    with pytest.raises(ChargeError):
        pump.half_charge_time(time, current, 0.0, 3 * NS)
    with pytest.raises(WaveError):
        pump.half_charge_time([0.0, NS], [0.0, np.nan], 0.0, NS)


def test_latencies_from_edges_of_both_signs():
    up, dn = charge_ramp(1.8e-3, 3.6 * NS, 0.5 * NS), charge_ramp(-1.8e-3, 4.0 * NS, 0.5 * NS)
    midpoints = [pump.half_charge_time(*wave, 1 * NS, 7 * NS) for wave in (up, dn)]
    latencies = pump.charge_latencies([3.0 * NS, 3.0 * NS], midpoints)
    np.testing.assert_allclose(latencies, [0.87 * NS, 1.27 * NS], atol=0.1 * PS)
    assert pump.worst(latencies) == pytest.approx(1.27 * NS, abs=0.1 * PS)
    assert pump.worst(latencies[::-1]) == pytest.approx(1.27 * NS, abs=0.1 * PS)


@pytest.mark.parametrize("edges, midpoints", [
    ([3 * NS], [2.9 * NS]),  # charge ahead of its edge, a swapped edge
    ([3 * NS, 4 * NS], [3.5 * NS]),
    ([], []),
])
def test_latencies_reject_a_garbled_input(edges, midpoints):
    with pytest.raises(ChargeError):
        pump.charge_latencies(edges, midpoints)


def detector_and_charge(errors, latency=0.9 * NS, gain=1.8e-3, period=8 * NS, first=3 * NS):
    """Detector pulses a cycle, and the relock current as the lone pulse, delayed by latency."""
    time = np.arange(0.0, first + len(errors) * period, 5 * PS)
    up, dn, current = (np.zeros_like(time) for _ in range(3))
    for k, error in enumerate(errors):
        reference = first + k * period
        up_edge, dn_edge = reference, reference + error
        up[(time >= up_edge) & (time < reference + 2 * NS)] = 1.2
        dn[(time >= dn_edge) & (time < reference + 2 * NS)] = 1.2
        lead, lag = min(up_edge, dn_edge), max(up_edge, dn_edge)
        window = (time >= lead + latency) & (time < lag + latency)
        current[window] = gain * np.sign(error)
    return time, current, up, dn


def test_relock_latency_of_both_signs():
    errors = [500 * PS, -500 * PS]
    time, current, up, dn = detector_and_charge(errors)
    starts = [0.0 * NS, 8 * NS]
    latencies = pump.relock_latencies(time, current, time, up, dn, 0.6, errors, starts, [s + 8 * NS for s in starts])
    # the pulse starts 0.9 ns after the leading edge and its charge is centred 0.25 ns later
    np.testing.assert_allclose(latencies, [1.15 * NS, 1.15 * NS], atol=6 * PS)


def test_relock_latency_uses_the_leading_edge():
    errors = [-500 * PS]
    time, current, up, dn = detector_and_charge(errors)
    # with UP and DN swapped the lagging edge is taken, 0.5 ns late
    right = pump.relock_latencies(time, current, time, up, dn, 0.6, errors, [0.0], [8 * NS])
    wrong = pump.relock_latencies(time, current, time, dn, up, 0.6, errors, [0.0], [8 * NS])
    assert right[0] - wrong[0] == pytest.approx(0.5 * NS, abs=6 * PS)


@pytest.mark.parametrize("errors, starts, stops", [
    ([0.0], [0.0], [8 * NS]),  # no leading edge without an error
    ([500 * PS], [4 * NS], [8 * NS]),  # the edge lies outside the window
    ([500 * PS, -500 * PS], [0.0], [8 * NS]),
])
def test_relock_latency_rejects_a_garbled_cycle(errors, starts, stops):
    time, current, up, dn = detector_and_charge([500 * PS])
    with pytest.raises(ChargeError):
        pump.relock_latencies(time, current, time, up, dn, 0.6, errors, starts, stops)


def test_relock_delay_takes_half_the_error_off_each_side():
    delay = pump.relock_delay([500 * PS, -300 * PS], [1.40 * NS, 1.10 * NS])
    assert list(delay.latency) == ["up", "dn"]
    assert delay.latency["up"] == pytest.approx(1.40 * NS, abs=0.1 * PS)
    assert delay.latency["dn"] == pytest.approx(1.10 * NS, abs=0.1 * PS)
    assert delay.delay["up"] == pytest.approx(1.15 * NS, abs=0.1 * PS)
    assert delay.delay["dn"] == pytest.approx(0.95 * NS, abs=0.1 * PS)


@pytest.mark.parametrize("errors, latencies, latency, delay", [
    ([500 * PS, -500 * PS], [1.20 * NS, 1.70 * NS], 1.70 * NS, 1.45 * NS),
    ([-500 * PS, 500 * PS], [1.70 * NS, 1.20 * NS], 1.70 * NS, 1.45 * NS),
    ([500 * PS, -500 * PS], [1.70 * NS, 1.20 * NS], 1.70 * NS, 1.45 * NS),
    ([-500 * PS, 500 * PS], [1.20 * NS, 1.70 * NS], 1.70 * NS, 1.45 * NS),
])
def test_relock_delay_worst_side_in_both_orders(errors, latencies, latency, delay):
    result = pump.relock_delay(errors, latencies)
    assert result.worst_latency == pytest.approx(latency, abs=0.1 * PS)
    assert result.worst_delay == pytest.approx(delay, abs=0.1 * PS)
    assert list(result.latency) == [pump.side_of(error) for error in errors]


@pytest.mark.parametrize("errors, latencies", [
    ([500 * PS, 300 * PS], [1 * NS, 1 * NS]),  # two UP cycles
    ([500 * PS, 0.0], [1 * NS, 1 * NS]),
    ([500 * PS, -500 * PS], [1 * NS]),
    ([500 * PS, -500 * PS], [1 * NS, np.nan]),
    ([], []),
])
def test_relock_delay_rejects_a_garbled_input(errors, latencies):
    with pytest.raises(ChargeError):
        pump.relock_delay(errors, latencies)


# DEAD ZONE OF THE RUNS

@pytest.mark.parametrize("zones", [[40 * PS, 100 * PS, -20 * PS], [-20 * PS, 100 * PS, 40 * PS],
                                   [100 * PS, -20 * PS], [-20 * PS, 100 * PS]])
def test_worst_dead_zone_in_both_orders(zones):
    assert pump.worst_dead_zone(zones) == pytest.approx(100 * PS)


@pytest.mark.parametrize("zones", [[], [40 * PS, np.nan], [None], [[40 * PS], [100 * PS]]])
def test_worst_dead_zone_rejects_a_garbled_list(zones):
    with pytest.raises(ChargeError):
        pump.worst_dead_zone(zones)


def test_model_dead_zone_drops_extra_charge():
    assert pump.model_dead_zone(40 * PS) == pytest.approx(40 * PS)
    assert pump.model_dead_zone(-20 * PS) == 0.0
    with pytest.raises(ChargeError):
        pump.model_dead_zone(np.nan)
    with pytest.raises(ChargeError):
        pump.model_dead_zone(None)


def test_dead_zone_threshold_on_a_charge_ramp():
    # The pump loses the first 20 ps of every pulse. The 30 ps cycle moves a third of the fitted
    # charge and the 100 ps cycle 0.8 of it, so the threshold share decides which is reported.
    gain = 50e-6
    errors = np.array([0.0, 10, -10, 30, -30, 100, -100, 200, -200]) * PS
    charges = np.sign(errors) * gain * np.maximum(np.abs(errors) - 20 * PS, 0.0)
    assert pump.dead_zone(errors, charges, pump.Fit(gain, 0.0, 0.0)) == pytest.approx(30 * PS)
    assert pump.pulse_dead_zone(errors, charges, gain, gain) == pytest.approx(20 * PS)
