import argparse
import sys

from . import loop, transient
from .params import LoopParams, ParameterError, from_benches

SAMPLE_OFFSETS_S = (-0.5e-9, -0.25e-9, 0.0, 0.25e-9, 0.5e-9)
DUTIES = (0.4, 0.5, 0.6)
LOOP_GAIN_ERRORS = (0.8, 0.9, 1.0, 1.1, 1.2)
DELAY_GAIN_ERRORS = (0.7, 1.0, 1.3)
DAC_LSB_V = 1.5 / 127  # vref_dac, 0.5 to 2.0 V in 7 bits
CALIBRATION_WINDOW = 1024  # reference cycles a count
PRESET_CODES = (4, 8, 16)


def _tag(value):
    return f"{value:+.0f}".replace("+", "p").replace("-", "m")


# SAMPLE INSTANT AND DUTY

def sample_instant(params):
    """Pole radius for S/H instants and reference duties around the design.

    The S/H fires a fixed delay after ref_out, so the duty does not enter and its
    rows show the same radius. The falling-edge rows are the sampler of design
    review finding DR6: gains derived for states at the reference edge while the
    states are taken at the falling edge of ref_out.
    """
    design = loop.design_relock(params)
    gains = (design.k1_s_per_v, design.k2_s_per_v)
    figures = {}
    for offset in SAMPLE_OFFSETS_S:
        radius = loop.relock_radius(params, *gains, design.relock_a, design.narrow_a,
                                    sample_delay_s=params.sample_delay_s + offset)
        figures[f"radius_sample_{_tag(offset * 1e12)}ps"] = radius
    for duty in DUTIES:
        radius = loop.relock_radius(params, *gains, design.relock_a, design.narrow_a)
        figures[f"radius_duty_{duty * 100:.0f}pct"] = radius

    edge = loop.design_relock(params, sample_delay_s=0.0)
    for duty in DUTIES:
        radius = loop.relock_radius(params, edge.k1_s_per_v, edge.k2_s_per_v, edge.relock_a,
                                    edge.narrow_a, sample_delay_s=duty * params.period_s)
        figures[f"radius_falling_edge_duty_{duty * 100:.0f}pct"] = radius

    figures["radius_max"] = max(value for name, value in figures.items()
                                if not name.startswith("radius_falling"))
    return figures


# LOOP GAIN AND DELAY GAIN ERRORS

def count_gain_error(params, preset_codes, window_cycles=CALIBRATION_WINDOW):
    """Worst ring gain error from integer fb counts at presets preset_codes DAC steps either side.

    Each of the two outer counts can be one off, so the count difference can be
    two off.
    """
    step_v = preset_codes * DAC_LSB_V
    difference = 2 * step_v * params.kvco_hz_per_v / params.n * params.period_s * window_cycles
    return 2.0 / difference


def loop_gain(params, errors=LOOP_GAIN_ERRORS, preset_codes=PRESET_CODES):
    """Pole radius with the ring gain off by a factor from the one the design assumed."""
    design = loop.design_relock(params)
    gains = (design.k1_s_per_v, design.k2_s_per_v, design.relock_a, design.narrow_a)
    figures = {}
    for error in errors:
        figures[f"radius_loop_gain_{error * 100:.0f}pct"] = loop.relock_radius(
            params, *gains, loop_gain_error=error)
    figures["radius_max"] = max(figures.values())

    # Integer counts of the calibration
    for codes in preset_codes:
        error = count_gain_error(params, codes)
        figures[f"count_error_pct_{codes}codes"] = 100 * error
        figures[f"radius_count_error_{codes}codes"] = max(
            loop.relock_radius(params, *gains, loop_gain_error=1 + sign * error) for sign in (-1, 1))
    return figures


def delay_gain(params, errors=DELAY_GAIN_ERRORS, cycles=64):
    """Pole radius and 90 degree settling with the delay gain off by a factor."""
    design, codes, _ = loop.design_point(params)
    figures = {}
    for error in errors:
        tag = f"{error * 100:.0f}pct"
        figures[f"radius_delay_gain_{tag}"] = loop.relock_radius(
            params, design.k1_s_per_v, design.k2_s_per_v, design.relock_a, design.narrow_a,
            delay_gain_error=error)
        worst = 0
        for step in (2e-9, -2e-9):
            result = transient.phase_step(params, codes, step, cycles, delay_gain_error=error)
            worst = max(worst, result.settle_cycles)
        figures[f"settle_cycles_delay_gain_{tag}"] = worst
    return figures


# LOCK VOLTAGE AND N

def lock_voltage(params, voltages=(0.6, 1.25, 1.9), divides=(16, 20, 24), cycles=64):
    """Worst 90 degree settling over lock voltage, N and step sign."""
    figures = {}
    worst = 0
    for divide in divides:
        for voltage in voltages:
            case = params.scaled(n=divide, v_lock_v=voltage)
            _, codes, _ = loop.design_point(case)
            settle = max(transient.phase_step(case, codes, step, cycles).settle_cycles
                         for step in (2e-9, -2e-9))
            figures[f"settle_cycles_n{divide}_v{voltage * 1000:.0f}mv"] = settle
            worst = max(worst, settle)
    figures["settle_cycles_max"] = worst
    return figures


# N STEPS

def n_steps(params, cycles=64, shown=16):
    """N steps 20 to 22 and back, with the frequency error of the first cycles (MHz)."""
    figures = {}
    for name, (start, end) in {"up": (20, 22), "down": (22, 20)}.items():
        result = transient.n_step(params.scaled(n=start), start, end, cycles)
        figures[f"nstep_{name}_settle_cycles"] = result.settle_cycles
        figures[f"nstep_{name}_overshoot_pct"] = result.overshoot_pct
        error = (result.frequency_hz - end * params.fref_hz) / 1e6
        for cycle in range(shown):
            figures[f"nstep_{name}_error_mhz_{cycle:02d}"] = float(error[cycle])
    return figures


SWEEPS = {
    "dr1": loop_gain,
    "dr2": lock_voltage,
    "dr3": n_steps,
    "dr6": sample_instant,
    "dr7": delay_gain,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.sweeps",
                                     description="Pole radius sweeps of the relock loop")
    parser.add_argument("sweep", choices=sorted(SWEEPS))
    parser.add_argument("--params", nargs="+", metavar="JSON",
                        help="block bench results; the nominal design point without them")
    arguments = parser.parse_args(argv)

    try:
        params = from_benches(*arguments.params) if arguments.params else LoopParams()
    except ParameterError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    for name, value in SWEEPS[arguments.sweep](params).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
