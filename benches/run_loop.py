#!/usr/bin/env python3
"""Closed loop at one corner: block benches, the sampled model, then the whole transistor deck.

Prints residual_ps, settle_cycles, power_mw and agreement_pct as the limits define them, and the CPU
time of the transistor run. With --fitted the ring and dividers are the fitted oscillator (the
settling run of the two-run fallback).
"""

import argparse
import json
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loopdeck  # noqa: E402
import loopblocks  # noqa: E402
import spicerun  # noqa: E402
from measure import edges, loop as phase, wave  # noqa: E402

N = 20
PRESET_CYCLES = 6           # reference cycles under preset before the relock request
RUN_CYCLES = 64             # reference cycles from the step to the end
STEP_CYCLES = 0.25          # 90 degrees: ref_out leads fb by a quarter period at the step
STEPS_PER_RING_CYCLE = 50

SAVED = ["v(ref_in)", "v(fb)", "v(xpll.ref_out)", "v(xpll.vctrl)", "v(xpll.vc1)", "v(engage)", "v(relock)",
         "v(gear)", "v(retake)", "v(locked)", "v(wide)", "i(vavdd)", "i(vdvdd)"]


def transient(deck_body, stop, ring_hz, name):
    """Run the loop deck to stop (s); the time step follows the ring (or the reference when fitted)."""
    step = 1 / ring_hz / STEPS_PER_RING_CYCLE
    deck = (deck_body + ".options method=trap\n"
            f".tran {step:.3e} {stop:.6e} 0 {step:.3e}\n"
            ".control\nrun\n"
            f"write {name}.raw {' '.join(SAVED)}\n"
            ".endc\n.end\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spicerun.run(deck, spicerun.run_folder(name), timeout=4 * 3600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return wave.read(spicerun.run_folder(name) / f"{name}.raw"), cpu


def deck_body(codes, reference_delay, stop, fitted, dvdd, vdd, controller):
    deck = "* Faiplace closed loop\n" + spicerun.header_text()
    deck += spicerun.cells_text(loopblocks.CELLS)
    deck += f".include {loopdeck.LANE_LOAD}\n"
    deck += loopdeck.top_netlist(fitted=fitted)
    if fitted:
        deck += loopdeck.fitted_oscillator(codes["tuning_vctrl"], codes["tuning_hz"])
        deck += f".param n_divide={N} phase0={codes['phase0']}\n"
    deck += f"vavdd avdd 0 {vdd}\nvdvdd dvdd 0 {dvdd}\nvlane vlane 0 {vdd}\n"
    deck += loopdeck.reference_source(reference_delay, stop, dvdd)
    deck += controller
    deck += loopdeck.top_instance(codes, loopblocks.CONTROL_NETS)
    if not fitted:
        deck += loopdeck.lane_loads()
    return deck


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--fitted", action="store_true", help="fitted oscillator in place of ring and dividers")
    parser.add_argument("--cycles", type=int, default=RUN_CYCLES)
    arguments = parser.parse_args(argv)
    vdd, dvdd, _ = spicerun.supplies()

    # BLOCKS AND MODEL
    blocks = loopblocks.measure(N)
    codes = loopblocks.codes(blocks, N)
    controller = loopblocks.controller(codes, dvdd, release=PRESET_CYCLES * loopdeck.PERIOD)
    ring_hz = N * loopdeck.FREF

    # PRE-RUN FOR THE STEP
    # The ring and dividers run free under preset, so one short run tells where fb will be at the
    # release, and the reference is then placed a quarter period ahead of it.
    release = PRESET_CYCLES * loopdeck.PERIOD
    probe_stop = release + loopdeck.PERIOD / 2
    waves, cpu_probe = transient(deck_body(codes, 1e-9, probe_stop, arguments.fitted, dvdd, vdd, controller),
                                 probe_stop, ring_hz, "loop_probe")
    fb_edges = edges.crossings(waves.time, waves["v(fb)"], dvdd / 2)
    ref_in = edges.crossings(waves.time, waves["v(ref_in)"], dvdd / 2)
    ref_out = edges.crossings(waves.time, waves["v(xpll.ref_out)"], dvdd / 2)
    if len(fb_edges) < 3 or len(ref_out) < 3:
        raise SystemExit("loop: fb or ref_out does not toggle under preset")
    fb_period = float(fb_edges[-1] - fb_edges[-2])
    delay = float(ref_out[-1] - ref_in[ref_in <= ref_out[-1]][-1])
    next_fb = fb_edges[-1] + fb_period * max(1, round((release - fb_edges[-1]) / fb_period) + 1)
    target_ref_out = next_fb - STEP_CYCLES * loopdeck.PERIOD
    reference_delay = (target_ref_out - delay - 1e-9) % loopdeck.PERIOD + 1e-9

    # RUN
    stop = release + reference_delay + arguments.cycles * loopdeck.PERIOD
    waves, cpu = transient(deck_body(codes, reference_delay, stop, arguments.fitted, dvdd, vdd, controller),
                           stop, ring_hz, "loop")

    # FIGURES
    reference = edges.crossings(waves.time, waves["v(ref_in)"], dvdd / 2)
    feedback = edges.crossings(waves.time, waves["v(fb)"], dvdd / 2)
    divided = phase.divided_phase(reference, feedback, lag=delay)
    start = release + reference_delay
    errors = divided.after(start)[:arguments.cycles]
    settle = phase.settle_cycles(errors)
    residual = phase.residual(errors)
    power = phase.average_power(waves.time, {"avdd": (vdd, waves["i(vavdd)"]), "dvdd": (dvdd, waves["i(vdvdd)"])},
                                loopdeck.PERIOD, cycles=8)
    model_errors = loopblocks.model_response(blocks, codes, float(errors[0]), len(errors))
    agreement = phase.agreement(model_errors, errors, STEP_CYCLES * loopdeck.PERIOD)

    folder = spicerun.run_folder("loop")
    (folder / "phase.json").write_text(json.dumps({"transistors_s": list(map(float, errors)),
                                                   "model_s": list(map(float, model_errors)),
                                                   "codes": {key: value for key, value in codes.items()
                                                             if isinstance(value, (int, float))}}, indent=1))
    print(f"residual_ps = {residual * 1e12:.3f}")
    print(f"settle_cycles = {settle}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"agreement_pct = {agreement:.2f}")
    print(f"cpu_minutes = {(cpu + cpu_probe) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
