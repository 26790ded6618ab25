#!/usr/bin/env python3
import argparse
import json
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicerun  # noqa: E402
from measure import edges as measure_edges, noise, pump as measure_pump, wave  # noqa: E402
from model import loop as model_loop  # noqa: E402
from model.params import ParameterError, from_benches  # noqa: E402

DECKS = Path(__file__).resolve().parent / "spur"
CELLS = ["bias", "vref_dac", "ref_delay", "pfd", "level_shifter", "charge_pump", "loop_filter", "state_feedback"]

PERIOD = 8e-9
FIRST = 1e-9
RELEASE_CYCLES = 3.5     # the summer's hold settles ref_delay by the fourth reference edge
SEARCH_CYCLES = 6.2      # two cycles after the release, to the end of the second charge window
SEARCH_SPREAD = 50e-12   # the two lags of the search, either side of the nominal delay
WINDOW = (2e-9, 6e-9)    # a cycle's charge window around its ref_out edge
RIPPLE_CYCLES = 10       # the ripple repeats from the second cycle after the release
TONE_CYCLES = 3
BEFORE_CYCLES = 2
CPU_SECONDS = {}


class BenchError(RuntimeError):
    pass


def run(name, deck, **values):
    folder = spicerun.run_folder(f"spur_{name}")
    (folder / "header.spice").write_text(spicerun.header_text())
    (folder / "cells.spice").write_text(spicerun.cells_text(CELLS))
    shutil.copy(DECKS / "assembly.spice", folder / "assembly.spice")
    _, seconds = spicerun.run_timed(spicerun.with_params((DECKS / deck).read_text(), **values), folder)
    CPU_SECONDS[name] = seconds
    return folder


def edges_after(waves, name, start):
    values = waves[name]
    level = 0.5 * (np.max(values) + np.min(values))
    found = measure_edges.crossings(waves.time, values, level, "rising", 0.1 * np.ptp(values))
    return found[found > start]


# LOCK CONDITION

def lock_lag(common, nominal):
    """fb lag behind ref_in (s) at which the net charge per cycle is zero, and the detector error
    there (s). One held run takes the lags on either side of the nominal delay in turn, and the
    secant through their charges gives the lag of zero charge, since the error follows the lag
    one to one."""
    lags = (nominal - SEARCH_SPREAD, nominal + SEARCH_SPREAD)
    folder = run("search", "lock_search.spice", fb_lag=lags[0], fb_lag_odd=lags[1], cycles=SEARCH_CYCLES, **common)
    waves = wave.read_wrdata(folder / "search.txt")
    release = FIRST + RELEASE_CYCLES * PERIOD
    reference = edges_after(waves, "v(ref_out)", release)
    reference = reference[reference + WINDOW[1] <= waves.time[-1]][:2]
    feedback = edges_after(waves, "v(fb)", release - PERIOD / 2)
    if len(reference) < 2 or len(feedback) < 2:
        raise BenchError(f"{folder}: {len(reference)} ref_out and {len(feedback)} fb edges after the release")
    errors = noise.edge_errors(reference, feedback, PERIOD)
    held = waves["i(vhold)"] + waves["i(vhold1)"]
    charges = measure_pump.cycle_charges(waves.time, held, reference - WINDOW[0], reference + WINDOW[1])
    slope = (charges[1] - charges[0]) / (errors[1] - errors[0])
    if not slope > 0:
        raise BenchError(f"net charge {charges * 1e15} fC does not rise with the error {errors * 1e12} ps")
    error = float(errors[0] - charges[0] / slope)
    first_lag = lags[0] if int(np.floor((reference[0] - FIRST) / PERIOD)) % 2 == 0 else lags[1]
    if abs(error - errors[0]) > 0.5e-9:
        raise BenchError(f"the lock condition lies {abs(error - errors[0]) * 1e12:.0f} ps from the searched lags")
    return first_lag + (error - errors[0]), error, errors, charges, slope


# RIPPLE

