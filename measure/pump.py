from dataclasses import dataclass

import numpy as np

from .edges import crossings
from .series import finite_series
from .wave import WaveError

RAMP_STEPS = 8  # the relock pump runs at (RAMP_STEPS - r) / RAMP_STEPS of its current at ramp r
DEAD_SHARE = 0.5  # a cycle that moved less than this share of the fitted charge is dead


class ChargeError(ValueError):
    pass


def _vector(values, name):
    return finite_series(values, name, ChargeError)


def _pairs(errors, charges):
    errors = _vector(errors, "errors")
    charges = _vector(charges, "charges")
    if errors.shape != charges.shape:
        raise ChargeError(f"{len(errors)} errors against {len(charges)} charges")
    return errors, charges


def _waveform(time, current):
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2:
        raise WaveError("time and current must be one-dimensional, of equal length, two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise WaveError("time or current is not finite")
    if np.any(np.diff(time) <= 0):
        raise WaveError("time does not increase")
    return time, current


# CHARGE PER CYCLE

def cycle_charges(time, current, starts, stops):
    """Charge (C) of current (A) over each window [start, stop] (s), by the trapezoid rule.

    The window ends are interpolated, so the result does not depend on where the simulator put
    its time points. A window outside the waveform raises WaveError.
    """
    time, current = _waveform(time, current)
    starts, stops = np.atleast_1d(np.asarray(starts, dtype=float)), np.atleast_1d(np.asarray(stops, dtype=float))
    if starts.shape != stops.shape:
        raise WaveError("windows need as many starts as stops")
    charges = []
    for start, stop in zip(starts, stops):
        if not start < stop:
            raise WaveError(f"window {start:.4g} to {stop:.4g} s is empty")
        if start < time[0] or stop > time[-1]:
            raise WaveError(f"window {start:.4g} to {stop:.4g} s lies outside the run "
                            f"({time[0]:.4g} to {time[-1]:.4g} s)")
        inside = (time > start) & (time < stop)
        t = np.concatenate(([start], time[inside], [stop]))
        i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
        charges.append(float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2))
    return np.array(charges)


def half_charge_time(time, current, start, stop):
    """Instant (s) in [start, stop] at which the charge of current since start first reaches half its total.

    A window whose total charge is not clear of the charge of the largest swing in it, so that half of
    it means nothing, raises ChargeError.
    """
    total = cycle_charges(time, current, [start], [stop])[0]
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    running = np.concatenate(([0.0], np.cumsum((i[1:] + i[:-1]) * np.diff(t) / 2)))
    if abs(total) <= 0.5 * np.max(np.abs(running)):
        raise ChargeError(f"window {start:.4g} to {stop:.4g} s holds no clear charge ({total:.3g} C)")
    k = int(np.flatnonzero(running / total >= 0.5)[0])

    # The current is linear inside a step, so the charge there is quadratic in time.
    need = (0.5 * total - running[k - 1]) / total
    step = t[k] - t[k - 1]
    first, slope = i[k - 1] / total, (i[k] - i[k - 1]) / step / total
    if abs(slope) * step < 1e-9 * abs(first) or slope == 0:
        return float(t[k - 1] + need / first)
    root = np.sqrt(max(first * first + 2 * slope * need, 0.0))
    tau = 2 * need / (first + root) if first >= 0 else (root - first) / slope
    return float(t[k - 1] + min(max(tau, 0.0), step))


def charge_latencies(edges, midpoints):
    """Time from each detector edge (s) to the middle of its cycle's charge (s), which must come later."""
    edges = _vector(edges, "edges")
    midpoints = _vector(midpoints, "midpoints")
    if edges.shape != midpoints.shape:
        raise ChargeError(f"{len(edges)} edges against {len(midpoints)} charge midpoints")
    latencies = midpoints - edges
    if np.any(latencies <= 0):
        raise ChargeError("a charge midpoint comes before its detector edge")
    return latencies


def relock_latencies(time, current, detector_time, up, dn, level, errors, starts, stops):
    """Time (s) from the leading detector edge to the middle of the charge, one value a cycle.

    The leading edge is UP's first rise through level in the window for a positive error and DN's
    for a negative one. current is sampled on time, and up and dn on detector_time.
    """
    errors = _vector(errors, "errors")
    starts, stops = _vector(starts, "starts"), _vector(stops, "stops")
    if not errors.shape == starts.shape == stops.shape:
        raise ChargeError("one error, start and stop a cycle")
    if np.any(errors == 0):
        raise ChargeError("a cycle without error has no leading edge")
    rises = {sign: crossings(detector_time, wave, level, "rising") for sign, wave in ((1, up), (-1, dn))}
    edges, middles = [], []
    for error, start, stop in zip(errors, starts, stops):
        inside = [t for t in rises[int(np.sign(error))] if start <= t <= stop]
        if not inside:
            raise ChargeError(f"no detector edge between {start:.4g} and {stop:.4g} s")
        edges.append(inside[0])
        middles.append(half_charge_time(time, current, start, stop))
    return charge_latencies(edges, middles)


