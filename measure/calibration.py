import math
import re

import numpy as np


class CalibrationError(ValueError):
    pass


def _finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise CalibrationError(f"{name} is not a number") from error
    if not math.isfinite(number):
        raise CalibrationError(f"{name} is not finite")
    return number


# CONSTANTS OF THE LOGIC

CONSTANT = re.compile(r"^\s*localparam\s+int\s+([A-Z_][A-Z0-9_]*)\s*=\s*(-?\d+)\s*;\s*$")


def constants(text, names=("WINDOW", "BOOST_NUM", "ICP_NUM")):
    """Integer constants of the logic's constants include, which must hold every name asked for."""
    values = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("//"):
            continue
        match = CONSTANT.match(line)
        if not match:
            raise CalibrationError(f"unparsed line in the constants: {line.strip()}")
        values[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise CalibrationError("constants lack " + ", ".join(missing))
    return values


# COUNTS

def fb_count(vctrl, tuning_v, tuning_hz, n, window, fref_hz):
    """fb edges over window reference cycles with the ring at vctrl, on the ring bench's curve.

    The curve is taken piecewise linear and goes on along its end segments, as the loop model
    takes it.
    """
    volts = np.asarray([_finite(value, "tuning voltage") for value in tuning_v])
    hertz = np.asarray([_finite(value, "tuning frequency") for value in tuning_hz])
    if len(volts) < 2 or len(volts) != len(hertz):
        raise CalibrationError("the tuning curve needs two or more points of voltage and frequency")
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(hertz) <= 0):
        raise CalibrationError("the tuning curve must rise with vctrl")
    if n <= 0 or window <= 0 or fref_hz <= 0:
        raise CalibrationError("n, window and fref must be positive")
    vctrl = _finite(vctrl, "vctrl")
    index = min(max(int(np.searchsorted(volts, vctrl, side="right")), 1), len(volts) - 1)
    slope = (hertz[index] - hertz[index - 1]) / (volts[index] - volts[index - 1])
    frequency = hertz[index - 1] + (vctrl - volts[index - 1]) * slope
    return frequency * window / (n * fref_hz)


def pump_count(v_preset, v_after, tuning_v, tuning_hz, n, window, fref_hz):
    """CAL_PUMP as the logic reads it: the fb count after the forced periods less the count at the
    preset, each over window cycles, rounded to whole edges."""
    after = fb_count(v_after, tuning_v, tuning_hz, n, window, fref_hz)
    before = fb_count(v_preset, tuning_v, tuning_hz, n, window, fref_hz)
    return int(math.floor(after - before + 0.5))


# CODES

def divided_code(numerator, pump):
    """round(numerator / CAL_PUMP) with the logic's rounding, floor(x + 1/2).

    A CAL_PUMP of zero or less ends the calibration in FAIL.
    """
    if isinstance(pump, bool) or not isinstance(pump, (int, np.integer)):
        raise CalibrationError("CAL_PUMP must be an integer")
    if pump <= 0:
        raise CalibrationError(f"CAL_PUMP = {pump}: the forced periods did not raise the count")
    return (2 * int(numerator) + int(pump)) // (2 * int(pump))


def error_pct(code, design):
    """Calibrated code against the model's design value, in percent of the design value."""
    design = _finite(design, "design value")
    if design <= 0:
        raise CalibrationError("the design value must be positive")
    return 100.0 * (_finite(code, "code") - design) / design
