#!/usr/bin/env python3

import argparse
import json
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

BENCH = Path(__file__).resolve().parent / "ring"
CELLS = ["ring_vco", "tap_buffer", "lane_buffer"]
BANDS = list(range(16))
VCTRL_ENDS = [0.5, 2.0]
VCTRL_CURVE = [0.5, 0.875, 1.25, 1.625, 2.0]
CURVE_BANDS = [0, 8, 15]
CHAINS = [BANDS[:8], BANDS[8:]]   # run side by side, two ngspice processes at most

SETTLE_CYCLES = 2       # start-up cycles thrown away
AVERAGE_CYCLES = 20     # cycles averaged for frequency and current
STEPS_PER_CYCLE = 52
SUPPLIES = ["vring", "vtap", "vlanebuf", "vdivin", "vlane"]
SWINGS = {"ring": "ph0", "tap": "tap0_p", "lane_far_end": "xload0.far_p"}   # single-ended nodes


def frequency_bounds(band, vctrl=1.25):
    """Rough bounds on a band's frequency over all corners, used when nothing better is known."""
    typical = (1.6e9 + 0.4e9 * (vctrl - 0.5)) * 1.066 ** band
    return 0.75 * typical, 1.35 * typical


def bias_current(temp):
    """The bias block's 50 uA: VT ln 8 across rppd, so PTAT over the corner's rppd sheet and TC."""
    sheet = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}
    corner = spicerun.CORNERS.get(spicerun.corner_name(), spicerun.CORNERS["tt"])
    resistance = sheet[corner["res"]] / 260.0 * (1 + 170e-6 * (temp - 27))
    return 50e-6 * (temp + 273.15) / 300.15 / resistance


def deck_text(points, guesses):
    """One ngspice deck that runs every (band, vctrl) point in turn and writes its waveform.

    guesses holds a (slowest, fastest) frequency for each point, which sets the stop time
    and the largest time step.
    """
    vdd, _, temp = spicerun.supplies()
    ibias = bias_current(temp)
    lines = ["* ring_vco with tap, lane and divider loads",
             spicerun.header_text().rstrip(),
             spicerun.cells_text(CELLS).rstrip(),
             f".include {BENCH.parent / 'fixtures' / 'lane_load.spice'}",
             f".param ibias={ibias:.6e}",
             f".include {BENCH / 'ring_loaded.spice'}",
             ""]

    # SUPPLIES AND CONTROLS
    for name in SUPPLIES:
        lines.append(f"{name} {name} 0 {vdd}")
    lines.append("vctl vctrl 0 1.25")
    for bit in range(4):
        lines.append(f"vband{bit} band{bit} 0 0")

    # A short current pulse starts the ring. Forcing node voltages instead leaves ngspice a
    # latched operating point that it finds only by source stepping.
    lines.append("ikick 0 ph0 pulse(0 300u 5p 10p 10p 60p)")
    lines.append(".option method=trap klu")
    lines.append(".control")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    for index, ((band, vctrl), (slowest, fastest)) in enumerate(zip(points, guesses)):
        stop = (SETTLE_CYCLES + AVERAGE_CYCLES + 1.5) / slowest
        step = 1.0 / fastest / STEPS_PER_CYCLE
        lines.append(f"alter vctl dc={vctrl}")
        for bit in range(4):
            lines.append(f"alter vband{bit} dc={vdd if (band >> bit) & 1 else 0}")
        lines.append(f"tran {step:.4e} {stop:.4e} 0 {step:.4e}")
        currents = " ".join(f"i({name})" for name in SUPPLIES)
        swings = " ".join(f"v({node})" for node in SWINGS.values())
        lines.append(f"wrdata point{index}.txt v(ph0)-v(ph4) {currents} {swings}")
        lines.append("destroy all")
    lines.append("quit")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def crossings(time, signal):
    """Times of the rising zero crossings, linearly interpolated."""
    index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def analyse(path):
    """Frequency, mean supply currents and single-ended swings over AVERAGE_CYCLES after start-up."""
    data = np.loadtxt(path, skiprows=1)
    time, diff = data[:, 0], data[:, 1]
    edges = crossings(time, diff)
    if len(edges) < SETTLE_CYCLES + AVERAGE_CYCLES + 1:
        raise spicerun.SpiceError(f"{path}: only {len(edges)} cycles, the ring did not run")
    start, stop = edges[SETTLE_CYCLES], edges[SETTLE_CYCLES + AVERAGE_CYCLES]
    frequency = AVERAGE_CYCLES / (stop - start)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 50 * AVERAGE_CYCLES:
        raise spicerun.SpiceError(f"{path}: fewer than 50 time steps a cycle")
    values = {}
    for column, name in enumerate(SUPPLIES):
        current = -data[window, 2 + column]
        values[name] = float(np.trapezoid(current, time[window]) / (time[window][-1] - time[window][0]))
    for column, name in enumerate(SWINGS):
        node = data[window, 2 + len(SUPPLIES) + column]
        values[f"swing_{name}"] = float(node.max() - node.min())
    return frequency, values


def run_points(points, name, guesses=None):
    """Run (band, vctrl) points in one ngspice process; return a list of (frequency, values)."""
    if guesses is None:
        guesses = [frequency_bounds(band, vctrl) for band, vctrl in points]
    folder = spicerun.run_folder(name)
    for old in folder.glob("point*.txt"):
        old.unlink()
    spicerun.run(deck_text(points, guesses), folder)
    return [analyse(folder / f"point{index}.txt") for index in range(len(points))]


