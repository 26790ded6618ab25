from dataclasses import replace

import numpy as np
import pytest
from scipy.linalg import expm

from model import loop, transient
from model.params import LoopParams


@pytest.fixture(scope="module")
def params():
    return LoopParams()


@pytest.fixture(scope="module")
def point(params):
    return loop.design_point(params)


@pytest.fixture(scope="module")
def deadbeat_point(params):
    return loop.design_point(params, poles=loop.DEADBEAT)


@pytest.fixture(scope="module")
def offset_point(params):
    return loop.design_point(params, poles=loop.target_poles(0.25))


@pytest.fixture(scope="module", params=[2e-9, -2e-9], ids=["ref_late", "ref_early"])
def step(request, params, point):
    _, codes, _ = point
    return request.param, transient.phase_step(params, codes, request.param)


# 90 DEGREE STEP

def test_phase_step_settles_within_24_cycles(step):
    size, result = step
    # A 2 ns step needs at least the three deadbeat cycles.
    assert 3 <= result.settle_cycles <= 24
    phase = result.trajectory.phase
    assert np.all(np.abs(phase[result.settle_cycles:] - result.final_phase_s) <= 15e-12)
    assert abs(phase[result.settle_cycles - 1] - result.final_phase_s) > 15e-12


def test_phase_step_first_pulse(params, step):
    size, result = step
    error = result.trajectory.pfd_error
    if size > 0:
        # fb comes before ref_out and its edge is not moved by the DN pulse that follows
        assert error[0] == pytest.approx(-size, abs=1e-13)
        assert result.trajectory.phase[0] == pytest.approx(params.delay_nominal_s - size, abs=1e-13)
    else:
        # the UP pulse speeds the ring up before fb arrives, so fb comes early
        assert 0.5 * -size < error[0] < -size - 50e-12
    assert result.final_phase_s == pytest.approx(params.delay_nominal_s, abs=5e-12)


# RELOCK PUMP DEAD ZONE

def first_relock_charge(params, codes, step_s):
    """Charge the relock pump adds to C1 by the first sample, against the same run without it."""
    def held(run_codes):
        trajectory = transient.Simulator(params, run_codes).run(2, reference_step_s=step_s)
        return trajectory.held_vc1[0]
    return params.c1_f * (held(codes) - held(replace(codes, boost=0)))


@pytest.mark.parametrize("step_s", [300e-12, -300e-12])
def test_dead_zone_shortens_relock_pulse(params, point, step_s):
    _, codes, _ = point
    full = first_relock_charge(params, codes, step_s)
    gated = first_relock_charge(params.scaled(relock_dead_zone_s=100e-12), codes, step_s)
    # 300 ps of pulse less 100 ps of dead zone leaves two thirds of the charge, of the same sign
    assert gated == pytest.approx(full * 2 / 3, rel=0.03)


def test_dead_zone_wider_than_pulse_leaves_no_relock_charge(params, point):
    _, codes, _ = point
    assert abs(first_relock_charge(params.scaled(relock_dead_zone_s=400e-12), codes, 300e-12)) < 1e-16


def test_negative_dead_zone_is_refused(params):
    with pytest.raises(ValueError, match="relock_dead_zone_s"):
        params.scaled(relock_dead_zone_s=-1e-12)


# PUMP GAINS PER SIGN

def per_sign(params, pump, up, down):
    design = params.icp_relock_a if pump == "relock" else params.icp_narrow_a
    volts = "relock_gain_vc1_v" if pump == "relock" else "narrow_gain_vctrl_v"
    return params.scaled(**{volts: (0.3, 2.2), f"{pump}_up_gain_a": (up * design,) * 2,
                            f"{pump}_dn_gain_a": (down * design,) * 2})


@pytest.mark.parametrize("step_s, share", [(-300e-12, 1.25), (300e-12, 0.6)], ids=["up", "down"])
def test_relock_pump_gain_per_sign(params, point, step_s, share):
    _, codes, _ = point
    full = first_relock_charge(params, codes, step_s)
    # UP runs at 1.25 and DN at 0.6 of the design current, then the other way round
    assert first_relock_charge(per_sign(params, "relock", 1.25, 0.6), codes, step_s) == \
        pytest.approx(share * full, rel=0.02)
    assert first_relock_charge(per_sign(params, "relock", 0.6, 1.25), codes, step_s) == \
        pytest.approx((1.85 - share) * full, rel=0.02)