def ripple(common, lag, c_ring):
    """Tone at the reference frequency on vctrl over the last cycles and over the cycles before,
    the detector error, and the pump's charge per cycle into each filter node (C)."""
    folder = run("ripple", "ripple.spice", fb_lag=lag, c_ring=c_ring, cycles=RIPPLE_CYCLES, **common)
    waves = wave.read_wrdata(folder / "ripple.txt")
    end = waves.time[-1]
    last = waves.time >= end - TONE_CYCLES * PERIOD - PERIOD / 100
    earlier = waves.time <= end - TONE_CYCLES * PERIOD
    amplitude = noise.tone_amplitude(waves.time[last], waves["v(vctrl)"][last], 1 / PERIOD, TONE_CYCLES)
    before = noise.tone_amplitude(waves.time[earlier], waves["v(vctrl)"][earlier], 1 / PERIOD, BEFORE_CYCLES)
    release = FIRST + RELEASE_CYCLES * PERIOD
    reference = edges_after(waves, "v(ref_out)", release)
    feedback = edges_after(waves, "v(fb)", release - PERIOD / 2)
    offset = float(np.mean(noise.edge_errors(reference[-TONE_CYCLES:], feedback, PERIOD)))
    # whole cycles, each ending just before a reference edge
    quiet = end - PERIOD * np.arange(TONE_CYCLES + 1)
    pump = {}
    for node in ("vctrl", "vc1"):
        current = waves[f"i(vpump_{node})"]
        pump[node] = float(np.mean(measure_pump.cycle_charges(waves.time, current, quiet[1:][::-1], quiet[:-1][::-1])))
    return amplitude, before, offset, pump


def main():
    parser = argparse.ArgumentParser(description="Reference spur in lock from the detector, pump, delay and filter.")
    parser.add_argument("--blocks", required=True, help="block figures of the corner (loop bench's blocks.json)")
    args = parser.parse_args()
    try:
        blocks = json.loads(Path(args.blocks).read_text())
        params = from_benches(blocks)
        icp = int(np.floor(model_loop.narrow_current(params) / params.icp_lsb_a + 0.5))
        vr_code = int(min(max(round((params.v_lock_v - 0.5) / 1.5 * 127), 0), 127))
        common = dict(vctrl_lock=params.v_lock_v, icp=icp, vr_code=vr_code, period=PERIOD, first=FIRST,
                      release_cycles=RELEASE_CYCLES)
        lag, error, errors, charges, slope = lock_lag(common, float(blocks["delay_nominal_s"]))
        amplitude, before, offset, pump = ripple(common, lag, float(blocks["ring_vctrl_cap_f"]))
        spur = noise.spur_dbc(amplitude, params.kvco_hz_per_v, params.fref_hz)
    except (BenchError, spicerun.SpiceError, noise.NoiseError, wave.WaveError, measure_pump.ChargeError,
            ParameterError, OSError, KeyError, ValueError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        return 1
    for point_error, charge in zip(errors, charges):
        print(f"held run: error {point_error * 1e12:.2f} ps, net charge {charge * 1e15:.3f} fC", file=sys.stderr)
    print("cpu seconds: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in CPU_SECONDS.items()), file=sys.stderr)
    figures = {
        "ref_spur_dbc": spur,
        "ripple_mv": amplitude * 1e3,
        "ripple_before_mv": before * 1e3,
        "static_offset_ps": offset * 1e12,
        "static_offset_search_ps": error * 1e12,
        "pump_vctrl_fc_per_cycle": pump["vctrl"] * 1e15,
        "pump_vc1_fc_per_cycle": pump["vc1"] * 1e15,
        # The vc1 port only carries the pump's own capacitance there as vc1 drifts, so the lock of
        # the free filter lies where the vctrl port's charge is zero, here taken along the held slope.
        "static_offset_free_estimate_ps": (offset - pump["vctrl"] / slope) * 1e12,
        "kvco_mhz_per_v": params.kvco_hz_per_v / 1e6,
        "cpu_minutes_spur": sum(CPU_SECONDS.values()) / 60,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
