#!/usr/bin/env python3
"""Closed loop at one corner: block benches, the sampled model, then the loop in ngspice.

The whole loop on transistors takes hours a corner, so the specification's two runs take its place.
The settling run keeps every block on transistors but the ring and dividers, which are the fitted
oscillator, and runs the 90 degree relock through the handover. The short run has every block on
transistors, starts in lock, and runs ten reference cycles.
"""

import argparse
import json
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loopblocks  # noqa: E402
import loopdeck  # noqa: E402
import spicerun  # noqa: E402
from measure import edges, loop as phase, wave  # noqa: E402

N = 20
PRESET_CYCLES = 6           # reference cycles of preset from power-up, bias and DAC settled
RUN_CYCLES = 64             # reference cycles from the step to the end of the settling run
SHORT_CYCLES = 10           # reference cycles of the short run after its release
SHORT_PRESET_CYCLES = 12    # the controller's preset starts with the bias, then the DAC charges C1
SIGN_FLOOR = 20e-12         # errors smaller than this are not judged for the sign of the correction
PULSE_GUARD = 0.2e-9        # before and after a detector pulse
PULSE_RESET = 1.5e-9        # the detector's reset width at the slowest corner, with margin
STEP_CYCLES = 0.25          # 90 degrees: ref_out leads fb by a quarter period at the step
STEPS_PER_RING_CYCLE = 50
FITTED_STEP = 20e-12        # no ring in the settling run: the step follows the detector's edges
SUPPLY_RAMP = 1e-9
KICK = 2e-9                 # ring start-up kick, once the supplies are up

BEHAVIOURAL = []            # blocks swapped for their stand-ins while a loop is being brought up

SAVED = ["v(ref_in)", "v(fb)", "v(xpll.ref_out)", "v(xpll.vctrl)", "v(xpll.vc1)", "v(engage)", "v(relock)",
         "v(gear)", "v(retake)", "v(locked)", "v(wide)", "i(vavdd)", "i(vdvdd)"]


class LoopError(RuntimeError):
    pass


