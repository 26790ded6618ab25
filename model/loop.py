import itertools
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

from . import deadbeat
from .params import LoopParams, ParameterError

NARROW_REFERENCE_A = 50e-6  # narrow pump at N = 20 and 500 MHz/V
RAMP_STEPS = 8
NEVER_SETTLED = 1000
CODE_BITS = 6
DEADBEAT = (0.0, 0.0, 0.0)
DESIGN_RADIUS = 0.0  # the double relock pole; zero is the deadbeat set


class DesignError(ValueError):
    pass


# CONTINUOUS PLANT
# States are V_C1 and V_C2 (V, deviations from the lock point) and the divided
# phase lead of fb (s). The input is the PFD pulse width (s), positive for UP.

def continuous(params, relock_a, narrow_a=None, gear_closed=True, loop_gain_error=1.0):
    resistance = params.r1a_ohm if gear_closed else params.r1_ohm
    narrow_a = params.icp_narrow_a if narrow_a is None else narrow_a
    c1, c2 = params.c1_f, params.c2_f
    conductance = 1.0 / resistance
    state = np.array([
        [-conductance / c1, conductance / c1, 0.0],
        [conductance / c2, -conductance / c2, 0.0],
        [0.0, loop_gain_error * params.kvco_hz_per_v * params.period_s / params.n, 0.0],
    ])
    control = np.array([relock_a / c1, narrow_a / c2, 0.0])
    return state, control


# SAMPLED PLANT

@dataclass(frozen=True)
class SampledPlant:
    state: np.ndarray  # sample to sample
    control: np.ndarray  # pulse width at ref_out to the next sample
    phase_row: np.ndarray  # fb lead at the next ref_out, from the states at a sample

    def closed(self, k1, k2, delay_gain_error=1.0):
        """State matrix with the PFD and the state feedback closed."""
        feedback = self.phase_row + delay_gain_error * np.array([k1, k2, 0.0])
        return self.state - np.outer(self.control, feedback)


def sampled(params, relock_a, narrow_a=None, gear_closed=True, sample_delay_s=None,
            loop_gain_error=1.0):
    """Plant sampled at the S/H instant, sample_delay_s after ref_out."""
    sample_delay_s = params.sample_delay_s if sample_delay_s is None else sample_delay_s
    period = params.period_s
    if not 0 <= sample_delay_s < period:
        raise ParameterError(f"sample instant {sample_delay_s:.3g} s is outside the reference cycle")
    state, control = continuous(params, relock_a, narrow_a, gear_closed, loop_gain_error)
    return SampledPlant(
        state=expm(state * period),
        control=expm(state * sample_delay_s) @ control,
        phase_row=expm(state * (period - sample_delay_s))[2],
    )


def pole_radius(matrix):
    return float(np.max(np.abs(np.linalg.eigvals(matrix))))


def pole_miss(matrix, poles):
    """Largest distance of the poles of matrix from the target set, at their best pairing.

    Against the deadbeat set this is the pole radius.
    """
    placed = np.linalg.eigvals(matrix)
    target = np.asarray(poles, dtype=complex)
    if target.shape != placed.shape:
        raise DesignError(f"{len(target)} target poles for a loop of order {len(placed)}")
    return float(min(np.max(np.abs(placed - target[list(order)]))
                     for order in itertools.permutations(range(len(target)))))


# RELOCK DESIGN

@dataclass(frozen=True)
class RelockDesign:
    k1_s_per_v: float  # delay per volt of V_C1 - V_R
    k2_s_per_v: float  # delay per volt of V_C2 - V_R
    relock_a: float
    narrow_a: float
    controllability_det: float
    canonical_gains: np.ndarray  # gains in controllable canonical order
    poles: tuple  # closed-loop poles placed


def narrow_current(params):
    """Narrow pump current that calibration sets: 50 uA (N/20)(500 MHz/V / K)."""
    return NARROW_REFERENCE_A * (params.n / 20) * (500e6 / params.kvco_hz_per_v)


def target_poles(radius=None):
    """One pole at z = 0 and a double pole at z = radius (DESIGN_RADIUS by default).

    The third pole is the filter's own (R1a against C1 and C2 in series, about z = 0.006), which
    the feedback can move only with k2 far past its code range, so it stays at the origin. A
    radius of zero is the deadbeat set.
    """
    radius = DESIGN_RADIUS if radius is None else radius
    if not (np.isfinite(radius) and 0 <= radius < 1):
        raise DesignError(f"pole radius must lie from 0 to below 1, got {radius}")
    return (0.0, float(radius), float(radius))


