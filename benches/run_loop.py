#!/usr/bin/env python3
"""Closed loop at one corner: block benches, the sampled model, then the loop in ngspice.

The whole loop on transistors takes hours a corner, so the specification's two runs take its place.
The settling run keeps every block on transistors but the ring and dividers, which are the fitted
oscillator, and runs the 90 degree relock through the handover. The short run has every block on
transistors, starts in lock, and runs ten reference cycles.
"""

import argparse
import json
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

N = 20
PRESET_CYCLES = 24          # power-up to release: the pump's pmos mirrors and C1 settle last
RUN_CYCLES = 80             # from the step: relock, handover and the narrow loop's slow tail
SHORT_CYCLES = 10           # reference cycles of the short run after its release
SHORT_PRESET_CYCLES = 20    # sign-off makes the short run at tt alone, where the pumps settle sooner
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
    # reltol goes back to ngspice's default after the corner header's 1e-4. At 1e-4 the loop bench
    # at tt did not finish within its limit in sign-off, and the hand runs were made at 1e-3.
    deck = (deck_body + ".options method=trap klu rshunt=1e12 reltol=1e-3\n"
            f".tran {max_step:.3e} {stop:.6e} 0 {max_step:.3e} uic\n"
            ".control\nrun\n"
            f"write {name}.raw {' '.join(saved)}\n"
            ".endc\n.end\n")
    folder = spicerun.run_folder(name)
    _, cpu = spicerun.run_timed(deck, folder)
    return wave.read(folder / f"{name}.raw"), cpu


def deck_body(codes, reference_delay, fitted, supplies, controller, control=None):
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
    deck += loopdeck.top_instance(codes, control or loopblocks.CONTROL_NETS)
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


def settling_run(codes, supplies, cycles, vvp):
    """90 degree relock through the handover, ring and dividers fitted."""
    vdd, dvdd = supplies
    release = PRESET_CYCLES * loopdeck.PERIOD
    controller = loopblocks.controller(codes, dvdd, release, vvp)
    max_step = FITTED_STEP
    reference_delay, delay, _, cpu_probe = place_reference(
        codes, True, supplies, controller, release, STEP_CYCLES * loopdeck.PERIOD, max_step, "settling_probe")
    stop = reference_delay + (PRESET_CYCLES + cycles + 1) * loopdeck.PERIOD
    waves, cpu = transient(deck_body(codes, reference_delay, True, supplies, controller), stop, max_step,
                           "settling", SAVED)

    # Under the preset fb runs free of the reference and may slip against it, so the pairing starts
    # one cycle before the release.
    reference = edges.crossings(waves.time, waves["v(ref_in)"], dvdd / 2)
    reference = reference[reference >= release - loopdeck.PERIOD]
    feedback = edges.crossings(waves.time, waves["v(fb)"], dvdd / 2)
    divided = phase.divided_phase(reference, feedback, lag=delay)
    errors = divided.after(release)[:cycles]
    if len(errors) < cycles:
        raise LoopError(f"settling run: {len(errors)} cycles after the step, {cycles} expected")
    return errors, cpu + cpu_probe


def short_run(codes, supplies, cycles, vvp):
    """Every block on transistors, the narrow loop released after the preset, for ten cycles.

    The reference keeps its own phase, so the first error is whatever the dividers leave at the
    release. The run shows the count of every fb period and the direction of every correction.
    """
    vdd, dvdd = supplies
    release = SHORT_PRESET_CYCLES * loopdeck.PERIOD
    quiet = dict(codes, k1=0, k2=0, boost=0)
    controller = loopblocks.controller(quiet, dvdd, release, vvp)

    # The relock control leaves the preset at the release, and the loop then runs as it does in
    # MONITOR: state feedback and relock pump off, gear open (it follows preset), codes zero.
    # Left to the control, a relock with zero codes would keep the gear closed and the state
    # feedback sampling for the whole run.
    control = dict(loopblocks.CONTROL_NETS, engage="0", relock="0", retake="0", gear="preset")
    control.update({name: "0" for name in loopblocks.CONTROL if name[:2] in ("k1", "k2", "bo")})

    max_step = 1 / (N * loopdeck.FREF) / STEPS_PER_RING_CYCLE
    stop = (SHORT_PRESET_CYCLES + cycles + 2) * loopdeck.PERIOD
    waves, cpu = transient(deck_body(quiet, 1e-9, False, supplies, controller, control), stop, max_step, "short",
                           SAVED + ["v(xpll.ph0)", "v(xpll.ph4)"])

    # count of ring cycles in each fb period after the release
    ring = edges.differential_crossings(waves.time, waves["v(xpll.ph0)"], waves["v(xpll.ph4)"], "rising")
    feedback = edges.crossings(waves.time, waves["v(fb)"], dvdd / 2)
    feedback = feedback[feedback > release]
    counts = list(phase.cycles_per_period(ring, feedback, release))
    if len(counts) < cycles:
        raise LoopError(f"short run: {len(counts)} fb periods after the release, {cycles} expected")

    # correction: the pump's net charge in each comparison, the change of the filter's charge
    # C1 V_C1 + C2 V_C2 across the UP or DN pulse, must have the sign of the lag of fb behind ref_out.
    ref_out = edges.crossings(waves.time, waves["v(xpll.ref_out)"], dvdd / 2)
    divided = phase.divided_phase(ref_out[ref_out > release - loopdeck.PERIOD / 2], feedback)
    params = codes["params"]
    charge = params.c1_f * waves["v(xpll.vc1)"] + params.c2_f * waves["v(xpll.vctrl)"]
    corrections = phase.correction_signs(divided.reference, divided.error, waves.time, charge,
                                         SIGN_FLOOR, PULSE_GUARD, PULSE_RESET)
    lag = divided.error
    power = phase.average_power(waves.time, {"avdd": (vdd, waves["i(vavdd)"]), "dvdd": (dvdd, waves["i(vdvdd)"])},
                                loopdeck.PERIOD, cycles=2)
    return {"counts": [int(count) for count in counts], "lag_s": list(map(float, lag)),
            "right_share": corrections.right_share, "right_sign": corrections.all_right,
            "judged_charge_c": list(map(float, corrections.charges)), "power_w": power}, cpu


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

    # SETTLING AND SHORT RUNS, SIDE BY SIDE
    # The short run takes about 45 CPU minutes a corner, so sign-off runs it at tt, where the power row is.
    wanted = not arguments.skip_short and (arguments.short or spicerun.corner_name() == "tt")
    vvp = cosim.build(spicerun.run_folder("rtl"))
    started = time.monotonic()
    with ThreadPoolExecutor(2) as pool:
        settling = pool.submit(settling_run, codes, supplies, arguments.cycles, vvp)
        shorter = pool.submit(short_run, codes, supplies, SHORT_CYCLES, vvp) if wanted else None
    errors, cpu_settling = settling.result()
    short, cpu_short = shorter.result() if shorter else (None, 0.0)
    wall = time.monotonic() - started

    settle = phase.settle_cycles(errors)
    residual = phase.residual(errors)
    initial = float(errors[0] - np.mean(errors[-8:]))
    model_errors = loopblocks.model_response(codes, -initial, len(errors))
    agreement = phase.agreement(model_errors, errors, abs(initial))

    folder = spicerun.run_folder("loop")
    record = {"codes": {key: value for key, value in codes.items() if isinstance(value, (int, float))},
              "settling_phase_s": list(map(float, errors)), "model_phase_s": list(map(float, model_errors)),
              "short": short, "cpu_s": {"settling": cpu_settling, "short": cpu_short}, "wall_s": wall}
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
