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


# RING CYCLES PER FB PERIOD

N_DIVIDE = 20


def ring_and_feedback(periods=12, first=10e-9):
    # Ring edges sit 0.4 ring periods away from every fb edge.
    feedback = first + T * np.arange(periods + 1)
    ring = first - 3.6 * T / N_DIVIDE + T / N_DIVIDE * np.arange((periods + 1) * N_DIVIDE + 6)
    return ring, feedback


def test_counts_of_a_locked_ring():
    ring, feedback = ring_and_feedback()
    counts = loop.cycles_per_period(ring, feedback, 0.0)
    assert counts.dtype.kind == "i"
    np.testing.assert_array_equal(counts, np.full(12, 20))


@pytest.mark.parametrize("period, change", [(4, 1), (7, -1)])
def test_counts_show_one_extra_or_missing_edge(period, change):
    ring, feedback = ring_and_feedback()
    inside = np.flatnonzero((ring > feedback[period]) & (ring <= feedback[period + 1]))
    if change > 0:
        ring = np.sort(np.append(ring, ring[inside[5]] + T / N_DIVIDE / 2))
    else:
        ring = np.delete(ring, inside[5])
    expected = np.full(12, 20)
    expected[period] += change
    np.testing.assert_array_equal(loop.cycles_per_period(ring, feedback, 0.0), expected)


def test_counts_start_after_start():
    ring, feedback = ring_and_feedback()
    ring = np.sort(np.append(ring, feedback[1] + 0.1 * T / N_DIVIDE))
    counts = loop.cycles_per_period(ring, feedback, feedback[2] - PS)
    np.testing.assert_array_equal(counts, np.full(10, 20))
    assert len(loop.cycles_per_period(ring, feedback, feedback[2])) == 9
    assert loop.cycles_per_period(ring, feedback, feedback[1] - PS)[0] == 21


def test_edge_on_fb_edge_counts_in_the_period_it_closes():
    feedback = np.array([0.0, 10.0, 20.0, 30.0]) * 1e-9
    ring = np.array([2.0, 4.0, 10.0, 12.0, 20.0, 22.0, 24.0]) * 1e-9
    np.testing.assert_array_equal(loop.cycles_per_period(ring, feedback, -1e-9), [3, 2, 2])


def test_counts_reject_broken_edges():
    ring, feedback = ring_and_feedback()
    broken = ring.copy()
    broken[30] = np.nan
    with pytest.raises(WaveError, match="finite"):
        loop.cycles_per_period(broken, feedback, 0.0)
    with pytest.raises(WaveError, match="increasing"):
        loop.cycles_per_period(ring, feedback[::-1], 0.0)
    with pytest.raises(WaveError, match="one-dimensional"):
        loop.cycles_per_period(ring.reshape(-1, 2), feedback, 0.0)
    with pytest.raises(PhaseError, match="1 fb edges"):
        loop.cycles_per_period(ring, feedback, feedback[-2])
    with pytest.raises(PhaseError, match="0 fb edges"):
        loop.cycles_per_period(ring, feedback, feedback[-1])
    with pytest.raises(PhaseError, match="no ring edge"):
        loop.cycles_per_period([], feedback, 0.0)


def test_count_range_in_both_orders():
    assert loop.count_range([20, 21, 19, 20]) == (19, 21)
    assert loop.count_range([21, 20, 20, 19]) == (19, 21)
    assert loop.count_range(np.full(10, 20)) == (20, 20)


@pytest.mark.parametrize("counts", [[], [20.0, 21.0], [[20, 20]]])
def test_count_range_bad_input(counts):
    with pytest.raises(PhaseError):
        loop.count_range(counts)


# CORRECTION SIGN

GUARD = 0.2e-9
RESET = 1.5e-9
FLOOR = 20 * PS
PUMP = 50e-6  # A
TAIL = 1.4e-9  # charge still arrives this long after the later edge
ERRORS = np.array([600, -500, 150, -120, 90, -60, 45, -30, 10, -5]) * PS


