from dataclasses import replace

import numpy as np
import pytest

from model import loop, transient
from model.params import LoopParams


@pytest.fixture(scope="module")
def params():
    return LoopParams()


@pytest.fixture(scope="module")
def point(params):
    return loop.design_point(params)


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

def test_small_step_follows_sampled_model(params, point):
    design, codes, _ = point
    quiet = params.scaled(gear_charge_vc1_c=0.0, gear_charge_vctrl_c=0.0)
    gains = (design.k1_s_per_v, design.k2_s_per_v, design.relock_a, design.narrow_a)
    size = 10e-12
    trajectory = transient.Simulator(quiet, codes, gains=gains).run(12, reference_step_s=size)

    plant = loop.sampled(quiet, design.relock_a, design.narrow_a)
    feedback = plant.phase_row + np.array([design.k1_s_per_v, design.k2_s_per_v, 0.0])
    state = np.array([0.0, 0.0, size])
    expected = []
    for _ in range(6):
        error = -feedback @ state
        expected.append(error)
        state = plant.state @ state + plant.control * error
    assert np.allclose(trajectory.pfd_error[:6], expected, rtol=0, atol=0.02 * size)
    assert expected[1] == pytest.approx(size, rel=0.05)
    assert np.all(np.abs(expected[3:]) < 1e-3 * size)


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
