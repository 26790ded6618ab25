import numpy as np
import pytest

from measure import loop, wave
from measure.loop import PhaseError
from measure.wave import WaveError

T = 8e-9  # reference period
PS = 1e-12


def reference_edges(count=40, first=10e-9):
    return loop.ideal_edges(first, T, first + (count - 0.5) * T)


# DIVIDED PHASE

@pytest.mark.parametrize("error", [37 * PS, -37 * PS, 2e-9, -2e-9])
def test_constant_phase_error(error):
    reference = reference_edges()
    phase = loop.divided_phase(reference, reference + error)
    assert len(phase.error) == 40
    np.testing.assert_allclose(phase.error, error, rtol=0, atol=1e-3 * PS)
    np.testing.assert_array_equal(phase.cycle, np.arange(40))


def test_phase_against_jittered_reference():
    reference = reference_edges() + 5 * PS * np.sin(np.arange(40))
    feedback = reference_edges() + 37 * PS
    phase = loop.divided_phase(reference, feedback)
    np.testing.assert_allclose(phase.error, 37 * PS - 5 * PS * np.sin(np.arange(40)), atol=1e-3 * PS)


def test_lag_moves_the_pairing_window():
    # ref_in steps by 2 ns while fb still lags the delayed reference by 2.5 ns.
    reference = reference_edges()
    reference[10:] -= 2e-9
    cycles = np.arange(40)
    error = 2.5e-9 + np.where(cycles < 10, 0.0, 2e-9 * 0.5 ** np.maximum(cycles - 10, 0))
    feedback = reference + error
    assert np.max(error) == pytest.approx(4.5e-9)
    phase = loop.divided_phase(reference, feedback, lag=2.5e-9)
    np.testing.assert_allclose(phase.error, error, atol=1e-3 * PS)
    with pytest.raises(PhaseError, match="cycle slip"):
        loop.divided_phase(reference, feedback)


def test_fb_edges_outside_reference_are_dropped():
    reference = reference_edges(count=10)
    feedback = np.concatenate(([reference[0] - 0.7 * T], reference + 100 * PS,
                               [reference[-1] + 0.8 * T]))
    phase = loop.divided_phase(reference, feedback)
    np.testing.assert_allclose(phase.error, 100 * PS, atol=1e-3 * PS)


def test_fb_edges_may_start_late():
    reference = reference_edges()
    phase = loop.divided_phase(reference, reference[5:] - 20 * PS)
    np.testing.assert_array_equal(phase.cycle, np.arange(5, 40))
    np.testing.assert_allclose(phase.error, -20 * PS, atol=1e-3 * PS)


def test_after_step():
    reference = reference_edges()
    phase = loop.divided_phase(reference, reference + 10 * PS)
    assert len(phase.after(reference[12])) == 28
    assert len(phase.after(reference[12] + PS)) == 27


def test_missing_fb_edge():
    reference = reference_edges()
    feedback = np.delete(reference + 10 * PS, 17)
    with pytest.raises(PhaseError, match="no fb edge on reference cycle 17"):
        loop.divided_phase(reference, feedback)


def test_extra_fb_edge():
    reference = reference_edges()
    feedback = np.sort(np.append(reference + 10 * PS, reference[9] + 0.3 * T))
    with pytest.raises(PhaseError, match="two fb edges on reference cycle 9"):
        loop.divided_phase(reference, feedback)


@pytest.mark.parametrize("sign", [1, -1])
def test_cycle_slip(sign):
    # fb runs 3 % off the reference, so its phase walks through half a period.
    reference = reference_edges()
    feedback = reference[0] + T * (1 + sign * 0.03) * np.arange(40)
    with pytest.raises(PhaseError, match="cycle slip"):
        loop.divided_phase(reference, feedback)