def transient(deck_body, stop, max_step, name, saved):
    deck = (deck_body + ".options method=trap klu rshunt=1e12\n"
            f".tran {max_step:.3e} {stop:.6e} 0 {max_step:.3e} uic\n"
            ".control\nrun\n"
            f"write {name}.raw {' '.join(saved)}\n"
            ".endc\n.end\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    folder = spicerun.run_folder(name)
    spicerun.run(deck, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return wave.read(folder / f"{name}.raw"), cpu


def deck_body(codes, reference_delay, fitted, supplies, controller):
    vdd, dvdd = supplies
    deck = "* Faiplace closed loop\n" + spicerun.header_text() + spicerun.cells_text(loopblocks.CELLS)
    if BEHAVIOURAL:
        deck += f".include {loopdeck.BEHAVIOURAL}\n"
    deck += loopdeck.top_netlist(behavioural=BEHAVIOURAL, fitted=fitted)
    if fitted:
        deck += loopdeck.fitted_oscillator(codes["tuning_vctrl"], codes["tuning_hz"])
        deck += f".param n_divide={N} phase0={codes['phase0']}\n"
    else:
        deck += f".include {loopdeck.LANE_LOAD}\n" + loopdeck.lane_loads()
        # A short kick stands in for the noise that starts a real ring, which a symmetric
        # ring in ngspice lacks.
        deck += f"ikick 0 xpll.ph0 pulse(0 300u {KICK:.3e} 10p 10p 60p)\n"
    # An operating point of the whole deck does not converge, so the run starts from zero: the supplies
    # ramp up and the preset lasts until the bias and the DAC have settled.
    deck += (f"vavdd avdd 0 pwl(0 0 {SUPPLY_RAMP:.3e} {vdd})\n"
             f"vdvdd dvdd 0 pwl(0 0 {SUPPLY_RAMP:.3e} {dvdd})\n"
             f"vlane vlane 0 pwl(0 0 {SUPPLY_RAMP:.3e} {vdd})\n")
    deck += loopdeck.reference_source(reference_delay, dvdd)
    deck += controller
    deck += loopdeck.top_instance(codes, loopblocks.CONTROL_NETS)
    return deck


def place_reference(codes, fitted, supplies, controller, release, lead, max_step, name):
    """Reference delay that puts ref_out lead (s) ahead of fb at the release, from a run under preset.

    The ring and dividers run free under preset, so the short probe run tells where fb will be.
    """
    vdd, dvdd = supplies
    stop = release + loopdeck.PERIOD / 2
    waves, cpu = transient(deck_body(codes, 1e-9, fitted, supplies, controller), stop, max_step, name,
                           ["v(ref_in)", "v(fb)", "v(xpll.ref_out)"])
    fb_edges = edges.crossings(waves.time, waves["v(fb)"], dvdd / 2)
    ref_in = edges.crossings(waves.time, waves["v(ref_in)"], dvdd / 2)
    ref_out = edges.crossings(waves.time, waves["v(xpll.ref_out)"], dvdd / 2)
    if len(fb_edges) < 3 or len(ref_out) < 2:
        raise LoopError(f"{name}: fb or ref_out does not toggle under preset")
    fb_period = float(np.median(np.diff(fb_edges[-3:])))
    delay = float(ref_out[-1] - ref_in[ref_in <= ref_out[-1]][-1])
    ahead = int(np.ceil((release + loopdeck.PERIOD / 2 - fb_edges[-1]) / fb_period))
    next_fb = fb_edges[-1] + fb_period * max(ahead, 1)
    first_ref_in = next_fb - lead - delay
    return (first_ref_in - 1e-9) % loopdeck.PERIOD + 1e-9, delay, fb_period, cpu


def settling_run(codes, supplies, cycles):
    """90 degree relock through the handover, ring and dividers fitted."""
    vdd, dvdd = supplies
    release = PRESET_CYCLES * loopdeck.PERIOD
    controller = loopblocks.controller(codes, dvdd, release)
    max_step = FITTED_STEP
    reference_delay, delay, _, cpu_probe = place_reference(
        codes, True, supplies, controller, release, STEP_CYCLES * loopdeck.PERIOD, max_step, "settling_probe")
    stop = reference_delay + (PRESET_CYCLES + cycles + 1) * loopdeck.PERIOD
    waves, cpu = transient(deck_body(codes, reference_delay, True, supplies, controller), stop, max_step,
                           "settling", SAVED)

    reference = edges.crossings(waves.time, waves["v(ref_in)"], dvdd / 2)
    feedback = edges.crossings(waves.time, waves["v(fb)"], dvdd / 2)
    divided = phase.divided_phase(reference, feedback, lag=delay)
    errors = divided.after(release)[:cycles]
    if len(errors) < cycles:
        raise LoopError(f"settling run: {len(errors)} cycles after the step, {cycles} expected")
    return errors, cpu + cpu_probe


def short_run(codes, supplies, cycles):
    """Every block on transistors, the narrow loop released after the preset, for ten cycles.

    The reference keeps its own phase, so the first error is whatever the dividers leave at the
    release. The run shows the count of every fb period and the direction of every correction.
    """
    vdd, dvdd = supplies
    release = SHORT_PRESET_CYCLES * loopdeck.PERIOD
    quiet = dict(codes, k1=0, k2=0, boost=0)
    controller = loopblocks.controller(quiet, dvdd, release)
    max_step = 1 / (N * loopdeck.FREF) / STEPS_PER_RING_CYCLE
    stop = (SHORT_PRESET_CYCLES + cycles + 2) * loopdeck.PERIOD
    waves, cpu = transient(deck_body(quiet, 1e-9, False, supplies, controller), stop, max_step, "short",
                           SAVED + ["v(xpll.ph0)", "v(xpll.ph4)"])

    # count of ring cycles in each fb period after the release
    ring = edges.differential_crossings(waves.time, waves["v(xpll.ph0)"], waves["v(xpll.ph4)"], "rising")
    feedback = edges.crossings(waves.time, waves["v(fb)"], dvdd / 2)
    feedback = feedback[feedback > release]
    counts = [int(np.sum((ring > start) & (ring <= end))) for start, end in zip(feedback[:-1], feedback[1:])]
    if len(counts) < cycles:
        raise LoopError(f"short run: {len(counts)} fb periods after the release, {cycles} expected")

    # correction: the pump's net charge in each comparison, the change of the filter's charge
    # C1 V_C1 + C2 V_C2 across the UP or DN pulse, must have the sign of the lag of fb behind ref_out.
    # vctrl alone is no guide, because it also moves as C1 and C2 share charge through R1.
    ref_out = edges.crossings(waves.time, waves["v(xpll.ref_out)"], dvdd / 2)
    divided = phase.divided_phase(ref_out[ref_out > release - loopdeck.PERIOD / 2], feedback)
    params = codes["params"]
    charge = params.c1_f * waves["v(xpll.vc1)"] + params.c2_f * waves["v(xpll.vctrl)"]
    judged = []
    for reference, error in zip(divided.reference, divided.error):
        start = min(reference, reference + error) - PULSE_GUARD
        end = max(reference, reference + error) + PULSE_GUARD + PULSE_RESET
        if abs(error) > SIGN_FLOOR and end < waves.time[-1]:
            judged.append((error, float(np.interp(end, waves.time, charge) - np.interp(start, waves.time, charge))))
    lag = divided.error
    if len(judged) < 3:
        raise LoopError(f"short run: {len(judged)} cycles with an error over {SIGN_FLOOR * 1e12:.0f} ps to judge")
    right = sum(1 for error, step in judged if np.sign(step) == np.sign(error))
    power = phase.average_power(waves.time, {"avdd": (vdd, waves["i(vavdd)"]), "dvdd": (dvdd, waves["i(vdvdd)"])},
                                loopdeck.PERIOD, cycles=2)
    return {"counts": counts, "lag_s": list(map(float, lag)), "right_share": right / len(judged),
            "right_sign": right == len(judged), "power_w": power}, cpu


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=RUN_CYCLES)
    parser.add_argument("--skip-short", action="store_true", help="settling run alone, while designing")
    parser.add_argument("--short", action="store_true", help="run the short run at any corner, not only at tt")
    parser.add_argument("--behavioural", default="", help="comma-separated blocks to run as stand-ins")
    arguments = parser.parse_args(argv)
    BEHAVIOURAL[:] = [name for name in arguments.behavioural.split(",") if name]
    vdd, dvdd, _ = spicerun.supplies()
    supplies = (vdd, dvdd)

    # BLOCKS AND MODEL
    blocks = loopblocks.measure(N)
    codes = loopblocks.codes(blocks, N)

    # SETTLING RUN
    errors, cpu_settling = settling_run(codes, supplies, arguments.cycles)
    settle = phase.settle_cycles(errors)
    residual = phase.residual(errors)
    initial = float(errors[0] - np.mean(errors[-8:]))
    model_errors = loopblocks.model_response(codes, -initial, len(errors))
    agreement = phase.agreement(model_errors, errors, abs(initial))

    # SHORT RUN
    # The short run takes about 40 minutes a corner, so sign-off runs it at tt, where the power row is.
    wanted = arguments.short or spicerun.corner_name() == "tt"
    short, cpu_short = (None, 0.0) if arguments.skip_short or not wanted else short_run(codes, supplies, SHORT_CYCLES)

    folder = spicerun.run_folder("loop")
    record = {"codes": {key: value for key, value in codes.items() if isinstance(value, (int, float))},
              "settling_phase_s": list(map(float, errors)), "model_phase_s": list(map(float, model_errors)),
              "short": short, "cpu_s": {"settling": cpu_settling, "short": cpu_short}}
    (folder / "loop.json").write_text(json.dumps(record, indent=1, default=str))

    print(f"residual_ps = {residual * 1e12:.3f}")
    print(f"settle_cycles = {settle}")
    print(f"agreement_pct = {agreement:.2f}")
    print(f"settling_cpu_minutes = {cpu_settling / 60:.2f}")
    if short is not None:
        print(f"power_mw = {short['power_w'] * 1e3:.3f}")
        print(f"count_min = {min(short['counts'])}")
        print(f"count_max = {max(short['counts'])}")
        print(f"correction_right_sign = {int(short['right_sign'])}")
        print(f"short_cpu_minutes = {cpu_short / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