def design_relock(params, narrow_a=None, sample_delay_s=None, poles=None):
    """Relock pump and feedback gains that put the three sampled poles at poles.

    poles defaults to target_poles(DESIGN_RADIUS). Ackermann's formula on the
    sampled plant gives the whole feedback row. Its phase entry is fixed at one
    by the PFD itself, which the relock pump current sets, so the current is
    solved first and k1, k2 follow.
    """
    narrow_a = narrow_current(params) if narrow_a is None else narrow_a
    poles = tuple(target_poles() if poles is None else np.atleast_1d(poles).tolist())
    if len(poles) != 3:
        raise DesignError(f"the relock loop has three poles, {len(poles)} given")

    def row(relock_a):
        plant = sampled(params, relock_a, narrow_a, True, sample_delay_s)
        return plant, deadbeat.ackermann(plant.state, plant.control, poles)

    def phase_entry(relock_a):
        return row(relock_a)[1][2] - 1.0

    low, high = 1e-7, 1.0
    if phase_entry(low) * phase_entry(high) > 0:
        raise DesignError(f"no relock pump current places the poles at {poles} with the PFD gain")
    relock_a = brentq(phase_entry, low, high, xtol=1e-15, rtol=1e-13)

    plant, gains = row(relock_a)
    feedback = gains - plant.phase_row
    transform = deadbeat.canonical_transform(plant.state, plant.control)
    return RelockDesign(
        k1_s_per_v=float(feedback[0]),
        k2_s_per_v=float(feedback[1]),
        relock_a=float(relock_a),
        narrow_a=float(narrow_a),
        controllability_det=deadbeat.controllability_determinant(plant.state, plant.control),
        canonical_gains=gains @ np.linalg.inv(transform),
        poles=poles,
    )


def relock_matrix(params, k1, k2, relock_a, narrow_a, gear_closed=True, sample_delay_s=None,
                  loop_gain_error=1.0, delay_gain_error=1.0):
    plant = sampled(params, relock_a, narrow_a, gear_closed, sample_delay_s, loop_gain_error)
    return plant.closed(k1, k2, delay_gain_error)


def relock_radius(params, k1, k2, relock_a, narrow_a, **options):
    return pole_radius(relock_matrix(params, k1, k2, relock_a, narrow_a, **options))


# NARROW LOOP

def narrow_loop_gain(params, frequency_hz, narrow_a=None):
    """Sampled open-loop gain from PFD pulse width to fb lead at the next edge."""
    narrow_a = narrow_current(params) if narrow_a is None else narrow_a
    state, control = continuous(params, 0.0, narrow_a, gear_closed=False)
    step = expm(state * params.period_s)
    z = np.exp(2j * np.pi * np.asarray(frequency_hz) * params.period_s)
    row = np.array([0.0, 0.0, 1.0])
    return complex(row @ np.linalg.solve(z * np.eye(3) - step, step @ control))


def narrow_loop(params, narrow_a=None):
    """Unity-gain frequency (Hz) and phase margin (degrees) of the sampled narrow loop."""
    def excess(frequency):
        return abs(narrow_loop_gain(params, frequency, narrow_a)) - 1.0

    low, high = 1e3, 0.45 * params.fref_hz
    if excess(low) < 0 or excess(high) > 0:
        raise DesignError("narrow loop gain does not cross unity below fref/2")
    unity = brentq(excess, low, high, xtol=1.0)
    angle = np.degrees(np.angle(narrow_loop_gain(params, unity, narrow_a)))
    margin = 180.0 + angle if angle <= 0 else angle - 180.0
    return float(unity), float(margin)


# CODES

@dataclass(frozen=True)
class Codes:
    k1: int  # signed
    k2: int  # signed
    boost: int
    icp: int


def to_twos_complement(value, bits=CODE_BITS):
    if not -(1 << (bits - 1)) <= value < (1 << (bits - 1)):
        raise ValueError(f"{value} does not fit {bits}-bit two's complement")
    return value & ((1 << bits) - 1)


def from_twos_complement(word, bits=CODE_BITS):
    if not 0 <= word < (1 << bits):
        raise ValueError(f"{word} is not a {bits}-bit word")
    return word - (1 << bits) if word >> (bits - 1) else word


def _round(value, lsb, low, high, name, clamp=False):
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    code = int(np.floor(value / lsb + 0.5))
    if clamp:
        code = min(max(code, low), high)
    if not low <= code <= high:
        raise ValueError(f"{name} = {value:.4g} needs code {code}, outside {low} to {high}")
    return code


