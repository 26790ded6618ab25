import numpy as np

from .series import finite_series


class NoiseError(ValueError):
    pass


def _vector(values, name, least=1):
    return finite_series(values, name, NoiseError, least)


def _positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise NoiseError(f"{name} is not a number") from error
    if not (np.isfinite(number) and number > 0):
        raise NoiseError(f"{name} must be positive and finite, got {value!r}")
    return number


# IMPULSE SENSITIVITY

def kick_jumps(edges_a, edges_b, kicks, settle, count=2):
    """Step in the edge-time difference of two runs across each kick (s).

    The runs differ only in the charge of their kicks. Their edges are paired by index, the
    difference before a kick is the mean over the last `count` edges before it, and after it the
    mean over the first `count` edges from `settle` after it. Both windows must lie between the
    neighbouring kicks.
    """
    edges_a = _vector(edges_a, "edges_a", 2)
    edges_b = _vector(edges_b, "edges_b", 2)
    kicks = _vector(kicks, "kicks")
    if len(edges_a) != len(edges_b):
        raise NoiseError(f"the runs have {len(edges_a)} and {len(edges_b)} edges")
    if np.any(np.diff(edges_a) <= 0) or np.any(np.diff(kicks) <= 0):
        raise NoiseError("edges and kicks must rise")
    spacing = np.median(np.diff(edges_a))
    difference = edges_b - edges_a
    if np.max(np.abs(difference)) > 0.25 * spacing:
        raise NoiseError("the runs' edges are not paired: they differ by over a quarter of the edge spacing")
    bounds = np.concatenate(([-np.inf], kicks, [np.inf]))
    jumps = []
    for index, kick in enumerate(kicks):
        before = np.flatnonzero((edges_a < kick) & (edges_a > bounds[index]))[-count:]
        after = np.flatnonzero((edges_a >= kick + settle) & (edges_a < bounds[index + 2]))[:count]
        if len(before) < count or len(after) < count:
            raise NoiseError(f"kick {index} at {kick:.4g} s has fewer than {count} edges on a side")
        jumps.append(np.mean(difference[after]) - np.mean(difference[before]))
    return np.array(jumps)


def kick_phases(kicks, rising):
    """Phase of each kick in its cycle (0 to 1), from the rising edge before it to the next."""
    kicks = _vector(kicks, "kicks")
    rising = _vector(rising, "rising", 2)
    if np.any(np.diff(rising) <= 0):
        raise NoiseError("rising edges must rise")
    place = np.searchsorted(rising, kicks, side="right") - 1
    if np.any(place < 0) or np.any(place >= len(rising) - 1):
        raise NoiseError("a kick lies outside the rising edges")
    return (kicks - rising[place]) / (rising[place + 1] - rising[place])


def sensitivity(jumps, charge_step, period):
    """Phase moved per charge (rad/C). An edge that comes later is a phase lag, so the sign flips."""
    jumps = _vector(jumps, "jumps")
    charge_step = float(charge_step)
    if not np.isfinite(charge_step) or charge_step == 0:
        raise NoiseError("charge step must be finite and non-zero")
    return -2 * np.pi * jumps / (_positive(period, "period") * charge_step)


def periodic_interpolation(phases, values, at):
    """values, taken as one period in phase (0 to 1), read at `at` along straight lines."""
    phases = np.mod(_vector(phases, "phases", 2), 1.0)
    values = _vector(values, "values", 2)
    if len(phases) != len(values):
        raise NoiseError("phases and values differ in length")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) < 1e-9):
        raise NoiseError("two points share a phase")
    wrapped = np.concatenate(([phases[-1] - 1.0], phases, [phases[0] + 1.0]))
    extended = np.concatenate(([values[-1]], values, [values[0]]))
    return np.interp(np.mod(np.asarray(at, dtype=float), 1.0), wrapped, extended)


def gain_error(measured, predicted):
    """Median of measured / predicted, less one, over the points whose prediction is at least a
    fifth of the largest.

    It compares the sensitivity of a larger kick with that of a smaller one at nearly the same
    phases. The median keeps a kick that lands on a steep edge of the sensitivity, where a phase
    a few picoseconds apart reads differently, from standing in for the whole.
    """
    measured = _vector(measured, "measured")
    predicted = _vector(predicted, "predicted")
    if len(measured) != len(predicted):
        raise NoiseError("measured and predicted differ in length")
    largest = np.max(np.abs(predicted))
    if largest == 0:
        raise NoiseError("the prediction is zero everywhere")
    kept = np.abs(predicted) >= 0.2 * largest
    return float(np.median(measured[kept] / predicted[kept]) - 1.0)


