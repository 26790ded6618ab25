from dataclasses import dataclass

import numpy as np

from .series import finite_series
from .wave import WaveError

TOLERANCE = 15e-12  # settle band of the relock row (s)
FINAL_CYCLES = 8  # cycles averaged for the final phase and searched for the residual
NEVER_SETTLED = 1000  # added to the cycle count of a run that never settles


class PhaseError(ValueError):
    pass


@dataclass
class DividedPhase:
    cycle: np.ndarray  # index of the reference edge
    reference: np.ndarray  # reference edge time (s)
    error: np.ndarray  # fb edge minus reference edge (s), positive when fb lags

    def after(self, time):
        """Errors from the first reference edge at or after time onwards."""
        return self.error[self.reference >= time]


def _edges(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise WaveError(f"{name} edges must be a finite one-dimensional list")
    if np.any(np.diff(values) <= 0):
        raise WaveError(f"{name} edges are not strictly increasing")
    return values


def ideal_edges(first, period, end):
    """Edges of an ideal reference from first (s) up to end (s)."""
    if period <= 0:
        raise ValueError("period must be positive")
    return first + period * np.arange(int(np.floor((end - first) / period)) + 1)


# DIVIDED PHASE

def divided_phase(reference, feedback, lag=0.0):
    """Phase error of every fb edge against its reference edge.

    Each fb edge is paired with the reference edge nearest to its own time less
    lag (s), so errors from lag - T/2 to lag + T/2 are told apart. Set lag to
    the expected fb lag when fb is compared with a reference ahead of the one
    the detector sees (ref_in ahead of ref_out by the delay cell). fb edges
    outside that window around the first and last reference edge are dropped.
    Two fb edges on one reference edge, or a reference edge without an fb edge
    between the first and last pair, is a cycle slip or a missing edge and
    raises PhaseError. A phase error that drifts out of the window shows up
    exactly this way, because the pairing then moves to the next edge.
    """
    reference = _edges(reference, "reference")
    feedback = _edges(feedback, "fb")
    if len(reference) < 2:
        raise PhaseError("fewer than two reference edges")
    period = float(np.median(np.diff(reference)))

    shifted = feedback - lag
    inside = (shifted >= reference[0] - period / 2) & (shifted <= reference[-1] + period / 2)
    feedback, shifted = feedback[inside], shifted[inside]
    if len(feedback) == 0:
        raise PhaseError("no fb edge near the reference edges")

    # Nearest reference edge
    upper = np.clip(np.searchsorted(reference, shifted), 1, len(reference) - 1)
    lower = upper - 1
    nearer_upper = (reference[upper] - shifted) < (shifted - reference[lower])
    cycle = np.where(nearer_upper, upper, lower)

    # Slips and missing edges
    step = np.diff(cycle)
    if np.any(step == 0):
        where = int(cycle[np.flatnonzero(step == 0)[0]])
        raise PhaseError(f"two fb edges on reference cycle {where} "
                         f"(t = {reference[where]:.4e} s): fb edge extra or cycle slip")
    if np.any(step > 1):
        where = int(cycle[np.flatnonzero(step > 1)[0]]) + 1
        raise PhaseError(f"no fb edge on reference cycle {where} "
                         f"(t = {reference[where]:.4e} s): fb edge missing or cycle slip")
    return DividedPhase(cycle, reference[cycle], feedback - reference[cycle])


# RING CYCLES PER FB PERIOD

def cycles_per_period(ring_edges, feedback_edges, start):
    """Ring rising edges in every fb period that begins after start (s).

    A period runs from one fb edge to the next. A ring edge that falls exactly
    on an fb edge counts in the period that this edge closes.
    """
    ring = _edges(ring_edges, "ring")
    feedback = _edges(feedback_edges, "fb")
    feedback = feedback[feedback > start]
    if len(feedback) < 2:
        raise PhaseError(f"{len(feedback)} fb edges after {start:.4e} s, at least 2 needed")
    if len(ring) == 0:
        raise PhaseError("no ring edge")
    return np.diff(np.searchsorted(ring, feedback, side="right")).astype(int)


def count_range(counts):
    """Fewest and most ring cycles over the fb periods."""
    counts = np.asarray(counts)
    if counts.ndim != 1 or len(counts) == 0:
        raise PhaseError("no fb period counted")
    if not np.issubdtype(counts.dtype, np.integer):
        raise PhaseError("counts must be whole numbers")
    return int(np.min(counts)), int(np.max(counts))


# CORRECTION SIGN

@dataclass
class Corrections:
    reference: np.ndarray  # reference edge of each judged cycle (s)
    errors: np.ndarray  # fb edge minus reference edge (s), positive when fb lags
    charges: np.ndarray  # change of the filter's charge across the pulse (C)

    @property
    def right(self):
        return np.sign(self.charges) == np.sign(self.errors)

    @property
    def right_share(self):
        return float(np.mean(self.right))

    @property
    def all_right(self):
        return bool(np.all(self.right))


def judged_signs(errors):
    """Judged cycles with fb lagging, with fb leading, and the fewer of the two, from the errors
    (s) of the judged cycles."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise PhaseError("judged errors must be a finite one-dimensional list")
    lagging = int(np.count_nonzero(errors > 0))
    leading = int(np.count_nonzero(errors < 0))
    return lagging, leading, min(lagging, leading)


def filter_charge(c1, vc1, c2, vctrl):
    """Charge (C) held by the loop filter, C1 V_C1 + C2 V_C2, on each time point."""
    if not (np.isfinite(c1) and np.isfinite(c2)) or c1 <= 0 or c2 <= 0:
        raise ValueError("C1 and C2 must be positive")
    vc1 = np.asarray(vc1, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if vc1.shape != vctrl.shape:
        raise WaveError(f"vc1 has {vc1.size} points, vctrl {vctrl.size}")
    return c1 * vc1 + c2 * vctrl


def correction_signs(reference, error, time, charge, floor, guard, reset):
    """Change of the filter's charge across the detector pulse of every cycle.

    reference and error are those of a DividedPhase, and charge (C) is
    C1 V_C1 + C2 V_C2 on time. Use this charge rather than vctrl, because vctrl
    also moves while C1 and C2 share charge through R1. The window of a cycle
    opens guard (s) before the earlier of the two edges and closes guard plus
    reset (s) after the later one. A cycle is judged when its error exceeds
    floor (s) and its window lies inside the waveform, and it is
    right when the charge moves with the sign of the error.
    """
    time = np.asarray(time, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if time.ndim != 1 or len(time) < 2 or not np.all(np.isfinite(time)):
        raise WaveError("time must be a finite one-dimensional waveform")
    if charge.shape != time.shape:
        raise WaveError(f"charge has {charge.size} points, time has {len(time)}")
    if not np.all(np.isfinite(charge)):
        raise WaveError("charge is not finite")
    if np.any(np.diff(time) < 0):
        raise WaveError("time goes backwards")
    reference = _edges(reference, "reference")
    error = np.asarray(error, dtype=float)
    if error.shape != reference.shape or not np.all(np.isfinite(error)):
        raise PhaseError("errors must be finite, one for each reference edge")

    # Pulse windows
    opens = np.minimum(reference, reference + error) - guard
    closes = np.maximum(reference, reference + error) + guard + reset
    judged = (np.abs(error) > floor) & (opens >= time[0]) & (closes < time[-1])
    if np.count_nonzero(judged) < 3:
        raise PhaseError(f"{np.count_nonzero(judged)} cycles with an error over "
                         f"{floor * 1e12:.0f} ps to judge, at least 3 needed")

    charges = np.interp(closes[judged], time, charge) - np.interp(opens[judged], time, charge)
    return Corrections(reference[judged], error[judged], charges)


# SETTLING AND RESIDUAL

def _sequence(phase, final_cycles, least):
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or not np.all(np.isfinite(phase)):
        raise PhaseError("phase must be a finite one-dimensional list")
    if len(phase) < least:
        raise PhaseError(f"{len(phase)} cycles, at least {least} needed")
    return phase, float(np.mean(phase[-final_cycles:]))


def settle_cycles(phase, tolerance=TOLERANCE, final_cycles=FINAL_CYCLES):
    """First cycle index from which the phase stays within tolerance of its final value.

    The final value is the mean of the last final_cycles entries. Every one of
    them must lie inside the band as well, otherwise the run has not settled and
    the count returned is NEVER_SETTLED plus the number of cycles, which fails
    any limit and still shows the run length.
    """
    phase, final = _sequence(phase, final_cycles, 2 * final_cycles)
    outside = np.flatnonzero(np.abs(phase - final) > tolerance)
    first = int(outside[-1]) + 1 if len(outside) else 0
    if first > len(phase) - final_cycles:
        return NEVER_SETTLED + len(phase)
    return first


def residual(phase, final_cycles=FINAL_CYCLES):
    """Worst deviation (s) of the last final_cycles entries from their mean."""
    phase, final = _sequence(phase, final_cycles, final_cycles)
    return float(np.max(np.abs(phase[-final_cycles:] - final)))


# POWER

def average_power(time, supplies, period, cycles=None, end=None):
    """Power (W) delivered by the supplies, averaged over whole reference cycles.

    supplies maps a name to (voltage, current), each a number or a waveform on
    time. ngspice reports a source current as positive when it flows into the
    source's + terminal, so a supply that delivers power reports a negative
    current, and the delivered power is -V I. The window ends at end (default
    the last time point) and spans cycles periods (default as many as fit).
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or not np.all(np.isfinite(time)):
        raise WaveError("time must be a finite one-dimensional waveform")
    if np.any(np.diff(time) < 0):
        raise WaveError("time goes backwards")
    if period <= 0:
        raise ValueError("period must be positive")
    if not supplies:
        raise ValueError("no supply given")

    # Window of whole cycles
    end = time[-1] if end is None else float(end)
    available = int(np.floor((end - time[0]) / period * (1 + 1e-9)))
    if cycles is None:
        cycles = available
    if cycles < 1 or cycles > available or end > time[-1]:
        raise WaveError(f"{cycles} cycles of {period:.4g} s ending at {end:.4g} s "
                        f"do not fit in {time[0]:.4g} to {time[-1]:.4g} s")
    start = end - cycles * period

    # Delivered power
    total = np.zeros(len(time))
    for name, (voltage, current) in supplies.items():
        voltage = np.broadcast_to(np.asarray(voltage, dtype=float), time.shape)
        current = np.asarray(current, dtype=float)
        if current.shape != time.shape:
            raise WaveError(f"{name}: current has {current.size} points, time has {len(time)}")
        if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
            raise WaveError(f"{name}: voltage or current is not finite")
        total -= voltage * current

    # Trapezoid over the window
    inner = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inner], [end]))
    power = np.interp(grid, time, total)
    energy = np.sum((power[1:] + power[:-1]) * np.diff(grid)) / 2
    return float(energy / (end - start))