# RELOCK DELAY

def side_of(error):
    """Pump that leads a cycle of the given phase error, "up" when fb lags and "dn" when it leads."""
    if not np.isfinite(error) or error == 0:
        raise ChargeError("a cycle without a finite, nonzero error has no leading side")
    return "up" if error > 0 else "dn"


@dataclass
class RelockDelay:
    latency: dict  # side to detector edge to the middle of the charge (s)
    delay: dict  # side to latency less half the pulse (s)

    @property
    def worst_latency(self):
        return max(self.latency.values())

    @property
    def worst_delay(self):
        return max(self.delay.values())


def relock_delay(errors, latencies):
    """Latency and pure delay of one UP cycle and one DN cycle, in the order of the errors.

    The charge of a pulse |e| wide is centred |e| / 2 after its leading edge, so half the error
    comes off the latency and leaves the delay that the loop model adds.
    """
    errors, latencies = _vector(errors, "errors"), _vector(latencies, "latencies")
    if errors.shape != latencies.shape:
        raise ChargeError(f"{len(errors)} errors against {len(latencies)} latencies")
    sides = [side_of(error) for error in errors]
    if sorted(sides) != ["dn", "up"]:
        raise ChargeError(f"the delay needs one cycle of each sign, not {', '.join(sides)}")
    result = RelockDelay({}, {})
    for side, error, latency in zip(sides, errors, latencies):
        result.latency[side] = float(latency)
        result.delay[side] = float(latency - abs(error) / 2)
    return result


# CHARGE AGAINST PHASE ERROR

@dataclass
class Fit:
    gain: float  # charge per second of phase error (A)
    offset: float  # charge at zero error (C)
    residual: float  # largest distance of a fitted point from the line (C)

    @property
    def static_offset(self):
        """Phase error (s) at which the fitted charge is zero."""
        return -self.offset / self.gain


def linear_fit(errors, charges, smallest=0.0):
    """Straight line through the charges of the cycles whose error is at least smallest in magnitude."""
    errors, charges = _pairs(errors, charges)
    used = np.abs(errors) >= smallest
    if len(np.unique(errors[used])) < 2:
        raise ChargeError("a fit needs two different errors")
    gain, offset = np.polyfit(errors[used], charges[used], 1)
    if gain == 0:
        raise ChargeError("charge does not change with the phase error")
    residual = float(np.max(np.abs(charges[used] - (gain * errors[used] + offset))))
    return Fit(float(gain), float(offset), residual)


def zero_charge(errors, charges):
    """Charge of the last cycle without phase error."""
    errors, charges = _pairs(errors, charges)
    zero = np.flatnonzero(errors == 0)
    if len(zero) == 0:
        raise ChargeError("no cycle without phase error")
    return float(charges[zero[-1]])


def side_gains(errors, charges):
    """Charge per second of pulse for UP (error > 0) and DN (error < 0), each against the zero-error charge."""
    errors, charges = _pairs(errors, charges)
    zero = zero_charge(errors, charges)
    gains = []
    for side in (errors > 0, errors < 0):
        if not np.any(side):
            raise ChargeError("a gain needs cycles of both signs of error")
        gains.append(float(np.mean((charges[side] - zero) / errors[side])))
    return gains[0], gains[1]


def side_slopes(errors, charges):
    """Charge per second of pulse for UP (error > 0) and DN (error < 0).

    Each is the slope between the two largest errors of its sign, so a fixed charge per pulse, a
    dead zone or the zero-error charge leaves it unchanged.
    """
    errors, charges = _pairs(errors, charges)
    slopes = []
    for side, sign in ((errors > 0, 1.0), (errors < 0, -1.0)):
        magnitudes = np.unique(np.abs(errors[side]))
        if len(magnitudes) < 2:
            raise ChargeError("a slope needs two different errors of each sign")
        large, next_large = magnitudes[-1], magnitudes[-2]
        pick = lambda size: float(np.mean(charges[side][np.abs(errors[side]) == size]))
        slopes.append(sign * (pick(large) - pick(next_large)) / (large - next_large))
    if slopes[0] <= 0 or slopes[1] <= 0:
        raise ChargeError("charge does not grow with the pulse on both sides")
    return slopes[0], slopes[1]


