import numpy as np
import pytest

from measure import ring, wave
from measure.wave import WaveError

STEP = 3.1e-12  # not a divisor of any period below


def sine(frequency, stop, amplitude=0.4, start=0.0):
    time = np.arange(0.0, stop, STEP)
    values = amplitude * np.sin(2 * np.pi * frequency * time + 0.3)
    values[time < start] *= 1e-3
    return time, values


# FREQUENCY FROM EDGES

def test_frequency_of_a_sine():
    time, values = sine(2.5e9, 10e-9)
    edges = ring.period_edges(time, values)
    assert ring.frequency(edges, 6) == pytest.approx(2.5e9, rel=1e-4)


def test_frequency_is_not_the_period_or_twice_it():
    time, values = sine(3.0e9, 6e-9)
    found = ring.frequency(ring.period_edges(time, values), 4)
    assert found == pytest.approx(3.0e9, rel=1e-4)
    assert abs(found - 1.5e9) > 1e9 and abs(found - 6.0e9) > 1e9


def test_falling_edges_are_not_counted():
    time, values = sine(2.0e9, 5e-9)
    edges = ring.period_edges(time, values)
    assert np.all(np.diff(edges) == pytest.approx(0.5e-9, rel=1e-3))
    assert values[np.searchsorted(time, edges[0]) + 5] > 0


def test_frequency_takes_the_last_cycles():
    slow_time, slow = sine(2.0e9, 5e-9)
    fast_time, fast = sine(2.2e9, 5e-9)
    edges = np.concatenate([ring.period_edges(slow_time, slow),
                            5e-9 + ring.period_edges(fast_time, fast)])
    assert ring.frequency(edges, 4) == pytest.approx(2.2e9, rel=1e-4)


def test_unsettled_frequency_raises():
    # periods of 400 ps and then 440 ps: 2.5 GHz before 2.27 GHz
    edges = np.cumsum([400e-12] * 8 + [440e-12] * 2)
    with pytest.raises(WaveError, match="not settled"):
        ring.frequency(edges, 4, tolerance=1e-3)
    steady = np.arange(6) * 400e-12
    assert ring.frequency(steady, 4, tolerance=1e-3) == pytest.approx(2.5e9)
    assert ring.frequency(edges, 2, tolerance=1e-3) == pytest.approx(1 / 440e-12)


def test_too_few_or_garbled_edges_raise():
    with pytest.raises(WaveError):
        ring.frequency([0.0, 1e-9, 2e-9], 4)
    with pytest.raises(WaveError):
        ring.frequency([0.0, 2e-9, 1e-9, 3e-9, 4e-9, 5e-9], 3)
    with pytest.raises(WaveError):
        ring.frequency([0.0, np.nan, 1e-9, 2e-9, 3e-9], 3)


# SPAN AND OVERLAP

def test_span():
    assert ring.span((2.0e9, 2.6e9)) == pytest.approx(0.6e9)


def test_overlap_of_two_bands():
    # 2.0-2.6 and 2.3-3.0 GHz share 0.3 GHz; the wider span is 0.7 GHz.
    shares = ring.overlaps([(2.0e9, 2.6e9), (2.3e9, 3.0e9)])
    assert shares == [pytest.approx(0.3 / 0.7)]


def test_overlap_does_not_depend_on_which_band_is_wider():
    assert ring.overlaps([(2.3e9, 3.0e9), (2.0e9, 2.6e9)]) == [pytest.approx(0.3 / 0.7)]


def test_bands_that_do_not_meet_give_a_negative_overlap():
    shares = ring.overlaps([(2.0e9, 2.4e9), (2.5e9, 3.0e9)])
    assert shares == [pytest.approx(-0.1 / 0.5)]


def test_least_overlap_in_both_orders():
    table = [(2.0e9, 2.6e9), (2.4e9, 3.0e9), (2.5e9, 3.1e9)]     # 0.2 / 0.6, then 0.5 / 0.6
    assert ring.least_overlap(table) == pytest.approx(0.2 / 0.6)
    assert ring.least_overlap(list(reversed(table))) == pytest.approx(0.2 / 0.6)


def test_overlap_uses_the_shared_part_not_the_union():
    # Nested bands: the union would be 1.0 and the shared part 0.5 of the wider span.
    assert ring.least_overlap([(2.0e9, 3.0e9), (2.2e9, 2.7e9)]) == pytest.approx(0.5)


def test_a_band_that_does_not_tune_up_raises():
    with pytest.raises(WaveError):
        ring.overlaps([(2.0e9, 2.6e9), (2.9e9, 2.3e9)])
    with pytest.raises(WaveError):
        ring.overlaps([(2.0e9, 2.6e9)])


