from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from .edges import crossings
from .wave import WaveError


def period_edges(time, signal, hysteresis=0.05):
    """Rising zero crossings of a differential ring output (s)."""
    return crossings(time, signal, 0.0, "rising", hysteresis)


def frequency(edges, cycles, tolerance=None):
    """Mean frequency (Hz) over the last `cycles` periods of a list of edge times.

    With a tolerance, the first and the second half of those periods must give the same
    frequency within that share, or the oscillator has not settled and WaveError is raised.
    """
    edges = np.asarray(edges, dtype=float)
    if cycles < 1 or tolerance is not None and cycles < 2:
        raise ValueError("cycles must be at least 1, and at least 2 with a tolerance")
    if edges.ndim != 1 or len(edges) < cycles + 1:
        raise WaveError(f"{len(edges)} edges, {cycles + 1} needed")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise WaveError("edge times are not finite and increasing")
    window = edges[-1 - cycles:]
    if tolerance is not None:
        half = cycles // 2
        before = half / (window[half] - window[0])
        after = half / (window[-1] - window[-1 - half])
        if abs(after / before - 1) > tolerance:
            raise WaveError(f"not settled: {before:.6g} Hz, then {after:.6g} Hz")
    return float(cycles / (window[-1] - window[0]))


def span(band):
    """Tuning span of a band given as (frequency at the low control end, at the high end)."""
    low, high = band
    return high - low


def overlaps(table):
    """Overlap of each pair of adjacent bands, as a share of the wider band's span.

    table lists (low, high) for each band in band order. A band whose high end is not above
    its low end raises WaveError, because its span is not a span.
    """
    if len(table) < 2:
        raise WaveError("fewer than two bands")
    for band, (low, high) in enumerate(table):
        if not (np.isfinite(low) and np.isfinite(high)) or high <= low:
            raise WaveError(f"band {band}: high end {high:.6g} not above low end {low:.6g}")
    shares = []
    for first, second in zip(table[:-1], table[1:]):
        shared = min(first[1], second[1]) - max(first[0], second[0])
        wider = max(span(first), span(second))
        shares.append(shared / wider)
    return shares


def least_overlap(table):
    """Least overlap of adjacent bands, as a share of the wider span."""
    return min(overlaps(table))


def range_ends(table):
    """Lowest frequency, the first band at its low control end, and highest frequency, the last
    band at its high end. table lists (low, high) for each band in band order."""
    if len(table) < 1:
        raise WaveError("no bands")
    for band, (low, high) in enumerate(table):
        if not (np.isfinite(low) and np.isfinite(high)) or high <= low:
            raise WaveError(f"band {band}: high end {high:.6g} not above low end {low:.6g}")
    return table[0][0], table[-1][1]


def least_used_span(table, bottom, top):
    """Least span of the bands whose range meets bottom to top (Hz), which are the bands that
    band search can pick for an output in that range."""
    used = [band for band in range(len(table)) if table[band][1] >= bottom and table[band][0] <= top]
    if not used:
        raise WaveError(f"no band reaches {bottom:.6g} to {top:.6g} Hz")
    spans = [span(band) for band in table]
    return min(spans[band] for band in used)


def nearest_band(table, target):
    """Band whose mid-range frequency, read off the line through its ends, is nearest target (Hz)."""
    if len(table) < 1:
        raise WaveError("no bands")
    return min(range(len(table)), key=lambda band: abs(0.5 * (table[band][0] + table[band][1]) - target))


def secant_gain(low, high):
    """Slope (Hz/V) between two (vctrl, frequency) points of one band."""
    (v_low, f_low), (v_high, f_high) = low, high
    if not all(np.isfinite(value) for value in (v_low, f_low, v_high, f_high)):
        raise WaveError("a point of the gain is not finite")
    if v_high == v_low:
        raise WaveError("the two points of the gain share one control voltage")
    return (f_high - f_low) / (v_high - v_low)