def pulse_dead_zone(errors, charges, up_gain, dn_gain):
    """Largest part of a pulse that moved no charge, |e| - |q| / gain, over the cycles with an error.

    A pulse that moved nothing gives its whole width, and one that moved extra charge a negative part.
    """
    errors, charges = _pairs(errors, charges)
    if not (up_gain > 0 and dn_gain > 0):
        raise ChargeError("the gains must be positive")
    lost = [abs(e) - q / (up_gain if e > 0 else -dn_gain) for e, q in zip(errors, charges) if e != 0]
    if not lost:
        raise ChargeError("the dead zone needs a cycle with an error")
    return float(max(lost))


def phase_offset(charge, gain):
    """Phase error (s) at which a pump of the given gain (A) cancels the charge (C) of a cycle without error."""
    if not (np.isfinite(charge) and np.isfinite(gain)) or gain <= 0:
        raise ChargeError("the offset needs a finite charge and a positive gain")
    return -charge / gain


def dead_zone(errors, charges, fit):
    """Largest error whose charge moved by less than DEAD_SHARE of what the fit predicts."""
    errors, charges = _pairs(errors, charges)
    dead = [abs(e) for e, q in zip(errors, charges)
            if e != 0 and abs(q - fit.offset) < DEAD_SHARE * abs(fit.gain * e)]
    return max(dead) if dead else 0.0


def small_error_gain_ratio(errors, charges, fit, largest):
    """Slope through the nonzero errors up to largest in magnitude, against the fitted gain."""
    errors, charges = _pairs(errors, charges)
    small = (errors != 0) & (np.abs(errors) <= largest)
    if len(np.unique(errors[small])) < 2:
        raise ChargeError("the small-error slope needs two different errors")
    return float(np.polyfit(errors[small], charges[small], 1)[0] / fit.gain)


# WORST CASES

def worst(values):
    """The value of largest magnitude, with its sign."""
    values = _vector(values, "values")
    return float(values[np.argmax(np.abs(values))])


def gain_deviation(gains, reference):
    """Relative deviation of the gain of largest magnitude from the reference gain, with its sign."""
    gains = _vector(gains, "gains")
    if not np.isfinite(reference) or reference == 0:
        raise ChargeError("the reference gain must be finite and nonzero")
    return worst(gains / reference - 1)


def worst_dead_zone(zones):
    """Largest of the dead zones (s) of several runs, such as every code and voltage of a pump."""
    zones = _vector(zones, "dead zones")
    return float(np.max(zones))


def model_dead_zone(zone):
    """Dead zone (s) as the loop model takes it, where a pump that moves extra charge has none."""
    zone = _vector([zone], "dead zone")[0]
    return max(0.0, float(zone))


def ramp_errors(gains, steps):
    """Gain at each ramp step against (8 - r)/8 of the gain at r = 0, as a share of that full-scale gain.

    gains and steps are in the same order, and steps must hold 0.
    """
    gains, steps = _pairs(gains, steps)
    if np.any(steps != np.round(steps)) or np.any((steps < 0) | (steps >= RAMP_STEPS)):
        raise ChargeError(f"ramp steps must be whole numbers from 0 to {RAMP_STEPS - 1}")
    full = gains[steps == 0]
    if len(full) != 1 or full[0] == 0:
        raise ChargeError("the ramp needs exactly one nonzero gain at step 0")
    return gains / full[0] - (RAMP_STEPS - steps) / RAMP_STEPS


# SOURCE AND SINK CURRENTS

def source_sink_mismatch(sources, sinks):
    """Largest difference of source and sink current over their mean, one source and one sink a point.

    Both are magnitudes (A). A sink that still has the sign of its ngspice current raises
    ChargeError, because the mean would then be the difference.
    """
    sources, sinks = _vector(sources, "sources"), _vector(sinks, "sinks")
    if sources.shape != sinks.shape:
        raise ChargeError(f"{len(sources)} sources against {len(sinks)} sinks")
    if np.any(sources <= 0) or np.any(sinks <= 0):
        raise ChargeError("source and sink currents must be positive magnitudes")
    return float(np.max(2 * np.abs(sources - sinks) / (sources + sinks)))


# OUTPUT RANGE

