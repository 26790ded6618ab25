#!/usr/bin/env python3

import argparse
import functools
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
from measure import ring as measure_ring, wave  # noqa: E402

BENCH = Path(__file__).resolve().parent / "ring"
CELLS = ["ring_vco", "tap_buffer", "lane_buffer", "cml_div2", "bias"]
BLOCKS = ["ring_vco", "tap_buffer", "lane_buffer"]     # the saturation margin covers these
BANDS = list(range(16))
VCTRL_ENDS = [0.5, 2.0]
VCTRL_CURVE = [0.5, 0.875, 1.25, 1.625, 2.0]
LOCK_HZ = 2.5e9          # N = 20, where the ring gain is read
RANGE_HZ = (2.0e9, 3.0e9)
CHAINS = [BANDS[:8], BANDS[:7:-1]]   # side by side, two ngspice processes at most

STEPS_PER_CYCLE = 50
NOISE_STOP = 0.5e-9      # load noise that starts each point, see noise_source()
NOISE_STEP = 50e-12
NOISE_RMS = 0.64e-6
START_CYCLES = 1         # from the first full swing to a settled frequency
AVERAGE_CYCLES = 3       # averaged, and the first compared with the last
SETTLED = 5e-3           # the HBTs warm up over about 5 ns, which moves the frequency by up to 0.5 %
STARTUP_STOP = 12e-9
STARTUP_RAMP = 5e-9
VBC_LIMIT = 0.45         # base-collector forward voltage allowed on any HBT, see doc/notes/cml_swing_hot.md

CPU_SECONDS = {}         # run name to CPU seconds of its ngspice processes

SUPPLIES = ["vring", "vtap", "vlanebuf", "vdiv", "vbias", "vlane"]
SWINGS = {"ring": "ph0", "tap": "tap0_p", "lane_far_end": "xload0.far_p"}   # single-ended nodes


def frequency_bounds(band, vctrl=1.25):
    """Rough bounds on a band's frequency over all corners, used when nothing better is known.

    The period grows by about one step for each bank unit switched in, so 1/f is a line in the
    number of units (15 - band). Its ends are the typical corner's, and the control voltage
    moves between them in a straight line.
    """
    share = (vctrl - VCTRL_ENDS[0]) / (VCTRL_ENDS[1] - VCTRL_ENDS[0])
    top = 1 / 3.78e9 + share * (1 / 4.97e9 - 1 / 3.78e9)         # band 15
    unit = (1 / 1.52e9 - 1 / 3.78e9) / 15 + share * ((1 / 2.12e9 - 1 / 4.97e9) - (1 / 1.52e9 - 1 / 3.78e9)) / 15
    typical = 1 / (top + unit * (BANDS[-1] - band))
    return 0.74 * typical, 1.4 * typical


# NETLIST

def cells_text():
    """The cells under test. signoff's netlist holds the cells of the bench's list, and the bias
    block is read from spice/ when that list lacks it."""
    text = spicerun.cells_text(CELLS)
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist and not re.search(r"^\.subckt\s+bias\s", Path(netlist).read_text(), re.M | re.I):
        text += f".include {spicerun.ROOT / 'spice' / 'bias.spice'}\n"
    return text


def mismatch_header():
    """The corner's models with the kit's mismatch sections, which draw one sample from the seed."""
    text = spicerun.header_text()
    if text.startswith(".include"):
        text = Path(text.split()[1]).read_text()
    pattern = r"^(\.lib\s+\S*corner(?:MOSlv|MOShv|HBT|RES|CAP)\.lib\s+)(\w+?)(?:_mismatch)?\s*$"
    text, count = re.subn(pattern, r"\1\2_mismatch", text, flags=re.M | re.I)
    if count != 5:
        raise spicerun.SpiceError(f"found {count} of the five model sections that have mismatch")
    return text


@functools.lru_cache
def hbts():
    """(device, cell, base net, collector net) of every HBT in the bench, one level below it."""
    cells = {}
    for cell in ("ring_vco", "tap_buffer", "lane_buffer", "cml_div2"):
        text = (spicerun.ROOT / "spice" / f"{cell}.spice").read_text()
        ports = re.search(r"^\.subckt\s+\S+\s+(.*)$", text, re.M | re.I).group(1).split()
        devices = re.findall(r"^x(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+npn13G2\b", text, re.M | re.I)
        cells[cell] = (ports, devices)
    found = []
    for line in (BENCH / "ring_loaded.spice").read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x") or words[-1] not in cells:
            continue
        ports, devices = cells[words[-1]]
        nets = dict(zip(ports, words[1:-1]))
        for name, collector, base in devices:
            found.append((f"{words[0]}.x{name}", words[-1],
                          nets.get(base, f"{words[0]}.{base}"), nets.get(collector, f"{words[0]}.{collector}")))
    return found


