import argparse
import sys

import numpy as np

from . import edges, loop, wave


def _supply(text):
    try:
        name, rest = text.split("=", 1)
        voltage, current = rest.rsplit(":", 1)
    except ValueError:
        raise argparse.ArgumentTypeError(f"supply {text!r} is not NAME=VOLTAGE:CURRENT") from None
    return name, voltage, current


def _voltage(waves, text):
    try:
        return float(text)
    except ValueError:
        return waves[text]


def _parser():
    parser = argparse.ArgumentParser(prog="python -m measure")
    commands = parser.add_subparsers(dest="command", required=True)

    # EDGES
    edge = commands.add_parser("edges", help="edge times of one vector or a differential pair")
    edge.add_argument("file")
    edge.add_argument("vector")
    edge.add_argument("--negative", help="other half of a differential pair")
    edge.add_argument("--level", type=float, default=0.0)
    edge.add_argument("--hysteresis", type=float, default=0.0)
    edge.add_argument("--edge", choices=edges.EDGES, default="rising")
    edge.add_argument("--prefix", default="edges")

    # LOOP
    run = commands.add_parser("loop", help="divided phase, settling, residual, power, agreement")
    run.add_argument("file")
    run.add_argument("--feedback", required=True, help="fb vector")
    run.add_argument("--reference", help="reference vector, else an ideal reference")
    run.add_argument("--period", type=float, help="ideal reference period (s)")
    run.add_argument("--first", type=float, help="first ideal reference edge (s)")
    run.add_argument("--level", type=float, required=True, help="threshold of fb (V)")
    run.add_argument("--reference-level", type=float, help="threshold of the reference (V)")
    run.add_argument("--hysteresis", type=float, default=0.0)
    run.add_argument("--lag", type=float, default=0.0,
                     help="expected fb lag behind the reference (s), centre of the pairing window")
    run.add_argument("--step-time", type=float, default=0.0,
                     help="time of the phase step (s), from which settling is counted")
    run.add_argument("--supply", type=_supply, action="append", default=[],
                     help="NAME=VOLTAGE:CURRENT, the voltage in volts or as a vector "
                          "and the current vector of the supply's source")
    run.add_argument("--power-cycles", type=int, default=loop.FINAL_CYCLES)
    run.add_argument("--model", help="model response, one phase (s) a line from the step")
    run.add_argument("--step", type=float, help="phase step (s) for the agreement")
    run.add_argument("--phase-out", help="write the per-cycle phase (s) from the step")
    run.add_argument("--prefix", default="loop")
    return parser


def _edges_command(arguments):
    waves = wave.read(arguments.file)
    if arguments.negative:
        times = edges.differential_crossings(waves.time, waves[arguments.vector],
                                             waves[arguments.negative], arguments.edge,
                                             arguments.hysteresis)
    else:
        times = edges.crossings(waves.time, waves[arguments.vector], arguments.level,
                                arguments.edge, arguments.hysteresis)
    lines = [(f"{arguments.prefix}.count", len(times))]
    if len(times) >= 2:
        lines.append((f"{arguments.prefix}.period_ps", float(np.mean(np.diff(times))) * 1e12))
    return lines


def _loop_command(arguments):
    waves = wave.read(arguments.file)
    feedback = edges.crossings(waves.time, waves[arguments.feedback], arguments.level,
                               "rising", arguments.hysteresis)

    # Reference edges
    if arguments.reference:
        level = arguments.level if arguments.reference_level is None else arguments.reference_level
        reference = edges.crossings(waves.time, waves[arguments.reference], level,
                                    "rising", arguments.hysteresis)
    elif arguments.period and arguments.first is not None:
        reference = loop.ideal_edges(arguments.first, arguments.period, waves.time[-1])
    else:
        raise SystemExit("give --reference, or --period and --first")

    # Phase figures
    phase = loop.divided_phase(reference, feedback, arguments.lag).after(arguments.step_time)
    period = float(np.median(np.diff(reference)))
    if arguments.phase_out:
        np.savetxt(arguments.phase_out, phase)
    prefix = arguments.prefix
    lines = [
        (f"{prefix}.residual_ps", loop.residual(phase) * 1e12),
        (f"{prefix}.settle_cycles", loop.settle_cycles(phase)),
    ]

    if arguments.supply:
        supplies = {name: (_voltage(waves, voltage), waves[current])
                    for name, voltage, current in arguments.supply}
        power = loop.average_power(waves.time, supplies, period, arguments.power_cycles)
        lines.append((f"{prefix}.power_mw", power * 1e3))

    if arguments.model:
        if arguments.step is None:
            raise SystemExit("--model needs --step")
        model = np.loadtxt(arguments.model, ndmin=1)
        count = min(len(model), len(phase))
        if count < 2 * loop.FINAL_CYCLES:
            raise loop.PhaseError(f"{count} cycles to compare, at least {2 * loop.FINAL_CYCLES} needed")
        lines.append((f"{prefix}.agreement_pct",
                      loop.agreement(model[:count], phase[:count], arguments.step)))
    return lines


def main(argv=None):
    arguments = _parser().parse_args(argv)
    command = _edges_command if arguments.command == "edges" else _loop_command
    try:
        lines = command(arguments)
    except (OSError, ValueError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0
