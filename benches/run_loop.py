#!/usr/bin/env python3
"""Closed loop at one corner: block benches, the sampled model, then the loop in ngspice.

The whole loop on transistors takes hours a corner, so the specification's two runs take its place.
The settling run keeps every block on transistors but the ring and dividers, which are the fitted
oscillator, and runs the 90 degree relock through the handover. The short run has every block on
transistors, starts in lock, and runs ten reference cycles with a reference step of each sign.
"""

import argparse
import json
import math
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loopblocks  # noqa: E402
import loopdeck  # noqa: E402
import spicerun  # noqa: E402
from cosim import build as cosim  # noqa: E402
from measure import edges, loop as phase, wave  # noqa: E402
from model.transient import Simulator  # noqa: E402

N = 20
PERIOD = loopdeck.PERIOD
RESET_RELEASE = 1.5 * PERIOD  # the relock control's reset
SYNC_AFTER = 1.0 * PERIOD   # the bench clock takes its phase from the first fb edge after this
RELEASE = 2.75 * PERIOD     # end of the preset: the relock request, or the short run's release
RUN_CYCLES = 32             # settling run, from the step: the 24 cycles a relock may take and eight settled
SHORT_CYCLES = 10           # short run, from the release
SHORT_ERROR = 250e-12       # short run: fb lags ref_out by this, then leads by it
SHORT_STEP_CYCLE = 5        # cycles after the release at which the reference steps
SIGN_FLOOR = 20e-12         # errors smaller than this are not judged for the sign of the correction
PULSE_GUARD = 0.2e-9        # before and after a detector pulse
PULSE_RESET = 1.5e-9        # the detector's reset width at the slowest corner, with margin
STEP_LEAD = 0.25 * PERIOD   # 90 degrees: ref_out leads fb by a quarter period at the step
STEPS_PER_RING_CYCLE = 50
FITTED_STEP = 50e-12        # no ring in the settling run: 160 steps a reference cycle at most
KICK = 0.2e-9               # ring start-up kick
SWEEP_STARTS = (60, 27)     # operating point carried from these when it fails at the corner
TEMPERATURE_STEP = 7.0

BEHAVIOURAL = []            # blocks swapped for their stand-ins while a loop is being brought up

SAVED = ["v(ref_in)", "v(fb)", "v(xpll.ref_out)", "v(xpll.vctrl)", "v(xpll.vc1)", "v(pfd_rst)", "v(engage)", "v(relock)",
         "v(gear)", "v(retake)", "v(locked)", "v(wide)", "v(xpll.vdac)", "i(vavdd)", "i(vdvdd)"]

# Levels that the relock control holds in its preset, for the operating point the runs start from.
PRESET_LEVELS = {"preset": 1, "pfd_rst": 1, "engage": 0, "relock": 1, "gear": 1, "retake": 0, "vr_sel": 1}


class LoopError(RuntimeError):
    pass


# DECKS

def deck_body(codes, fitted, supplies, stimulus, control, frozen=False):
    """Netlist, supplies, loads, the reference and the controls of one loop deck."""
    vdd, dvdd = supplies
    deck = "* Faiplace closed loop\n" + spicerun.header_text() + spicerun.cells_text(loopblocks.CELLS)
    if BEHAVIOURAL:
        deck += f".include {loopdeck.BEHAVIOURAL}\n"
    deck += loopdeck.top_netlist(behavioural=BEHAVIOURAL, fitted=fitted)
    if fitted:
        deck += loopdeck.fitted_oscillator(codes["tuning_vctrl"], codes["tuning_hz"], codes["ring_tau_s"],
                                           frozen=frozen)
        deck += f".param n_divide={N}\n"
    else:
        deck += f".include {loopdeck.LANE_LOAD}\n" + loopdeck.lane_loads()
        if not frozen:
            # A short kick stands in for the noise that starts a real ring, which a symmetric ring
            # in ngspice lacks.
            deck += f"ikick 0 xpll.ph0 pulse(0 300u {KICK:.3e} 10p 10p 60p)\n"
    deck += f"vavdd avdd 0 {vdd}\nvdvdd dvdd 0 {dvdd}\nvlane vlane 0 {vdd}\n"
    deck += stimulus
    deck += loopdeck.top_instance(codes, control)
    return deck