@pytest.mark.parametrize("step_s, share", [(-300e-12, 1.25), (300e-12, 0.6)], ids=["up", "down"])
def test_narrow_pump_gain_per_sign(params, point, step_s, share):
    _, codes, _ = point
    quiet = replace(codes, boost=0)

    def moved(run_params):
        trajectory = transient.Simulator(run_params, quiet).run(2, reference_step_s=step_s)
        return trajectory.held_vctrl[0] - run_params.v_lock_v

    full = moved(params)
    assert np.sign(full) == -np.sign(step_s)
    assert moved(per_sign(params, "narrow", 1.25, 0.6)) == pytest.approx(share * full, rel=0.02)
    assert moved(per_sign(params, "narrow", 0.6, 1.25)) == pytest.approx((1.85 - share) * full, rel=0.02)


# CHARGE AT ZERO ERROR

@pytest.mark.parametrize("pump, charge", [("relock", 10e-15), ("relock", -4e-15), ("narrow", 0.5e-15)])
def test_zero_error_charge_lands_once_a_cycle(params, point, pump, charge):
    _, codes, gear = point
    volts = "relock_zero_vc1_v" if pump == "relock" else "narrow_zero_vctrl_v"
    offset = params.scaled(**{volts: (0.3, 2.2), f"{pump}_zero_charge_c": (charge, charge)})
    trajectory = transient.Simulator(offset, codes, gear_step=gear).run(2)
    # fb meets ref_out exactly, so only the zero-error charge moves the filter before the sample
    state, _ = loop.continuous(params, 0.0, 0.0)
    start = np.array([charge / params.c1_f, 0.0]) if pump == "relock" else np.array([0.0, charge / params.c2_f])
    expected = expm(state[:2, :2] * params.sample_delay_s) @ start
    held = np.array([trajectory.held_vc1[0], trajectory.held_vctrl[0]]) - params.v_lock_v
    assert held == pytest.approx(expected, rel=0.03, abs=1e-3 * abs(expected).max())


def test_relock_zero_charge_only_while_engaged(params, point):
    _, codes, gear = point
    offset = params.scaled(relock_zero_vc1_v=(0.3, 2.2), relock_zero_charge_c=(10e-15, 10e-15))
    trajectory = transient.Simulator(offset, codes, gear_step=gear).run(2, engaged=False)
    assert abs(trajectory.held_vc1[0] - params.v_lock_v) < 1e-6


# HOLD MEMORY

@pytest.mark.parametrize("carry_up, carry_down", [(0.3, 0.1), (0.1, 0.3)])
def test_hold_carries_part_of_the_last_delay(params, point, carry_up, carry_down):
    _, codes, gear = point
    memory = params.scaled(hold_carry_up=carry_up, hold_carry_down=carry_down)
    simulator = transient.Simulator(memory, codes, gear_step=gear)
    trajectory = simulator.run(10, reference_step_s=-2e-9)
    delay = np.array(trajectory.reference_out) - np.array(trajectory.reference_in[:len(trajectory.reference_out)])
    assert delay[0] == pytest.approx(params.delay_nominal_s, abs=1e-15)

    rising = falling = 0
    for cycle in range(1, 8):
        command = (simulator.summer_k1 * (trajectory.held_vc1[cycle - 1] - params.v_lock_v)
                   + simulator.summer_k2 * (trajectory.held_vctrl[cycle - 1] - params.v_lock_v))
        target = params.delay(command)
        carry = carry_up if target > delay[cycle - 1] else carry_down
        assert delay[cycle] == pytest.approx(target + carry * (delay[cycle - 1] - target), abs=1e-15)
        assert abs(delay[cycle] - target) > 1e-13 or abs(delay[cycle - 1] - target) < 1e-12
        rising += target > delay[cycle - 1]
        falling += target < delay[cycle - 1]
    assert rising and falling


def test_hold_memory_slows_the_relock_but_it_settles(params, point):
    _, codes, _ = point
    plain = transient.phase_step(params, codes, 2e-9)
    memory = transient.phase_step(params.scaled(hold_carry_up=0.1, hold_carry_down=0.04), codes, 2e-9)
    assert not np.allclose(plain.trajectory.phase[:6], memory.trajectory.phase[:6], rtol=0, atol=1e-12)
    assert memory.settle_cycles <= 24


def test_lock_declared_an_edge_after_four_quiet_cycles(params, point):
    _, codes, gear = point
    # No step: edge 0 has no comparison, cycles 0 to 3 are quiet, and the logic judges cycle 3 at edge 5.
    trajectory = transient.Simulator(params, codes, gear_step=gear).run(12)
    assert trajectory.lock_cycle == trajectory.retake_cycle == 5
    assert trajectory.ramp_start_cycle == 5 + transient.RETAKE_HOLD_CYCLES


