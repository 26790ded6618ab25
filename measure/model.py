import numpy as np

from .series import finite_series

FREQUENCY_TOLERANCE = 0.01  # settle band as a share of the frequency step
FINAL_CYCLES = 8  # cycles that must lie in the band at the end of a run
NEVER_SETTLED = 1000  # added to the cycle count of a run that never settles


class ModelFigureError(ValueError):
    pass


def _series(values, name, least=1):
    return finite_series(values, name, ModelFigureError, least)


def _step(initial_hz, final_hz):
    if not (np.isfinite(initial_hz) and np.isfinite(final_hz)):
        raise ModelFigureError("initial and final frequency must be finite")
    step = float(final_hz) - float(initial_hz)
    if step == 0:
        raise ModelFigureError("a frequency step needs different initial and final frequencies")
    return step


# FREQUENCY STEP

def frequency_settle_cycles(frequency_hz, initial_hz, final_hz, tolerance=FREQUENCY_TOLERANCE):
    """First cycle from which the frequency stays within tolerance of the step around final_hz.

    frequency_hz holds the ring frequency averaged over each reference cycle from the step on.
    A run whose last FINAL_CYCLES are not all inside the band has not settled, and the result
    is then NEVER_SETTLED plus the number of cycles.
    """
    frequency = _series(frequency_hz, "frequency", 2 * FINAL_CYCLES)
    band = tolerance * abs(_step(initial_hz, final_hz))
    outside = np.flatnonzero(np.abs(frequency - final_hz) > band)
    first = int(outside[-1]) + 1 if len(outside) else 0
    if first > len(frequency) - FINAL_CYCLES:
        return NEVER_SETTLED + len(frequency)
    return first


def overshoot_pct(frequency_hz, initial_hz, final_hz):
    """Largest excursion past final_hz in the direction of the step, in percent of the step."""
    frequency = _series(frequency_hz, "frequency")
    step = _step(initial_hz, final_hz)
    beyond = (frequency - final_hz) * np.sign(step)
    return 100.0 * max(0.0, float(np.max(beyond))) / abs(step)


# WORST CASE

def worst(values):
    """Largest of several figures of one kind, for instance settle cycles over both step signs."""
    return float(np.max(_series(values, "figures")))