def noise_source(seed=1):
    """A seeded current between ph0 and ph4 for the first 0.5 ns of each point, the thermal noise
    of a 400 Ohm load over the 10 GHz that 50 ps steps carry. ngspice's devices are silent in a
    transient, and without it the ring leaves its balanced operating point only through rounding,
    which takes up to 2 ns."""
    generator = np.random.default_rng(seed)
    times = np.arange(0.0, NOISE_STOP + NOISE_STEP / 2, NOISE_STEP)
    values = generator.normal(0.0, NOISE_RMS, len(times))
    values[0] = values[-1] = 0.0
    return "inoise ph0 ph4 pwl(" + " ".join(f"{a:.4e} {b:.4e}" for a, b in zip(times, values)) + ")"


def deck_text(points, guesses, startup=False):
    """One ngspice deck that runs each (band, vctrl) point in turn and writes its waveforms.

    Each point starts from its own operating point, which the load noise tips over. The start-up
    run instead ramps the supplies from zero with one mismatch sample and no noise.
    """
    vdd, _, _ = spicerun.supplies()
    lines = ["* ring_vco with its bias, tap, lane and divider loads",
             (mismatch_header() if startup else spicerun.header_text()).rstrip(),
             cells_text().rstrip(),
             f".include {BENCH.parent / 'fixtures' / 'lane_load.spice'}",
             f".include {BENCH / 'ring_loaded.spice'}",
             ""]

    # SUPPLIES AND CONTROLS
    band, vctrl = points[0]
    ramp = f"pwl(0 0 {STARTUP_RAMP:.3e} {{}})" if startup else "{}"
    for name in SUPPLIES:
        lines.append(f"{name} {name} 0 " + ramp.format(vdd))
    lines.append("vctl vctrl 0 " + ramp.format(vctrl))
    for bit in range(4):
        lines.append(f"vband{bit} band{bit} 0 " + ramp.format(vdd if (band >> bit) & 1 else 0))
    if not startup:
        lines.append(noise_source())
    lines.append(".option method=trap klu")

    nets = sorted({net for _, _, base, collector in hbts() for net in (base, collector) if net != "0"})
    saved = " ".join(f"v({net})" for net in dict.fromkeys(list(SWINGS.values()) + nets))
    currents = " ".join(f"i({name})" for name in SUPPLIES)
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, ((band, vctrl), (slowest, fastest)) in enumerate(zip(points, guesses)):
        if startup:
            step = 1.0 / fastest / STEPS_PER_CYCLE
            lines.append(f"tran {step:.4e} {STARTUP_STOP:.4e} 0 {step:.4e} uic")
            lines.append("let diff = v(ph0) - v(ph4)")
            lines.append(f"wrdata point{index}.txt diff")
        else:
            step = 1.0 / fastest / STEPS_PER_CYCLE
            stop = NOISE_STOP + (START_CYCLES + AVERAGE_CYCLES + 1) / slowest
            lines.append(f"alter vctl dc={vctrl}")
            for bit in range(4):
                lines.append(f"alter vband{bit} dc={vdd if (band >> bit) & 1 else 0}")
            lines.append(f"tran {step:.4e} {stop:.4e} 0 {step:.4e}")
            lines.append("let diff = v(ph0) - v(ph4)")
            lines.append(f"wrdata point{index}.txt diff {currents} {saved}")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ANALYSIS

def analyse(path):
    """Frequency, supply currents, swings and base-collector voltages of one point, over the
    last cycles of its run."""
    waves = wave.read_wrdata(path)
    time, diff = waves.time, waves["diff"]
    edges = measure_ring.period_edges(time, diff)
    frequency = measure_ring.frequency(edges, AVERAGE_CYCLES, tolerance=SETTLED)
    start, stop = edges[-1 - AVERAGE_CYCLES], edges[-1]
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 0.98 * STEPS_PER_CYCLE * AVERAGE_CYCLES:
        raise wave.WaveError(f"{path}: fewer than {STEPS_PER_CYCLE} time steps a cycle")
    values = {"f_hz": frequency, "swing_diff": float(np.ptp(diff[window]))}
    span = time[window][-1] - time[window][0]
    for name in SUPPLIES:
        values[name] = float(-np.trapezoid(waves[f"i({name})"][window], time[window]) / span)
    for name, node in SWINGS.items():
        values[f"swing_{name}"] = float(np.ptp(waves[node][window]))
    vbc = {}
    for device, _, base, collector in hbts():
        base_v = waves[base][window] if base != "0" else np.zeros(np.count_nonzero(window))
        vbc[device] = measure_ring.base_collector_max(base_v, waves[collector][window])
    values["vbc"] = vbc
    return values