# RANGE, SPANS AND GAIN

BANDS = [(1.70e9, 1.90e9), (1.80e9, 2.40e9), (2.20e9, 3.10e9), (2.90e9, 3.20e9), (3.10e9, 3.35e9)]


def test_range_ends_are_the_outer_ends():
    assert ring.range_ends(BANDS) == (1.70e9, 3.35e9)
    assert ring.range_ends([(2.0e9, 2.6e9)]) == (2.0e9, 2.6e9)


def test_range_ends_reject_a_band_that_does_not_tune_up():
    with pytest.raises(WaveError):
        ring.range_ends([(2.0e9, 2.6e9), (2.9e9, 2.3e9)])
    with pytest.raises(WaveError):
        ring.range_ends([(2.0e9, float("nan"))])
    with pytest.raises(WaveError):
        ring.range_ends([])


def test_least_used_span_leaves_out_bands_outside_the_range():
    # bands 0 and 4 miss 2.0 to 3.0 GHz and have the smallest spans; band 3 sets the least used span
    assert ring.least_used_span(BANDS, 2.0e9, 3.0e9) == pytest.approx(0.3e9)
    assert ring.least_used_span(BANDS[::-1], 2.0e9, 3.0e9) == pytest.approx(0.3e9)


def test_a_band_that_touches_the_range_is_used():
    assert ring.least_used_span([(1.8e9, 2.0e9), (1.9e9, 3.1e9)], 2.0e9, 3.0e9) == pytest.approx(0.2e9)


def test_least_used_span_without_a_band_in_range_raises():
    with pytest.raises(WaveError):
        ring.least_used_span([(1.0e9, 1.5e9), (3.2e9, 3.6e9)], 2.0e9, 3.0e9)


def test_nearest_band_in_both_orders():
    # mid-range: 1.80, 2.10, 2.65, 3.05, 3.225 GHz
    assert ring.nearest_band(BANDS, 2.5e9) == 2
    assert ring.nearest_band(BANDS[::-1], 2.5e9) == 2
    assert ring.nearest_band(BANDS, 2.0e9) == 1
    with pytest.raises(WaveError):
        ring.nearest_band([], 2.5e9)


def test_secant_gain_known_answer():
    # 450 MHz over 0.75 V
    assert ring.secant_gain((0.875, 2.30e9), (1.625, 2.75e9)) == pytest.approx(600e6, rel=1e-12)
    assert ring.secant_gain((1.625, 2.75e9), (0.875, 2.30e9)) == pytest.approx(600e6, rel=1e-12)
    assert ring.secant_gain((0.875, 2.75e9), (1.625, 2.30e9)) == pytest.approx(-600e6, rel=1e-12)


def test_secant_gain_bad_points_raise():
    with pytest.raises(WaveError):
        ring.secant_gain((1.25, 2.3e9), (1.25, 2.4e9))
    with pytest.raises(WaveError):
        ring.secant_gain((0.875, float("nan")), (1.625, 2.4e9))


def test_tuning_rises_needs_every_curve_and_every_band():
    rising = [[1.0e9, 1.2e9, 1.3e9], [2.0e9, 2.1e9]]
    assert ring.tuning_rises(rising, BANDS)
    assert not ring.tuning_rises(rising + [[2.0e9, 1.9e9]], BANDS)
    assert not ring.tuning_rises([[2.0e9, 1.9e9]] + rising, BANDS)
    assert not ring.tuning_rises(rising, BANDS + [(3.3e9, 3.3e9)])
    assert not ring.tuning_rises(rising, [(3.3e9, 3.2e9)] + BANDS)


def test_nearest_point_in_both_orders():
    points = {(0, 2.0): (3.4e9, "a"), (7, 1.25): (2.9e9, "b"), (7, 2.0): (3.2e9, "c"), (0, 0.5): (1.5e9, "d")}
    assert ring.nearest_point(points, 3.0e9) == (7, 1.25)
    assert ring.nearest_point(dict(reversed(list(points.items()))), 3.0e9) == (7, 1.25)
    with pytest.raises(WaveError):
        ring.nearest_point({}, 3.0e9)


def test_monotonic():
    assert ring.monotonic([1.0, 1.2, 1.3])
    assert not ring.monotonic([1.0, 1.3, 1.2])
    assert not ring.monotonic([1.0, 1.0, 1.2])
    with pytest.raises(WaveError):
        ring.monotonic([1.0])


# SATURATION MARGIN