def test_unsorted_or_broken_edges():
    reference = reference_edges()
    with pytest.raises(WaveError):
        loop.divided_phase(reference[::-1], reference)
    broken = reference.copy()
    broken[3] = np.nan
    with pytest.raises(WaveError):
        loop.divided_phase(reference, broken)
    with pytest.raises(PhaseError, match="fewer than two"):
        loop.divided_phase(reference[:1], reference[:1])
    with pytest.raises(PhaseError, match="no fb edge"):
        loop.divided_phase(reference, reference + 1e-6)


# SETTLING

def decaying(count=40, start=2e-9, ratio=0.5, final=3 * PS):
    return final + start * ratio ** np.arange(count)


def test_settle_of_geometric_decay():
    # 2 ns / 2**7 = 15.6 ps is outside the 15 ps band, 2 ns / 2**8 = 7.8 ps is inside.
    assert loop.settle_cycles(decaying()) == 8
    assert loop.settle_cycles(decaying(ratio=-0.5)) == 8
    assert loop.settle_cycles(decaying(start=-2e-9)) == 8


def test_settle_counts_a_late_disturbance():
    phase = decaying()
    phase[20] += 20 * PS
    assert loop.settle_cycles(phase) == 21
    phase[20] -= 40 * PS
    assert loop.settle_cycles(phase) == 21


def test_settle_at_the_band_edge():
    phase = np.zeros(20)
    phase[4] = loop.TOLERANCE
    assert loop.settle_cycles(phase) == 0
    phase[4] = 15.5 * PS
    assert loop.settle_cycles(phase) == 5


def test_settle_tolerance_argument():
    assert loop.settle_cycles(decaying(), tolerance=30 * PS) == 7


def test_never_settles():
    ramp = np.arange(40) * 10 * PS
    assert loop.settle_cycles(ramp) == loop.NEVER_SETTLED + 40
    assert loop.settle_cycles(ramp) > 24


def test_final_window_outside_band_is_not_settled():
    phase = np.zeros(30)
    phase[-1] = 40 * PS
    assert loop.settle_cycles(phase) == loop.NEVER_SETTLED + 30


def test_settle_needs_enough_cycles():
    with pytest.raises(PhaseError, match="at least 16"):
        loop.settle_cycles(decaying(count=15))
    broken = decaying()
    broken[5] = np.nan
    with pytest.raises(PhaseError, match="finite"):
        loop.settle_cycles(broken)


# RESIDUAL

@pytest.mark.parametrize("tail", [[5, -9], [-9, 5], [9, -5], [-5, 9]])
def test_residual_picks_worst_in_either_order(tail):
    phase = np.concatenate(([500.0, -300.0], np.zeros(6), tail)) * PS
    assert loop.residual(phase) == pytest.approx(8.5 * PS, rel=1e-9)


def test_residual_looks_at_last_eight_only():
    phase = np.concatenate(([40.0], 3.0 + np.array([1, -1, 2, -2, 0, 0, 0.5, -0.5]))) * PS
    assert loop.residual(phase) == pytest.approx(2 * PS, rel=1e-9)


def test_residual_needs_eight_cycles():
    with pytest.raises(PhaseError, match="at least 8"):
        loop.residual(np.zeros(7))


# POWER

def supply_waves(count=4000, seed=1):
    generator = np.random.default_rng(seed)
    time = np.sort(generator.uniform(0, 50e-9, count))
    time[0], time[-1] = 0.0, 50e-9
    analog = -(4e-3 + 3e-3 * np.sin(2 * np.pi * time / T + 0.3))
    logic = -(1.5e-3 + 1e-3 * np.cos(4 * np.pi * time / T))
    return time, {"avdd": (2.5, analog), "dvdd": (1.2, logic)}


def test_power_of_two_supplies():
    time, supplies = supply_waves()
    power = loop.average_power(time, supplies, T)
    assert power == pytest.approx(2.5 * 4e-3 + 1.2 * 1.5e-3, rel=2e-4)
    power = loop.average_power(time, supplies, T, cycles=2, end=40e-9)
    assert power == pytest.approx(11.8e-3, rel=2e-4)