def run_points(points, name, guesses=None):
    """Run (band, vctrl) points in one ngspice process; return a list of (frequency, values)."""
    if guesses is None:
        guesses = [frequency_bounds(band, vctrl) for band, vctrl in points]
    folder = spicerun.run_folder(name)
    for old in folder.glob("point*.txt"):
        old.unlink()
    _, seconds = spicerun.run_timed(deck_text(points, guesses), folder)
    CPU_SECONDS[name] = CPU_SECONDS.get(name, 0.0) + seconds
    results = []
    for index in range(len(points)):
        values = analyse(folder / f"point{index}.txt")
        results.append((values["f_hz"], values))
    return results


def run_checked(points, name, guesses):
    """run_points with the given guesses, and once more with the wide bounds if the run was too
    short or too coarse for the frequency it found."""
    try:
        return run_points(points, name, guesses)
    except (spicerun.SpiceError, wave.WaveError) as error:
        print(f"{name}: {error}; run again with wide bounds", file=sys.stderr)
        return run_points(points, name)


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


# RUNS

def run_chain(bands):
    """Ends of each band in turn. A band's run is sized from the band before it, so that its
    time step and stop time fit the real period at any corner."""
    ends = {}
    previous = None
    for band in bands:
        points = [(band, vctrl) for vctrl in VCTRL_ENDS]
        name = f"ring_band{band:02d}"
        if previous is None:
            results = run_points(points, name)
        else:
            low, high = (0.98, 1.1) if band > previous_band else (0.91, 1.02)
            results = run_checked(points, name, [(low * f, high * f) for f in previous])
        ends.update(zip(points, results))
        previous = [result[0] for result in results]
        previous_band = band
    return ends


def run_curves(points, name, table):
    """Inner points of the tuning curves, each sized from its band's ends. The curves bow up to
    about 7 % above the line through the ends."""
    guesses = []
    for band, vctrl in points:
        low, high = table[band]
        expected = low + (high - low) * (vctrl - VCTRL_ENDS[0]) / (VCTRL_ENDS[1] - VCTRL_ENDS[0])
        guesses.append((0.98 * expected, min(1.02 * high, 1.1 * expected)))
    return dict(zip(points, run_checked(points, name, guesses)))


def run_startup(frequency, swing):
    """Start from the supply ramp alone with one mismatch sample, band 0 at vctrl = 0.5 V, where
    the latch pairs are strongest. Returns the start time in s."""
    folder = spicerun.run_folder("ring_startup")
    point = (0, VCTRL_ENDS[0])
    # The HBT self-heating model can return NaN while the supplies come up, which ngspice reports as
    # a time step too small. A second run with half the step goes past it.
    for fastest in (1.05 * frequency, 2.1 * frequency):
        try:
            _, seconds = spicerun.run_timed(deck_text([point], [(0.8 * frequency, fastest)], startup=True), folder)
            break
        except spicerun.SpiceError:
            if fastest > 1.05 * frequency:
                raise
    CPU_SECONDS["ring_startup"] = seconds
    waves = wave.read_wrdata(folder / "point0.txt")
    return measure_ring.start_time(waves.time, waves["diff"], 0.5 * swing)


def lock_band(table, target):
    """Band whose mid-range frequency, read off the line through its ends, is nearest the target."""
    return min(range(len(table)), key=lambda band: abs(0.5 * (table[band][0] + table[band][1]) - target))