def test_handover_sequence(step, point):
    _, result = step
    _, _, gear = point
    trajectory = result.trajectory
    assert trajectory.lock_cycle > 0
    assert trajectory.ramp_start_cycle == trajectory.lock_cycle + transient.RETAKE_HOLD_CYCLES
    assert trajectory.gear_open_cycle == trajectory.ramp_start_cycle + gear - 1
    scales = trajectory.scale[trajectory.ramp_start_cycle:trajectory.ramp_start_cycle + 8]
    assert scales == [7 / 8, 6 / 8, 5 / 8, 4 / 8, 3 / 8, 2 / 8, 1 / 8, 0.0]
    assert trajectory.scale[-1] == 0.0 and not trajectory.gear_closed[-1]
    assert max(result.ramp_radii) < 0.93


def test_limits_are_held(params, step):
    _, result = step
    trajectory = result.trajectory
    edges = len(trajectory.reference_out)
    delay = np.array(trajectory.reference_out) - np.array(trajectory.reference_in[:edges])
    assert np.all(delay >= params.delay_min_s - 1e-15) and np.all(delay <= params.delay_max_s + 1e-15)
    held = np.array(trajectory.held_vc1 + trajectory.held_vctrl)
    assert np.all(held >= params.compliance_low_v - params.compliance_knee_v - 1e-3)
    assert np.all(held <= params.compliance_high_v + params.compliance_knee_v + 1e-3)


# AGAINST THE SAMPLED MODEL

def sampled_errors(params, point, size, cycles):
    """PFD errors of the simulator and of the sampled model after a small reference step."""
    design, codes, _ = point
    quiet = params.scaled(gear_charge_vc1_c=0.0, gear_charge_vctrl_c=0.0)
    gains = (design.k1_s_per_v, design.k2_s_per_v, design.relock_a, design.narrow_a)
    trajectory = transient.Simulator(quiet, codes, gains=gains).run(2 * cycles, reference_step_s=size)

    plant = loop.sampled(quiet, design.relock_a, design.narrow_a)
    feedback = plant.phase_row + np.array([design.k1_s_per_v, design.k2_s_per_v, 0.0])
    state = np.array([0.0, 0.0, size])
    expected = []
    for _ in range(cycles):
        error = -feedback @ state
        expected.append(error)
        state = plant.state @ state + plant.control * error
    return trajectory.pfd_error[:cycles], np.array(expected)


def test_small_step_follows_sampled_model(params, deadbeat_point):
    size = 10e-12
    simulated, expected = sampled_errors(params, deadbeat_point, size, 6)
    assert np.allclose(simulated, expected, rtol=0, atol=0.02 * size)
    assert expected[1] == pytest.approx(size, rel=0.05)
    assert np.all(np.abs(expected[3:]) < 1e-3 * size)


def test_small_step_off_the_origin(params, offset_point):
    size = 10e-12
    simulated, expected = sampled_errors(params, offset_point, size, 8)
    # Lock is declared at the edge after the fourth quiet cycle, and the V_R retake then moves the
    # simulator away.
    assert np.allclose(simulated[:5], expected[:5], rtol=0, atol=0.02 * size)
    # A double pole at r leaves about k^2 r^k of the step after k cycles, not zero after three.
    assert np.max(np.abs(expected[3:5])) > 1e-3 * size
    assert np.all(np.abs(expected[6:]) < 0.05 * size)


@pytest.mark.parametrize("instant", [1.5e-9, 2.5e-9, 3.2e-9])
def test_sample_taken_at_its_instant_after_ref_out(params, point, instant):
    _, codes, gear = point
    trajectory = transient.Simulator(params, codes, sample_delay_s=instant, gear_step=gear).run(
        2, reference_step_s=-20e-12)
    width = trajectory.pfd_error[0]
    assert width == pytest.approx(20e-12, rel=0.05)

    # The UP pulse starts at ref_out, and C1 and C2 then share its charge through R1a.
    relock_a = codes.boost * params.boost_lsb_a
    narrow_a = codes.icp * params.icp_lsb_a
    state, control = loop.continuous(params, relock_a, narrow_a)
    expected = (expm(state * instant) @ control * width)[:2]
    held = np.array([trajectory.held_vc1[0], trajectory.held_vctrl[0]]) - params.v_lock_v
    assert held == pytest.approx(expected, rel=0.02)