def preset_stimulus(codes, control, dvdd):
    """Reference held low and the controls at their preset levels, for the operating point."""
    levels = dict(PRESET_LEVELS)
    levels.update({f"boost{bit}": (codes["boost"] >> bit) & 1 for bit in range(6)})
    lines = ["vrefhold ref_in 0 0"]
    nets = {}
    for port, net in control.items():
        if net in ("0", "dvdd") or net in nets:
            continue
        nets[net] = port
        lines.append(f"vhold_{net} {net} 0 {dvdd if levels.get(port, 0) else 0}")
    return "\n".join(lines) + "\n"


def operating_point(body, name, sweep_first=False):
    """Node voltages of the deck's operating point, internal device nodes left out.

    The divider chain's latches and dynamic TSPC nodes leave Newton wandering between states, and 1 GOhm
    on every node lets it converge. The run that starts from these voltages has its own 1 TOhm.
    """
    # The first Newton step of the lane loads' HBTs can end in NaN from any start (at -40 C, and at
    # 27 C with some preset states), so the point is carried to the corner's temperature from one
    # where it converges, in steps of at most 7 K. With sweep_first that comes before the direct
    # attempt, which then only serves as the last resort.
    _, _, temperature = spicerun.supplies()
    sweeps = []
    for start in SWEEP_STARTS:
        if start != temperature:
            steps = max(1, math.ceil(abs(temperature - start) / TEMPERATURE_STEP))
            sweeps.append(f"dc temp {start} {temperature} {(temperature - start) / steps:.6g}")
    analyses = sweeps + ["op"] if sweep_first else ["op"] + sweeps
    folder = spicerun.run_folder(name)
    for attempt, analysis in enumerate(analyses):
        deck = body + f".options klu rshunt=1e9\n.control\n{analysis}\nwrite op.raw all\n.endc\n.end\n"
        try:
            _, cpu = spicerun.run_timed(deck, folder)
            break
        except spicerun.SpiceError:
            if attempt == len(analyses) - 1:
                raise
    point = wave.read(folder / "op.raw")
    voltages = {}
    for vector in point.names:
        key = wave.vector_key(vector)
        if key.endswith("#branch") or "#" in key:
            continue
        voltages[key] = float(point[vector][-1])
    if not voltages:
        raise LoopError(f"{name}: the operating point holds no node voltage")
    return voltages, cpu


def initial_conditions(voltages, skip=()):
    lines = [f".ic v({node})={value:.6g}" for node, value in voltages.items()
             if node != "0" and not any(node.startswith(prefix) for prefix in skip)]
    return "\n".join(lines) + "\n"


def transient(body, initial, stop, max_step, name, saved, options=""):
    """A run whose operating point holds the given node voltages."""
    # reltol goes back to ngspice's default after the corner header's 1e-4. At 1e-4 the loop bench
    # at tt did not finish within its limit in sign-off.
    # The relock control's A devices make ngspice drop trtol to 1. xtrtol puts back the default of 7,
    # which every block bench runs at, because the control's outputs change once a reference cycle.
    # At trtol 1 the first 120 ns of the settling run took 1.6 times the CPU time.
    deck = (body + initial + f".options method=trap klu rshunt=1e12 reltol=1e-3 minbreak=1e-13 {options}\n"
            f".tran {max_step:.3e} {stop:.6e} 0 {max_step:.3e}\n"
            ".control\nset xtrtol=7\nrun\n"
            f"write {name}.raw {' '.join(saved)}\n"
            ".endc\n.end\n")
    folder = spicerun.run_folder(name)
    _, cpu = spicerun.run_timed(deck, folder)
    return wave.read(folder / f"{name}.raw"), cpu


def started_run(codes, fitted, supplies, control, controller, reference, stop, max_step, name, saved,
                sweep_first=False, options=""):
    """Operating point under preset, then the transient from it.

    The controls come from the relock control in d_cosim, whose outputs are undefined until its
    reset, so the operating point is taken with the controls held at their preset levels, and the
    run starts from its node voltages.
    """
    _, dvdd = supplies
    frozen = deck_body(codes, fitted, supplies, preset_stimulus(codes, control, dvdd), control, frozen=True)
    voltages, cpu_op = operating_point(frozen, f"{name}_op", sweep_first)
    initial = initial_conditions(voltages)
    if fitted:
        initial += f".ic v(xpll.xfitted.phase)={loopdeck.START_PHASE}\n"
    body = deck_body(codes, fitted, supplies, controller + reference, control)
    waves, cpu = transient(body, initial, stop, max_step, name, saved, options)
    return waves, cpu + cpu_op