def compliance(volts, current, reference, tolerance=0.05, middle=1.25):
    """Range of output voltage around middle over which current stays within tolerance of reference."""
    volts, current = _pairs(volts, current)
    if np.any(np.diff(volts) <= 0):
        raise ChargeError("the sweep voltage must increase")
    if not np.isfinite(reference) or reference == 0:
        raise ChargeError("the reference current must be finite and nonzero")
    inside = np.abs(current - reference) <= tolerance * abs(reference)
    centre = int(np.argmin(np.abs(volts - middle)))
    if not inside[centre]:
        raise ChargeError(f"current out of tolerance at {volts[centre]:.3g} V")
    low = high = centre
    while low > 0 and inside[low - 1]:
        low -= 1
    while high < len(volts) - 1 and inside[high + 1]:
        high += 1
    return float(volts[low]), float(volts[high])


def common_range(ranges):
    """Voltage range (V) inside every (low, high) range, from the highest low end to the lowest high end."""
    try:
        ends = np.asarray(ranges, dtype=float)
    except (TypeError, ValueError) as cause:
        raise ChargeError("a range holds a value that is not a number") from cause
    if ends.ndim != 2 or ends.shape[1] != 2 or len(ends) == 0:
        raise ChargeError("ranges must be one or more (low, high) pairs")
    if not np.all(np.isfinite(ends)):
        raise ChargeError("a range end is not finite")
    if np.any(ends[:, 0] > ends[:, 1]):
        raise ChargeError("a range has its low end above its high end")
    low, high = float(np.max(ends[:, 0])), float(np.min(ends[:, 1]))
    if low > high:
        raise ChargeError(f"the ranges share no voltage ({low:.3g} V above {high:.3g} V)")
    return low, high


# SUPPLY CURRENT

LOCK_BLOCKS = ("pump", "bias", "dac")  # blocks on avdd that the lock budget holds


def delivered(current):
    """Current (A) delivered by a supply, from its source current as ngspice gives it.

    ngspice counts the current into the + terminal, so a source that delivers shows a negative one.
    """
    values = _vector(np.atleast_1d(current), "supply current")
    return float(-values[0]) if np.ndim(current) == 0 else -values


def mean_supply_current(time, current, start, stop, points=2001):
    """Mean current (A) delivered by a supply from start to stop (s), over evenly spaced samples.

    current is the source current as ngspice gives it. A window outside the run raises WaveError
    rather than holding the end value.
    """
    time, current = _waveform(time, current)
    if not (np.isfinite(start) and np.isfinite(stop) and start < stop):
        raise WaveError(f"window {start:.4g} to {stop:.4g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise WaveError(f"window {start:.4g} to {stop:.4g} s lies outside the run "
                        f"({time[0]:.4g} to {time[-1]:.4g} s)")
    return delivered(np.mean(np.interp(np.linspace(start, stop, points), time, current)))


def lock_supply_current(currents):
    """Current (A) delivered by avdd in lock to the blocks of LOCK_BLOCKS, summed in that order.

    currents maps each block to its delivered current. A block missing or outside the budget, or a
    current that is not positive, raises ChargeError.
    """
    if not isinstance(currents, dict) or sorted(currents) != sorted(LOCK_BLOCKS):
        raise ChargeError(f"the lock current needs exactly the blocks {', '.join(LOCK_BLOCKS)}")
    values = _vector([currents[block] for block in LOCK_BLOCKS], "lock currents")
    if np.any(values <= 0):
        raise ChargeError("a block's supply current in lock is not positive")
    return sum(float(value) for value in values)


# DETECTOR

def reset_overlap(up_width, dn_width):
    """Reset overlap (s) of the detector, the longer of the UP and DN pulses of a cycle without error."""
    widths = _vector([up_width, dn_width], "pulse widths")
    if np.any(widths <= 0):
        raise ChargeError("a detector pulse width is not positive")
    return float(np.max(widths))


# LOCK WINDOW FLAG

def wide_flag_correct(errors, flags, narrow=30e-12, wide=100e-12):
    """True when the flag is low for every error up to narrow and high for every error from wide."""
    errors = _vector(errors, "errors")
    flags = np.asarray(flags)
    if flags.shape != errors.shape:
        raise ChargeError(f"{len(errors)} errors against {len(flags)} flags")
    tolerance = 1e-15
    low = np.abs(errors) <= narrow + tolerance
    high = np.abs(errors) >= wide - tolerance
    if not (np.any(low) and np.any(high)):
        raise ChargeError("the flag needs errors on both sides of its window")
    return bool(not np.any(flags[low]) and np.all(flags[high]))