def test_sample_instant_moves_the_held_vctrl(params, deadbeat_point):
    _, codes, gear = deadbeat_point
    held = [transient.Simulator(params, codes, sample_delay_s=instant, gear_step=gear)
            .run(2, reference_step_s=-20e-12).held_vctrl[0] - params.v_lock_v for instant in (1.5e-9, 3.2e-9)]
    # vctrl follows vc1 up through R1a between the two instants
    assert held[1] > 1.15 * held[0] > 0


@pytest.mark.parametrize("latency", [(2.2e-9, 0.0), (0.0, 2.2e-9), (2.2e-9, 1.1e-9)])
def test_pump_latency_moves_the_charge_later(params, offset_point, latency):
    _, codes, gear = offset_point
    trajectory = transient.Simulator(params, codes, gear_step=gear, pump_latency_s=latency).run(
        2, reference_step_s=-20e-12)
    width = trajectory.pfd_error[0]

    # each pump's charge shares out between C1 and C2 from its own landing time to the sample
    state, _ = loop.continuous(params, 0.0, 0.0)
    relock = np.array([codes.boost * params.boost_lsb_a / params.c1_f, 0.0, 0.0])
    narrow = np.array([0.0, codes.icp * params.icp_lsb_a / params.c2_f, 0.0])
    expected = width * (expm(state * (params.sample_delay_s - latency[0])) @ relock
                        + expm(state * (params.sample_delay_s - latency[1])) @ narrow)[:2]
    held = np.array([trajectory.held_vc1[0], trajectory.held_vctrl[0]]) - params.v_lock_v
    assert held == pytest.approx(expected, rel=0.03)


def test_pump_latency_past_the_sample_leaves_the_hold_alone(params, point):
    _, codes, gear = point
    late = (params.sample_delay_s + 0.5e-9, params.sample_delay_s + 0.5e-9)
    trajectory = transient.Simulator(params, codes, gear_step=gear, pump_latency_s=late).run(
        2, reference_step_s=-20e-12)
    assert abs(trajectory.held_vc1[0] - params.v_lock_v) < 1e-9
    assert abs(trajectory.held_vctrl[0] - params.v_lock_v) < 1e-9


@pytest.mark.parametrize("latency", [(-1e-10, 0.0), (0.0, 9e-9), (1e-9,), (float("nan"), 0.0)])
def test_bad_pump_latency_raises(params, point, latency):
    _, codes, gear = point
    with pytest.raises(transient.SimulationError):
        transient.Simulator(params, codes, gear_step=gear, pump_latency_s=latency)


def test_step_beyond_half_period_raises(params, point):
    _, codes, gear = point
    with pytest.raises(transient.SimulationError):
        transient.Simulator(params, codes, gear_step=gear).run(8, reference_step_s=4e-9)


def test_csv(step):
    _, result = step
    lines = result.trajectory.csv().splitlines()
    assert lines[0].startswith("cycle,ref_in_s,ref_out_s,fb_s,phase_s")
    assert len(lines) == 1 + len(result.trajectory.pfd_error)
    assert float(lines[1].split(",")[5]) == pytest.approx(result.trajectory.pfd_error[0])


# N STEP

def test_n_step(params):
    result = transient.n_step(params, 20, 22)
    assert result.settle_cycles <= 16
    assert result.overshoot_pct <= 60
    assert np.mean(result.frequency_hz[-8:]) == pytest.approx(22 * 125e6, abs=0.01 * 250e6 / 10)
    # the 10 mV prediction error starts the ring 5 MHz low
    assert result.frequency_hz[0] - 22 * 125e6 == pytest.approx(-5e6, abs=3e6)


def test_phase_response_and_hold(params, point):
    _, codes, gear = point
    response = transient.phase_response(params, codes, -2e-9, 32, gear_step=gear)
    assert len(response) == 32
    assert 1.5e-9 < response[0] < 2e-9
    assert abs(response[-1]) < 15e-12
    trajectory = transient.Simulator(params, codes, gear_step=gear, hold_cycles=0).run(32, 2e-9)
    assert trajectory.ramp_start_cycle == trajectory.lock_cycle


def test_pump_headroom(params):
    up = [transient._headroom(voltage, 1, params) for voltage in (1.0, 2.0, 2.1, 2.2, 2.4)]
    down = [transient._headroom(voltage, -1, params) for voltage in (1.0, 0.5, 0.4, 0.3, 0.1)]
    assert up == pytest.approx([1.0, 1.0, 0.5, 0.0, 0.0])
    assert down == pytest.approx([1.0, 1.0, 0.5, 0.0, 0.0])
    assert transient._headroom(0.3, 1, params) == 1.0 and transient._headroom(2.2, -1, params) == 1.0
