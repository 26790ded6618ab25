import argparse
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import loop
from .params import LoopParams, ParameterError, _number, from_benches, load

DAC_LOW_V = 0.5  # vref_dac range
DAC_HIGH_V = 2.0
DAC_CODES = 127
DAC_LSB_V = (DAC_HIGH_V - DAC_LOW_V) / DAC_CODES
CALIBRATION_WINDOW = 1024  # reference cycles a count
PRESET_CODES = (4, 8, 16)  # DAC steps either side of the lock point


# DAC

def dac_code(voltage):
    return int(min(max(round((voltage - DAC_LOW_V) / DAC_LSB_V), 0), DAC_CODES))


def dac_voltage(code):
    return DAC_LOW_V + code * DAC_LSB_V


# COUNT RESOLUTION

def count_step_v(params, window_cycles=CALIBRATION_WINDOW):
    """Control voltage that moves the fb count over one window by one."""
    return params.n * params.fref_hz / (window_cycles * params.kvco_hz_per_v)


def count_gain_error(params, preset_codes, window_cycles=CALIBRATION_WINDOW):
    """Worst ring gain error from integer fb counts at presets preset_codes DAC steps either side.

    Each of the two outer counts can be one off, so the count difference can be
    two off.
    """
    step_v = preset_codes * DAC_LSB_V
    difference = 2 * step_v / count_step_v(params, window_cycles)
    return 2.0 / difference


def lock_voltage_error_v(params, window_cycles=CALIBRATION_WINDOW):
    """Worst error of the preset's lock voltage: one count, and half a DAC step of rounding."""
    return count_step_v(params, window_cycles) + DAC_LSB_V / 2


def preset(params, error_v):
    """DAC code and its voltage for a lock voltage predicted error_v off the true one."""
    code = dac_code(params.v_lock_v + error_v)
    return code, dac_voltage(code)


# LOGIC CALIBRATION
# The logic measures three ratios against the reference plant (the tt block figures) and scales the
# reference design by them. The relock design scales exactly as k ~ K/N and pump currents ~ N/K, so
# the ring count difference (K/N), the forced-pump count (K I/(C N)) and the oscillator counts
# (1/delay gain) give every code without N.

REFERENCE_BLOCKS = Path(__file__).with_name("reference_blocks_tt.json")
MID_CODE = 64
RING_STEP = 16  # DAC codes either side of the middle preset
WINDOW = 1024
SETTLE = 16
SEARCH_WINDOW = 256
FORCE_CYCLES = 3
ICP_CAL = 25
DELAY_STEP = 17  # DAC codes, 0.2 V of summer input
K1_CAL = 14
COUNT_LIMIT = (1 << 14) - 1  # a count that reaches this has saturated
SHIFT = 32
Q_BITS = 13


class CalibrationFailed(ValueError):
    pass


@dataclass(frozen=True)
class CalibrationCounts:
    ring: tuple  # fb counts at the middle preset less, at and plus RING_STEP
    preset: int  # middle preset code
    pump: int  # fb count after the forced periods less ring[0]
    delay: tuple  # oscillator counts at the lower and the upper summer input


@dataclass(frozen=True)
class CalibratedCodes:
    icp: int
    boost: int
    k1: int
    k2: int
    vr: int
    gear: int  # relock control numbering, the model's ramp step less one
    exact: dict


@dataclass(frozen=True)
class Reference:
    params: LoopParams
    lsb_v: float
    osc_period_change_s: float
    forced_v: float  # vctrl move of the forced periods at ICP_CAL
    codes: loop.Codes
    gear: int


