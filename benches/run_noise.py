#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicerun  # noqa: E402
from measure import edges as measure_edges, noise, wave  # noqa: E402
from model import loop as model_loop  # noqa: E402
from model.params import ParameterError, from_benches  # noqa: E402

DECKS = Path(__file__).resolve().parent / "noise"
RING_CELLS = ["ring_vco", "tap_buffer", "lane_buffer", "cml_div2", "bias"]
BOLTZMANN = 1.380649e-23

# CHARGE KICKS
# A run without kicks, one with twenty kicks of q and one with seven of 2q for the linearity
# check. The 2q run is the q schedule cut short, so its kicks fall near the first seven phases.
# Kicks step by 0.35 of a cycle, so that twenty land a twentieth apart and the first seven already
# spread over the cycle. The swing recovers within a cycle of a kick (jumps read 1.0, 1.5 and 2.0
# cycles after it agree within 10 fs), so a kick every 2.35 cycles leaves room for both windows.
KICK_CHARGE = 2e-15
KICKS = 20
DOUBLE_KICKS = 7
FIRST_KICK = 1.5e-9
KICK_EDGE = 5e-12
KICK_TOP = 1e-12
SPACING_CYCLES = 2.35
SETTLE_CYCLES = 1.0
STEPS_PER_CYCLE = 100    # 50 read the sensitivity about 5 % low where it is smooth, 100 and 200 agree within 2 %
LINEARITY_LIMIT = 0.1

BAND_LOW, BAND_HIGH = 1e4, 62.5e6
PLOT_LOW = 1e3
POINTS = 241
CPU_SECONDS = {}


class BenchError(RuntimeError):
    pass


# DECKS

def ring_cells():
    """The ring's cells with its loads, and the bias block when signoff's netlist lacks it."""
    text = spicerun.cells_text(RING_CELLS)
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist and not re.search(r"^\.subckt\s+bias\s", Path(netlist).read_text(), re.M | re.I):
        text += f".include {spicerun.ROOT / 'spice' / 'bias.spice'}\n"
    benches = spicerun.ROOT / "benches"
    return text + f".include {benches / 'fixtures' / 'lane_load.spice'}\n.include {benches / 'ring' / 'ring_loaded.spice'}\n"


def run(name, deck, cells, options="", **values):
    """One deck in its own folder, with the corner's header and the cells beside it, and options
    after its title line."""
    folder = spicerun.run_folder(f"noise_{name}")
    (folder / "header.spice").write_text(spicerun.header_text())
    (folder / "cells.spice").write_text(cells)
    text = spicerun.with_params((DECKS / deck).read_text(), **values)
    if options:
        title, rest = text.split("\n", 1)
        text = f"{title}\n{options}\n{rest}"
    figures, seconds = spicerun.run_timed(text, folder)
    CPU_SECONDS[name] = seconds
    return folder, figures


# IMPULSE SENSITIVITY

def isf_runs(band, vctrl, period, steps=STEPS_PER_CYCLE):
    """Runs of the ring without kicks, with q and with 2q kicks; returns {name: (edges of ph0 - ph4
    both ways, rising edges)}."""
    runs = {"reference": (0.0, KICKS), "single": (KICK_CHARGE, KICKS), "double": (2 * KICK_CHARGE, DOUBLE_KICKS)}
    common = dict(vctrl_lock=vctrl, band=band, period=period, steps=steps, first_kick=FIRST_KICK,
                  kick_edge=KICK_EDGE, kick_top=KICK_TOP, spacing_cycles=SPACING_CYCLES)

    def one(name):
        charge, kicks = runs[name]
        # KLU takes the ring's transients 7 % faster than the default solver, with the same edges.
        folder, _ = run(f"isf_{name}", "ring_isf.spice", ring_cells(), ".option klu", q_kick=charge, kicks=kicks,
                        **common)
        waves = wave.read_wrdata(folder / "isf.txt")
        difference = waves["v(ph0)"] - waves["v(ph4)"]
        window = waves.time > FIRST_KICK - 2 * period
        swing = np.ptp(difference[window])
        if swing < 0.2:
            raise BenchError(f"ring in {folder} swings only {swing:.3f} V")
        both = measure_edges.crossings(waves.time, difference, 0.0, "both", 0.1 * swing)
        rising = measure_edges.crossings(waves.time, difference, 0.0, "rising", 0.1 * swing)
        keep = lambda edges: edges[edges > FIRST_KICK - 2 * period]  # noqa: E731
        return keep(both), keep(rising)

    with ThreadPoolExecutor(2) as pool:
        results = dict(zip(runs, pool.map(one, runs)))
    return results


