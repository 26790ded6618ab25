import argparse
import sys

import numpy as np

from measure import model as model_figures

from . import calibration, loop, transient
from .params import LoopParams, ParameterError, from_benches

PHASE_STEPS_S = (2e-9, -2e-9)  # 90 degrees of the 125 MHz reference, both signs
SETTLE_LIMIT = 24  # reference cycles for the 90 degree relock
SAMPLE_OFFSETS_S = (-0.5e-9, -0.25e-9, 0.0, 0.25e-9, 0.5e-9)
DUTIES = (0.4, 0.5, 0.6)
LOOP_GAIN_ERRORS = (0.8, 0.9, 1.0, 1.1, 1.2)
DELAY_GAIN_ERRORS = (0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3)
LOCK_VOLTAGES = (0.6, 0.9, 1.25, 1.6, 1.9)
DIVIDES = (16, 18, 20, 22, 24)
SHOWN_CYCLES = 16
ACCURACY_STEP = 0.02
ACCURACY_COARSE = 0.1
ACCURACY_LARGEST = 0.4
ACCURACY_CYCLES = 64
GRID_VALUES = (0.8, 0.85, 0.9, 1.0, 1.1, 1.15, 1.2)
LOSS_OFFSET_V = -0.1  # filter below the lock voltage when loss of lock is declared
LOSS_PHASE_S = 1e-9
PAUSE_PHASES_S = (-3e-9, -1.5e-9, 0.0, 1.5e-9, 3e-9)  # fb against ref_out when the reference returns
PAUSE_CYCLES = 96


def _tag(value):
    return f"{value:+.0f}".replace("+", "p").replace("-", "m")


def _pct(value):
    return f"{value * 100:.0f}pct"


def relock_settle(params, codes, gear, **options):
    """Worst 90 degree settling of both step signs, in reference cycles."""
    return int(model_figures.worst([transient.phase_step(params, codes, step, gear_step=gear, **options)
                                    .settle_cycles for step in PHASE_STEPS_S]))


def at_lock(params, divide, voltage):
    """The loop at another N and lock voltage, with the ring's local gain where a curve is known."""
    case = params.scaled(n=divide, v_lock_v=voltage)
    if params.tuning_v:
        slope = np.gradient(np.asarray(params.tuning_hz), np.asarray(params.tuning_v))
        case = case.scaled(kvco_hz_per_v=float(np.interp(voltage, params.tuning_v, slope)))
    return case


# DR1, LOOP GAIN

def loop_gain(params, errors=LOOP_GAIN_ERRORS, preset_codes=calibration.PRESET_CODES):
    """Pole radius and 90 degree settling with the loop gain off by a factor, at the codes in use."""
    design, codes, gear = loop.design_point(params)
    gains = (design.k1_s_per_v, design.k2_s_per_v, design.relock_a, design.narrow_a)
    figures = {}
    for error in errors:
        figures[f"radius_loop_gain_{_pct(error)}"] = loop.relock_radius(params, *gains, loop_gain_error=error)
        figures[f"radius_codes_loop_gain_{_pct(error)}"] = loop.code_radius(params, codes, loop_gain_error=error)
        figures[f"settle_cycles_loop_gain_{_pct(error)}"] = relock_settle(params, codes, gear,
                                                                         loop_gain_error=error)
    figures["radius_max"] = max(value for name, value in figures.items() if name.startswith("radius_loop"))
    figures["radius_codes_max"] = max(value for name, value in figures.items() if name.startswith("radius_codes"))
    figures["settle_cycles_max"] = max(value for name, value in figures.items() if name.startswith("settle"))

    # Integer counts of the calibration
    for preset in preset_codes:
        error = calibration.count_gain_error(params, preset)
        figures[f"count_error_pct_{preset}codes"] = 100 * error
        figures[f"radius_codes_count_error_{preset}codes"] = max(
            loop.code_radius(params, codes, loop_gain_error=1 + sign * error) for sign in (-1, 1))
        figures[f"settle_cycles_count_error_{preset}codes"] = max(
            relock_settle(params, codes, gear, loop_gain_error=1 + sign * error) for sign in (-1, 1))
    return figures