@lru_cache(maxsize=None)
def reference(path=REFERENCE_BLOCKS):
    data = load([path])
    plant = from_benches(data)
    low, high = _number(data, "dac_code0_v"), _number(data, "dac_code127_v")
    oscillator = data.get("osc_period_s")
    if not isinstance(oscillator, dict) or oscillator.get("k1_code") != K1_CAL:
        raise ParameterError(f"osc_period_s must be taken at k1 code {K1_CAL}")
    inputs, periods = oscillator.get("dv_v"), oscillator.get("period_s")
    if not (isinstance(inputs, list) and isinstance(periods, list) and len(inputs) == len(periods) == 2
            and inputs[0] < 0 < inputs[1]):
        raise ParameterError("osc_period_s needs periods at one negative and one positive input")
    change = _number({"change": periods[1] - periods[0]}, "change")
    forced = FORCE_CYCLES * plant.period_s * plant.icp_narrow_a * ICP_CAL / plant.icp_code \
        / (plant.c1_f + plant.c2_f)
    _, codes, gear = loop.design_point(plant)
    return Reference(plant, (high - low) / DAC_CODES, change, forced, codes, gear - 1)


def _check_counts(counts):
    values = list(counts.ring) + list(counts.delay) + [counts.ring[0] + counts.pump]
    if len(counts.ring) != 3 or len(counts.delay) != 2:
        raise CalibrationFailed("three ring counts and two oscillator counts are needed")
    if any(not isinstance(value, (int, np.integer)) or isinstance(value, bool) for value in values):
        raise CalibrationFailed("counts must be integers")
    if any(value <= 0 or value >= COUNT_LIMIT for value in values):
        raise CalibrationFailed(f"a count is zero or saturated: {values}")
    if not RING_STEP <= counts.preset <= DAC_CODES - RING_STEP:
        raise CalibrationFailed(f"middle preset {counts.preset} leaves no room for the outer presets")
    if counts.ring[2] <= counts.ring[0]:
        raise CalibrationFailed("the ring does not speed up with the control voltage")
    if counts.pump <= 0:
        raise CalibrationFailed("the forced periods did not raise the ring frequency")
    if counts.delay[0] <= counts.delay[1]:
        raise CalibrationFailed("the delay does not grow with the summer input")


def measured_plant(counts, n, ref=None):
    """The reference plant scaled by the ring gain, loop gain and delay gain that the counts give."""
    ref = reference() if ref is None else ref
    _check_counts(counts)
    plant = ref.params
    ring = counts.ring[2] - counts.ring[0]
    kvco = ring * n * plant.fref_hz / WINDOW / (2 * RING_STEP * ref.lsb_v)
    forced_v = 2 * RING_STEP * ref.lsb_v * counts.pump / ring
    pump_scale = forced_v / ref.forced_v
    low, high = (WINDOW * plant.period_s / count for count in counts.delay)
    delay_scale = (high - low) / ref.osc_period_change_s
    nominal = plant.delay_nominal_s
    delay = tuple(nominal + delay_scale * (value - nominal) for value in plant.delay_s)
    return plant.scaled(n=n, kvco_hz_per_v=kvco, icp_narrow_a=plant.icp_narrow_a * pump_scale,
                        icp_relock_a=plant.icp_relock_a * pump_scale, delay_s=delay,
                        delay_min_s=min(plant.delay_min_s, delay[0]),
                        delay_max_s=max(plant.delay_max_s, delay[-1]), tuning_v=(), tuning_hz=())


def exact_codes(counts, n, ref=None):
    """ICP, BOOST, K1, K2 and VR before rounding, with the ratios they come from, and no range check."""
    ref = reference() if ref is None else ref
    plant = measured_plant(counts, n, ref)
    design = loop.design_relock(plant)
    ring = counts.ring[2] - counts.ring[0]
    gain = plant.delay_gain
    return {
        "k1": design.k1_s_per_v / gain / plant.k1_lsb_s_per_v,
        "k2": design.k2_s_per_v / gain / plant.k2_lsb_s_per_v,
        "boost": design.relock_a / plant.boost_lsb_a,
        "icp": design.narrow_a / plant.icp_lsb_a,
        "vr": counts.preset + (WINDOW - counts.ring[1]) * 2 * RING_STEP / ring,
        "kvco_hz_per_v": plant.kvco_hz_per_v,
        "pump_scale": plant.icp_narrow_a / ref.params.icp_narrow_a,
        "delay_scale": gain / ref.params.delay_gain,
    }