def bench_logic(name, lag, steps=()):
    """The relock control and the bench clock, built for one run.

    lag is the wanted time from a ref_in edge to its fb edge. The clock's edge reaches ref_in after
    the controller's output delay and half its bridge edge, so the clock takes those off.
    """
    lag += cosim.OUTPUT_DELAY + cosim.EDGE / 2
    clock = loopdeck.clock_parameters(SYNC_AFTER, lag, steps)
    return cosim.build(spicerun.run_folder(f"{name}_logic"), clock)


# SETTLING RUN

def settling_run(codes, supplies, cycles, narrow=False):
    """90 degree relock through the handover, ring and dividers fitted.

    With narrow, the same preset and step go to the narrow loop alone.
    """
    _, dvdd = supplies
    name, control, saved = "settling", loopblocks.CONTROL_NETS, SAVED
    if narrow:
        # The relock control still ends the preset and releases the detector, but with zero codes,
        # and its state feedback outputs are tied off: engage and relock low, codes zero, and the
        # gear following preset, so that it opens at the release.
        name, codes = "narrow", dict(codes, k1=0, k2=0, boost=0)
        control = dict(loopblocks.CONTROL_NETS, engage="0", relock="0", retake="0", gear="preset")
        control.update({port: "0" for port in loopblocks.CONTROL if port[:2] in ("k1", "k2", "bo", "ra")})
        saved = SAVED + ["v(xpll.xfilter.tap)", "v(xpll.up)", "v(xpll.dn)"]
    vvp = bench_logic(name, codes["delay_s"] + STEP_LEAD)
    controller = loopblocks.controller(codes, dvdd, RELEASE, vvp, RESET_RELEASE)
    reference = loopdeck.reference_source("refclk_src")
    stop = RELEASE + (cycles + 1.5) * PERIOD
    waves, cpu = started_run(codes, True, supplies, control, controller, reference, stop,
                             FITTED_STEP, name, saved)

    # The bench clock jumps to its synced phase before the release, so the pairing starts there.
    reference = edges.crossings(waves.time, waves["v(ref_in)"], dvdd / 2)
    reference = reference[reference >= RELEASE - PERIOD]
    feedback = edges.crossings(waves.time, waves["v(fb)"], dvdd / 2)
    divided = phase.divided_phase(reference, feedback, lag=codes["delay_s"])
    errors = divided.after(RELEASE)[:cycles]
    if len(errors) < cycles:
        raise LoopError(f"{name} run: {len(errors)} cycles after the step, {cycles} expected")
    return errors, preset_error(waves), cpu


def preset_error(waves):
    """Distance of vc1 from V_R when the preset ends."""
    return phase.preset_error(waves.time, waves["v(xpll.vc1)"], waves["v(xpll.vdac)"], RELEASE)


# SHORT RUN