def main():
    parser = argparse.ArgumentParser(description="Band and control sweep of ring_vco with its loads.")
    parser.add_argument("--json", help="write the tuning table here")
    args = parser.parse_args()

    # ENDS OF EVERY BAND
    ends = {}
    with ThreadPoolExecutor(max_workers=len(CHAINS)) as pool:
        for part in pool.map(run_chain, CHAINS):
            ends.update(part)
    table = [(ends[(band, VCTRL_ENDS[0])][0], ends[(band, VCTRL_ENDS[1])][0]) for band in BANDS]

    # TUNING CURVES AND START-UP
    # The whole curve is run in the band where the loop locks at N = 20, and the middle point in
    # the end bands, so that the bands with the most and the least bank capacitance are covered.
    lock = lock_band(table, LOCK_HZ)
    curve_bands = sorted({0, lock, BANDS[-1]})
    inner = [(lock, vctrl) for vctrl in VCTRL_CURVE[1:-1]]
    middles = [(band, VCTRL_CURVE[2]) for band in curve_bands if band != lock]
    bottom = ends[(0, VCTRL_ENDS[0])][1]
    with ThreadPoolExecutor(max_workers=2) as pool:
        first = pool.submit(run_curves, inner, "ring_curve_lock", table)
        startup = pool.submit(run_startup, bottom["f_hz"], bottom["swing_diff"])
        ends.update(first.result())
        second = pool.submit(run_curves, middles, "ring_curve_ends", table)
        started = startup.result()
        ends.update(second.result())

    # RANGE, SPANS AND OVERLAP
    spans = [measure_ring.span(band) for band in table]
    used = [band for band in BANDS if table[band][1] >= RANGE_HZ[0] and table[band][0] <= RANGE_HZ[1]]
    print(f"f_low_ghz = {table[0][0] / 1e9:.4f}")
    print(f"f_high_ghz = {table[-1][1] / 1e9:.4f}")
    print(f"overlap_min_pct = {100 * measure_ring.least_overlap(table):.2f}")
    print(f"span_min_mhz = {min(spans) / 1e6:.1f}")
    print(f"span_min_used_mhz = {min(spans[band] for band in used) / 1e6:.1f}")

    # TUNING CURVES AND GAIN
    curves = {band: [ends[(band, vctrl)][0] for vctrl in VCTRL_CURVE if (band, vctrl) in ends]
              for band in curve_bands}
    rising = all(measure_ring.monotonic(curve) for curve in curves.values())
    rising = rising and all(high > low for low, high in table)
    step = VCTRL_CURVE[3] - VCTRL_CURVE[1]
    gain = (ends[(lock, VCTRL_CURVE[3])][0] - ends[(lock, VCTRL_CURVE[1])][0]) / step
    print(f"monotonic = {int(rising)}")
    print(f"lock_band = {lock}")
    print(f"gain_mhz_per_v = {gain / 1e6:.1f}")

    # START-UP
    print(f"start_ns = {started * 1e9:.2f}")

    # SATURATION MARGIN
    worst = {}
    for device, cell, _, _ in hbts():
        worst[device] = max(values["vbc"][device] for _, values in ends.values())
    for cell in BLOCKS + ["cml_div2"]:
        group = {device: worst[device] for device, owner, _, _ in hbts() if owner == cell}
        print(f"vbc_{cell}_v = {max(group.values()):.3f}")
    margin, device = measure_ring.saturation_margin(
        {device: worst[device] for device, owner, _, _ in hbts() if owner in BLOCKS}, VBC_LIMIT)
    print(f"saturation_margin_v = {margin:.3f}")
    print(f"saturation_device = {device}", file=sys.stderr)

    # CURRENTS AND SWINGS AT THE LOCK POINT
    middle = ends[(lock, 1.25)][1]
    print(f"ring_ma = {middle['vring'] * 1e3:.3f}")
    print(f"tap_ma = {middle['vtap'] * 1e3:.3f}")
    print(f"lane_ma = {middle['vlanebuf'] * 1e3:.3f}")
    near = min(ends, key=lambda key: abs(ends[key][0] - RANGE_HZ[1]))
    print(f"lane_swing_3ghz_v = {ends[near][1]['swing_lane_far_end']:.3f}")
    print(f"cpu_minutes = {sum(CPU_SECONDS.values()) / 60:.2f}")

    if args.json:
        # Only the curve bands have inner points. The others carry null there, and their gain
        # is the secant over the whole control range.
        frequency, gain_table = [], []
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
            gain_table.append(slopes)
        report = {
            "corner": spicerun.corner_name(),
            "source": "schematic (transistors), ring bench",
            "vctrl": VCTRL_CURVE,
            "bands": BANDS,
            "f_hz": frequency,
            "kvco_hz_per_v": gain_table,
            "supply_current_a": {"ring": middle["vring"], "tap_buffers": middle["vtap"],
                                 "lane_buffers": middle["vlanebuf"], "divider": middle["vdiv"],
                                 "bias": middle["vbias"], "samplers_outside_ip": middle["vlane"]},
            "supply_current_at": {"band": lock, "vctrl": 1.25},
            "swing_v": {name: middle[f"swing_{name}"] for name in SWINGS},
            "vbc_max_v": worst,
            "start_s": started,
            "cpu_s": CPU_SECONDS,
        }
        Path(args.json).write_text(json.dumps(report, indent=1) + "\n")


if __name__ == "__main__":
    main()
