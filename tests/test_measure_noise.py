import numpy as np
import pytest

from measure import noise


# IMPULSE SENSITIVITY

def test_kick_jumps_reads_each_step():
    edges = np.arange(40) * 200e-12
    kicks = np.array([1.05e-9, 3.05e-9, 5.05e-9])
    steps = np.array([1e-12, -2e-12, 0.5e-12])
    shifted = edges.copy()
    for kick, step in zip(kicks, steps):
        shifted[edges > kick + 250e-12] += step      # the edge just after a kick is still moving
        shifted[(edges > kick) & (edges <= kick + 250e-12)] += 0.3 * step
    jumps = noise.kick_jumps(edges, shifted, kicks, settle=300e-12)
    assert jumps == pytest.approx(steps, rel=1e-9)


def test_kick_jumps_refuses_unpaired_runs():
    edges = np.arange(20) * 200e-12
    with pytest.raises(noise.NoiseError):
        noise.kick_jumps(edges, edges[1:], [1e-9], settle=300e-12)
    with pytest.raises(noise.NoiseError):
        noise.kick_jumps(edges, edges + 80e-12, [1e-9], settle=300e-12)
    with pytest.raises(noise.NoiseError):
        noise.kick_jumps(edges, edges, [3.7e-9], settle=300e-12)  # no edges left after it


def test_kick_phases():
    rising = np.arange(10) * 400e-12
    phases = noise.kick_phases([100e-12, 1.3e-9], rising)
    assert phases == pytest.approx([0.25, 0.25])
    with pytest.raises(noise.NoiseError):
        noise.kick_phases([5e-9], rising)


def test_sensitivity_sign_and_scale():
    # a kick that makes edges 1 ps later over a 400 ps period lags the phase by 2 pi / 400
    value = noise.sensitivity([1e-12], 2e-15, 400e-12)
    assert value[0] == pytest.approx(-2 * np.pi / 400 / 2e-15)
    with pytest.raises(noise.NoiseError):
        noise.sensitivity([1e-12], 0.0, 400e-12)


def test_gain_error():
    predicted = np.array([1.0, -2.0, 0.5, 0.1])
    assert noise.gain_error(1.1 * predicted, predicted) == pytest.approx(0.1)
    assert noise.gain_error(-predicted, predicted) == pytest.approx(-2.0)
    # one kick on a steep edge does not set the figure, and a tiny prediction is left out
    assert noise.gain_error([1.1, -2.2, 0.1, 5.0], predicted) == pytest.approx(0.1)
    assert noise.gain_error([0.1, -2.2, 0.55, 5.0], predicted) == pytest.approx(0.1)
    with pytest.raises(noise.NoiseError):
        noise.gain_error([1.0, 1.0], [0.0, 0.0])
    with pytest.raises(noise.NoiseError):
        noise.gain_error([1.0], [1.0, 2.0])


def test_periodic_interpolation_wraps():
    phases = [0.1, 0.4, 0.9]
    values = [1.0, 4.0, -1.0]
    assert noise.periodic_interpolation(phases, values, [0.25, 1.0, 0.95, 0.4]) == pytest.approx([2.5, 0.0, -0.5, 4.0])
    with pytest.raises(noise.NoiseError):
        noise.periodic_interpolation([0.1, 1.1], [1.0, 2.0], 0.5)


def test_isf_splits_odd_even_and_mean():
    phases = (np.arange(200) * 7 % 200) / 200
    values = 0.3 + 2.0 * np.cos(2 * np.pi * phases) + 0.5 * np.sin(4 * np.pi * phases + 0.2) \
        + 0.4 * np.cos(6 * np.pi * phases)
    isf = noise.Isf(phases, values)
    assert isf.mean == pytest.approx(0.3, rel=1e-3)
    assert isf.odd_rms == pytest.approx(np.sqrt((2.0 ** 2 + 0.4 ** 2) / 2), rel=1e-3)
    assert isf.even_rms == pytest.approx(0.5 / np.sqrt(2), rel=1e-3)
    assert isf.rms ** 2 == pytest.approx(isf.mean ** 2 + isf.odd_rms ** 2 + isf.even_rms ** 2, rel=1e-6)
    assert isf(0.25) == pytest.approx(0.3 - 0.5 * np.sin(0.2), rel=1e-3)
    # twenty kicks carry the odd harmonics within 3 %
    twenty = (np.arange(20) * 7 % 20) / 20
    coarse = noise.Isf(twenty, 0.3 + 2.0 * np.cos(2 * np.pi * twenty) + 0.4 * np.cos(6 * np.pi * twenty))
    assert coarse.odd_rms == pytest.approx(np.sqrt((2.0 ** 2 + 0.4 ** 2) / 2), rel=0.03)


