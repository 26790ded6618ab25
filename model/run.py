import argparse
import sys
from pathlib import Path

from . import loop, transient
from .params import LoopParams, ParameterError, from_benches

PHASE_STEP_S = 2e-9  # 90 degrees of the 125 MHz reference


def figures(params, cycles=64, steps_per_cycle=200):
    """Design, relock and N step figures of one parameter set, and the +90 degree trajectory."""
    design, codes, gear = loop.design_point(params)
    k1, k2, relock_a, narrow_a = loop.codes_to_gains(params, codes)
    unity_hz, margin_deg = loop.narrow_loop(params, narrow_a)

    # Relock from plus and minus 90 degrees
    results = [transient.phase_step(params, codes, step, cycles, steps_per_cycle)
               for step in (PHASE_STEP_S, -PHASE_STEP_S)]
    radius_codes = loop.code_radius(params, codes)
    nstep_settle, nstep_overshoot, _, _ = transient.calibrated_n_step(params, 20, 22, cycles,
                                                                      steps_per_cycle=steps_per_cycle)

    values = {
        "k1_ns_per_v": design.k1_s_per_v * 1e9,
        "k2_ns_per_v": design.k2_s_per_v * 1e9,
        "relock_pump_a": design.relock_a,
        "k1_code": codes.k1,
        "k2_code": codes.k2,
        "boost_code": codes.boost,
        "icp_code": codes.icp,
        "gear_step": gear,
        "pole_radius_codes": radius_codes,
        "pole_radius_max": max([radius_codes] + results[0].ramp_radii),
        "narrow_ugb_mhz": unity_hz / 1e6,
        "narrow_pm_deg": margin_deg,
        "relock_settle_cycles": max(result.settle_cycles for result in results),
        "relock_settle_cycles_ref_late": results[0].settle_cycles,
        "relock_settle_cycles_ref_early": results[1].settle_cycles,
        "nstep_settle_cycles": nstep_settle,
        "nstep_overshoot_pct": nstep_overshoot,
    }
    return values, results[0].trajectory


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.run",
                                     description="Sampled loop model of the relock and narrow loop")
    parser.add_argument("--params", nargs="+", metavar="JSON",
                        help="block bench results; the nominal design point without them")
    parser.add_argument("--print", action="store_true", dest="show", help="print figures")
    parser.add_argument("--csv", type=Path, help="write the +90 degree relock trajectory here")
    parser.add_argument("--cycles", type=int, default=64)
    arguments = parser.parse_args(argv)

    try:
        params = from_benches(*arguments.params) if arguments.params else LoopParams()
    except ParameterError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    if params.defaulted:
        print("model: nominal values used for " + ", ".join(params.defaulted), file=sys.stderr)

    values, trajectory = figures(params, arguments.cycles)
    if arguments.show:
        for name, value in values.items():
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if arguments.csv:
        arguments.csv.parent.mkdir(parents=True, exist_ok=True)
        arguments.csv.write_text(trajectory.csv())
    return 0


if __name__ == "__main__":
    sys.exit(main())