# PRESET

def preset_error(time, vc1, v_r, release):
    """Distance (V) of vc1 from V_R at the release (s) that ends the preset."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or not np.all(np.isfinite(time)):
        raise WaveError("time must be a finite one-dimensional waveform")
    if np.any(np.diff(time) < 0):
        raise WaveError("time goes backwards")
    offset = []
    for name, values in (("vc1", vc1), ("V_R", v_r)):
        values = np.asarray(values, dtype=float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise WaveError(f"{name} must be finite, one value a time point")
        offset.append(values)
    if not time[0] <= release <= time[-1]:
        raise WaveError(f"release at {release:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return abs(float(np.interp(release, time, offset[0] - offset[1])))


def worst_preset_error(errors):
    """Largest preset error (V) of the runs made. A run that was not made is given as None."""
    made = [error for error in errors if error is not None]
    if not made:
        raise PhaseError("no run has a preset error")
    made = finite_series(made, "preset errors", PhaseError)
    if np.any(made < 0):
        raise PhaseError("a preset error is a distance and can't be negative")
    return float(np.max(made))


# AGREEMENT

def agreement(model, transistors, step, settled=True, final_cycles=FINAL_CYCLES):
    """Largest per-cycle difference of two step responses as a share of the step (%).

    Both responses must start at the step and cover the same number of cycles.
    With settled set, each is taken relative to its own final value (the mean
    of its last final_cycles entries), so a static phase offset of the
    transistors, such as the delay of ref_delay, does not count as a difference.
    """
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.ndim != 1 or transistors.ndim != 1:
        raise PhaseError("responses must be one-dimensional")
    if len(model) != len(transistors):
        raise PhaseError(f"model has {len(model)} cycles, transistors {len(transistors)}")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise PhaseError("responses are not finite")
    if not np.isfinite(step) or step == 0:
        raise PhaseError("step must be finite and non-zero")
    if settled:
        model, final_model = _sequence(model, final_cycles, final_cycles)
        transistors, final_transistors = _sequence(transistors, final_cycles, final_cycles)
        model = model - final_model
        transistors = transistors - final_transistors
    elif len(model) == 0:
        raise PhaseError("empty responses")
    return float(np.max(np.abs(model - transistors)) / abs(step) * 100)