def test_isf_needs_spread_phases():
    with pytest.raises(noise.NoiseError):
        noise.Isf(np.linspace(0, 0.5, 20), np.ones(20))
    with pytest.raises(noise.NoiseError):
        noise.Isf(np.linspace(0, 1, 4, endpoint=False), np.ones(4))
    with pytest.raises(noise.NoiseError):
        noise.Isf([0.1, 0.2, float("nan")] + list(np.linspace(0.3, 0.95, 20)), np.ones(23))


def test_ring_phase_psd_against_the_formula():
    phases = np.arange(400) / 400
    isf = noise.Isf(phases, 1e15 * (0.1 + np.cos(2 * np.pi * phases) + 0.2 * np.cos(4 * np.pi * phases)))
    frequency = np.array([1e6, 1e7])
    psd = noise.ring_phase_psd(frequency, isf, 4e-24, 2e-24, lambda f: 8e-24 * (1 + 1e6 / f))
    local = 4 * (1e30 * 0.5 * 4e-24 + 1e30 * 0.02 * 2e-24)
    shared = 1e28 * 8e-24 * np.array([2.0, 1.1])
    assert psd == pytest.approx((local + shared) / (2 * np.pi * frequency) ** 2, rel=1e-3)
    # one decade up, a white source falls by 20 dB
    assert psd[1] / psd[0] < 0.011


# SPECTRA

def test_log_interpolator():
    density = noise.log_interpolator([1e3, 1e5], [1e-20, 1e-24])
    assert density(1e4) == pytest.approx(1e-22)
    assert density(1e2) == pytest.approx(1e-20)
    assert density(1e7) == pytest.approx(1e-24)
    with pytest.raises(noise.NoiseError):
        noise.log_interpolator([1e3, 1e5], [1e-20, 0.0])
    with pytest.raises(noise.NoiseError):
        noise.log_interpolator([1e5, 1e3], [1e-20, 1e-20])


def test_gated_white_noise_scales_by_duty():
    white = lambda f: np.full_like(np.asarray(f, dtype=float), 4e-24)  # noqa: E731
    frequency = np.array([1e4, 1e6, 3e7])
    for duty in (0.1, 0.25, 1.0):
        assert noise.gated_psd(frequency, white, duty, 125e6) == pytest.approx(duty * 4e-24, rel=0.01)
    with pytest.raises(noise.NoiseError):
        noise.gated_psd(frequency, white, 0.0, 125e6)


def test_gated_flicker_keeps_duty_squared():
    flicker = lambda f: 1e-18 / np.maximum(np.asarray(f, dtype=float), 1.0)  # noqa: E731
    value = noise.gated_psd(np.array([1e3]), flicker, 0.1, 125e6)[0]
    assert value == pytest.approx(0.01 * 1e-21, rel=0.01)


def test_sampled_window():
    white = lambda f: np.full_like(np.asarray(f, dtype=float), 1e-24)  # noqa: E731
    frequency = np.array([1e5, 2e7])
    # a whole-cycle window passes a white density unchanged, a quarter-cycle one gives four times
    assert noise.sampled_window_psd(frequency, white, 8e-9, 125e6) == pytest.approx(1e-24, rel=0.01)
    assert noise.sampled_window_psd(frequency, white, 2e-9, 125e6) == pytest.approx(4e-24, rel=0.01)
    with pytest.raises(noise.NoiseError):
        noise.sampled_window_psd(frequency, white, -1e-9, 125e6)


# LOOP SHAPING

def test_closed_loop_transfers():
    reference, oscillator = noise.closed_loop([1000.0, 1.0, 0.001])
    assert reference == pytest.approx([1000 / 1001, 0.5, 0.001 / 1.001])
    assert oscillator == pytest.approx([1 / 1001, 0.5, 1 / 1.001])
    assert reference + oscillator == pytest.approx(np.ones(3))
    with pytest.raises(noise.NoiseError):
        noise.closed_loop([[1.0]])


def test_filter_noise_to_time():
    # 1 uV/rtHz on a 500 MHz/V control: 500 Hz/rtHz of frequency, at 1 MHz offset
    value = noise.filter_noise_to_time([1e6], [1e-12], 500e6, 2.5e9)[0]
    assert value == pytest.approx((500e6 * 1e-6 / 2.5e9 / (2 * np.pi * 1e6)) ** 2)


# INTEGRATION