class Isf:
    """Sensitivity against phase (0 to 1), taken as straight between the measured points.

    The mean, the rms of the odd harmonics and of the even ones (without the mean) and the whole
    rms come from that periodic curve. A gap between neighbouring phases over twice the even
    spacing raises, because the curve would then stand for a part of the cycle nobody kicked.
    """

    GRID = 4096

    def __init__(self, phases, values):
        phases = np.mod(_vector(phases, "phases", 8), 1.0)
        values = _vector(values, "values", 8)
        if len(phases) != len(values):
            raise NoiseError("phases and values differ in length")
        ordered = np.sort(phases)
        gaps = np.diff(np.concatenate((ordered, [ordered[0] + 1.0])))
        if np.max(gaps) > 2.0 / len(phases):
            raise NoiseError(f"the phases leave a gap of {np.max(gaps):.3f} of a cycle")
        self.phases, self.values = phases, values
        curve = self(np.arange(self.GRID) / self.GRID)
        harmonics = np.fft.rfft(curve) / self.GRID
        power = 2 * np.abs(harmonics[1:]) ** 2
        orders = np.arange(1, len(harmonics))
        self.mean = float(harmonics[0].real)
        self.odd_rms = float(np.sqrt(np.sum(power[orders % 2 == 1])))
        self.even_rms = float(np.sqrt(np.sum(power[orders % 2 == 0])))
        self.rms = float(np.sqrt(np.mean(curve ** 2)))

    def __call__(self, phases):
        return periodic_interpolation(self.phases, self.values, phases)


def ring_phase_psd(frequency, isf, differential_f0, common_2f0, total, stages=4):
    """One-sided phase noise (rad^2/Hz) of a differential ring.

    isf is the sensitivity of one output node (rad/C). differential_f0 is the density of the
    current difference of one stage's two outputs near the oscillation frequency, common_2f0 that
    of their sum near twice it, and total(f) that of the sum over every output node at the
    offset, which carries the flicker that the mean of the sensitivity turns into phase. The odd
    harmonics see the difference and the even ones the sum, because the complementary node's
    sensitivity is the same waveform half a cycle later.
    """
    frequency = _vector(frequency, "frequency")
    if np.any(frequency <= 0):
        raise NoiseError("frequencies must be positive")
    local = stages * (isf.odd_rms ** 2 * differential_f0 + isf.even_rms ** 2 * common_2f0)
    shared = isf.mean ** 2 * np.asarray(total(frequency), dtype=float)
    return (local + shared) / (2 * np.pi * frequency) ** 2


# SPECTRA

def log_interpolator(frequency, density):
    """Density as a function of frequency, straight between points on log-log axes and held
    beyond the ends."""
    frequency = _vector(frequency, "frequency", 2)
    density = _vector(density, "density", 2)
    if len(frequency) != len(density):
        raise NoiseError("frequency and density differ in length")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("frequencies must be positive and rise")
    if np.any(density <= 0):
        raise NoiseError("densities must be positive")
    x, y = np.log(frequency), np.log(density)

    def value(at):
        at = np.clip(np.log(np.maximum(np.asarray(at, dtype=float), frequency[0])), x[0], x[-1])
        return np.exp(np.interp(at, x, y))
    return value


def gated_psd(frequency, density, duty, fref, terms=400):
    """Density of a noise current that flows only for `duty` of each reference cycle (A^2/Hz).

    The gate's Fourier series moves every reference harmonic of the noise down to the offset,
    each weighted by duty^2 sinc^2(k duty). A white density comes out as duty times itself.
    """
    frequency = _vector(frequency, "frequency")
    if not 0 < duty <= 1:
        raise NoiseError(f"duty must lie in (0, 1], got {duty}")
    fref = _positive(fref, "fref")
    orders = np.arange(-terms, terms + 1)
    weights = (duty * np.sinc(orders * duty)) ** 2
    total = np.zeros_like(frequency)
    for order, weight in zip(orders, weights):
        total += weight * density(np.abs(frequency - order * fref))
    return total


def sampled_window_psd(frequency, density, window, fref, terms=400):
    """Density, as a time noise per unit slope, of a current averaged over `window` once a
    reference cycle (A^2/Hz). A delay stage's edge sees the mean current over its ramp, and the
    reference samples it once a cycle, which folds every band above fref/2 down to the offset.
    For window = 1/fref a white density comes out unchanged.
    """
    frequency = _vector(frequency, "frequency")
    window = _positive(window, "window")
    fref = _positive(fref, "fref")
    total = np.zeros_like(frequency)
    for order in range(-terms, terms + 1):
        shifted = frequency + order * fref
        total += density(np.abs(shifted)) * np.sinc(shifted * window) ** 2
    return total


# LOOP SHAPING

def closed_loop(open_loop):
    """(reference transfer G/(1+G), oscillator transfer 1/(1+G)) of an open-loop gain G."""
    open_loop = np.asarray(open_loop, dtype=complex)
    if open_loop.ndim != 1 or not np.all(np.isfinite(open_loop)):
        raise NoiseError("open-loop gain must be a finite vector")
    return open_loop / (1 + open_loop), 1 / (1 + open_loop)


def filter_noise_to_time(frequency, vctrl_psd, kvco, f_out):
    """Output time noise (s^2/Hz) of a noise voltage on vctrl with the loop open."""
    frequency = _vector(frequency, "frequency")
    return (kvco / f_out) ** 2 * np.asarray(vctrl_psd, dtype=float) / (2 * np.pi * frequency) ** 2


