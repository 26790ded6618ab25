import numpy as np
from control import acker as control_acker, ctrb as control_ctrb

RANK_TOLERANCE = 1e-9  # least singular value of the scaled controllability matrix


class PlantError(ValueError):
    pass


class UncontrollableError(PlantError):
    pass


# INPUT CHECKS

def _system(state, control):
    state = np.asarray(state, dtype=float)
    control = np.asarray(control, dtype=float)
    if state.ndim != 2 or state.shape[0] != state.shape[1] or state.shape[0] == 0:
        raise PlantError(f"state matrix must be square, got shape {state.shape}")
    order = state.shape[0]
    if control.shape not in ((order,), (order, 1)):
        raise PlantError(f"control vector must have {order} entries, got shape {control.shape}")
    if not (np.all(np.isfinite(state)) and np.all(np.isfinite(control))):
        raise PlantError("plant contains a value that is not finite")
    return state, control.reshape(order)


def _monic(coefficients, name):
    coefficients = np.asarray(coefficients, dtype=float)
    if coefficients.ndim != 1 or len(coefficients) < 2:
        raise PlantError(f"{name} needs at least two coefficients")
    if not np.all(np.isfinite(coefficients)):
        raise PlantError(f"{name} contains a value that is not finite")
    if coefficients[0] == 0:
        raise PlantError(f"{name} has a zero leading coefficient")
    return coefficients / coefficients[0]


# CONTROLLABILITY

def controllability_matrix(state, control):
    """[G, F G, ..., F^(n-1) G] for x[k+1] = F x[k] + G u[k]."""
    state, control = _system(state, control)
    return control_ctrb(state, control[:, None])


def controllability_determinant(state, control):
    return float(np.linalg.det(controllability_matrix(state, control)))


def _balance(state, control):
    """Diagonal D that brings the rows of the controllability matrix to unit norm.

    The states of the physical loop differ by nine decades (volts against
    seconds), so rank tests and Ackermann's solve run on x' = D x.
    """
    norms = np.linalg.norm(controllability_matrix(state, control), axis=1)
    if np.any(norms == 0):
        return None
    return np.diag(1.0 / norms)


def is_controllable(state, control, tolerance=RANK_TOLERANCE):
    state, control = _system(state, control)
    scale = _balance(state, control)
    if scale is None:
        return False
    singular = np.linalg.svd(scale @ controllability_matrix(state, control), compute_uv=False)
    return bool(singular[-1] > tolerance * singular[0])


# CANONICAL FORM

def controllable_canonical(denominator, numerator=None):
    """Controllable canonical form of numerator(z) / denominator(z).

    The state matrix is the companion matrix with the negated coefficients in
    its last row, the control vector is [0 ... 0 1], and the output row holds
    the numerator coefficients in ascending powers. Returns (F, G, C).
    """
    denominator = _monic(denominator, "denominator")
    order = len(denominator) - 1
    state = np.eye(order, k=1)
    state[-1, :] = -denominator[:0:-1]
    control = np.zeros(order)
    control[-1] = 1.0

    output = np.zeros(order)
    if numerator is None:
        output[0] = 1.0
    else:
        numerator = np.atleast_1d(np.asarray(numerator, dtype=float)) / np.asarray(denominator[0])
        if numerator.ndim != 1 or len(numerator) > order:
            raise PlantError("numerator must be of lower degree than the denominator")
        output[:len(numerator)] = numerator[::-1]
    return state, control, output


def canonical_transform(state, control):
    """Matrix T with x_canonical = T x, for a controllable plant."""
    state, control = _system(state, control)
    if not is_controllable(state, control):
        raise UncontrollableError("plant is not controllable")
    physical = controllability_matrix(state, control)
    canonical_state, canonical_control, _ = controllable_canonical(np.poly(state))
    canonical = controllability_matrix(canonical_state, canonical_control)
    return canonical @ np.linalg.inv(physical)


# POLE PLACEMENT

def desired_polynomial(poles):
    """Monic characteristic polynomial with real coefficients, highest power first."""
    poles = np.atleast_1d(np.asarray(poles, dtype=complex))
    if poles.ndim != 1 or not np.all(np.isfinite(poles)):
        raise PlantError("poles must be a finite one-dimensional list")
    coefficients = np.poly(poles)
    if np.max(np.abs(coefficients.imag)) > 1e-9 * max(1.0, np.max(np.abs(coefficients.real))):
        raise PlantError("complex poles must come in conjugate pairs")
    return coefficients.real


def ackermann(state, control, poles=None):
    """State feedback row K, with u = -K x, placing the poles of F - G K.

    poles defaults to all of them at the origin (desired polynomial z^n), which
    is the deadbeat case.
    """
    state, control = _system(state, control)
    order = state.shape[0]
    if poles is None:
        poles = np.zeros(order)
    desired = desired_polynomial(poles)
    if len(desired) != order + 1:
        raise PlantError(f"{len(desired) - 1} poles given for a plant of order {order}")
    if not is_controllable(state, control):
        raise UncontrollableError("plant is not controllable, its poles cannot all be placed")

    # Ackermann on the balanced plant, K = K' D
    scale = _balance(state, control)
    balanced_state = scale @ state @ np.linalg.inv(scale)
    balanced_control = scale @ control
    gains = np.asarray(control_acker(balanced_state, balanced_control[:, None], np.atleast_1d(poles)),
                       dtype=float)
    return gains.reshape(order) @ scale


def canonical_gains(denominator, poles=None):
    """Gains in controllable canonical order: desired minus plant coefficients, z^0 first."""
    plant = _monic(denominator, "denominator")
    order = len(plant) - 1
    desired = desired_polynomial(np.zeros(order) if poles is None else poles)
    if len(desired) != order + 1:
        raise PlantError(f"{len(desired) - 1} poles given for a plant of order {order}")
    return (desired - plant)[:0:-1]


# RESPONSE

def step_response(state, control, output, gains, samples):
    """Output of the loop u = r - K x for a unit step r, scaled to unit final value."""
    state, control = _system(state, control)
    closed = state - np.outer(control, gains)
    response = []
    x = np.zeros(state.shape[0])
    for _ in range(samples):
        response.append(float(np.asarray(output) @ x))
        x = closed @ x + control
    response = np.array(response)
    final = np.asarray(output) @ np.linalg.solve(np.eye(len(x)) - closed, control)
    if final == 0:
        raise PlantError("closed loop has no step response at its output")
    return response / final


def settle_samples(response, final=1.0, tolerance=1e-9):
    """First sample from which the response stays within tolerance of final."""
    response = np.asarray(response, dtype=float)
    outside = np.flatnonzero(np.abs(response - final) > tolerance)
    if len(outside) and outside[-1] == len(response) - 1:
        raise PlantError("response has not settled by its last sample")
    return int(outside[-1]) + 1 if len(outside) else 0