# DR2, LOCK VOLTAGE AND N

def lock_voltage(params, voltages=LOCK_VOLTAGES, divides=DIVIDES):
    """Worst 90 degree settling over lock voltage, N and step sign, each case with its own codes."""
    figures = {}
    clamped = 0
    for divide in divides:
        for voltage in voltages:
            tag = f"n{divide}_v{voltage * 1000:.0f}mv"
            case = at_lock(params, divide, voltage)
            _, codes, gear = loop.design_point(case, clamp=True)
            figures[f"settle_cycles_{tag}"] = relock_settle(case, codes, gear)
            # a case whose gains need a code past its range runs at the end of the range
            design = loop.design_relock(case)
            try:
                loop.gains_to_codes(case, design.k1_s_per_v, design.k2_s_per_v, design.relock_a, design.narrow_a)
            except ValueError:
                figures[f"codes_clamped_{tag}"] = 1
                clamped += 1
    figures["settle_cycles_max"] = max(value for name, value in figures.items() if name.startswith("settle"))
    figures["codes_clamped_cases"] = clamped
    return figures


# DR3, N STEPS AND LOSS OF LOCK

def _frequency_errors(figures, name, frequency, final_hz, shown=SHOWN_CYCLES):
    for cycle in range(shown):
        figures[f"{name}_error_mhz_{cycle:02d}"] = float(frequency[cycle] - final_hz) / 1e6


def loss_of_lock(params, offset_v=LOSS_OFFSET_V, phase_s=LOSS_PHASE_S, lock_error_v=0.0, cycles=64):
    """Relock with the filter offset_v from lock, fb phase_s off, V_R from the DAC's code."""
    _, codes, gear = loop.design_point(params)
    _, v_r = calibration.preset(params, lock_error_v)
    start = params.v_lock_v + offset_v
    trajectory = transient.Simulator(params, codes, gear_step=gear).run(
        cycles, vc1=start, vctrl=start, v_r=v_r, phase_offset_s=phase_s)
    return trajectory


def n_steps(params, cycles=64):
    """N steps 20 to 22 and back, and a relock from loss of lock, with the frequency error by cycle.

    Each N step runs with the calibration's worst preset error of each sign, and the worse counts.
    """
    figures = {}
    for name, (start, end) in {"up": (20, 22), "down": (22, 20)}.items():
        origin = params.scaled(n=start)
        error_v = calibration.lock_voltage_error_v(origin.scaled(n=end))
        results = {sign: transient.n_step(origin, start, end, cycles, lock_error_v=sign * error_v)
                   for sign in (1, -1)}
        figures[f"nstep_{name}_preset_error_mv"] = 1e3 * error_v
        for sign, result in results.items():
            tag = "high" if sign > 0 else "low"
            figures[f"nstep_{name}_lock_{tag}_settle_cycles"] = result.settle_cycles
            figures[f"nstep_{name}_lock_{tag}_overshoot_pct"] = result.overshoot_pct
        figures[f"nstep_{name}_settle_cycles"] = model_figures.worst([r.settle_cycles for r in results.values()])
        figures[f"nstep_{name}_overshoot_pct"] = model_figures.worst([r.overshoot_pct for r in results.values()])
        _frequency_errors(figures, f"nstep_{name}_lock_high", results[1].frequency_hz, end * params.fref_hz)

    trajectory = loss_of_lock(params, cycles=cycles)
    frequency = trajectory.frequency()
    final = params.n * params.fref_hz
    figures["lost_settle_cycles"] = loop.settle_index(trajectory.phase, transient.PHASE_TOLERANCE_S)
    # in the N step's band, 1 % of a 2 N fref step
    figures["lost_frequency_settle_cycles"] = model_figures.frequency_settle_cycles(
        frequency, final - 2 * params.fref_hz, final)
    figures["lost_lock_cycle"] = trajectory.lock_cycle
    _frequency_errors(figures, "lost", frequency, final)
    return figures


# DR6, SAMPLE INSTANT