def codes_from_counts(counts, n, ref=None):
    """Codes the model designs from the calibration counts, with the logic's own range checks."""
    ref = reference() if ref is None else ref
    exact = exact_codes(counts, n, ref)
    nearest = {name: int(np.floor(exact[name] + 0.5)) for name in ("k1", "k2", "boost", "icp", "vr")}
    limits = {"k1": (-32, 31), "k2": (-32, 31), "boost": (1, 63), "icp": (1, 127), "vr": (0, DAC_CODES)}
    for name, (low, high) in limits.items():
        if not low <= nearest[name] <= high:
            raise CalibrationFailed(f"{name} = {exact[name]:.2f} is outside {low} to {high}")
    return CalibratedCodes(gear=ref.gear, exact=exact, **nearest)


# CONSTANTS OF THE LOGIC

def constants(ref=None):
    """Integer constants of rtl/faiplace_cal_constants.svh.

    Every code is a fixed multiple of dR D or of 1/CAL_PUMP, so one count set fixes the multiples.
    """
    ref = reference() if ref is None else ref
    plant = ref.params
    n = plant.n
    ring = round(2 * RING_STEP * ref.lsb_v * plant.kvco_hz_per_v * WINDOW / (n * plant.fref_hz))
    pump = round(ring * ref.forced_v / (2 * RING_STEP * ref.lsb_v))
    period = WINDOW * plant.period_s
    low = round(period / 3.7e-9)
    high = round(period / (period / low + ref.osc_period_change_s))
    counts = CalibrationCounts((WINDOW - ring // 2, WINDOW, WINDOW + ring - ring // 2), MID_CODE, pump, (low, high))
    result = codes_from_counts(counts, n, ref)
    product = (counts.ring[2] - counts.ring[0]) * low * high / (low - high)
    codes_per_count = 2 * plant.fref_hz / WINDOW / (plant.kvco_hz_per_v * ref.lsb_v)
    return {
        "MID_CODE": MID_CODE, "RING_STEP": RING_STEP, "WINDOW": WINDOW, "SETTLE": SETTLE,
        "SEARCH_WINDOW": SEARCH_WINDOW, "FORCE_CYCLES": FORCE_CYCLES, "ICP_CAL": ICP_CAL,
        "DELAY_STEP": DELAY_STEP, "K1_CAL": K1_CAL,
        "CODES_PER_COUNT_Q": round(codes_per_count * (1 << Q_BITS)),
        "SHIFT": SHIFT,
        "K1_NUM": round(result.exact["k1"] / product * (1 << SHIFT)),
        "K2_NUM": round(result.exact["k2"] / product * (1 << SHIFT)),
        "BOOST_NUM": round(result.exact["boost"] * pump),
        "ICP_NUM": round(result.exact["icp"] * pump),
        "GEAR_REF": ref.gear,
        "ICP_REF": ref.codes.icp, "BOOST_REF": ref.codes.boost,
        "K1_REF": ref.codes.k1, "K2_REF": ref.codes.k2,
    }


def constants_text(ref=None):
    values = constants(ref)
    lines = ["// Calibration constants of the logic, written by `python3 -m model.calibration --constants`.",
             f"// Reference plant: {load([REFERENCE_BLOCKS]).get('source', 'unknown')}.", ""]
    lines += [f"localparam int {name} = {value};" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Calibration constants of the logic.")
    parser.add_argument("--constants", action="store_true", help="print rtl/faiplace_cal_constants.svh")
    args = parser.parse_args(argv)
    if not args.constants:
        parser.error("nothing to do")
    sys.stdout.write(constants_text())


if __name__ == "__main__":
    main()