def test_base_collector_max_has_the_right_sign():
    base = np.array([2.5, 2.1, 2.5])
    collector = np.array([2.1, 2.5, 2.2])
    assert ring.base_collector_max(base, collector) == pytest.approx(0.4)
    assert ring.base_collector_max(collector, base) == pytest.approx(0.4)
    assert ring.base_collector_max(base, base + 0.2) == pytest.approx(-0.2)
    assert ring.base_collector_max(base + 0.1, collector) == pytest.approx(0.5)


def test_saturation_margin_picks_the_worst_device_in_both_orders():
    devices = {"ring": 0.30, "lane": 0.42, "tap": 0.35}
    assert ring.saturation_margin(devices, 0.45) == (pytest.approx(0.03), "lane")
    reordered = dict(reversed(list(devices.items())))
    assert ring.saturation_margin(reordered, 0.45) == (pytest.approx(0.03), "lane")


def test_saturation_margin_without_devices_raises():
    with pytest.raises(WaveError):
        ring.saturation_margin({}, 0.45)
    with pytest.raises(WaveError):
        ring.base_collector_max([1.0, 2.0], [1.0])


# SUPPLY CURRENT

def supply_file(path):
    """A wrdata file as the ring bench writes it. vring delivers 3 mA rising by 0.2 mA a ns, and
    vtap sinks 1 mA with a 50 mA spike before 1 ns."""
    time = np.linspace(0.0, 10e-9, 101)
    ring_a = -(3e-3 + 0.2e-3 * time / 1e-9)
    tap_a = np.where(time < 1e-9, 50e-3, 1e-3)
    rows = "".join(f"{t:.6e} {0.0:.6e} {a:.6e} {b:.6e}\n" for t, a, b in zip(time, ring_a, tap_a))
    path.write_text("time diff i(vring) i(vtap)\n" + rows)
    return wave.read_wrdata(path)


def test_supply_current_is_positive_while_delivering(tmp_path):
    waves = supply_file(tmp_path / "point0.txt")
    # the window holds the time points from 2 to 8 ns, whose mean is 3 mA + 5 ns of the rise
    delivered = ring.supply_current(waves.time, waves["i(vring)"], 1.95e-9, 8.05e-9)
    assert delivered == pytest.approx(4.0e-3, rel=1e-6)
    assert ring.supply_current(waves.time, waves["i(vtap)"], 1.95e-9, 8.05e-9) == pytest.approx(-1e-3, rel=1e-6)


@pytest.mark.parametrize("time, current, start, stop", [
    ([0.0, 1e-9, 2e-9], [1e-3, 1e-3], 0.0, 2e-9),
    ([0.0, 1e-9, 2e-9], [1e-3, np.nan, 1e-3], 0.0, 2e-9),
    ([0.0, 2e-9, 1e-9], [1e-3, 1e-3, 1e-3], 0.0, 2e-9),
    ([0.0, 1e-9, 2e-9], [1e-3, 1e-3, 1e-3], 0.5e-9, 0.9e-9),  # no time point inside
    ([0.0, 1e-9, 2e-9], [1e-3, 1e-3, 1e-3], 3e-9, 4e-9),
])
def test_supply_current_rejects_a_garbled_wave(time, current, start, stop):
    with pytest.raises(WaveError):
        ring.supply_current(time, current, start, stop)


# START-UP

def test_start_time_of_a_growing_ring():
    time, values = sine(2.0e9, 20e-9, start=8e-9)
    started = ring.start_time(time, values, 0.2)
    assert 7.5e-9 < started <= 8e-9


def test_a_ring_that_never_starts_or_stops_raises():
    time, values = sine(2.0e9, 20e-9, start=30e-9)
    with pytest.raises(WaveError):
        ring.start_time(time, values, 0.2)
    time, values = sine(2.0e9, 20e-9)
    values[time > 15e-9] *= 1e-3
    with pytest.raises(WaveError):
        ring.start_time(time, values, 0.2)


# CONTROL STEP

def stepped_edges(start, final, tau, step_time, stop, slow_share=0.0, slow_tau=5e-9):
    """Both zero crossings of an output whose frequency moves from start to final at step_time,
    with one pole and an optional slow share."""
    time = np.arange(0.0, stop, 0.2e-12)
    after = np.maximum(time - step_time, 0.0)
    frequency = np.where(time < step_time, start,
                         final + (start - final) * ((1 - slow_share) * np.exp(-after / tau)
                                                    + slow_share * np.exp(-after / slow_tau)))
    phase = np.concatenate([[0.1], 0.1 + np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))])
    halves = np.arange(1, int(2 * phase[-1])) * 0.5
    return np.interp(halves, phase, time)