# INTEGRATION

def integrated_rms(frequency, density, low, high):
    """Square root of the density's integral from low to high, taking it as a power law
    between neighbouring points, so that a density like 1/f^2 integrates exactly."""
    frequency = _vector(frequency, "frequency", 2)
    density = _vector(density, "density", 2)
    if len(frequency) != len(density):
        raise NoiseError("frequency and density differ in length")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("frequencies must be positive and rise")
    if np.any(density <= 0):
        raise NoiseError("densities must be positive")
    if not frequency[0] <= low < high <= frequency[-1] * (1 + 1e-12):
        raise NoiseError(f"{low:.4g} to {high:.4g} Hz is not inside the points given")
    x, y = np.log(frequency), np.log(density)
    edges = np.log([low, min(high, frequency[-1])])
    inner = x[(x > edges[0]) & (x < edges[1])]
    points = np.concatenate(([edges[0]], inner, [edges[1]]))
    values = np.interp(points, x, y)
    total = 0.0
    for (x1, y1), (x2, y2) in zip(zip(points[:-1], values[:-1]), zip(points[1:], values[1:])):
        slope = (y2 - y1) / (x2 - x1) + 1.0  # exponent of f in density times f
        start = np.exp(x1 + y1)
        if abs(slope) < 1e-9:
            total += start * (x2 - x1)
        else:
            total += start * np.expm1(slope * (x2 - x1)) / slope
    return float(np.sqrt(total))


def phase_noise_dbc(time_psd, f_out):
    """Single-sideband phase noise (dBc/Hz) of a time noise density (s^2/Hz) at f_out."""
    time_psd = _vector(time_psd, "time_psd")
    if np.any(time_psd <= 0):
        raise NoiseError("densities must be positive")
    return 10 * np.log10((2 * np.pi * _positive(f_out, "f_out")) ** 2 * time_psd / 2)


# REFERENCE SPUR

def tone_amplitude(time, values, frequency, cycles, points_per_cycle=64, harmonics=8):
    """Amplitude of the component at `frequency` over the last whole `cycles` of a run.

    The window is resampled evenly and fitted with a straight line and the first harmonics
    together, so that a slow drift of the filter's charge does not leak into the tone.
    """
    time = _vector(time, "time", 2)
    values = _vector(values, "values", 2)
    if len(time) != len(values):
        raise NoiseError("time and values differ in length")
    if np.any(np.diff(time) < 0):
        raise NoiseError("time goes backwards")
    period = 1 / _positive(frequency, "frequency")
    if cycles < 1 or time[-1] - time[0] < cycles * period:
        raise NoiseError(f"the run is shorter than {cycles} cycles")
    count = int(cycles * points_per_cycle)
    grid = time[-1] - cycles * period + (np.arange(count) + 0.5) * period / points_per_cycle
    sampled = np.interp(grid, time, values)
    angle = 2 * np.pi * (grid - grid[0]) / period
    columns = [np.ones_like(grid), (grid - grid[0]) / period]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * angle), np.sin(order * angle)]
    coefficients = np.linalg.lstsq(np.column_stack(columns), sampled, rcond=None)[0]
    return float(np.hypot(coefficients[2], coefficients[3]))


def spur_dbc(ripple, kvco, fref):
    """Reference sideband (dBc) of a sine ripple of amplitude `ripple` (V) on the control input
    of an oscillator with gain kvco (Hz/V): narrowband FM with index kvco ripple / fref."""
    beta = _positive(kvco, "kvco") * _positive(ripple, "ripple") / _positive(fref, "fref")
    return float(20 * np.log10(beta / 2))


def edge_errors(reference, feedback, period):
    """feedback minus reference for each reference edge, taking the nearest feedback edge, which
    must lie within a quarter period of it."""
    reference = _vector(reference, "reference")
    feedback = _vector(feedback, "feedback")
    period = _positive(period, "period")
    nearest = feedback[np.argmin(np.abs(feedback[None, :] - reference[:, None]), axis=1)]
    errors = nearest - reference
    if np.max(np.abs(errors)) > period / 4:
        raise NoiseError("a reference edge has no feedback edge within a quarter period")
    return errors


def zero_crossing(x, y):
    """x at which y, taken in the order of x, first changes sign, linearly interpolated."""
    x = _vector(x, "x", 2)
    y = _vector(y, "y", 2)
    if len(x) != len(y):
        raise NoiseError("x and y differ in length")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) == 0):
        raise NoiseError("x repeats a value")
    for index in range(len(x) - 1):
        if y[index] == 0:
            return float(x[index])
        if y[index] * y[index + 1] < 0:
            return float(x[index] - y[index] * (x[index + 1] - x[index]) / (y[index + 1] - y[index]))
    if y[-1] == 0:
        return float(x[-1])
    raise NoiseError("y does not change sign")