def kick_times(period, count):
    return FIRST_KICK + KICK_EDGE + KICK_TOP / 2 + SPACING_CYCLES * period * np.arange(count)


def isf_figures(results, period):
    """Sensitivity of ph0 against phase from the q run, and the gain of the 2q run against it at
    the 2q run's own phases.

    Each run's jumps are read against the run without kicks, so every jump belongs to the phase at
    which its own run took the kick.
    """
    (reference, _), (single, single_rising), (double, double_rising) = (
        results[name] for name in ("reference", "single", "double"))
    settle = SETTLE_CYCLES * period
    kicks = kick_times(period, KICKS)
    count = min(len(reference), len(single))
    jumps = noise.kick_jumps(reference[:count], single[:count], kicks, settle)
    phases = noise.kick_phases(kicks, single_rising)
    values = noise.sensitivity(jumps, KICK_CHARGE, period)
    isf = noise.Isf(phases, values)

    kicks = kick_times(period, DOUBLE_KICKS)
    count = min(len(reference), len(double))
    double_jumps = noise.kick_jumps(reference[:count], double[:count], kicks, settle)
    double_values = noise.sensitivity(double_jumps, 2 * KICK_CHARGE, period)
    gain = noise.gain_error(double_values, isf(noise.kick_phases(kicks, double_rising)))
    return isf, gain, phases, values


# NOISE CURRENTS

def spectrum(path):
    """(frequency, density^2) of one wrdata noise spectrum."""
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 10:
        raise BenchError(f"{path} holds no spectrum")
    return data[:, 0], data[:, 1] ** 2


def ring_noise(band, vctrl):
    folder, figures = run("ring", "ring_noise.spice", ring_cells(), vctrl_lock=vctrl, band=band)
    return {name: noise.log_interpolator(*spectrum(folder / f"noise_{name}.txt"))
            for name in ("diff", "common", "sum", "track", "latch")}


def pump_noise(vctrl, icp):
    folder, figures = run("pump", "pump_noise.spice", spicerun.cells_text(["bias", "charge_pump"]),
                          vctrl_lock=vctrl, icp=icp)
    _, overlap = run("pump_overlap", "pump_overlap.spice",
                     spicerun.cells_text(["bias", "charge_pump", "pfd", "level_shifter"]), vctrl_lock=vctrl, icp=icp)
    for name in ("up_width", "dn_width"):
        if name not in overlap:
            raise BenchError(f"pump overlap run printed no {name}")
    return (noise.log_interpolator(*spectrum(folder / "pump_on.txt")),
            noise.log_interpolator(*spectrum(folder / "pump_off.txt")),
            (overlap["up_width"] + overlap["dn_width"]) / 2)


def delay_noise(vctrl, vr_code):
    cells = spicerun.cells_text(["bias", "vref_dac", "state_feedback", "ref_delay"])
    folder, figures = run("delay", "delay_noise.spice", cells, vctrl_lock=vctrl, vr_code=vr_code)
    # The holding sources reach ref_delay's ramps by their hierarchical names, so a renamed node
    # would leave them on a node of their own with no current.
    if abs(figures.get("stage_current_a", 0.0)) < 1e-6:
        raise BenchError("the held ramp of ref_delay carries no current")
    frequency, stage = spectrum(folder / "delay_stage.txt")
    _, total = spectrum(folder / "delay_sum.txt")
    # The three stages share the summer's current and the istarve line (common, c) and each has
    # its own starving devices (o): stage = c + o, sum of three = 9c + 3o.
    common = np.maximum((total - 3 * stage) / 6, 1e-6 * stage)
    own = np.maximum(stage - common, 1e-6 * stage)
    return (noise.log_interpolator(frequency, common), noise.log_interpolator(frequency, own),
            abs(figures["stage_current_a"]))


