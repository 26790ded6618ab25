import numpy as np
import pytest

from measure import edges, wave
from measure.wave import WaveError

PERIOD = 1e-9
OFFSET = 0.1234e-9  # first rising zero crossing of the test sine
STEP = 7.3e-12  # sample step, not a divisor of the period


def sine_wave(amplitude=1.0, cycles=20):
    time = np.arange(0, cycles * PERIOD, STEP)
    return time, amplitude * np.sin(2 * np.pi * (time - OFFSET) / PERIOD)


# KNOWN EDGE TIMES

def test_sine_zero_crossings():
    time, values = sine_wave()
    rising = edges.crossings(time, values, 0.0, "rising")
    falling = edges.crossings(time, values, 0.0, "falling")
    expected = OFFSET + PERIOD * np.arange(20)
    assert len(rising) == 20 and len(falling) == 20
    np.testing.assert_allclose(rising, expected, rtol=0, atol=0.1e-12)
    np.testing.assert_allclose(falling, expected + PERIOD / 2, rtol=0, atol=0.1e-12)


def test_both_edges_interleave():
    time, values = sine_wave()
    both = edges.crossings(time, values, 0.0, "both")
    expected = OFFSET + PERIOD / 2 * np.arange(40)
    np.testing.assert_allclose(both, expected, rtol=0, atol=0.1e-12)


def test_level_off_centre_tells_rising_from_falling():
    time, values = sine_wave()
    rising = edges.crossings(time, values, 0.5, "rising")
    falling = edges.crossings(time, values, 0.5, "falling")
    cycles = np.arange(len(rising))
    np.testing.assert_allclose(rising, OFFSET + PERIOD / 12 + PERIOD * cycles, atol=0.1e-12)
    np.testing.assert_allclose(falling, OFFSET + 5 * PERIOD / 12 + PERIOD * np.arange(len(falling)),
                               atol=0.1e-12)


def test_ngspice_sine_source(cases):
    waves = wave.read(cases / "rc_binary.raw")
    falling = edges.crossings(waves.time, waves["in"], 0.0, "falling")
    np.testing.assert_allclose(falling, 5e-9 + 10e-9 * np.arange(3), atol=0.1e-12)

    # The 0.1 ns steps leave up to 0.45 ps of interpolation error off the zero crossing.
    rising = edges.crossings(waves.time, waves["in"], 0.5, "rising")
    falling = edges.crossings(waves.time, waves["in"], 0.5, "falling")
    np.testing.assert_allclose(rising, 10e-9 / 12 + 10e-9 * np.arange(3), atol=0.5e-12)
    np.testing.assert_allclose(falling, 50e-9 / 12 + 10e-9 * np.arange(3), atol=0.5e-12)


# HYSTERESIS

GLITCH_TIME = np.array([0, 1, 2, 3, 4, 5, 6, 7]) * 1e-9
GLITCH_VALUES = np.array([0, 0, 0.55, 0.45, 1, 1, 0, 0])


def test_glitch_without_hysteresis():
    rising = edges.crossings(GLITCH_TIME, GLITCH_VALUES, 0.5, "rising")
    falling = edges.crossings(GLITCH_TIME, GLITCH_VALUES, 0.5, "falling")
    np.testing.assert_allclose(rising, [(1 + 0.5 / 0.55) * 1e-9, (3 + 0.05 / 0.55) * 1e-9])
    np.testing.assert_allclose(falling, [2.5e-9, 5.5e-9])


def test_glitch_ignored_with_hysteresis():
    rising = edges.crossings(GLITCH_TIME, GLITCH_VALUES, 0.5, "rising", hysteresis=0.2)
    falling = edges.crossings(GLITCH_TIME, GLITCH_VALUES, 0.5, "falling", hysteresis=0.2)
    np.testing.assert_allclose(rising, [(3 + 0.05 / 0.55) * 1e-9])
    np.testing.assert_allclose(falling, [5.5e-9])


def test_start_inside_band_gives_no_edge():
    time = np.array([0, 1, 2, 3, 4]) * 1e-9
    values = np.array([0.5, 1.0, 1.0, 0.0, 0.0])
    assert len(edges.crossings(time, values, 0.5, "rising", hysteresis=0.2)) == 0
    np.testing.assert_allclose(edges.crossings(time, values, 0.5, "falling", hysteresis=0.2),
                               [2.5e-9])


def test_noisy_sine_with_hysteresis():
    time, values = sine_wave()
    noisy = values + 0.05 * np.sin(2 * np.pi * time / (3 * STEP))
    assert len(edges.crossings(time, noisy, 0.0, "rising")) > 20
    rising = edges.crossings(time, noisy, 0.0, "rising", hysteresis=0.2)
    np.testing.assert_allclose(rising, OFFSET + PERIOD * np.arange(20), atol=10e-12)


# DIFFERENTIAL

def test_differential_crossings():
    time, values = sine_wave(amplitude=0.2)
    positive, negative = 2.3 + values, 2.3 - values
    rising = edges.differential_crossings(time, positive, negative, "rising")
    np.testing.assert_allclose(rising, OFFSET + PERIOD * np.arange(20), atol=0.1e-12)
    swapped = edges.differential_crossings(time, negative, positive, "rising")
    np.testing.assert_allclose(swapped, OFFSET + PERIOD / 2 + PERIOD * np.arange(20), atol=0.1e-12)


# BROKEN INPUTS

def test_unknown_edge_name():
    time, values = sine_wave()
    with pytest.raises(ValueError, match="edge must be"):
        edges.crossings(time, values, 0.0, "up")


def test_lengths_differ():
    time, values = sine_wave()
    with pytest.raises(WaveError):
        edges.crossings(time, values[:-1], 0.0)
    with pytest.raises(WaveError):
        edges.differential_crossings(time, values, values[:-1])


def test_not_a_number():
    time, values = sine_wave()
    values[100] = np.nan
    with pytest.raises(WaveError, match="not finite"):
        edges.crossings(time, values, 0.0)


def test_time_going_backwards():
    time, values = sine_wave()
    time[50], time[51] = time[51], time[50]
    with pytest.raises(WaveError, match="backwards"):
        edges.crossings(time, values, 0.0)
