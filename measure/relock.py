import importlib.util
import math
from pathlib import Path

import numpy as np

_BUILD = Path(__file__).resolve().parent.parent / "benches" / "cosim" / "build.py"
_spec = importlib.util.spec_from_file_location("faiplace_cosim_build", _BUILD)
_build = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_build)


class RelockError(ValueError):
    pass


def _finite(values, name):
    try:
        numbers = [float(value) for value in values]
    except (TypeError, ValueError) as error:
        raise RelockError(f"{name} holds a value that is not a number") from error
    if not numbers:
        raise RelockError(f"{name} is empty")
    if not all(math.isfinite(number) for number in numbers):
        raise RelockError(f"{name} holds a value that is not finite")
    return numbers


# CODES

def code_pins(code, width=6, high="high", low="low"):
    """Levels of a signed code on the pins k_5 .. k_0, in the subcircuit's port order (MSB first)."""
    return [high if bit else low for bit in _build.bits(code, width, signed=True)]


# GEAR CHARGE

def worst_magnitude(charges):
    """The signed charge of largest magnitude; the first one wins a tie."""
    numbers = _finite(charges, "charges")
    return max(numbers, key=abs)


def largest_magnitude(charges):
    """Magnitude of the charge of largest magnitude, which the gear charge rows hold."""
    return abs(worst_magnitude(charges))


# DELAY CURVE

def side_slopes(inputs, delays):
    """Secant slopes (s/V) from the lowest input to zero and from zero to the highest input.

    The inputs must include zero and reach both sides of it.
    """
    inputs = _finite(inputs, "inputs")
    delays = _finite(delays, "delays")
    if len(inputs) != len(delays):
        raise RelockError("inputs and delays differ in length")
    if 0.0 not in inputs:
        raise RelockError("no delay at zero input")
    low, high = min(inputs), max(inputs)
    if not low < 0.0 < high:
        raise RelockError("inputs do not reach both sides of zero")
    centre = delays[inputs.index(0.0)]
    below = (centre - delays[inputs.index(low)]) / (0.0 - low)
    above = (delays[inputs.index(high)] - centre) / high
    return below, above


def end_slope(inputs, delays):
    """Secant slope (s/V) from the delay at the lowest input to the delay at the highest."""
    inputs = _finite(inputs, "inputs")
    delays = _finite(delays, "delays")
    if len(inputs) != len(delays):
        raise RelockError("inputs and delays differ in length")
    low, high = inputs.index(min(inputs)), inputs.index(max(inputs))
    if inputs[high] == inputs[low]:
        raise RelockError("every input is the same")
    return (delays[high] - delays[low]) / (inputs[high] - inputs[low])


def mismatch(first, second):
    """Larger over smaller magnitude, less one. Opposite signs or a zero are a broken curve."""
    first, second = _finite([first, second], "slopes")
    if first * second <= 0:
        raise RelockError(f"slopes {first:g} and {second:g} do not share a sign")
    return max(abs(first), abs(second)) / min(abs(first), abs(second)) - 1.0


def limits(delays):
    """Shortest and longest delay (s) of the cases driven to the ends of their range."""
    numbers = _finite(delays, "limit delays")
    if min(numbers) <= 0:
        raise RelockError("a delay is not positive")
    return min(numbers), max(numbers)


def offset_volts(*, delay_engaged, delay_released, gain_s_per_v):
    """Delay change from engage low to engage high at zero input, referred to the summer input (V).

    The arguments are named at every call, because two delays in the wrong order give an offset
    of the wrong sign that the symmetric limit would not show."""
    delay_engaged, delay_released, gain = _finite([delay_engaged, delay_released, gain_s_per_v], "offset inputs")
    if gain <= 0:
        raise RelockError("the delay gain must be positive")
    return (delay_engaged - delay_released) / gain


# DELAY OSCILLATOR

def period_change(inputs, periods):
    """Oscillator period at the highest summer input less the period at the lowest (s)."""
    inputs = _finite(inputs, "inputs")
    periods = _finite(periods, "periods")
    if len(inputs) != len(periods) or len(inputs) < 2:
        raise RelockError("an oscillator period is needed at two inputs or more, one for each")
    if min(periods) <= 0:
        raise RelockError("a period is not positive")
    low, high = inputs.index(min(inputs)), inputs.index(max(inputs))
    if inputs[high] == inputs[low]:
        raise RelockError("every input is the same")
    return periods[high] - periods[low]


# PRESET

def _record(time, values):
    time = np.asarray(_finite(time, "time"))
    values = np.asarray(_finite(values, "values"))
    if len(time) != len(values):
        raise RelockError("time and values differ in length")
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise RelockError("time does not increase")
    return time, values


def settle_time(time, values, target, tolerance, start):
    """Time from start (s) after which values stay within tolerance of target.

    The last crossing out of the band is interpolated. A record that ends outside the band raises.
    """
    time, values = _record(time, values)
    target, tolerance, start = _finite([target, tolerance, start], "settle inputs")
    if tolerance <= 0:
        raise RelockError("the tolerance must be positive")
    if not time[0] <= start < time[-1]:
        raise RelockError("start lies outside the record")
    error = np.abs(values - target)
    if error[-1] > tolerance:
        raise RelockError("the record ends outside the band")
    outside = np.flatnonzero((error > tolerance) & (time >= start))
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    share = (error[last] - tolerance) / (error[last] - error[last + 1])
    return time[last] + share * (time[last + 1] - time[last]) - start


def error_at(time, values, target, moment):
    """values - target (signed) at moment, interpolated."""
    time, values = _record(time, values)
    target, moment = _finite([target, moment], "error inputs")
    if not time[0] <= moment <= time[-1]:
        raise RelockError("the moment lies outside the record")
    return float(np.interp(moment, time, values)) - target


def latest(times):
    """The longest of several settling times."""
    return max(_finite(times, "times"))
