#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path
from string import Template

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicerun  # noqa: E402
from measure import calibration as measure  # noqa: E402
from model import loop as model_loop  # noqa: E402
from model.params import ParameterError, from_benches  # noqa: E402

DECK = Path(__file__).resolve().parent / "calibration" / "force_step.spice"
CONSTANTS = spicerun.ROOT / "rtl" / "faiplace_cal_constants.svh"
CELLS = ["bias", "vref_dac", "ref_delay", "pfd", "level_shifter", "charge_pump", "loop_filter", "state_feedback"]

PERIOD = 8e-9
FIRST = 1e-9
CLOCK_TO_OUT = 150e-12  # the logic's outputs after a reference edge
PRESET_CYCLES = 4       # after the operating point, which is taken with the preset on
RELEASE_CYCLES = 2      # preset off before force_up, as the calibration runs it
READ_CYCLES = 25        # after force_up, where vctrl has stopped moving
BOOST_RANGE = (1, 63)
ICP_RANGE = (1, 127)


def run(blocks, constants):
    """vctrl before and after the forced periods, and the charge into each filter node (V, C)."""
    params = from_benches(blocks)

    # The calibration's middle preset p1 lies at the lock code, and the step starts RING_STEP below.
    low, high = float(blocks["dac_code0_v"]), float(blocks["dac_code127_v"])
    lock_code = min(max(round((params.v_lock_v - low) / (high - low) * 127), 0), 127)
    preset_code = lock_code - constants["RING_STEP"]
    if not 0 <= preset_code <= 127:
        raise measure.CalibrationError(f"lock code {lock_code} leaves no room for the lower preset")

    release = FIRST + PRESET_CYCLES * PERIOD + CLOCK_TO_OUT
    force_on = release + RELEASE_CYCLES * PERIOD
    force_off = force_on + constants["FORCE_CYCLES"] * PERIOD
    read = force_off + READ_CYCLES * PERIOD
    times = dict(release=release, force_on=force_on, force_off=force_off, read=read,
                 before=release - 1e-9, early=read - 5 * PERIOD)
    text = Template(DECK.read_text()).substitute(
        icp=constants["ICP_CAL"], preset_code=preset_code, c_ring=f"{float(blocks['ring_vctrl_cap_f']):.4e}",
        period=f"{PERIOD:.4e}", first=f"{FIRST:.4e}", **{name: f"{value:.6e}" for name, value in times.items()})

    folder = spicerun.run_folder("calibration_force_step")
    (folder / "header.spice").write_text(spicerun.header_text())
    (folder / "cells.spice").write_text(spicerun.cells_text(CELLS))
    values, seconds = spicerun.run_timed(text, folder)
    for name in ("v_preset", "v_read", "v_read_early", "vc1_read", "q_vctrl", "q_vc1"):
        if name not in values:
            raise spicerun.SpiceError(f"figure {name} missing from the run in {folder}")
    return params, preset_code, values, seconds


def figures(blocks, constants, params, preset_code, values):
    """CAL_PUMP, BOOST and ICP as the logic would compute them from this step, and the model's own."""
    n, fref = params.n, params.fref_hz
    tuning = blocks["tuning"]
    pump = measure.pump_count(values["v_preset"], values["v_read"], tuning["vctrl_v"], tuning["freq_hz"],
                              n, constants["WINDOW"], fref)
    boost = measure.divided_code(constants["BOOST_NUM"], pump)
    icp = measure.divided_code(constants["ICP_NUM"], pump)
    design = model_loop.design_relock(params)
    boost_design = design.relock_a / params.boost_lsb_a
    icp_design = design.narrow_a / params.icp_lsb_a
    step = values["v_read"] - values["v_preset"]
    return {
        "cal_preset_code": preset_code,
        "cal_step_mv": 1e3 * step,
        "cal_step_drift_mv": 1e3 * (values["v_read"] - values["v_read_early"]),
        "cal_vctrl_less_vc1_mv": 1e3 * (values["v_read"] - values["vc1_read"]),
        "cal_charge_pc": 1e12 * values["q_vctrl"],
        "cal_charge_vc1_port_pc": 1e12 * values["q_vc1"],
        "cal_step_capacitance_pf": 1e12 * values["q_vctrl"] / step if step else float("nan"),
        "cal_model_capacitance_pf": 1e12 * (params.c1_f + params.c2_f),
        "cal_pump_count": pump,
        "cal_boost_code": boost,
        "cal_icp_code": icp,
        "cal_boost_design": boost_design,
        "cal_icp_design": icp_design,
        "cal_boost_error_pct": measure.error_pct(boost, boost_design),
        "cal_icp_error_pct": measure.error_pct(icp, icp_design),
    }


def main():
    parser = argparse.ArgumentParser(description="Calibration's forced-UP step on transistors, through the logic's arithmetic.")
    parser.add_argument("--blocks", required=True, help="block figures of the corner (model bench's blocks.json)")
    args = parser.parse_args()
    try:
        blocks = json.loads(Path(args.blocks).read_text())
        constants = measure.constants(CONSTANTS.read_text(),
                                      ("WINDOW", "RING_STEP", "FORCE_CYCLES", "ICP_CAL", "BOOST_NUM", "ICP_NUM"))
        params, preset_code, values, seconds = run(blocks, constants)
        results = figures(blocks, constants, params, preset_code, values)
    except (spicerun.SpiceError, measure.CalibrationError, ParameterError, model_loop.DesignError,
            OSError, KeyError, ValueError) as error:
        print(f"calibration bench failed: {error}", file=sys.stderr)
        return 1
    results["cpu_minutes_calibration"] = seconds / 60
    for name, value in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