def ramp_time(blocks):
    """The part of the delay that goes as 1/istarve at the lock point (s), from a fit of the
    relock bench's delay curve to a + b / I."""
    curve = blocks["delay_vs_istarve"]
    current = np.asarray(curve["istarve_a"], dtype=float)
    delay = np.asarray(curve["delay_s"], dtype=float)
    slope, fixed = np.polyfit(1 / current, delay, 1)
    ramp = float(blocks["delay_nominal_s"]) - fixed
    if not 0 < ramp < float(blocks["delay_nominal_s"]) or slope <= 0:
        raise BenchError(f"delay curve gives a ramp time of {ramp:.3g} s")
    return ramp


# LOOP

def output_spectra(frequency, params, narrow_a, sources):
    """Each source's time noise at the output (s^2/Hz) in the narrow loop, from its time noise at
    the detector's input (reference-side sources) or at the oscillator (oscillator-side ones)."""
    gain = np.array([model_loop.narrow_loop_gain(params, f, narrow_a) for f in frequency])
    reference, oscillator = noise.closed_loop(gain)
    shaped = {}
    for name, (side, density) in sources.items():
        transfer = reference if side == "reference" else oscillator
        shaped[name] = np.abs(transfer) ** 2 * density
    return shaped


def main():
    parser = argparse.ArgumentParser(description="Random jitter of the narrow loop in lock, an estimate.")
    parser.add_argument("--blocks", required=True, help="block figures of the corner (loop bench's blocks.json)")
    args = parser.parse_args()
    try:
        blocks = json.loads(Path(args.blocks).read_text())
        params = from_benches(blocks)
        figures, spectra = estimate(blocks, params)
    except (BenchError, spicerun.SpiceError, noise.NoiseError, wave.WaveError, ParameterError,
            OSError, KeyError, ValueError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        return 1
    print("Random jitter is an estimate: ngspice has no periodic noise analysis and its devices are "
          "silent in a transient, so the jitter comes from the ring's impulse sensitivity and the "
          ".noise of each block at its bias point, shaped by the model's narrow loop.")
    print("Counted: the ring's output-node noise at its balanced point (loads, HBT shot noise, tails) through "
          "its impulse sensitivity, its control mirrors referred to vctrl, the narrow pump gated by the "
          "detector's overlap, R1's thermal noise and ref_delay's starving currents. Not counted: the "
          "reference source, the detector, the level shifters and the dividers.")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print("cpu seconds: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in CPU_SECONDS.items()), file=sys.stderr)
    folder = spicerun.run_folder("noise")
    (folder / "phase_noise.json").write_text(json.dumps(spectra, indent=1) + "\n")
    return 0


def estimate(blocks, params):
    _, _, temperature = spicerun.supplies()
    kelvin = temperature + 273.15
    n = params.n
    f_out = n * params.fref_hz
    period = 1 / f_out
    band = int(blocks["band"])
    vctrl = params.v_lock_v
    icp = int(np.floor(model_loop.narrow_current(params) / params.icp_lsb_a + 0.5))
    narrow_a = icp * params.icp_lsb_a
    vr_code = int(min(max(round((vctrl - 0.5) / 1.5 * 127), 0), 127))
    frequency = np.logspace(np.log10(PLOT_LOW), np.log10(BAND_HIGH), POINTS)

    # RING
    isf, gain_error, _, _ = isf_figures(isf_runs(band, vctrl, period), period)
    if abs(gain_error) > LINEARITY_LIMIT:
        raise BenchError(f"the 2q kicks move the phase {100 * gain_error:+.1f} % off twice the q kicks")
    currents = ring_noise(band, vctrl)
    ring_phase = noise.ring_phase_psd(frequency, isf, float(currents["diff"](f_out)),
                                      float(currents["common"](2 * f_out)), currents["sum"])
    control = currents["track"](frequency) + currents["latch"](frequency)
    ring_time = ring_phase / (2 * np.pi * f_out) ** 2
    control_time = noise.filter_noise_to_time(frequency, control, params.kvco_hz_per_v, f_out)

    # PUMP
    pump_on, pump_off, overlap = pump_noise(vctrl, icp)
    duty = overlap * params.fref_hz
    pump_current = noise.gated_psd(frequency, pump_on, duty, params.fref_hz) \
        + noise.gated_psd(frequency, pump_off, 1 - duty, params.fref_hz)
    pump_time = pump_current / (narrow_a * params.fref_hz) ** 2

    # FILTER
    # R1's thermal noise in series with it, divided between R1 and C1 against C2 at vctrl.
    omega = 2j * np.pi * frequency
    divider = (1 / (omega * params.c2_f)) / (params.r1_ohm + 1 / (omega * params.c1_f) + 1 / (omega * params.c2_f))
    filter_voltage = 4 * BOLTZMANN * kelvin * params.r1_ohm * np.abs(divider) ** 2
    filter_time = noise.filter_noise_to_time(frequency, filter_voltage, params.kvco_hz_per_v, f_out)

    # DELAY
    common, own, stage_current = delay_noise(vctrl, vr_code)
    ramp = ramp_time(blocks)
    delay_time = (ramp / stage_current) ** 2 * noise.sampled_window_psd(frequency, common, ramp, params.fref_hz) \
        + 3 * (ramp / 3 / stage_current) ** 2 * noise.sampled_window_psd(frequency, own, ramp / 3, params.fref_hz)

    sources = {"ring": ("oscillator", ring_time), "ring_control": ("oscillator", control_time),
               "pump": ("reference", pump_time), "filter": ("oscillator", filter_time),
               "delay": ("reference", delay_time)}
    shaped = output_spectra(frequency, params, narrow_a, sources)
    total = sum(shaped.values())

    figures = {
        "isf_rms_rad_per_fc": isf.rms * 1e-15,
        "isf_mean_rad_per_fc": isf.mean * 1e-15,
        "isf_odd_rms_rad_per_fc": isf.odd_rms * 1e-15,
        "isf_even_rms_rad_per_fc": isf.even_rms * 1e-15,
        "kick_gain_error_pct": 100 * gain_error,
        "ring_pn_1mhz_dbc": float(noise.phase_noise_dbc(np.interp([1e6], frequency, ring_time + control_time), f_out)[0]),
        "pump_overlap_ps": overlap * 1e12,
        "delay_ramp_ps": ramp * 1e12,
    }
    for name, density in shaped.items():
        figures[f"jitter_{name}_ps"] = noise.integrated_rms(frequency, density, BAND_LOW, BAND_HIGH) * 1e12
    figures["jitter_rms_ps"] = noise.integrated_rms(frequency, total, BAND_LOW, BAND_HIGH) * 1e12
    figures["cpu_minutes_noise"] = sum(CPU_SECONDS.values()) / 60

    spectra = {"corner": spicerun.corner_name(), "source": "estimate from the schematic and the model",
               "f_out_hz": f_out, "frequency_hz": frequency.tolist(),
               "free_ring_dbc": noise.phase_noise_dbc(ring_time + control_time, f_out).tolist(),
               "total_dbc": noise.phase_noise_dbc(total, f_out).tolist(),
               "sources_dbc": {name: noise.phase_noise_dbc(density, f_out).tolist() for name, density in shaped.items()},
               "jitter_ps": {key: value for key, value in figures.items() if key.startswith("jitter_")}}
    return figures, spectra


if __name__ == "__main__":
    sys.exit(main())