def test_power_window_is_whole_cycles():
    time, supplies = supply_waves()
    whole = loop.average_power(time, supplies, T, cycles=3)
    shifted = loop.average_power(time, supplies, T * 1.25, cycles=2)
    assert whole == pytest.approx(11.8e-3, rel=2e-4)
    assert abs(shifted - 11.8e-3) > 0.1e-3


def test_power_sign_follows_ngspice():
    time = np.linspace(0, 16e-9, 5)
    delivering = loop.average_power(time, {"avdd": (2.5, np.full(5, -2e-3))}, T)
    absorbing = loop.average_power(time, {"avdd": (2.5, np.full(5, 2e-3))}, T)
    assert delivering == pytest.approx(5e-3) and absorbing == pytest.approx(-5e-3)


def test_power_of_ngspice_sine_into_rc(cases):
    # 1 V peak at 100 MHz into 1 kOhm and 1 pF gives 0.5 R / (R^2 + Xc^2).
    waves = wave.read(cases / "rc_ascii.raw")
    reactance = 1 / (2 * np.pi * 100e6 * 1e-12)
    expected = 0.5 * 1e3 / (1e3 ** 2 + reactance ** 2)
    power = loop.average_power(waves.time, {"source": (waves["in"], waves["i(vin)"])}, 10e-9, 2)
    assert power == pytest.approx(expected, rel=2e-3)


def test_power_window_must_fit():
    time, supplies = supply_waves()
    with pytest.raises(WaveError, match="do not fit"):
        loop.average_power(time, supplies, T, cycles=7)
    with pytest.raises(WaveError, match="do not fit"):
        loop.average_power(time, supplies, T, end=60e-9)


def test_power_rejects_broken_current():
    time, supplies = supply_waves()
    supplies["dvdd"] = (1.2, supplies["dvdd"][1][:-1])
    with pytest.raises(WaveError, match="dvdd"):
        loop.average_power(time, supplies, T)
    time, supplies = supply_waves()
    supplies["avdd"][1][10] = np.nan
    with pytest.raises(WaveError, match="avdd"):
        loop.average_power(time, supplies, T)


# AGREEMENT

STEP = 2e-9
MODEL = STEP * 0.5 ** np.arange(20)


@pytest.mark.parametrize("first, second", [(30, -50), (-50, 30), (50, -30), (-30, 50)])
def test_agreement_picks_worst_in_either_order(first, second):
    transistors = MODEL.copy()
    transistors[2] += first * PS
    transistors[6] += second * PS
    assert loop.agreement(MODEL, transistors, STEP) == pytest.approx(2.5, rel=1e-9)
    assert loop.agreement(transistors, MODEL, -STEP) == pytest.approx(2.5, rel=1e-9)


def test_agreement_of_identical_responses():
    assert loop.agreement(MODEL, MODEL, STEP) == 0.0


def test_agreement_ignores_static_offset():
    transistors = MODEL + 2.5e-9
    transistors[4] += 100 * PS
    assert loop.agreement(MODEL, transistors, STEP) == pytest.approx(5, rel=1e-9)
    assert loop.agreement(MODEL, transistors, STEP, settled=False) == pytest.approx(130, rel=1e-9)


def test_agreement_rejects_broken_input():
    with pytest.raises(PhaseError, match="cycles"):
        loop.agreement(MODEL, MODEL[:-1], STEP)
    with pytest.raises(PhaseError, match="non-zero"):
        loop.agreement(MODEL, MODEL, 0.0)
    with pytest.raises(PhaseError, match="at least 8"):
        loop.agreement(MODEL[:7], MODEL[:7], STEP)
    broken = MODEL.copy()
    broken[3] = np.nan
    with pytest.raises(PhaseError, match="finite"):
        loop.agreement(MODEL, broken, STEP)