def short_run(codes, supplies, cycles):
    """Every block on transistors, started in lock and released into the narrow loop.

    fb lags ref_out by SHORT_ERROR at the release, and the reference steps by twice that
    SHORT_STEP_CYCLE cycles later, so fb leads for the rest of the run. The run shows the count of
    every fb period and the direction of every correction.
    """
    vdd, dvdd = supplies
    quiet = dict(codes, k1=0, k2=0, boost=0)

    # The relock control leaves the preset at the release, and the loop then runs as it does in
    # MONITOR: state feedback and relock pump off, gear open (it follows preset), codes zero.
    # Left to the control, a relock with zero codes would keep the gear closed and the state
    # feedback sampling for the whole run.
    control = dict(loopblocks.CONTROL_NETS, engage="0", relock="0", retake="0", gear="preset")
    control.update({name: "0" for name in loopblocks.CONTROL if name[:2] in ("k1", "k2", "bo", "ra")})

    # The bench clock counts its edges from the first synced one, which the ring's start puts one
    # to two periods after SYNC_AFTER, so edge 1 is the first after the release.
    steps = [(1 + SHORT_STEP_CYCLE, 2 * SHORT_ERROR)]
    vvp = bench_logic("short", codes["delay_s"] + SHORT_ERROR, steps)
    controller = loopblocks.controller(quiet, dvdd, RELEASE, vvp, RESET_RELEASE)
    reference = loopdeck.reference_source("refclk_src")

    # OPERATING POINTS
    # Below the first sweep start the direct operating point of the whole deck ends in NaN (tt and
    # ff_cold), so the temperature sweep goes first. The transient's own operating point, with
    # the device-internal nodes starting from zero, takes gmin stepping: at tt and ss_hot the direct
    # attempt fails after its 100 iterations, which took 38 s, and noopiter goes straight to the
    # stepping.
    _, _, temperature = spicerun.supplies()
    max_step = 1 / (N * loopdeck.FREF) / STEPS_PER_RING_CYCLE
    stop = RELEASE + (cycles + 1.5) * PERIOD
    waves, cpu = started_run(quiet, False, supplies, control, controller, reference, stop, max_step, "short",
                             SAVED + ["v(xpll.ph0)", "v(xpll.ph4)"], sweep_first=temperature < SWEEP_STARTS[0],
                             options="noopiter")

    # count of ring cycles in each fb period after the release
    ring = edges.differential_crossings(waves.time, waves["v(xpll.ph0)"], waves["v(xpll.ph4)"], "rising")
    feedback = edges.crossings(waves.time, waves["v(fb)"], dvdd / 2)
    feedback = feedback[feedback > RELEASE]
    counts = list(phase.cycles_per_period(ring, feedback, RELEASE))
    if len(counts) < cycles:
        raise LoopError(f"short run: {len(counts)} fb periods after the release, {cycles} expected")

    # correction: the pump's net charge in each comparison, the change of the filter's charge
    # C1 V_C1 + C2 V_C2 across the UP or DN pulse, must have the sign of the lag of fb behind ref_out.
    # The detector leaves its reset on a falling edge after the release, so the comparisons start there.
    released = edges.crossings(waves.time, waves["v(pfd_rst)"], dvdd / 2, "falling")
    released = released[released > RELEASE]
    if len(released) == 0:
        raise LoopError("short run: the detector never left its reset")
    ref_out = edges.crossings(waves.time, waves["v(xpll.ref_out)"], dvdd / 2)
    divided = phase.divided_phase(ref_out[ref_out > released[0]], feedback)
    params = codes["params"]
    charge = phase.filter_charge(params.c1_f, waves["v(xpll.vc1)"], params.c2_f, waves["v(xpll.vctrl)"])
    corrections = phase.correction_signs(divided.reference, divided.error, waves.time, charge,
                                         SIGN_FLOOR, PULSE_GUARD, PULSE_RESET)
    power = phase.average_power(waves.time, {"avdd": (vdd, waves["i(vavdd)"]), "dvdd": (dvdd, waves["i(vdvdd)"])},
                                PERIOD, cycles=2)
    return {"counts": [int(count) for count in counts], "lag_s": list(map(float, divided.error)),
            "right_share": corrections.right_share, "right_sign": corrections.all_right,
            "judged_lag_s": list(map(float, corrections.errors)),
            "judged_charge_c": list(map(float, corrections.charges)), "power_w": power,
            "preset_error_v": preset_error(waves)}, cpu


# NARROW LOOP ALONE

