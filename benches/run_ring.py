#!/usr/bin/env python3
"""Ring bench: band and control sweep of ring_vco with its tap, lane and divider loads."""

import argparse
import json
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
CURVE_BANDS = [0, 5, 10, 15]

SETTLE_CYCLES = 6       # start-up cycles thrown away
AVERAGE_CYCLES = 20     # cycles averaged for frequency and current
STEPS_PER_CYCLE = 60
SUPPLIES = ["vring", "vtap", "vlanebuf", "vdivin", "vlane"]


def frequency_bounds(band):
    """Rough lower and upper bounds on a band's frequency over all corners, to size the transient."""
    return 1.0e9 + 0.12e9 * band, 2.6e9 + 0.3e9 * band


def deck_text(points, corner=None):
    """One ngspice deck that runs every (band, vctrl) point in turn and writes its waveform."""
    vdd, _, temp = spicerun.supplies()
    ibias = 50e-6 * (temp + 273.15) / 300.15
    lines = ["* ring_vco with tap, lane and divider loads",
             spicerun.header_text(corner).rstrip(),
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

    # The ring is symmetric, so a small forced offset starts it at once.
    lines.append(".ic v(ph0)={vdd} v(ph4)={vdd - 0.1}")
    lines.append(".option method=trap")
    lines.append(".control")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    for index, (band, vctrl) in enumerate(points):
        slowest, fastest = frequency_bounds(band)
        stop = (SETTLE_CYCLES + AVERAGE_CYCLES + 3) / slowest
        step = 1.0 / fastest / STEPS_PER_CYCLE
        lines.append(f"alter vctl dc={vctrl}")
        for bit in range(4):
            lines.append(f"alter vband{bit} dc={vdd if (band >> bit) & 1 else 0}")
        lines.append(f"tran {step:.4e} {stop:.4e} 0 {step:.4e}")
        currents = " ".join(f"i({name})" for name in SUPPLIES)
        lines.append(f"wrdata point{index}.txt v(ph0)-v(ph4) {currents}")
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
    """Frequency and mean supply currents over AVERAGE_CYCLES after the start-up cycles."""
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
    currents = {}
    for column, name in enumerate(SUPPLIES):
        current = -data[window, 2 + column]
        currents[name] = float(np.trapezoid(current, time[window]) / (time[window][-1] - time[window][0]))
    return frequency, currents


def run_points(points, name):
    """Run (band, vctrl) points in one ngspice process; return a list of (frequency, currents)."""
    folder = spicerun.run_folder(name)
    for old in folder.glob("point*.txt"):
        old.unlink()
    spicerun.run(deck_text(points), folder)
    return [analyse(folder / f"point{index}.txt") for index in range(len(points))]


def frequency_at(band, vctrl, name="ring_point"):
    """Frequency of one band at one control voltage, in Hz."""
    return run_points([(band, vctrl)], name)[0][0]


def gain_at(band, vctrl, delta=0.05, name="ring_gain"):
    """Ring gain in Hz/V at one band and control voltage, from a centred difference."""
    low, high = run_points([(band, vctrl - delta), (band, vctrl + delta)], name)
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--json", help="write the tuning table here")
    args = parser.parse_args()

    # ENDS OF EVERY BAND
    points = [(band, vctrl) for band in BANDS for vctrl in VCTRL_ENDS]
    results = run_points(points, "ring_bands")
    ends = {point: result for point, result in zip(points, results)}
    table = [(ends[(band, 0.5)][0], ends[(band, 2.0)][0]) for band in BANDS]

    # TUNING CURVES
    inner = [(band, vctrl) for band in CURVE_BANDS for vctrl in VCTRL_CURVE if vctrl not in VCTRL_ENDS]
    for point, result in zip(inner, run_points(inner, "ring_curves")):
        ends[point] = result

    print(f"f_low_ghz = {table[0][0] / 1e9:.4f}")
    print(f"f_high_ghz = {table[-1][1] / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap_percent(table):.2f}")

    if args.json:
        frequency = [[ends[(band, vctrl)][0] for vctrl in VCTRL_CURVE] if band in CURVE_BANDS
                     else [ends[(band, 0.5)][0], None, None, None, ends[(band, 2.0)][0]]
                     for band in BANDS]
        gain = []
        for row in frequency:
            known = [(v, f) for v, f in zip(VCTRL_CURVE, row) if f is not None]
            gain.append([(f2 - f1) / (v2 - v1) for (v1, f1), (v2, f2) in zip(known, known[1:])])
        mid = ends[(CURVE_BANDS[len(CURVE_BANDS) // 2], 1.25)][1]
        report = {
            "corner": spicerun.corner_name(),
            "source": "schematic (transistors), ring bench",
            "vctrl": VCTRL_CURVE,
            "bands": BANDS,
            "f_hz": frequency,
            "kvco_hz_per_v": gain,
            "kvco_vctrl_mid": [[(a + b) / 2 for a, b in zip(VCTRL_CURVE, VCTRL_CURVE[1:])]],
            "supply_current_a": mid,
        }
        Path(args.json).write_text(json.dumps(report, indent=1) + "\n")


if __name__ == "__main__":
    main()
