import numpy as np
import pytest

from measure import model

START, END = 2.5e9, 2.75e9  # N from 20 to 22 at 125 MHz


def halving(initial, final, cycles=24):
    """Frequency that closes half of what is left of the step every cycle."""
    return final - (final - initial) * 0.5 ** np.arange(1, cycles + 1)


# SETTLING

def test_settles_where_the_error_falls_under_one_percent():
    # 0.5^6 = 1.6 % and 0.5^7 = 0.8 %, so index 6, the seventh cycle, is the first inside
    assert model.frequency_settle_cycles(halving(START, END), START, END) == 6


def test_settling_on_a_step_down():
    assert model.frequency_settle_cycles(halving(END, START), END, START) == 6


def test_settling_against_the_final_frequency_not_the_start():
    frequency = halving(START, END)
    # read against the start, nothing after the first cycle is near it
    assert model.frequency_settle_cycles(frequency, END, START) == model.NEVER_SETTLED + len(frequency)


def test_wider_band_settles_earlier():
    assert model.frequency_settle_cycles(halving(START, END), START, END, tolerance=0.02) == 5


def test_run_that_leaves_the_band_again():
    frequency = np.full(24, END)
    frequency[12] = END + 0.02 * (END - START)
    assert model.frequency_settle_cycles(frequency, START, END) == 13
    frequency[20] = END - 0.02 * (END - START)
    assert model.frequency_settle_cycles(frequency, START, END) == model.NEVER_SETTLED + 24


# OVERSHOOT

def test_overshoot_share_of_the_step():
    # 75 MHz past final on a 250 MHz step, and 150 MHz short of it in the first cycle
    frequency = np.array([2.6e9, 2.825e9, 2.7e9, 2.76e9] + [END] * 4)
    assert model.overshoot_pct(frequency, START, END) == pytest.approx(30.0)


def test_overshoot_on_a_step_down_counts_below_final():
    frequency = np.array([2.65e9, 2.425e9, 2.55e9, 2.48e9] + [START] * 4)
    assert model.overshoot_pct(frequency, END, START) == pytest.approx(30.0)


def test_no_overshoot_when_approached_from_one_side():
    assert model.overshoot_pct(halving(START, END), START, END) == 0.0
    assert model.overshoot_pct(halving(END, START), END, START) == 0.0


# WORST CASE

@pytest.mark.parametrize("values", [[6, 11], [11, 6], [11, 3, 6]])
def test_worst_is_the_largest_in_any_order(values):
    assert model.worst(values) == 11


# GARBLED INPUT

@pytest.mark.parametrize("frequency", [[], [END] * 8, [[END] * 20], [END] * 19 + [np.nan], ["2.75G"] * 20])
def test_garbled_frequency_raises(frequency):
    with pytest.raises((model.ModelFigureError, ValueError)):
        model.frequency_settle_cycles(frequency, START, END)


def test_step_of_zero_raises():
    with pytest.raises(model.ModelFigureError):
        model.frequency_settle_cycles([END] * 20, END, END)
    with pytest.raises(model.ModelFigureError):
        model.overshoot_pct([END] * 20, END, END)
    with pytest.raises(model.ModelFigureError):
        model.overshoot_pct([END] * 20, START, np.inf)


def test_worst_of_nothing_raises():
    with pytest.raises(model.ModelFigureError):
        model.worst([])
    with pytest.raises(model.ModelFigureError):
        model.worst([3, np.nan])
