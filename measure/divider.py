import numpy as np

ONSET_DROP = 0.01   # collector current lost at the saturation onset


class DividerError(ValueError):
    pass


def _edges(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise DividerError(f"{name} edges are not a one-dimensional list")
    if not np.all(np.isfinite(values)):
        raise DividerError(f"{name} edges are not finite")
    if np.any(np.diff(values) <= 0):
        raise DividerError(f"{name} edges are not in increasing order")
    return values


# CYCLE COUNT

def cycles_per_period(input_edges, fb_edges, start, end):
    """Input edges in every whole fb period that begins at or after start and ends by end (s).

    Pass the rising edges of each signal. The fb edges are all shifted by one amount that puts
    them, on average, halfway between input edges, so every period is counted between points
    far from any input edge. An fb edge that falls on an input edge, or drifts across one while
    the chain's delay settles, then cannot move a count by one.
    """
    if not end > start:
        raise DividerError(f"window from {start:.4e} s to {end:.4e} s is empty")
    inputs = _edges(input_edges, "input")
    feedback = _edges(fb_edges, "fb")
    feedback = feedback[(feedback >= start) & (feedback <= end)]
    if len(feedback) < 2:
        return np.empty(0, dtype=int)
    if len(inputs) < 2 or inputs[0] > feedback[0] or inputs[-1] < feedback[-1]:
        raise DividerError("the input edges do not cover the fb periods")

    # Phase of each fb edge after the input edge before it
    span = inputs[(inputs >= feedback[0]) & (inputs <= feedback[-1])]
    if len(span) < 2:
        raise DividerError("fewer than two input edges inside the fb periods")
    period = float(np.median(np.diff(span)))
    before = inputs[np.searchsorted(inputs, feedback, side="right") - 1]
    angle = 2 * np.pi * (feedback - before) / period
    phase = (np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi)) * period / (2 * np.pi)

    bounds = feedback - phase + period / 2
    return np.diff(np.searchsorted(inputs, bounds, side="right")).astype(int)


def count_errors(counts, modulus, least=2):
    """Periods whose count is not 2M, with every period short of least counted as one."""
    if not 8 <= modulus <= 12 or int(modulus) != modulus:
        raise DividerError(f"modulus {modulus} is outside 8 to 12")
    counts = np.asarray(counts)
    if counts.ndim != 1:
        raise DividerError("counts are not a one-dimensional list")
    return int(np.count_nonzero(counts != 2 * modulus)) + max(0, least - len(counts))


def failing_cases(errors):
    """Number of cases with one or more count errors, from each case's count_errors()."""
    errors = np.asarray(errors)
    if errors.ndim != 1 or len(errors) == 0:
        raise DividerError("no cases")
    if not np.issubdtype(errors.dtype, np.integer) or np.any(errors < 0):
        raise DividerError("count errors must be whole numbers, zero or more")
    return int(np.count_nonzero(errors > 0))


# SATURATION MARGIN

def saturation_onset(vbc, collector, drop=ONSET_DROP):
    """Forward base-collector voltage (V) at which the collector current has fallen by drop.

    vbc and collector come from a sweep at fixed emitter current. The reference is the
    collector current at vbc = 0, and the crossing is interpolated.
    """
    vbc = np.asarray(vbc, dtype=float)
    collector = np.asarray(collector, dtype=float)
    if vbc.shape != collector.shape or vbc.ndim != 1 or len(vbc) < 2:
        raise DividerError("vbc and collector current must be equal one-dimensional sweeps")
    if not (np.all(np.isfinite(vbc)) and np.all(np.isfinite(collector))):
        raise DividerError("sweep is not finite")
    order = np.argsort(vbc)
    vbc, collector = vbc[order], collector[order]
    if vbc[0] > 0 or vbc[-1] <= 0:
        raise DividerError("sweep does not run from zero into forward bias")
    reference = np.interp(0.0, vbc, collector)
    if reference <= 0:
        raise DividerError("no collector current at vbc = 0")
    level = (1 - drop) * reference
    forward = vbc >= 0
    below = np.flatnonzero(forward & (collector < level))
    if len(below) == 0:
        raise DividerError(f"collector current never falls by {drop:.0%} in the sweep")
    index = below[0]
    before, after = collector[index - 1], collector[index]
    fraction = (before - level) / (before - after)
    return float(vbc[index - 1] + fraction * (vbc[index] - vbc[index - 1]))


def highest(table):
    """Name and value of the highest entry of a {name: value} table."""
    if not table:
        raise DividerError("empty table")
    values = {name: float(value) for name, value in table.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise DividerError("a value in the table is not finite")
    name = max(values, key=values.get)
    return name, values[name]


def saturation_margin(vbc_by_device, onset):
    """Device with the least margin to the saturation onset, and that margin (V)."""
    if not np.isfinite(onset):
        raise DividerError("onset is not finite")
    name, worst = highest(vbc_by_device)
    return name, onset - worst


# TIMING

def _last_before(edges, moment):
    position = np.searchsorted(edges, moment, side="left") - 1
    if position < 0:
        raise DividerError(f"no edge before {moment:.4e} s")
    return edges[position]


def chain_delay(output_edge, stage_edges):
    """Delay (s) from the input to output_edge, stage by stage backwards.

    stage_edges lists the rising edges at each stage's input, from the last stage to the
    first. Each stage is taken from its input edge just before its output edge.
    """
    edge = output_edge
    for index, stage in enumerate(stage_edges):
        edge = _last_before(_edges(stage, f"stage {index}"), edge)
    return float(output_edge - edge)


def setup_slack(data_edges, output_edges, clock_edges):
    """Least time (s) from a data edge to the clock edge that samples it.

    Each data edge is sampled by the last clock edge before the first output edge that
    follows it. None when no data edge has an output edge after it.
    """
    data = _edges(data_edges, "data")
    output = _edges(output_edges, "output")
    clock = _edges(clock_edges, "clock")
    slacks = []
    for moment in data:
        after = output[output > moment]
        if len(after):
            slacks.append(_last_before(clock, after[0]) - moment)
    return float(min(slacks)) if slacks else None


def least_slack(slacks):
    """Least of the cases' slacks, where None marks a case that had none. nan when no case had one,
    which fails any limit."""
    known = [value for value in slacks if value is not None]
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in known):
        raise DividerError("a slack is not a number")
    return min(known) if known else float("nan")


def picoseconds(value):
    """Seconds to picoseconds, rounded to 0.1 ps; None or a value that is not finite gives None."""
    return None if value is None or not np.isfinite(value) else round(float(value) * 1e12, 1)
