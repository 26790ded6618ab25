import numpy as np
import pytest

from model import deadbeat, loop
from model.params import LoopParams


OFFSET = 0.25  # a double pole off the origin


@pytest.fixture(scope="module")
def params():
    return LoopParams()


@pytest.fixture(scope="module")
def design(params):
    return loop.design_relock(params, poles=loop.DEADBEAT)


@pytest.fixture(scope="module")
def offset_design(params):
    return loop.design_relock(params, poles=loop.target_poles(OFFSET))


# NARROW LOOP

def test_narrow_loop_bandwidth_and_margin(params):
    unity, margin = loop.narrow_loop(params)
    assert unity == pytest.approx(6.25e6, rel=0.02)
    assert margin == pytest.approx(60.0, abs=1.0)


def test_narrow_loop_follows_pump_current(params):
    unity, margin = loop.narrow_loop(params, narrow_a=100e-6)
    assert unity > 1.5 * 6.25e6
    assert margin < 55.0


def test_narrow_plant_has_double_pole_at_one(params):
    poles = np.sort(np.abs(np.linalg.eigvals(loop.sampled(params, 0.0, gear_closed=False).state)))
    third = np.exp(-params.period_s * (params.c1_f + params.c2_f)
                   / (params.r1_ohm * params.c1_f * params.c2_f))
    assert np.allclose(poles, [third, 1.0, 1.0], atol=1e-6)


# DEADBEAT ON THE PHYSICAL PLANT

def test_relock_poles_at_origin(params, design):
    plant = loop.sampled(params, design.relock_a, design.narrow_a)
    closed = plant.closed(design.k1_s_per_v, design.k2_s_per_v)
    assert loop.pole_radius(closed) < 1e-4
    nanoseconds = np.diag([1.0, 1.0, 1e9])
    settled = nanoseconds @ np.linalg.matrix_power(closed, 3) @ np.linalg.inv(nanoseconds)
    assert np.max(np.abs(settled)) < 1e-6


def test_relock_design_point(design):
    # Narrow pump charge included, so the relock pump is Icp short of the 2.02 mA total.
    assert design.relock_a == pytest.approx(1.972e-3, rel=2e-3)
    assert design.k1_s_per_v == pytest.approx(1.664e-9, rel=2e-3)
    assert design.k2_s_per_v == pytest.approx(0.1282e-9, rel=2e-3)
    assert design.controllability_det != 0


def test_relock_gains_in_canonical_order(params, design):
    plant = loop.sampled(params, design.relock_a, design.narrow_a)
    expected = deadbeat.canonical_gains(np.poly(plant.state))
    assert np.allclose(design.canonical_gains, expected, atol=1e-9)
    # (z-1)^2 (z-p) with p from R1a and the series C1, C2
    assert np.allclose(np.sort(np.abs(np.linalg.eigvals(plant.state)))[1:], [1, 1], atol=1e-6)


def test_relock_scales_with_n_over_k(params, design):
    wider = loop.design_relock(params.scaled(n=24, kvco_hz_per_v=400e6), poles=loop.DEADBEAT)
    assert wider.relock_a / design.relock_a == pytest.approx(24 / 20 * 500 / 400, rel=1e-6)
    assert wider.k1_s_per_v / design.k1_s_per_v == pytest.approx(20 / 24 * 400 / 500, rel=1e-6)
    assert wider.k2_s_per_v / design.k2_s_per_v == pytest.approx(20 / 24 * 400 / 500, rel=1e-6)


def test_wrong_gains_leave_origin(params, design):
    gains = (design.k1_s_per_v, design.k2_s_per_v, design.relock_a, design.narrow_a)
    for wrong in [(-gains[0], gains[1]), (2 * gains[0], gains[1]), (gains[1], gains[0])]:
        assert loop.relock_radius(params, *wrong, *gains[2:]) > 0.1
    assert loop.relock_radius(params, *gains[:2], 2 * gains[2], gains[3]) > 0.1


def test_sample_instant_outside_cycle_raises(params, design):
    with pytest.raises(ValueError):
        loop.sampled(params, design.relock_a, sample_delay_s=params.period_s)


# DESIGN TARGET

def test_default_target_is_deadbeat(params, design):
    assert loop.target_poles() == loop.DEADBEAT
    assert loop.design_relock(params).poles == design.poles == loop.DEADBEAT