def test_white_density_integrates_to_known_rms():
    frequency = np.logspace(3, 9, 61)
    density = np.full_like(frequency, 1e-30)   # s^2/Hz
    rms = noise.integrated_rms(frequency, density, 1e4, 62.5e6)
    assert rms == pytest.approx(np.sqrt(1e-30 * (62.5e6 - 1e4)), rel=1e-9)


def test_falling_density_integrates_exactly():
    frequency = np.logspace(3, 9, 13)
    density = 1e-18 / frequency ** 2
    rms = noise.integrated_rms(frequency, density, 1e4, 62.5e6)
    assert rms == pytest.approx(np.sqrt(1e-18 * (1 / 1e4 - 1 / 62.5e6)), rel=1e-9)
    one_over_f = 1e-24 / frequency
    rms = noise.integrated_rms(frequency, one_over_f, 1e4, 1e6)
    assert rms == pytest.approx(np.sqrt(1e-24 * np.log(100)), rel=1e-9)


def test_integration_refuses_bad_input():
    frequency = np.logspace(3, 9, 13)
    with pytest.raises(noise.NoiseError):
        noise.integrated_rms(frequency, np.ones(13), 1e2, 1e6)
    with pytest.raises(noise.NoiseError):
        noise.integrated_rms(frequency, -np.ones(13), 1e4, 1e6)
    with pytest.raises(noise.NoiseError):
        noise.integrated_rms(frequency[::-1], np.ones(13), 1e4, 1e6)
    with pytest.raises(noise.NoiseError):
        noise.integrated_rms(frequency, ["a"] * 13, 1e4, 1e6)


def test_phase_noise_dbc():
    # 1 rad^2/Hz of phase at 2.5 GHz is -3 dBc/Hz
    time_psd = 1 / (2 * np.pi * 2.5e9) ** 2
    assert noise.phase_noise_dbc([time_psd], 2.5e9)[0] == pytest.approx(10 * np.log10(0.5))


# REFERENCE SPUR

def test_tone_amplitude_of_sine_on_a_ramp():
    time = np.linspace(0, 200e-9, 20001)
    values = 1.2 + 0.01 * time / 200e-9 + 3e-3 * np.sin(2 * np.pi * 125e6 * time + 0.7) \
        + 1e-3 * np.sin(2 * np.pi * 250e6 * time)
    assert noise.tone_amplitude(time, values, 125e6, 8) == pytest.approx(3e-3, rel=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.tone_amplitude(time, values, 125e6, 40)
    with pytest.raises(noise.NoiseError):
        noise.tone_amplitude(time[::-1], values, 125e6, 8)


def test_spur_from_ripple():
    # 12 mV on a 500 MHz/V ring at 125 MHz: beta = 0.048, spur = 20 log10(0.024)
    assert noise.spur_dbc(12e-3, 500e6, 125e6) == pytest.approx(-32.40, abs=0.01)
    assert noise.spur_dbc(6e-3, 500e6, 125e6) == pytest.approx(-32.40 - 6.02, abs=0.01)
    with pytest.raises(noise.NoiseError):
        noise.spur_dbc(-1e-3, 500e6, 125e6)


def test_edge_errors_lead_and_lag():
    reference = 1e-9 + 8e-9 * np.arange(4)
    assert noise.edge_errors(reference, reference + 12e-12, 8e-9) == pytest.approx(np.full(4, 12e-12))
    # an extra feedback edge a period early does not shift the pairing
    feedback = np.concatenate(([reference[0] - 8e-9 - 5e-12], reference - 5e-12))
    assert noise.edge_errors(reference, feedback, 8e-9) == pytest.approx(np.full(4, -5e-12))
    with pytest.raises(noise.NoiseError):
        noise.edge_errors(reference, reference + 3e-9, 8e-9)


def test_zero_crossing_either_order_and_sign():
    assert noise.zero_crossing([-20e-12, 0.0, 20e-12], [-2e-15, 1e-15, 3e-15]) == pytest.approx(-20e-12 / 3)
    assert noise.zero_crossing([20e-12, 0.0, -20e-12], [3e-15, 1e-15, -2e-15]) == pytest.approx(-20e-12 / 3)
    assert noise.zero_crossing([-20e-12, 0.0, 20e-12], [2e-15, -1e-15, -3e-15]) == pytest.approx(-20e-12 / 3)
    with pytest.raises(noise.NoiseError):
        noise.zero_crossing([0.0, 1.0], [1.0, 2.0])
    with pytest.raises(noise.NoiseError):
        noise.zero_crossing([0.0, 0.0], [1.0, -2.0])