def gains_to_codes(params, k1_s_per_v, k2_s_per_v, relock_a, narrow_a, clamp=False):
    """Nearest codes. k1 and k2 are divided by the delay gain that calibration measures.

    A code out of its range raises, or with clamp is held at the end of the range.
    """
    signed = 1 << (CODE_BITS - 1)
    gain = params.delay_gain
    return Codes(
        k1=_round(k1_s_per_v / gain, params.k1_lsb_s_per_v, -signed, signed - 1, "k1", clamp),
        k2=_round(k2_s_per_v / gain, params.k2_lsb_s_per_v, -signed, signed - 1, "k2", clamp),
        boost=_round(relock_a, params.boost_lsb_a, 0, 63, "relock pump", clamp),
        icp=_round(narrow_a, params.icp_lsb_a, 0, 127, "narrow pump", clamp),
    )


def codes_to_gains(params, codes):
    """(k1, k2, relock pump, narrow pump) in s/V, s/V, A, A, through the delay gain."""
    gain = params.delay_gain
    return (codes.k1 * params.k1_lsb_s_per_v * gain, codes.k2 * params.k2_lsb_s_per_v * gain,
            codes.boost * params.boost_lsb_a, codes.icp * params.icp_lsb_a)


def code_radius(params, codes, **options):
    k1, k2, relock_a, narrow_a = codes_to_gains(params, codes)
    return relock_radius(params, k1, k2, relock_a, narrow_a, **options)


def code_pole_miss(params, codes, poles, **options):
    return pole_miss(relock_matrix(params, *codes_to_gains(params, codes), **options), poles)


def best_codes(params, design, clamp=False):
    """Codes within one LSB of the nearest ones whose poles come closest to the design's."""
    nearest = gains_to_codes(params, design.k1_s_per_v, design.k2_s_per_v, design.relock_a,
                             design.narrow_a, clamp)
    best, miss = nearest, code_pole_miss(params, nearest, design.poles)
    for step_k1 in (-1, 0, 1):
        for step_k2 in (-1, 0, 1):
            for step_boost in (-1, 0, 1):
                candidate = Codes(nearest.k1 + step_k1, nearest.k2 + step_k2,
                                  nearest.boost + step_boost, nearest.icp)
                try:
                    to_twos_complement(candidate.k1)
                    to_twos_complement(candidate.k2)
                except ValueError:
                    continue
                if not 0 <= candidate.boost <= 63:
                    continue
                value = code_pole_miss(params, candidate, design.poles)
                if value < miss - 1e-12:
                    best, miss = candidate, value
    return best


# HANDOVER RAMP

def ramp_scales(steps=RAMP_STEPS):
    """Share of k1, k2 and the relock pump left at each ramp step, ending at zero."""
    return [(steps - step) / steps for step in range(1, steps + 1)]


def ramp_radii(params, codes, gear_step, steps=RAMP_STEPS):
    """Pole radius at each ramp step, the gear opening at ramp step gear_step (1 first)."""
    k1, k2, relock_a, narrow_a = codes_to_gains(params, codes)
    radii = []
    for step, scale in enumerate(ramp_scales(steps), start=1):
        radii.append(relock_radius(params, scale * k1, scale * k2, scale * relock_a, narrow_a,
                                   gear_closed=step < gear_step))
    return radii


def gear_step(params, codes, steps=RAMP_STEPS):
    """Ramp step at which to open the gear.

    Chosen for the least largest radius through the ramp, then for the least
    radius at the step itself, so that the switch charge meets a quick loop.
    """
    best, key = None, None
    for step in range(1, steps + 1):
        radii = ramp_radii(params, codes, step, steps)
        candidate = (round(max(radii), 6), radii[step - 1])
        if key is None or candidate < key:
            best, key = step, candidate
    return best


# SETTLING

def settle_index(values, tolerance, final_cycles=8):
    """First index from which values stay within tolerance of the mean of the last final_cycles.

    A run that is still outside the band in its last final_cycles returns
    NEVER_SETTLED plus its length, which fails any limit and shows the length.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 * final_cycles or not np.all(np.isfinite(values)):
        raise ValueError(f"need at least {2 * final_cycles} finite values")
    final = float(np.mean(values[-final_cycles:]))
    outside = np.flatnonzero(np.abs(values - final) > tolerance)
    first = int(outside[-1]) + 1 if len(outside) else 0
    if first > len(values) - final_cycles:
        return NEVER_SETTLED + len(values)
    return first


def design_point(params=None, clamp=False, poles=None):
    """Design, codes and gear step of a parameter set, the nominal one by default."""
    params = params if params is not None else LoopParams()
    design = design_relock(params, poles=poles)
    codes = best_codes(params, design, clamp)
    return design, codes, gear_step(params, codes)