@pytest.mark.parametrize("target", [
    (0.0, 0.25, 0.25),
    (0.0, 0.4, 0.4),
    (0.0, 0.3 + 0.15j, 0.3 - 0.15j),
], ids=["double_025", "double_040", "complex"])
def test_closed_loop_poles_at_target(params, target):
    design = loop.design_relock(params, poles=target)
    closed = loop.relock_matrix(params, design.k1_s_per_v, design.k2_s_per_v, design.relock_a, design.narrow_a)
    # (z)(z - 0.25)^2 is z^3 - 0.5 z^2 + 0.0625 z
    assert np.allclose(np.poly(closed), np.poly(target).real, rtol=0, atol=1e-9)
    placed = np.sort_complex(np.linalg.eigvals(closed))
    assert np.allclose(placed, np.sort_complex(np.asarray(target, dtype=complex)), rtol=0, atol=1e-4)
    assert loop.pole_miss(closed, target) < 1e-4
    assert loop.pole_radius(closed) == pytest.approx(max(abs(np.asarray(target))), abs=1e-4)


def test_double_pole_known_polynomial(params, offset_design):
    closed = loop.relock_matrix(params, offset_design.k1_s_per_v, offset_design.k2_s_per_v,
                                offset_design.relock_a, offset_design.narrow_a)
    radius = OFFSET
    assert np.allclose(np.poly(closed), [1.0, -2 * radius, radius ** 2, 0.0], rtol=0, atol=1e-9)


def test_target_moves_the_gains(params, design, offset_design):
    # Poles off the origin need less relock pump, so more delay per volt for the same PFD gain.
    assert offset_design.relock_a < 0.7 * design.relock_a
    assert offset_design.k1_s_per_v > 1.3 * design.k1_s_per_v
    plant = loop.sampled(params, offset_design.relock_a, offset_design.narrow_a)
    expected = deadbeat.canonical_gains(np.poly(plant.state), offset_design.poles)
    assert np.allclose(offset_design.canonical_gains, expected, atol=1e-9)


@pytest.mark.parametrize("radius", [-0.1, 1.0, float("nan")])
def test_bad_radius_raises(radius):
    with pytest.raises(loop.DesignError):
        loop.target_poles(radius)


def test_wrong_number_of_poles_raises(params):
    with pytest.raises(loop.DesignError):
        loop.design_relock(params, poles=(0.2, 0.2))
    with pytest.raises(loop.DesignError):
        loop.pole_miss(np.diag([0.1, 0.3, 0.5]), (0.1, 0.3))


def test_pole_miss_pairs_the_poles():
    matrix = np.diag([0.1, 0.3, 0.5])
    assert loop.pole_miss(matrix, (0.5, 0.1, 0.3)) == pytest.approx(0.0, abs=1e-12)
    assert loop.pole_miss(matrix, (0.3, 0.5, 0.1)) == pytest.approx(0.0, abs=1e-12)
    assert loop.pole_miss(matrix, (0.1, 0.3, 0.6)) == pytest.approx(0.1)
    assert loop.pole_miss(matrix, (0.6, 0.3, 0.1)) == pytest.approx(0.1)
    assert loop.pole_miss(matrix, loop.DEADBEAT) == pytest.approx(loop.pole_radius(matrix))


def test_best_codes_near_target(params, offset_design):
    nearest = loop.gains_to_codes(params, offset_design.k1_s_per_v, offset_design.k2_s_per_v,
                                  offset_design.relock_a, offset_design.narrow_a)
    best = loop.best_codes(params, offset_design)
    assert loop.code_pole_miss(params, best, offset_design.poles) \
        <= loop.code_pole_miss(params, nearest, offset_design.poles)
    assert loop.code_pole_miss(params, best, offset_design.poles) < 0.1


# HANDOVER RAMP

def test_ramp_radius_and_gear_step(params, design):
    codes = loop.best_codes(params, design)
    step = loop.gear_step(params, codes)
    radii = loop.ramp_radii(params, codes, step)
    assert len(radii) == 8
    assert max(radii) < 0.93
    for other in range(1, 9):
        assert max(loop.ramp_radii(params, codes, other)) >= max(radii) - 1e-6


