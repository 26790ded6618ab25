import numpy as np
import pytest

from measure import divider, edges
from measure.divider import DividerError

PERIOD = 200e-12          # 5 GHz input
DELAY = 737e-12           # input to fb, not a whole number of periods
STEP = 3.1e-12


def input_edges(cycles=400):
    """Rising edges of a sampled sine, as the bench finds them on tap 0."""
    time = np.arange(0, cycles * PERIOD, STEP)
    return edges.crossings(time, np.sin(2 * np.pi * time / PERIOD), 0.0, "rising")


def fb_edges(modulus, periods=6, extra=None, delay=DELAY):
    """One fb edge every 2M input cycles, the given period lengthened by one cycle."""
    cycles = np.full(periods, 2 * modulus)
    if extra is not None:
        cycles[extra] += 1
    starts = np.concatenate([[2], 2 + np.cumsum(cycles)])
    return starts * PERIOD + delay


# CYCLE COUNT

@pytest.mark.parametrize("modulus", [8, 9, 10, 11, 12])
def test_every_modulus_counts_2m(modulus):
    counts = divider.cycles_per_period(input_edges(), fb_edges(modulus), 0.0, 1.0)
    assert counts.tolist() == [2 * modulus] * 6
    assert divider.count_errors(counts, modulus) == 0


def test_half_count_is_an_error():
    # A chain that divides by M gives fb twice as often.
    fb = np.arange(2, 300, 9) * PERIOD + DELAY
    counts = divider.cycles_per_period(input_edges(), fb, 0.0, 1.0)
    assert set(counts.tolist()) == {9}
    assert divider.count_errors(counts, 9) == len(counts)
    assert divider.count_errors([18, 18], 9) == 0


def test_one_extra_cycle_is_found():
    counts = divider.cycles_per_period(input_edges(), fb_edges(10, extra=3), 0.0, 1.0)
    assert counts.tolist() == [20, 20, 20, 21, 20, 20]
    assert divider.count_errors(counts, 10) == 1


def test_fb_on_an_input_edge():
    counts = divider.cycles_per_period(input_edges(), fb_edges(11, delay=4 * PERIOD), 0.0, 1.0)
    assert counts.tolist() == [22] * 6


def test_fb_drifting_across_an_input_edge():
    fb = fb_edges(12) + np.linspace(-20e-12, 20e-12, 7) + 3 * PERIOD - DELAY
    counts = divider.cycles_per_period(input_edges(), fb, 0.0, 1.0)
    assert counts.tolist() == [24] * 6


def test_only_whole_periods_inside_the_window():
    fb = fb_edges(8)
    counts = divider.cycles_per_period(input_edges(), fb, fb[1] - 1e-12, fb[4] + 1e-12)
    assert counts.tolist() == [16, 16, 16]
    assert divider.cycles_per_period(input_edges(), fb, fb[1], fb[1] + 1e-9).size == 0


def test_missing_periods_count_as_errors():
    assert divider.count_errors([], 8) == 2
    assert divider.count_errors([16], 8) == 1
    assert divider.count_errors([16, 17], 8, least=3) == 2


def test_broken_count_inputs_raise():
    inputs, fb = input_edges(), fb_edges(8)
    with pytest.raises(DividerError):
        divider.cycles_per_period(inputs, fb, 1.0, 0.0)
    with pytest.raises(DividerError):
        divider.cycles_per_period(inputs, np.where(np.arange(7) == 3, np.nan, fb), 0.0, 1.0)
    with pytest.raises(DividerError):
        divider.cycles_per_period(inputs[::-1], fb, 0.0, 1.0)
    with pytest.raises(DividerError):
        divider.cycles_per_period(inputs[:50], fb, 0.0, 1.0)
    with pytest.raises(DividerError):
        divider.count_errors([14, 14], 7)
    with pytest.raises(DividerError):
        divider.count_errors([[16, 16]], 8)


# SATURATION MARGIN

def collector_sweep(onset, drop=0.01, thermal=0.03):
    """Collector current that loses drop of itself at onset, as a forward base-collector diode would."""
    vbc = np.linspace(-0.1, 1.0, 551)
    scale = drop / np.exp(onset / thermal)
    return vbc, 200e-6 * (1 - scale * np.exp(vbc / thermal))