def charge_wave(steps, end=None):
    """Filter charge that ramps by steps[k] from the earlier edge of cycle k to TAIL after the later one."""
    reference = reference_edges(len(ERRORS))
    corners, levels = [0.0], [2e-12]
    for edge, error, step in zip(reference, ERRORS, steps):
        corners += [min(edge, edge + error), max(edge, edge + error) + TAIL]
        levels += [levels[-1], levels[-1] + step]
    end = reference[-1] + T if end is None else end
    time = np.linspace(0.0, end, int(round(end / (10 * PS))) + 1)
    return reference, time, np.interp(time, corners, levels)


def pump_steps():
    # Cycles under the floor move the wrong way, which must not count.
    steps = PUMP * ERRORS
    steps[8:] *= -1
    return steps


def test_corrections_all_right():
    steps = pump_steps()
    reference, time, charge = charge_wave(steps)
    corrections = loop.correction_signs(reference, ERRORS, time, charge, FLOOR, GUARD, RESET)
    np.testing.assert_array_equal(corrections.reference, reference[:8])
    np.testing.assert_array_equal(corrections.errors, ERRORS[:8])
    np.testing.assert_allclose(corrections.charges, steps[:8], rtol=1e-9)
    assert corrections.right.all()
    assert corrections.all_right and corrections.right_share == 1.0


def test_corrections_of_the_wrong_sign():
    steps = pump_steps()
    reference, time, charge = charge_wave(steps)
    corrections = loop.correction_signs(reference, ERRORS, time, -charge, FLOOR, GUARD, RESET)
    np.testing.assert_allclose(corrections.charges, -steps[:8], rtol=1e-9)
    assert not corrections.right.any()
    assert not corrections.all_right and corrections.right_share == 0.0


def test_one_correction_of_the_wrong_sign():
    steps = pump_steps()
    steps[3] *= -1
    reference, time, charge = charge_wave(steps)
    corrections = loop.correction_signs(reference, ERRORS, time, charge, FLOOR, GUARD, RESET)
    np.testing.assert_allclose(corrections.charges, steps[:8], rtol=1e-9)
    np.testing.assert_array_equal(corrections.right, np.arange(8) != 3)
    assert not corrections.all_right
    assert corrections.right_share == pytest.approx(7 / 8, rel=1e-12)


def test_corrections_under_the_floor_are_not_judged():
    steps = pump_steps()
    reference, time, charge = charge_wave(steps)
    corrections = loop.correction_signs(reference, ERRORS, time, charge, 45 * PS, GUARD, RESET)
    np.testing.assert_array_equal(corrections.errors, ERRORS[:6])
    np.testing.assert_allclose(corrections.charges, steps[:6], rtol=1e-9)
    with pytest.raises(PhaseError, match="2 cycles"):
        loop.correction_signs(reference, ERRORS, time, charge, 200 * PS, GUARD, RESET)


def test_correction_window_past_the_end_is_not_judged():
    # The waveform stops after the charge of cycle 5 has arrived but before its window closes.
    steps = pump_steps()
    reference, time, charge = charge_wave(steps, end=reference_edges(10)[5] + 1.6e-9)
    corrections = loop.correction_signs(reference, ERRORS, time, charge, FLOOR, GUARD, RESET)
    np.testing.assert_array_equal(corrections.errors, ERRORS[:5])
    np.testing.assert_allclose(corrections.charges, steps[:5], rtol=1e-9)
    with pytest.raises(PhaseError, match="1 cycles"):
        loop.correction_signs(reference, ERRORS, time[time < reference[1]], charge[time < reference[1]],
                              FLOOR, GUARD, RESET)


def test_corrections_reject_broken_waveforms():
    reference, time, charge = charge_wave(pump_steps())
    with pytest.raises(WaveError, match="points"):
        loop.correction_signs(reference, ERRORS, time, charge[:-1], FLOOR, GUARD, RESET)
    broken = charge.copy()
    broken[100] = np.inf
    with pytest.raises(WaveError, match="charge is not finite"):
        loop.correction_signs(reference, ERRORS, time, broken, FLOOR, GUARD, RESET)
    broken = time.copy()
    broken[100] = np.nan
    with pytest.raises(WaveError, match="finite"):
        loop.correction_signs(reference, ERRORS, broken, charge, FLOOR, GUARD, RESET)
    with pytest.raises(WaveError, match="backwards"):
        loop.correction_signs(reference, ERRORS, time[::-1], charge, FLOOR, GUARD, RESET)
    with pytest.raises(PhaseError, match="one for each"):
        loop.correction_signs(reference, ERRORS[:-1], time, charge, FLOOR, GUARD, RESET)
    with pytest.raises(WaveError, match="reference"):
        loop.correction_signs(reference[::-1], ERRORS, time, charge, FLOOR, GUARD, RESET)


