import importlib.util
import math
from pathlib import Path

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
