import numpy as np

from .wave import WaveError

EDGES = ("rising", "falling", "both")


def crossings(time, values, level, edge="rising", hysteresis=0.0):
    """Times (s) at which values cross level, linearly interpolated.

    An edge counts only once the signal has gone from below level - hysteresis/2
    to above level + hysteresis/2 (or back for a falling edge), so a glitch that
    stays inside that band is ignored. The time given is that of the last
    crossing of level itself before the far threshold is reached. A signal that
    starts inside the band gives no edge until it has left it once.
    """
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")
    if hysteresis < 0:
        raise ValueError("hysteresis must not be negative")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise WaveError("time and values must be one-dimensional and of equal length")
    if len(time) < 2:
        raise WaveError("fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise WaveError("time or values are not finite")
    if np.any(np.diff(time) < 0):
        raise WaveError("time goes backwards")

    # Hysteresis state
    offset = values - level
    half = hysteresis / 2
    state = np.zeros(len(values), dtype=int)
    state[offset > half] = 1
    state[offset < -half] = -1
    known = np.flatnonzero(state)
    if len(known) < 2:
        return np.empty(0)
    known_state = state[known]
    change = np.flatnonzero(np.diff(known_state))
    arrivals = known[change + 1]
    directions = known_state[change + 1]

    # Crossings of the level itself
    times = []
    for direction in (1, -1):
        if edge == "rising" and direction < 0 or edge == "falling" and direction > 0:
            continue
        signed = direction * offset
        segments = np.flatnonzero((signed[:-1] < 0) & (signed[1:] >= 0))
        targets = arrivals[directions == direction]
        last = np.searchsorted(segments, targets, side="left") - 1
        chosen = segments[last]
        before, after = offset[chosen], offset[chosen + 1]
        fraction = -before / (after - before)
        times.append(time[chosen] + fraction * (time[chosen + 1] - time[chosen]))
    return np.sort(np.concatenate(times))


def differential_crossings(time, positive, negative, edge="rising", hysteresis=0.0):
    """Times (s) at which positive - negative crosses zero."""
    positive = np.asarray(positive, dtype=float)
    negative = np.asarray(negative, dtype=float)
    if positive.shape != negative.shape:
        raise WaveError("the two halves of a differential signal differ in length")
    return crossings(time, positive - negative, 0.0, edge, hysteresis)
