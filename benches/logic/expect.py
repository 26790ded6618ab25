import math

# LOCK DETECTOR
LOCK_QUIET = 4  # low cycles in a row for lock
LOSS_WIDE = 3  # wide cycles in any LOSS_SPAN for loss
LOSS_SPAN = 8
COPY_DELAY = 1  # the falling-edge sample is registered again on the rising edge


def lock_edge(flags, start, quiet=LOCK_QUIET, delay=COPY_DELAY):
    """Rising edge at which the detector declares lock, or None.

    flags[c] is the wide flag of cycle c, sampled on its falling edge. The detector hunts from
    cycle start on, and it acts on a sample 1 + delay rising edges after the cycle it belongs to.
    """
    run = 0
    for cycle in range(start, len(flags)):
        run = 0 if flags[cycle] else run + 1
        if run >= quiet:
            return cycle + 1 + delay
    return None


def loss_edge(flags, start, wide=LOSS_WIDE, span=LOSS_SPAN, delay=COPY_DELAY):
    """Rising edge at which the detector declares loss of lock, or None.

    The detector watches from cycle start on, and a window never reaches back before start.
    """
    for cycle in range(start, len(flags)):
        if sum(bool(flag) for flag in flags[max(start, cycle - span + 1):cycle + 1]) >= wide:
            return cycle + 1 + delay
    return None


# CALIBRATION CODES
# The logic rounds exactly once, half up, so its code is round(v) for a value v that differs from the
# model's exact value only through integer constants and intermediate results that were rounded:
#   K1, K2   K_NUM = round(K 2^SHIFT / (dR D)) and D = round(D0 D1 / (D0 - D1)), each half a unit
#   ICP      ICP_NUM = round(ICP CAL_PUMP), half a unit
#   BOOST    BOOST_NUM = round(BOOST CAL_PUMP), half a unit
#   VR       none, the quotient is rounded once, halves away from zero
# The shift by SHIFT - 1 before (k + 1) >> 1 rounds exactly, so it adds nothing. Half a unit of error
# in a number X changes a product of it by at most 1/(2 X) of that product.

def delay_product(delay):
    """D0 D1 / (D0 - D1), unrounded."""
    low, high = delay
    return low * high / (low - high)


def allowances(exact, constants, delay):
    """Largest distance, in codes, between the model's exact value and the logic's before rounding."""
    product = delay_product(delay)
    return {
        "k1": abs(exact["k1"]) * (1 / (2 * constants["K1_NUM"]) + 1 / (2 * product)),
        "k2": abs(exact["k2"]) * (1 / (2 * constants["K2_NUM"]) + 1 / (2 * product)),
        "icp": abs(exact["icp"]) / (2 * constants["ICP_NUM"]),
        "boost": abs(exact["boost"]) / (2 * constants["BOOST_NUM"]),
        "vr": 0.0,
    }


FLOAT_SLACK = 1e-9  # for the model's floating-point value at an exact half


def code_misses(codes, exact, allowance):
    """Codes further than half an LSB plus their allowance from the exact value, with both."""
    misses = {}
    for name, code in codes.items():
        if not math.isfinite(exact[name]) or abs(code - exact[name]) > 0.5 + allowance[name] + FLOAT_SLACK:
            misses[name] = (code, exact[name])
    return misses


# BAND SEARCH
COUNT_FULL = (1 << 14) - 1  # a saturated count
FB_LIMIT = 2  # largest fb move in one reference cycle that a count takes


def count_fits(count, fractional, window, limit=FB_LIMIT):
    """True when a windowed count agrees with the plant's fractional count over window cycles.

    A count is exact to one edge, and it saturates where the clock runs above limit edges a cycle.
    Within one edge of that rate either can happen.
    """
    top = limit * window
    if fractional > top + 1:
        return count == COUNT_FULL
    if count == COUNT_FULL:
        return fractional >= top
    return abs(count - fractional) <= 1


def search_choice(counts, target):
    """Band whose count lies nearest target, the lower band on a tie."""
    return min(range(len(counts)), key=lambda band: (abs(counts[band] - target), band))