def test_period_frequencies_of_steady_edges():
    middles, frequencies = ring.period_frequencies(np.arange(10) * 0.2e-9, 0.5)
    assert frequencies == pytest.approx(np.full(8, 2.5e9))
    assert middles[0] == pytest.approx(0.2e-9)
    _, rising = ring.period_frequencies(np.arange(10) * 0.4e-9, 1.0)
    assert rising == pytest.approx(np.full(9, 2.5e9))


def test_control_step_up_gives_its_pole():
    edges = stepped_edges(2.0e9, 2.5e9, 0.3e-9, 3e-9, 8e-9)
    found = ring.control_response(edges, 3e-9, 8e-9)
    assert found.start_hz == pytest.approx(2.0e9, rel=1e-3)
    assert found.final_hz == pytest.approx(2.5e9, rel=1e-3)
    assert found.tau_s == pytest.approx(0.3e-9, rel=0.03)
    assert found.settle_s == pytest.approx(0.3e-9 * np.log(10), abs=0.08e-9)


def test_control_step_down_keeps_its_sign():
    edges = stepped_edges(2.5e9, 2.0e9, 0.3e-9, 3e-9, 8e-9)
    found = ring.control_response(edges, 3e-9, 8e-9)
    assert found.final_hz < found.start_hz
    assert found.final_hz == pytest.approx(2.0e9, rel=1e-3)
    assert found.tau_s == pytest.approx(0.3e-9, rel=0.03)


def test_control_step_tells_twice_the_pole():
    slow = ring.control_response(stepped_edges(2.0e9, 2.5e9, 0.6e-9, 3e-9, 9e-9), 3e-9, 9e-9)
    assert slow.tau_s == pytest.approx(0.6e-9, rel=0.03)
    assert slow.settle_s == pytest.approx(0.6e-9 * np.log(10), abs=0.08e-9)


def test_control_step_slow_tail():
    # 5 % with a 5 ns pole: from 1.5 ns on, 5 % of e^-0.3 is still to come, less the final window's own
    edges = stepped_edges(2.0e9, 2.5e9, 0.3e-9, 3e-9, 11e-9, slow_share=0.05)
    found = ring.control_response(edges, 3e-9, 11e-9, tail_from=1.5e-9)
    assert 0.02 < found.tail < 0.04
    clean = ring.control_response(stepped_edges(2.0e9, 2.5e9, 0.3e-9, 3e-9, 11e-9), 3e-9, 11e-9,
                                  tail_from=1.5e-9)
    assert abs(clean.tail) < 2e-3
    assert np.isnan(ring.control_response(edges, 3e-9, 11e-9).tail)


def test_control_step_bad_input_raises():
    edges = stepped_edges(2.0e9, 2.5e9, 0.3e-9, 3e-9, 8e-9)
    with pytest.raises(WaveError):
        ring.control_response(edges[::-1], 3e-9, 8e-9)
    with pytest.raises(WaveError):
        ring.control_response(edges[edges > 2.8e-9], 3e-9, 8e-9)
    with pytest.raises(WaveError):
        ring.control_response(stepped_edges(2.0e9, 2.001e9, 0.3e-9, 3e-9, 8e-9), 3e-9, 8e-9)
    with pytest.raises(WaveError, match="not settled|not within"):
        ring.control_response(stepped_edges(2.0e9, 2.5e9, 3e-9, 3e-9, 8e-9), 3e-9, 8e-9)
    with pytest.raises(WaveError):
        ring.control_response(edges, 3e-9, 4e-9)
    with pytest.raises(WaveError):
        ring.control_response(edges, 3e-9, 8e-9, tail_from=3e-9)


def test_slowest_step_in_both_orders():
    quick = ring.ControlStep(2.0e9, 2.5e9, 0.2e-9, 0.6e-9, 0.01)
    slow = ring.ControlStep(2.5e9, 2.0e9, 0.3e-9, 0.5e-9, float("nan"))
    late = ring.ControlStep(2.0e9, 2.2e9, 0.25e-9, 0.7e-9, -0.02)
    steps = {"quick": quick, "slow": slow, "late": late}
    for order in (steps, dict(reversed(list(steps.items())))):
        (tau, tau_name), (settle, settle_name), tail = ring.slowest_step(order)
        assert (tau, tau_name) == (0.3e-9, "slow")
        assert (settle, settle_name) == (0.7e-9, "late")
        assert tail == -0.02
    with pytest.raises(WaveError):
        ring.slowest_step({})