def sample_instant(params):
    """Pole radius and 90 degree settling for S/H instants and reference duties around the design.

    The codes are those of the design instant, and the S/H fires a fixed delay after ref_out, so
    the duty does not enter and its rows show the same radius. The falling-edge rows are gains
    derived for states at the reference edge while the states are taken at the falling edge of
    ref_out.
    """
    design, codes, gear = loop.design_point(params)
    gains = (design.k1_s_per_v, design.k2_s_per_v, design.relock_a, design.narrow_a)
    figures = {}
    for offset in SAMPLE_OFFSETS_S:
        instant = params.sample_delay_s + offset
        tag = f"{_tag(offset * 1e12)}ps"
        figures[f"radius_sample_{tag}"] = loop.relock_radius(params, *gains, sample_delay_s=instant)
        figures[f"radius_codes_sample_{tag}"] = loop.code_radius(params, codes, sample_delay_s=instant)
        figures[f"settle_cycles_sample_{tag}"] = relock_settle(params, codes, gear, sample_delay_s=instant)
    for duty in DUTIES:
        figures[f"radius_duty_{duty * 100:.0f}pct"] = loop.relock_radius(params, *gains)

    edge = loop.design_relock(params, sample_delay_s=0.0)
    for duty in DUTIES:
        radius = loop.relock_radius(params, edge.k1_s_per_v, edge.k2_s_per_v, edge.relock_a,
                                    edge.narrow_a, sample_delay_s=duty * params.period_s)
        figures[f"radius_falling_edge_duty_{duty * 100:.0f}pct"] = radius

    figures["radius_max"] = max(value for name, value in figures.items() if name.startswith("radius_sample")
                                or name.startswith("radius_duty"))
    figures["settle_cycles_max"] = max(value for name, value in figures.items() if name.startswith("settle"))
    return figures


# DR7, DELAY GAIN

def delay_gain(params, errors=DELAY_GAIN_ERRORS):
    """Pole radius and 90 degree settling with the delay gain off by a factor, at the codes in use."""
    design, codes, gear = loop.design_point(params)
    gains = (design.k1_s_per_v, design.k2_s_per_v, design.relock_a, design.narrow_a)
    figures = {}
    for error in errors:
        figures[f"radius_delay_gain_{_pct(error)}"] = loop.relock_radius(params, *gains, delay_gain_error=error)
        figures[f"radius_codes_delay_gain_{_pct(error)}"] = loop.code_radius(params, codes,
                                                                             delay_gain_error=error)
        figures[f"settle_cycles_delay_gain_{_pct(error)}"] = relock_settle(params, codes, gear,
                                                                          delay_gain_error=error)
    return figures


# DR10, RELOCK AFTER A REFERENCE PAUSE

def reference_pause(params, cycles=PAUSE_CYCLES):
    """Relock after the reference has paused, with V_R from the DAC.

    Through the pause fb keeps coming and the detector holds DN, so the narrow pump drains the
    filter until its current runs out at compliance_low_v less the knee. The review's case, the
    filter at 0 V, is run as well. The reference comes back at a phase of its own against fb.
    The drained case is run once more with V_R from the held V_C1.
    """
    _, codes, gear = loop.design_point(params)
    drained = max(params.compliance_low_v - params.compliance_knee_v, 0.0)
    error_v = calibration.lock_voltage_error_v(params)
    figures = {"pause_drained_v": drained, "pause_preset_error_mv": 1e3 * error_v}
    final = params.n * params.fref_hz
    worst, worst_frequency = -1, None
    for start_tag, start in (("drained", drained), ("zero", 0.0)):
        settles = []
        for sign in (1, -1):
            _, v_r = calibration.preset(params, sign * error_v)
            for phase in PAUSE_PHASES_S:
                trajectory = transient.Simulator(params, codes, gear_step=gear).run(
                    cycles, vc1=start, vctrl=start, v_r=v_r, phase_offset_s=phase)
                settle = loop.settle_index(trajectory.phase, transient.PHASE_TOLERANCE_S)
                settles.append(settle)
                if settle > worst:
                    worst, worst_frequency = settle, trajectory.frequency()
        figures[f"pause_{start_tag}_settle_cycles"] = model_figures.worst(settles)
    figures["pause_settle_cycles_max"] = worst

    # V_R from the held V_C1, which the first plan used after a loss of lock as well
    figures["pause_held_vr_settle_cycles"] = model_figures.worst([
        loop.settle_index(transient.Simulator(params, codes, gear_step=gear).run(
            cycles, vc1=drained, vctrl=drained, v_r=drained, phase_offset_s=phase).phase,
            transient.PHASE_TOLERANCE_S) for phase in PAUSE_PHASES_S])
    _frequency_errors(figures, "pause_worst", worst_frequency, final, 24)
    return figures