def narrow_only(codes, supplies, cycles):
    """The settling run's step acquired by the narrow loop alone, beside the model's narrow loop."""
    errors, preset, cpu = settling_run(codes, supplies, cycles, narrow=True)
    settled = errors - np.mean(errors[-8:])
    simulator = Simulator(codes["params"], codes["model_codes"])
    model_errors = simulator.run(len(errors), reference_step_s=-float(settled[0]), engaged=False).phase
    model_errors = model_errors[:len(errors)] - codes["params"].delay_nominal_s

    # phase as measured, then each response less the mean of its last eight cycles
    folder = spicerun.run_folder("narrow")
    model_settled = model_errors - np.mean(model_errors[-8:])
    rows = ["cycle,phase_ps,from_final_ps,model_from_final_ps"]
    rows += [f"{cycle},{errors[cycle] * 1e12:.3f},{settled[cycle] * 1e12:.3f},{model_settled[cycle] * 1e12:.3f}"
             for cycle in range(len(errors))]
    (folder / "phase.csv").write_text("\n".join(rows) + "\n")

    settle = phase.settle_cycles(errors)
    residual = phase.residual(errors)
    figures = {"settle_cycles": settle, "residual_ps": residual * 1e12,
               "model_settle_cycles": phase.settle_cycles(model_errors),
               "preset_error_mv": preset * 1e3, "narrow_cpu_minutes": cpu / 60}
    (folder / "narrow.json").write_text(json.dumps(dict(figures, phase_s=list(map(float, errors)),
                                                        model_phase_s=list(map(float, model_errors))), indent=1))
    print(f"narrow_settle_cycles = {settle}")
    print(f"narrow_residual_ps = {residual * 1e12:.3f}")
    print(f"model_narrow_settle_cycles = {figures['model_settle_cycles']}")
    print(f"preset_error_mv = {preset * 1e3:.3f}")
    print(f"narrow_cpu_minutes = {cpu / 60:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=RUN_CYCLES)
    parser.add_argument("--skip-short", action="store_true", help="settling run alone, while designing")
    parser.add_argument("--skip-settling", action="store_true", help="short run alone, while designing")
    parser.add_argument("--behavioural", default="", help="comma-separated blocks to run as stand-ins")
    parser.add_argument("--blocks", type=Path, help="block figures of an earlier run, while designing")
    parser.add_argument("--narrow-only", action="store_true",
                        help="the settling run's step with the state feedback off, outside sign-off")
    arguments = parser.parse_args(argv)
    BEHAVIOURAL[:] = [name for name in arguments.behavioural.split(",") if name]
    vdd, dvdd, _ = spicerun.supplies()
    supplies = (vdd, dvdd)

    # BLOCKS AND MODEL
    started = time.monotonic()
    blocks = json.loads(arguments.blocks.read_text()) if arguments.blocks else loopblocks.measure(N, delay_sweep=False, summer_oscillator=False)
    (spicerun.run_folder("loop") / "blocks.json").write_text(json.dumps(blocks, indent=1, default=str))
    codes = loopblocks.codes(blocks, N)
    if codes["ring_tau_s"] is None and not arguments.skip_settling:
        raise LoopError("the block figures hold no ring_control_tau_s, which the settling run's oscillator needs")

    if arguments.narrow_only:
        narrow_only(codes, supplies, arguments.cycles)
        used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
        print(f"wall_minutes = {(time.monotonic() - started) / 60:.2f}")
        print(f"cpu_minutes = {sum(usage.ru_utime + usage.ru_stime for usage in used) / 60:.2f}")
        return 0

    # SETTLING AND SHORT RUNS, SIDE BY SIDE
    with ThreadPoolExecutor(2) as pool:
        settling = None if arguments.skip_settling else pool.submit(settling_run, codes, supplies, arguments.cycles)
        shorter = None if arguments.skip_short else pool.submit(short_run, codes, supplies, SHORT_CYCLES)
    errors, settling_preset, cpu_settling = settling.result() if settling else (None, None, 0.0)
    short, cpu_short = shorter.result() if shorter else (None, 0.0)
    wall = time.monotonic() - started

    record = {"codes": {key: value for key, value in codes.items() if isinstance(value, (int, float))},
              "short": short, "cpu_s": {"settling": cpu_settling, "short": cpu_short}, "wall_s": wall}
    if errors is not None:
        settle = phase.settle_cycles(errors)
        residual = phase.residual(errors)
        initial = float(errors[0] - np.mean(errors[-8:]))
        model_errors = loopblocks.model_response(codes, -initial, len(errors))
        agreement = phase.agreement(model_errors, errors, abs(initial))
        record.update({"settling_phase_s": list(map(float, errors)),
                       "model_phase_s": list(map(float, model_errors))})
        print(f"residual_ps = {residual * 1e12:.3f}")
        print(f"settle_cycles = {settle}")
        print(f"agreement_pct = {agreement:.2f}")
        print(f"settling_cpu_minutes = {cpu_settling / 60:.2f}")
    if short is not None:
        print(f"power_mw = {short['power_w'] * 1e3:.3f}")
        fewest, most = phase.count_range(short["counts"])
        print(f"count_min = {fewest}")
        print(f"count_max = {most}")
        print(f"correction_right_sign = {int(short['right_sign'])}")
        lagging, leading, fewer = phase.judged_signs(short["judged_lag_s"])
        print(f"judged_lagging = {lagging}")
        print(f"judged_leading = {leading}")
        print(f"judged_each_sign_min = {fewer}")
        print(f"short_cpu_minutes = {cpu_short / 60:.2f}")
    preset = phase.worst_preset_error([settling_preset, short and short["preset_error_v"]])
    print(f"preset_error_mv = {preset * 1e3:.3f}")
    print(f"wall_minutes = {wall / 60:.2f}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_minutes = {sum(usage.ru_utime + usage.ru_stime for usage in used) / 60:.2f}")
    (spicerun.run_folder("loop") / "loop.json").write_text(json.dumps(record, indent=1, default=str))
    return 0


if __name__ == "__main__":
    sys.exit(main())
