import numpy as np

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


def monotonic(values):
    """True when every value is above the one before it."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise WaveError("a tuning curve needs two or more finite points")
    return bool(np.all(np.diff(values) > 0))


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