def monotonic(values):
    """True when every value is above the one before it."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise WaveError("a tuning curve needs two or more finite points")
    return bool(np.all(np.diff(values) > 0))


def tuning_rises(curves, table):
    """True when every tuning curve rises with vctrl and every band's high end is above its
    low end."""
    rising = all(monotonic(curve) for curve in curves)
    return rising and all(high > low for low, high in table)


def base_collector_max(base, collector):
    """Most forward base-collector voltage of one HBT over a run (V)."""
    base = np.asarray(base, dtype=float)
    collector = np.asarray(collector, dtype=float)
    if base.shape != collector.shape or base.ndim != 1 or len(base) == 0:
        raise WaveError("base and collector must be equal, non-empty vectors")
    if not (np.all(np.isfinite(base)) and np.all(np.isfinite(collector))):
        raise WaveError("base or collector is not finite")
    return float(np.max(base - collector))


def saturation_margin(vbc, limit):
    """Least distance (V) of the HBTs' base-collector voltages below the limit, and the device
    that sets it. vbc maps a device name to its most forward base-collector voltage."""
    if not vbc:
        raise WaveError("no devices")
    worst = max(vbc, key=lambda name: vbc[name])
    return limit - vbc[worst], worst


def supply_current(time, current, start, stop):
    """Mean current (A) that a supply delivers over the time points from start to stop (s).

    ngspice gives the current through a supply source as negative while the source delivers,
    so the mean of the waveform is negated.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.ndim != 1:
        raise WaveError("time and current must be equal one-dimensional vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise WaveError("time or current is not finite")
    if np.any(np.diff(time) < 0):
        raise WaveError("time goes backwards")
    window = (time >= start) & (time <= stop)
    time, current = time[window], current[window]
    if len(time) < 2 or time[-1] == time[0]:
        raise WaveError(f"fewer than two time points from {start:.4g} to {stop:.4g} s")
    return float(-np.trapezoid(current, time) / (time[-1] - time[0]))


def nearest_point(points, target):
    """Key of the point whose frequency is nearest target (Hz). points maps a key to a tuple
    whose first entry is the frequency."""
    if not points:
        raise WaveError("no points")
    return min(points, key=lambda key: abs(points[key][0] - target))


def start_time(time, signal, threshold, hold_cycles=3):
    """Time (s) of the first rising edge from which every cycle swings more than threshold
    peak to peak and keeps doing so to the end, with at least hold_cycles such cycles.

    Raises WaveError when the signal never starts or stops again.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or len(time) < 2:
        raise WaveError("time and signal must be equal vectors of two or more points")
    edges = crossings(time, signal, 0.0, "rising")
    if len(edges) < hold_cycles + 1:
        raise WaveError(f"only {len(edges)} rising edges, the ring did not start")
    index = np.searchsorted(time, edges)
    swings = np.array([np.ptp(signal[a:b + 1]) for a, b in zip(index[:-1], index[1:])])
    large = swings > threshold
    if not large[-1]:
        raise WaveError(f"the last cycle swings {swings[-1]:.3g} V, under {threshold:.3g} V")
    first = len(large) - np.argmin(large[::-1]) if not np.all(large) else 0
    if len(large) - first < hold_cycles:
        raise WaveError(f"only {len(large) - first} cycles above {threshold:.3g} V at the end")
    return float(edges[first])


# CONTROL STEP

@dataclass
class ControlStep:
    start_hz: float  # mean frequency before the step
    final_hz: float  # mean frequency over the last cycles of the window
    tau_s: float  # time constant of a single pole fitted to the phase
    settle_s: float  # from the step until the frequency, period by period, stays within 10 % of the change
    tail: float  # change still to come after tail_from, as a share of the whole change (nan if not asked)


def period_frequencies(edges, share=0.5):
    """Frequency over each whole period of a list of edges that are `share` of a cycle apart,
    sliding by one edge. Returns (middle of each period in s, frequency in Hz)."""
    edges = np.asarray(edges, dtype=float)
    step = round(1 / share)
    if abs(step * share - 1) > 1e-9 or step < 1:
        raise ValueError("share must be 1 over a whole number")
    if edges.ndim != 1 or len(edges) < step + 1:
        raise WaveError(f"{len(edges)} edges, at least {step + 1} needed")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise WaveError("edge times are not finite and increasing")
    return 0.5 * (edges[step:] + edges[:-step]), 1 / (edges[step:] - edges[:-step])


def _phase(time, step_time, start, final, tau):
    """Cycles run since step_time by a frequency that moves from start to final with one pole."""
    after = np.maximum(time - step_time, 0.0)
    return (start * np.minimum(time - step_time, 0.0) + final * after
            + (start - final) * tau * -np.expm1(-after / tau))


def control_response(edges, step_time, stop, share=0.5, before=1.5e-9, cycles=3, tail_from=None,
                     least_change=0.01):
    """Response of an oscillator's frequency to a control step at step_time, from the edges of
    its output up to stop. Edges are `share` of a cycle apart (0.5 for both edges of a
    differential output).

    The start is the mean frequency over the `before` window ahead of the step, the final value
    the mean over the last `cycles` periods. The settling time is read period by period and
    interpolated between the middles of the periods on either side of the 10 % line. The time
    constant comes from a single pole fitted to every interval's share of a cycle, with the
    start and final frequencies free within a fifth of the change. With tail_from, tail is the
    change between the `cycles` periods from step_time + tail_from and the final value, as a
    share of the step.

    A window whose final periods begin before the fitted pole has come within 10 % raises
    WaveError, because its final value is not final.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise WaveError("edge times are not finite and increasing")
    if not step_time < stop:
        raise ValueError("the step must come before the end of the window")
    edges = edges[(edges >= step_time - before) & (edges <= stop)]
    per_cycle = round(1 / share)
    ahead = edges[edges < step_time]
    if len(ahead) < per_cycle + 1:
        raise WaveError(f"{len(ahead)} edges before the step, at least {per_cycle + 1} needed")
    if len(edges[edges > step_time]) < per_cycle * (cycles + 2):
        raise WaveError("too few periods after the step")
    start = (len(ahead) - 1) * share / (ahead[-1] - ahead[0])
    last = edges[-(per_cycle * cycles + 1):]
    if last[0] <= step_time:
        raise WaveError("the final periods reach back to the step")
    final = cycles / (last[-1] - last[0])
    change = final - start
    if abs(change) < least_change * start:
        raise WaveError(f"the frequency moved by {change:.4g} Hz, too little to judge")

    # settling, period by period
    middles, frequencies = period_frequencies(edges, share)
    outside = np.flatnonzero(np.abs((frequencies - final) / change) > 0.1)
    if len(outside) == 0:
        raise WaveError("no period before the step")
    index = outside[-1]
    if middles[index] >= last[0]:
        raise WaveError("the frequency is not within 10 % of its change before the final periods")
    high = abs((frequencies[index] - final) / change) - 0.1
    low = abs((frequencies[index + 1] - final) / change) - 0.1
    settled = middles[index] + (middles[index + 1] - middles[index]) * high / (high - low)
    settle = max(settled - step_time, 0.0)

    # single pole fitted to the phase
    def residual(parameters):
        first, second, tau = parameters
        return (_phase(edges[1:], step_time, first, second, tau)
                - _phase(edges[:-1], step_time, first, second, tau)) / share - 1.0

    # The ends may move by a fifth of the change, so that a slow tail cannot pass for a ramp.
    guess = max(settle / np.log(10), 1e-12)
    room = 0.2 * abs(change)
    fitted = least_squares(residual, [start, final, guess], x_scale=[room, room, guess],
                           bounds=([start - room, final - room, 1e-13], [start + room, final + room, 1e-6]))
    if not fitted.success:
        raise WaveError(f"the single-pole fit failed: {fitted.message}")
    tau = fitted.x[2]
    if np.exp(-(last[0] - step_time) / tau) > 0.1:
        raise WaveError(f"a {tau:.3g} s pole has not settled before the final periods")

    tail = float("nan")
    if tail_from is not None:
        early = edges[edges >= step_time + tail_from][:per_cycle * cycles + 1]
        if len(early) < per_cycle * cycles + 1 or early[-1] > last[0]:
            raise WaveError("the window is too short for the tail")
        tail = (final - cycles / (early[-1] - early[0])) / change
    return ControlStep(float(start), float(final), float(tau), float(settle), float(tail))


def slowest_step(steps):
    """Worst figures over named control steps: (largest tau_s and its name, longest settle_s and
    its name, largest tail by magnitude). Steps without a tail are left out of the last."""
    if not steps:
        raise WaveError("no control steps")
    tau = max(steps, key=lambda name: steps[name].tau_s)
    settle = max(steps, key=lambda name: steps[name].settle_s)
    tails = [step.tail for step in steps.values() if np.isfinite(step.tail)]
    tail = max(tails, key=abs) if tails else float("nan")
    return (steps[tau].tau_s, tau), (steps[settle].settle_s, settle), tail