def test_ramp_at_the_default_target(params):
    _, codes, step = loop.design_point(params)
    radii = loop.ramp_radii(params, codes, step)
    assert max(radii) < 0.93
    for other in range(1, 9):
        assert max(loop.ramp_radii(params, codes, other)) >= max(radii) - 1e-6


# CODES

def test_codes_of_nominal_gains(params):
    codes = loop.gains_to_codes(params, 1.8e-9, 0.13e-9, 2.0e-3, 50e-6)
    assert codes == loop.Codes(k1=14, k2=10, boost=31, icp=25)
    negative = loop.gains_to_codes(params, -1.0e-9, -0.2e-9, 0.0, 10e-6)
    assert (negative.k1, negative.k2, negative.boost, negative.icp) == (-8, -16, 0, 5)


def test_codes_round_trip(params, design):
    codes = loop.gains_to_codes(params, design.k1_s_per_v, design.k2_s_per_v, design.relock_a,
                                design.narrow_a)
    gains = loop.codes_to_gains(params, codes)
    assert loop.gains_to_codes(params, *gains) == codes
    assert gains[0] == pytest.approx(design.k1_s_per_v, abs=params.k1_lsb_s_per_v)
    assert gains[1] == pytest.approx(design.k2_s_per_v, abs=params.k2_lsb_s_per_v)
    assert gains[2] == pytest.approx(design.relock_a, abs=params.boost_lsb_a)


def test_twos_complement():
    assert [loop.to_twos_complement(value) for value in (0, 1, 31, -1, -32)] == [0, 1, 31, 63, 32]
    assert [loop.from_twos_complement(word) for word in (0, 1, 31, 63, 32)] == [0, 1, 31, -1, -32]
    for value in range(-32, 32):
        assert loop.from_twos_complement(loop.to_twos_complement(value)) == value


@pytest.mark.parametrize("value", [32, -33])
def test_code_out_of_range_raises(value):
    with pytest.raises(ValueError):
        loop.to_twos_complement(value)


def test_gain_out_of_range_raises(params):
    with pytest.raises(ValueError):
        loop.gains_to_codes(params, 4.1e-9, 0.0, 1e-3, 50e-6)
    with pytest.raises(ValueError):
        loop.gains_to_codes(params, float("nan"), 0.0, 1e-3, 50e-6)
    with pytest.raises(ValueError):
        loop.from_twos_complement(64)


def test_best_codes_beat_nearest(params, design):
    nearest = loop.gains_to_codes(params, design.k1_s_per_v, design.k2_s_per_v, design.relock_a,
                                  design.narrow_a)
    best = loop.best_codes(params, design)
    assert abs(best.k1 - nearest.k1) <= 1 and abs(best.k2 - nearest.k2) <= 1
    assert abs(best.boost - nearest.boost) <= 1
    assert loop.code_radius(params, best) <= loop.code_radius(params, nearest)
    assert loop.code_radius(params, best) < 0.2


# SETTLING

def test_settle_index():
    assert loop.settle_index([5.0, -3.0, 0.2, 0.1] + [0.0] * 16, 0.5) == 2
    assert loop.settle_index([0.2, 0.1, -3.0, 5.0] + [0.0] * 16, 0.5) == 4
    assert loop.settle_index([0.0] * 20 + [1.0], 0.5) == loop.NEVER_SETTLED + 21
    with pytest.raises(ValueError):
        loop.settle_index([0.0] * 19 + [float("nan")], 0.5)
    with pytest.raises(ValueError):
        loop.settle_index([0.0] * 5, 0.5)


def test_codes_past_their_range_raise_or_clamp():
    params = LoopParams()
    # 4.3 mA needs boost 67 at 64 uA a code, and -5 ns/V needs k1 -40
    with pytest.raises(ValueError, match="relock pump"):
        loop.gains_to_codes(params, 1.6e-9, 0.13e-9, 4.3e-3, 50e-6)
    codes = loop.gains_to_codes(params, -5e-9, 0.13e-9, 4.3e-3, 50e-6, clamp=True)
    assert (codes.k1, codes.k2, codes.boost, codes.icp) == (-32, 10, 63, 25)
    codes = loop.gains_to_codes(params, 5e-9, -1e-9, 0.0, 50e-6, clamp=True)
    assert (codes.k1, codes.k2, codes.boost) == (31, -32, 0)