# CALIBRATION ACCURACY

def _reach(settles, coarse=ACCURACY_COARSE, fine=ACCURACY_STEP, largest=ACCURACY_LARGEST):
    """Largest error of each sign, in steps of fine, up to which settles(error) holds.

    The scan goes outward in steps of coarse and then refines the first step that fails, so it
    assumes no window of failure narrower than coarse. It stops at largest.
    """
    reach = []
    for sign in (-1, 1):
        last = 0.0
        for index in range(1, round(largest / coarse) + 1):
            if settles(sign * index * coarse):
                last = index * coarse
                continue
            for refine in range(1, round(coarse / fine)):
                if not settles(sign * (last + refine * fine)):
                    break
            else:
                refine = round(coarse / fine)
            last += (refine - 1) * fine
            break
        reach.append(sign * last)
    return reach


def accuracy(params, cycles=ACCURACY_CYCLES):
    """Calibration accuracy of the loop gain and the delay gain for a 90 degree relock within 24 cycles.

    Each gain alone is scanned outward from its design value in steps of 10 %, refined to 2 %
    where a step fails. The joint bound is the largest
    error e for which every corner of loop gain and delay gain at 1 - e, 1 and 1 + e still settles.
    """
    _, codes, gear = loop.design_point(params)

    def settles(**errors):
        return relock_settle(params, codes, gear, cycles=cycles, **errors) <= SETTLE_LIMIT

    figures = {"scan_limit_pct": 100 * ACCURACY_LARGEST}
    reach = _reach(lambda error: settles(loop_gain_error=1 + error))
    figures["loop_gain_low_pct"], figures["loop_gain_high_pct"] = 100 * reach[0], 100 * reach[1]
    reach += _reach(lambda error: settles(delay_gain_error=1 + error))
    figures["delay_gain_low_pct"], figures["delay_gain_high_pct"] = 100 * reach[2], 100 * reach[3]

    def joint(error):
        error = abs(error)
        return all(settles(loop_gain_error=1 + a * error, delay_gain_error=1 + b * error)
                   for a in (-1, 0, 1) for b in (-1, 0, 1) if a and b)

    smallest = min(abs(value) for value in reach)
    figures["joint_pct"] = 100 * _reach(joint, largest=smallest)[1] if smallest > 0 else 0.0
    return figures


def gain_grid(params, values=GRID_VALUES):
    """Worst 90 degree relock over a grid of loop gain and delay gain, both off at once."""
    _, codes, gear = loop.design_point(params)
    figures = {}
    for loop_value in values:
        for delay_value in values:
            figures[f"settle_cycles_loop_{_pct(loop_value)}_delay_{_pct(delay_value)}"] = relock_settle(
                params, codes, gear, loop_gain_error=loop_value, delay_gain_error=delay_value)
    figures["settle_cycles_max"] = max(figures.values())
    return figures


SWEEPS = {
    "dr1": loop_gain,
    "dr2": lock_voltage,
    "dr3": n_steps,
    "dr6": sample_instant,
    "dr7": delay_gain,
    "dr10": reference_pause,
    "accuracy": accuracy,
    "grid": gain_grid,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.sweeps",
                                     description="Design-review sweeps of the relock loop on the model")
    parser.add_argument("sweep", choices=sorted(SWEEPS))
    parser.add_argument("--params", nargs="+", metavar="JSON",
                        help="block bench results; the nominal design point without them")
    arguments = parser.parse_args(argv)

    try:
        params = from_benches(*arguments.params) if arguments.params else LoopParams()
    except ParameterError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    if params.defaulted:
        print("model: nominal values used for " + ", ".join(params.defaulted), file=sys.stderr)
    for name, value in SWEEPS[arguments.sweep](params).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