@pytest.mark.parametrize("onset", [0.65, 0.82])
def test_onset_known_answer(onset):
    vbc, collector = collector_sweep(onset)
    assert divider.saturation_onset(vbc, collector) == pytest.approx(onset, abs=2e-3)
    assert divider.saturation_onset(vbc[::-1], collector[::-1]) == pytest.approx(onset, abs=2e-3)
    # Twice the drop is reached one thermal voltage times ln 2 later.
    assert divider.saturation_onset(vbc, collector, drop=0.02) == pytest.approx(onset + 0.03 * np.log(2),
                                                                              abs=2e-3)


def test_broken_sweeps_raise():
    vbc, collector = collector_sweep(0.7)
    with pytest.raises(DividerError):
        divider.saturation_onset(vbc, np.full_like(vbc, 200e-6))
    with pytest.raises(DividerError):
        divider.saturation_onset(vbc[vbc > 0.1], collector[vbc > 0.1])
    with pytest.raises(DividerError):
        divider.saturation_onset(vbc, np.where(vbc > 0.5, np.nan, collector))
    with pytest.raises(DividerError):
        divider.saturation_onset(vbc[:10], collector[:9])


def test_highest_in_both_orders():
    assert divider.highest({"xcell1.xmm_dm": 0.44, "xdiv2.xm_d_p": 0.31}) == ("xcell1.xmm_dm", 0.44)
    assert divider.highest({"xdiv2.xm_d_p": 0.31, "xcell1.xmm_dm": 0.44}) == ("xcell1.xmm_dm", 0.44)


def test_margin_is_onset_minus_worst():
    name, margin = divider.saturation_margin({"a": 0.30, "b": 0.45, "c": -0.2}, 0.71)
    assert name == "b"
    assert margin == pytest.approx(0.26)
    _, negative = divider.saturation_margin({"a": 0.80}, 0.71)
    assert negative == pytest.approx(-0.09)


def test_broken_tables_raise():
    with pytest.raises(DividerError):
        divider.highest({})
    with pytest.raises(DividerError):
        divider.highest({"a": 0.3, "b": float("nan")})
    with pytest.raises(DividerError):
        divider.saturation_margin({"a": 0.3}, float("nan"))


# TIMING

def test_chain_delay_walks_back_stage_by_stage():
    stages = [np.array([1.0, 9.2, 19.2]), np.array([8.9, 18.9]), np.array([8.0, 8.5, 18.5])]
    assert divider.chain_delay(9.6, stages) == pytest.approx(1.1)
    with pytest.raises(DividerError):
        divider.chain_delay(0.5, stages)


@pytest.mark.parametrize("data", [[1.0, 11.6], [1.6, 11.0]])
def test_setup_slack_takes_the_least(data):
    output = np.array([3.0, 13.0])
    clock = np.array([0.5, 1.5, 2.0, 2.5, 10.5, 12.0, 12.5])
    # Edges at 1.0 and 11.0 have 1.5 ns, edges at 1.6 and 11.6 have 0.9 ns.
    assert divider.setup_slack(data, output, clock) == pytest.approx(0.9)


def test_setup_slack_without_a_sampled_edge():
    assert divider.setup_slack([5.0], [3.0], [2.5]) is None
    with pytest.raises(DividerError):
        divider.setup_slack([1.0, np.nan], [3.0], [2.5])


# CASES AND UNITS

def test_failing_cases_counts_cases_not_errors():
    assert divider.failing_cases([0, 2, 0, 1, 0]) == 2
    assert divider.failing_cases([0, 0, 0]) == 0
    assert divider.failing_cases(np.array([3])) == 1


@pytest.mark.parametrize("errors", [[], [0, -1], [0.5, 0], [[0, 1]]])
def test_failing_cases_bad_input(errors):
    with pytest.raises(DividerError):
        divider.failing_cases(errors)


def test_least_slack_in_both_orders():
    assert divider.least_slack([267.0, None, 198.4, 253.1]) == 198.4
    assert divider.least_slack([253.1, 198.4, None, 267.0]) == 198.4
    assert divider.least_slack([-12.5, 40.0]) == -12.5


def test_least_slack_without_a_case_is_not_a_number():
    assert np.isnan(divider.least_slack([None, None]))
    assert np.isnan(divider.least_slack([]))
    with pytest.raises(DividerError):
        divider.least_slack([12.0, "12"])


def test_picoseconds():
    assert divider.picoseconds(198.44e-12) == 198.4
    assert divider.picoseconds(-3.06e-12) == -3.1
    assert divider.picoseconds(None) is None
    assert divider.picoseconds(float("nan")) is None
