import numpy as np
import pytest

from model import deadbeat

# Known-answer plant of the specification: (z-1)^2 (z-0.5)
DENOMINATOR = [1.0, -2.5, 2.0, -0.5]
GAINS = [0.5, -2.0, 2.5]


@pytest.fixture
def plant():
    return deadbeat.controllable_canonical(DENOMINATOR)


# KNOWN ANSWER

def test_canonical_form(plant):
    state, control, output = plant
    assert np.array_equal(state, [[0, 1, 0], [0, 0, 1], [0.5, -2.0, 2.5]])
    assert np.array_equal(control, [0, 0, 1])
    assert np.array_equal(output, [1, 0, 0])


def test_controllability_determinant(plant):
    state, control, _ = plant
    assert deadbeat.controllability_determinant(state, control) == pytest.approx(-1.0, abs=1e-12)
    assert deadbeat.is_controllable(state, control)


def test_deadbeat_gains_in_canonical_order(plant):
    state, control, _ = plant
    gains = deadbeat.ackermann(state, control)
    assert np.allclose(gains, GAINS, rtol=0, atol=1e-12)
    assert np.allclose(deadbeat.canonical_gains(DENOMINATOR), GAINS, rtol=0, atol=1e-12)


def test_step_response_settles_in_three_samples(plant):
    state, control, output = plant
    response = deadbeat.step_response(state, control, output, GAINS, 10)
    assert np.allclose(response, [0, 0, 0, 1, 1, 1, 1, 1, 1, 1], rtol=0, atol=1e-12)
    assert deadbeat.settle_samples(response) == 3


@pytest.mark.parametrize("wrong", [
    [-0.5, 2.0, -2.5],  # sign swapped
    [1.0, -4.0, 5.0],  # factor of 2
    [2.5, -2.0, 0.5],  # order reversed
])
def test_wrong_gains_are_not_deadbeat(plant, wrong):
    state, control, _ = plant
    assert not np.allclose(wrong, GAINS, rtol=0, atol=1e-12)
    closed = state - np.outer(control, wrong)
    assert np.max(np.abs(np.linalg.matrix_power(closed, 3))) > 0.1


def test_ackermann_matches_canonical_form_on_other_coordinates(plant):
    state, control, _ = plant
    transform = np.array([[2.0, 1.0, 0.0], [0.0, 1.0, -1.0], [1.0, 0.0, 3.0]])
    physical_state = np.linalg.inv(transform) @ state @ transform
    physical_control = np.linalg.inv(transform) @ control
    gains = deadbeat.ackermann(physical_state, physical_control)
    back = deadbeat.canonical_transform(physical_state, physical_control)
    assert np.allclose(gains @ np.linalg.inv(back), GAINS, atol=1e-9)


def test_general_poles(plant):
    state, control, _ = plant
    poles = [0.5, 0.2 + 0.1j, 0.2 - 0.1j]
    gains = deadbeat.ackermann(state, control, poles)
    placed = np.sort_complex(np.linalg.eigvals(state - np.outer(control, gains)))
    assert np.allclose(placed, np.sort_complex(poles), atol=1e-9)


# GARBLED INPUT

@pytest.mark.parametrize("state, control", [
    (np.eye(3)[:2], np.ones(3)),  # not square
    (np.eye(3), np.ones(2)),  # control of the wrong length
    (np.eye(3), np.ones((3, 2))),  # two inputs
    (np.array([[1.0, np.nan], [0.0, 1.0]]), np.ones(2)),  # not finite
    (np.zeros((0, 0)), np.zeros(0)),  # empty
])
def test_malformed_plant_raises(state, control):
    with pytest.raises(deadbeat.PlantError):
        deadbeat.ackermann(state, control)


def test_uncontrollable_plant_raises():
    state = np.diag([1.0, 0.5, 0.2])
    control = np.array([1.0, 1.0, 0.0])
    assert not deadbeat.is_controllable(state, control)
    with pytest.raises(deadbeat.UncontrollableError):
        deadbeat.ackermann(state, control)
    repeated = np.eye(2)
    with pytest.raises(deadbeat.UncontrollableError):
        deadbeat.ackermann(repeated, np.array([1.0, 1.0]))


@pytest.mark.parametrize("poles", [[0.0, 0.0], [0.1j, 0.2, 0.3], [0.0, 0.0, 0.0, 0.0]])
def test_bad_poles_raise(plant, poles):
    state, control, _ = plant
    with pytest.raises(deadbeat.PlantError):
        deadbeat.ackermann(state, control, poles)


@pytest.mark.parametrize("denominator", [[0.0, 1.0, 2.0], [1.0], [1.0, np.inf, 2.0]])
def test_bad_denominator_raises(denominator):
    with pytest.raises(deadbeat.PlantError):
        deadbeat.controllable_canonical(denominator)


def test_unsettled_response_raises():
    with pytest.raises(deadbeat.PlantError):
        deadbeat.settle_samples([0.0, 0.5, 0.9, 0.99])