def test_judged_signs_in_both_orders():
    errors = np.array([250, 240, -480, -470, -465, -30, 35]) * PS
    assert loop.judged_signs(errors) == (3, 4, 3)
    assert loop.judged_signs(-errors) == (4, 3, 3)
    assert loop.judged_signs(errors[::-1]) == (3, 4, 3)
    assert loop.judged_signs(ERRORS[:8]) == (4, 4, 4)
    assert loop.judged_signs(np.array([250, 240, 30]) * PS) == (3, 0, 0)


def test_judged_signs_bad_input():
    with pytest.raises(PhaseError):
        loop.judged_signs([250 * PS, np.nan])
    with pytest.raises(PhaseError):
        loop.judged_signs([[250 * PS]])


def test_filter_charge_known_answer():
    # C1 = 40 pF and C2 = 4 pF: a 100 mV rise of vc1 is ten times a 100 mV rise of vctrl
    charge = loop.filter_charge(40e-12, [1.0, 1.1, 1.1], 4e-12, [1.2, 1.2, 1.3])
    np.testing.assert_allclose(charge, [44.8e-12, 48.8e-12, 49.2e-12], rtol=1e-12)
    np.testing.assert_allclose(np.diff(charge), [4.0e-12, 0.4e-12], rtol=1e-9)


def test_filter_charge_bad_input():
    with pytest.raises(WaveError):
        loop.filter_charge(40e-12, [1.0, 1.1], 4e-12, [1.2])
    with pytest.raises(ValueError):
        loop.filter_charge(-40e-12, [1.0], 4e-12, [1.2])
    with pytest.raises(ValueError):
        loop.filter_charge(40e-12, [1.0], float("nan"), [1.2])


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


# PRESET

NS = 1e-9
MV = 1e-3


@pytest.mark.parametrize("release, expected", [(22 * NS, 18 * MV), (5 * NS, 40 * MV)])
def test_preset_error_known_answer(tmp_path, release, expected):
    path = tmp_path / "preset.txt"
    path.write_text("time v(xpll.vc1) v(xpll.vdac)\n"
                    "0 1.30 1.25\n10e-9 1.28 1.25\n20e-9 1.24 1.25\n30e-9 1.20 1.25\n")
    waves = wave.read_wrdata(path)
    error = loop.preset_error(waves.time, waves["v(xpll.vc1)"], waves["v(xpll.vdac)"], release)
    assert error == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("errors, expected", [
    ([3 * MV, 7 * MV], 7 * MV), ([7 * MV, 3 * MV], 7 * MV),
    ([None, 4 * MV], 4 * MV), ([4 * MV, None], 4 * MV),
])
def test_worst_preset_error_in_both_orders(errors, expected):
    assert loop.worst_preset_error(errors) == pytest.approx(expected)


def test_preset_error_rejects_a_garbled_input():
    time = np.array([0.0, 10.0, 20.0, 30.0]) * NS
    vc1 = np.array([1.30, 1.28, 1.24, 1.20])
    v_r = np.full(4, 1.25)
    with pytest.raises(WaveError):
        loop.preset_error(time, vc1, v_r, 31 * NS)
    with pytest.raises(WaveError):
        loop.preset_error(time, vc1[:3], v_r, 22 * NS)
    with pytest.raises(WaveError):
        loop.preset_error(time, np.where(time > 15 * NS, np.nan, vc1), v_r, 22 * NS)
    with pytest.raises(WaveError):
        loop.preset_error(time[::-1], vc1, v_r, 22 * NS)
    for errors in ([None, None], [], [np.nan, 3 * MV], [-3 * MV], ["high"]):
        with pytest.raises(PhaseError):
            loop.worst_preset_error(errors)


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