def frequency_at(band, vctrl, expected_hz=None, name="ring_point"):
    """Frequency of one band at one control voltage, in Hz. A rough expected frequency, when
    known, shortens the run."""
    guesses = None if expected_hz is None else [(0.85 * expected_hz, 1.2 * expected_hz)]
    return run_points([(band, vctrl)], name, guesses)[0][0]


def gain_at(band, vctrl, delta=0.05, expected_hz=None, name="ring_gain"):
    """Ring gain in Hz/V at one band and control voltage, from a centred difference."""
    points = [(band, vctrl - delta), (band, vctrl + delta)]
    guesses = None if expected_hz is None else [(0.85 * expected_hz, 1.2 * expected_hz)] * 2
    low, high = run_points(points, name, guesses)
    return (high[0] - low[0]) / (2 * delta)


def overlap_percent(table):
    """Least overlap of adjacent bands as a share of the wider band's span."""
    worst = None
    for band in range(len(table) - 1):
        low, high = table[band], table[band + 1]
        shared = min(low[1], high[1]) - max(low[0], high[0])
        wider = max(low[1] - low[0], high[1] - high[0])
        share = 100.0 * shared / wider
        worst = share if worst is None else min(worst, share)
    return worst


def run_chain(bands):
    """Ends of each band in turn. Each band's transient is sized from the band below it, so that
    the time step and stop time fit the real period at any corner."""
    ends = {}
    previous = None
    for band in bands:
        points = [(band, vctrl) for vctrl in VCTRL_ENDS]
        name = f"ring_band{band:02d}"
        if previous is None:
            results = run_points(points, name)
        else:
            try:
                results = run_points(points, name, [(0.97 * f, 1.12 * f) for f in previous])
            except spicerun.SpiceError:
                results = run_points(points, name)
        ends.update(zip(points, results))
        previous = [result[0] for result in results]
    return ends


def swings_near(ends, target):
    """Single-ended swings at the measured point closest to the target frequency."""
    point = min(ends, key=lambda key: abs(ends[key][0] - target))
    frequency, values = ends[point]
    result = {name: values[f"swing_{name}"] for name in SWINGS}
    result.update(band=point[0], vctrl=point[1], f_hz=frequency)
    return result


def main():
    parser = argparse.ArgumentParser(description="Band and control sweep of ring_vco with its loads.")
    parser.add_argument("--json", help="write the tuning table here")
    args = parser.parse_args()

    # ENDS OF EVERY BAND
    ends = {}
    with ThreadPoolExecutor(max_workers=len(CHAINS)) as pool:
        for part in pool.map(run_chain, CHAINS):
            ends.update(part)
    table = [(ends[(band, VCTRL_ENDS[0])][0], ends[(band, VCTRL_ENDS[-1])][0]) for band in BANDS]

    # TUNING CURVES
    inner = [(band, vctrl) for band in CURVE_BANDS for vctrl in VCTRL_CURVE if vctrl not in VCTRL_ENDS]
    guesses = []
    for band, vctrl in inner:
        low, high = table[band]
        expected = low + (high - low) * (vctrl - VCTRL_ENDS[0]) / (VCTRL_ENDS[-1] - VCTRL_ENDS[0])
        guesses.append((0.97 * expected, 1.15 * expected))
    half = len(inner) // 2
    jobs = [(inner[:half], "ring_curves_a", guesses[:half]), (inner[half:], "ring_curves_b", guesses[half:])]
    with ThreadPoolExecutor(max_workers=2) as pool:
        parts = list(pool.map(lambda job: run_points(*job), jobs))
    for point, result in zip(inner, parts[0] + parts[1]):
        ends[point] = result

    print(f"f_low_ghz = {table[0][0] / 1e9:.4f}")
    print(f"f_high_ghz = {table[-1][1] / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap_percent(table):.2f}")

    if args.json:
        # Only the curve bands have inner points. The others carry null there, and their gain
        # is the secant over the whole control range.
        frequency, gain = [], []
        for band in BANDS:
            row = [ends[(band, v)][0] if (band, v) in ends else None for v in VCTRL_CURVE]
            known = [(v, f) for v, f in zip(VCTRL_CURVE, row) if f is not None]
            slopes = []
            for v, f in zip(VCTRL_CURVE, row):
                if f is None:
                    slopes.append(None)
                    continue
                place = [k for k, (kv, _) in enumerate(known) if kv == v][0]
                left, right = known[max(place - 1, 0)], known[min(place + 1, len(known) - 1)]
                slopes.append((right[1] - left[1]) / (right[0] - left[0]))
            frequency.append(row)
            gain.append(slopes)
        middle = ends[(CURVE_BANDS[len(CURVE_BANDS) // 2], 1.25)][1]
        report = {
            "corner": spicerun.corner_name(),
            "source": "schematic (transistors), ring bench",
            "vctrl": VCTRL_CURVE,
            "bands": BANDS,
            "f_hz": frequency,
            "kvco_hz_per_v": gain,
            "supply_current_a": {"ring": middle["vring"], "tap_buffers": middle["vtap"],
                                 "lane_buffers": middle["vlanebuf"], "divider_inputs": middle["vdivin"],
                                 "samplers_outside_ip": middle["vlane"]},
            "supply_current_at": {"band": CURVE_BANDS[len(CURVE_BANDS) // 2], "vctrl": 1.25},
            "swing_v": {name: middle[f"swing_{name}"] for name in SWINGS},
            "swing_near_3ghz": swings_near(ends, 3.0e9),
        }
        Path(args.json).write_text(json.dumps(report, indent=1) + "\n")


if __name__ == "__main__":
    main()
