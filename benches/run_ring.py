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
from measure import devices as measure_devices, edges as measure_edges, ring as measure_ring, wave  # noqa: E402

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

# CONTROL STEPS
# vctrl steps through a source resistance, as the loop filter's R1 and C2 drive it. Each step
# waits STEP_SETTLE before the plateau's cycles are averaged. The lock band steps both halves of
# the range both ways, and its last plateau is longer, so that a slow tail after STEP_SETTLE (the
# HBTs' self-heating, for one) can be read. The end bands step up by halves and come down in one
# step, which keeps the bench inside its CPU time.
LOCK_LEVELS = [0.5, 1.25, 2.0, 1.25, 0.5]
END_LEVELS = [0.5, 1.25, 2.0, 0.5]
STEP_SOURCE_OHM = 1e3
STEP_EDGE = 20e-12
STEP_SETTLE = 1.25e-9
VCTRL_CAP_AT = [0.5, 1.25, 2.0]
VCTRL_CAP_HZ = 100e6

CPU_SECONDS = {}         # run name to CPU seconds of its ngspice processes

SUPPLIES = ["vring", "vtap", "vlanebuf", "vdiv", "vbias", "vlane"]
SWINGS = {"ring": "ph0", "tap": "tap0_p", "lane_far_end": "xload0.far_p"}   # single-ended nodes


def frequency_bounds(band, vctrl=1.25):
    """Rough bounds on a band's frequency over all corners, used when nothing better is known.

    The period grows by about one step for each bank unit switched in, so 1/f is a line in the
    number of units (15 - band). Its ends are the typical corner's, and the control voltage
    moves between them in a straight line.
    """
    typical = typical_frequency(band, vctrl)
    return 0.8 * typical, 1.28 * typical


def typical_frequency(band, vctrl=1.25):
    """A band's frequency at the typical corner, from the straight line of 1/f in bank units."""
    share = (vctrl - VCTRL_ENDS[0]) / (VCTRL_ENDS[1] - VCTRL_ENDS[0])
    top = 1 / 3.54e9 + share * (1 / 4.75e9 - 1 / 3.54e9)         # band 15
    unit = (1 / 1.46e9 - 1 / 3.54e9) / 15 + share * ((1 / 2.05e9 - 1 / 4.75e9) - (1 / 1.46e9 - 1 / 3.54e9)) / 15
    return 1 / (top + unit * (BANDS[-1] - band))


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


def deck_head(startup=False):
    return ["* ring_vco with its bias, tap, lane and divider loads",
            (mismatch_header() if startup else spicerun.header_text()).rstrip(),
            cells_text().rstrip(),
            f".include {BENCH.parent / 'fixtures' / 'lane_load.spice'}",
            f".include {BENCH / 'ring_loaded.spice'}",
            ""]


def saved_vectors():
    """Supply currents and the nodes of every HBT, for wrdata."""
    nets = sorted({net for _, _, base, collector in hbts() for net in (base, collector) if net != "0"})
    saved = " ".join(f"v({net})" for net in dict.fromkeys(list(SWINGS.values()) + nets))
    currents = " ".join(f"i({name})" for name in SUPPLIES)
    return f"{currents} {saved}"


def save_line(vectors):
    """Keep only what is written out, which saves a quarter of the CPU time of a run."""
    return ".save v(ph0) v(ph4) " + vectors


def deck_text(points, guesses, startup=False):
    """One ngspice deck that runs each (band, vctrl) point in turn and writes its waveforms.

    Each point starts from its own operating point, which the load noise tips over. The start-up
    run instead ramps the supplies from zero with one mismatch sample and no noise.
    """
    vdd, _, _ = spicerun.supplies()
    lines = deck_head(startup)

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
    lines.append(save_line("" if startup else saved_vectors()))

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
            lines.append(f"wrdata point{index}.txt diff {saved_vectors()}")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_deck_text(band, schedule, fastest):
    """One run of vctrl steps in one band. schedule lists (time, level): the run starts from its
    operating point at the first level, and vctrl then steps to each level in turn. The last
    entry's time is the end of the run."""
    vdd, _, _ = spicerun.supplies()
    lines = deck_head()
    for name in SUPPLIES:
        lines.append(f"{name} {name} 0 {vdd}")
    corners = [f"0 {schedule[0][1]}"]
    for (time, level), (_, before) in zip(schedule[1:-1], schedule[:-2]):
        corners += [f"{time:.4e} {before}", f"{time + STEP_EDGE:.4e} {level}"]
    lines.append("vstep vsource 0 pwl(" + " ".join(corners) + ")")
    lines.append(f"rsource vsource vctrl {STEP_SOURCE_OHM:g}")
    for bit in range(4):
        lines.append(f"vband{bit} band{bit} 0 {vdd if (band >> bit) & 1 else 0}")
    lines.append(noise_source())
    lines.append(".option method=trap klu")
    lines.append(save_line(saved_vectors()))
    step = 1.0 / fastest / STEPS_PER_CYCLE
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.4e} {schedule[-1][0]:.4e} 0 {step:.4e}",
              "let diff = v(ph0) - v(ph4)",
              f"wrdata steps.txt diff {saved_vectors()}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def vctrl_deck_text():
    """Operating point and AC of the ring with its bias block at each control voltage."""
    vdd, _, _ = spicerun.supplies()
    lines = ["* ring_vco control input",
             spicerun.header_text().rstrip(),
             cells_text().rstrip(),
             f"vdd avdd 0 {vdd}",
             f"vctl vctrl 0 dc {VCTRL_CAP_AT[0]} ac 1",
             "xbias avdd 0 avdd ib_ring ib_div2 ib_div23 ib_c2c ib_m2c ib_cp ib_sf bias"]
    for name in ("ib_div2", "ib_div23", "ib_c2c", "ib_m2c", "ib_cp", "ib_sf"):
        lines.append(f"xr{name} {name} {name} 0 0 sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u")
    band = BANDS[len(BANDS) // 2]
    for bit in range(4):
        lines.append(f"vband{bit} band{bit} 0 {vdd if (band >> bit) & 1 else 0}")
    lines.append("xring avdd 0 vctrl band3 band2 band1 band0 ib_ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring_vco")
    lines.append(".control")
    for level in VCTRL_CAP_AT:
        name = f"vctrl_cap_{round(level * 100)}"
        lines += [f"alter vctl dc={level}", f"ac lin 1 {VCTRL_CAP_HZ:g} {VCTRL_CAP_HZ:g}",
                  f"let {name} = -imag(i(vctl)) / (2 * pi * {VCTRL_CAP_HZ:g})", f"print {name}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ANALYSIS

def analyse(path):
    """Frequency, supply currents, swings and base-collector voltages of one point, over the
    last cycles of its run."""
    return analyse_waves(wave.read_wrdata(path))


def analyse_waves(waves, begin=0.0, end=np.inf):
    """analyse() over the last cycles that end by `end`, counting edges from `begin` on."""
    time, diff = waves.time, waves["diff"]
    edges = measure_ring.period_edges(time, diff)
    edges = edges[(edges >= begin) & (edges <= end)]
    frequency = measure_ring.frequency(edges, AVERAGE_CYCLES, tolerance=SETTLED)
    start, stop = edges[-1 - AVERAGE_CYCLES], edges[-1]
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 0.98 * STEPS_PER_CYCLE * AVERAGE_CYCLES:
        raise wave.WaveError(f"{waves.source}: fewer than {STEPS_PER_CYCLE} time steps a cycle")
    values = {"f_hz": frequency, "swing_diff": float(np.ptp(diff[window]))}
    for name in SUPPLIES:
        values[name] = measure_ring.supply_current(time, waves[f"i({name})"], start, stop)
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
    """Ends of each band in turn, and the control steps of the first. A band's run is sized from
    the band before it, so that its time step and stop time fit the real period at any corner.
    The first band's steps pass through both ends and the middle of its range."""
    ends = {}
    previous = None
    for band in bands:
        points = [(band, vctrl) for vctrl in VCTRL_ENDS]
        name = f"ring_band{band:02d}"
        if previous is None:
            plateaus, steps = run_steps_checked(band, name, END_LEVELS)
            ends.update(plateaus)
            results = [plateaus[point] for point in points]
        else:
            low, high = (0.98, 1.1) if band > previous_band else (0.91, 1.02)
            results = run_checked(points, name, [(low * f, high * f) for f in previous])
            ends.update(zip(points, results))
        previous = [result[0] for result in results]
        previous_band = band
    return ends, {bands[0]: steps}


def step_name(before, after):
    return f"{'up' if after > before else 'down'} {before:.2f} to {after:.2f} V"


def step_schedule(levels, guesses, tail=False):
    """(time, level) of each step and the end of the run, from the slowest frequency expected
    at each level. The first plateau starts the ring. With tail, the last is long enough for the
    change that comes after STEP_SETTLE."""
    schedule = [(0.0, levels[0])]
    time = NOISE_STOP + (START_CYCLES + AVERAGE_CYCLES + 1) / guesses[levels[0]][0]
    for index, level in enumerate(levels[1:], start=1):
        schedule.append((time, level))
        cycles = AVERAGE_CYCLES + 1
        if tail and index == len(levels) - 1:
            cycles += AVERAGE_CYCLES + 1
        time += STEP_SETTLE + cycles / guesses[level][0]
    schedule.append((time, None))
    return schedule


def run_steps(band, name, levels, guesses=None, tail=False):
    """vctrl steps through levels in one band. Returns the plateaus as {(band, vctrl):
    (frequency, values)} and the steps as {name: ControlStep}. guesses maps each level to the
    (slowest, fastest) frequency expected there."""
    if guesses is None:
        guesses = {level: frequency_bounds(band, level) for level in set(levels)}
    schedule = step_schedule(levels, guesses, tail)
    fastest = max(high for _, high in guesses.values())
    folder = spicerun.run_folder(name)
    _, seconds = spicerun.run_timed(step_deck_text(band, schedule, fastest), folder)
    CPU_SECONDS[name] = CPU_SECONDS.get(name, 0.0) + seconds
    waves = wave.read_wrdata(folder / "steps.txt")

    # PLATEAUS
    plateaus, measured = {}, []
    for index, ((time, level), (end, _)) in enumerate(zip(schedule[:-1], schedule[1:])):
        begin = time + STEP_SETTLE if index else 0.0
        values = analyse_waves(waves, begin, end)
        measured.append(values["f_hz"])
        # A level met again is kept under its index, so that its HBT voltages still count.
        key = (band, level) if (band, level) not in plateaus else (band, level, index)
        plateaus[key] = (values["f_hz"], values)

    # STEPS
    both = measure_edges.crossings(waves.time, waves["diff"], 0.0, "both", 0.05)
    steps = {}
    for index in range(1, len(levels)):
        time, end = schedule[index][0], schedule[index + 1][0]
        last = index == len(levels) - 1
        steps[step_name(levels[index - 1], levels[index])] = measure_ring.control_response(
            both, time, end, before=(AVERAGE_CYCLES + 0.5) / measured[index - 1], cycles=AVERAGE_CYCLES,
            tail_from=STEP_SETTLE if tail and last else None)
    return plateaus, steps


def run_steps_checked(band, name, levels, guesses=None, tail=False):
    """run_steps, and once more with wider bounds if the run was too short or too coarse."""
    try:
        return run_steps(band, name, levels, guesses, tail)
    except (spicerun.SpiceError, wave.WaveError) as error:
        wider = {}
        for level in set(levels):
            low, high = frequency_bounds(band, level)
            wider[level] = (low, high) if guesses is not None else (0.8 * low, 1.25 * high)
        print(f"{name}: {error}; run again with wider bounds", file=sys.stderr)
        return run_steps(band, name, levels, wider, tail)


def band_guesses(table, band):
    """(slowest, fastest) at each step level, from a band's measured ends."""
    low, high = table[band]
    guesses = {}
    for level in set(LOCK_LEVELS):
        expected = low + (high - low) * (level - VCTRL_ENDS[0]) / (VCTRL_ENDS[1] - VCTRL_ENDS[0])
        guesses[level] = (0.98 * expected, 1.03 * high)
    return guesses


def control_step(band, name="ring_control", ends_hz=None):
    """Slowest single-pole time constant (s) of the ring's frequency after a vctrl step, over
    the steps of LOCK_LEVELS in one band. ends_hz, the band's frequencies at 0.5 and 2.0 V when
    known, size the run."""
    guesses = None if ends_hz is None else band_guesses({band: ends_hz}, band)
    _, steps = run_steps_checked(band, name, LOCK_LEVELS, guesses)
    return max(step.tau_s for step in steps.values())


def run_vctrl_cap():
    """Capacitance (F) of the ring's control input at each of VCTRL_CAP_AT."""
    values, seconds = spicerun.run_timed(vctrl_deck_text(), spicerun.run_folder("ring_vctrl_cap"))
    CPU_SECONDS["ring_vctrl_cap"] = seconds
    return {level: values[f"vctrl_cap_{round(level * 100)}"] for level in VCTRL_CAP_AT}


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


def main():
    parser = argparse.ArgumentParser(description="Band and control sweep of ring_vco with its loads.")
    parser.add_argument("--json", help="write the tuning table here")
    args = parser.parse_args()

    # ENDS OF EVERY BAND
    ends, steps = {}, {}
    with ThreadPoolExecutor(max_workers=len(CHAINS)) as pool:
        for part_ends, part_steps in pool.map(run_chain, CHAINS):
            ends.update(part_ends)
            steps.update(part_steps)
    table = [(ends[(band, VCTRL_ENDS[0])][0], ends[(band, VCTRL_ENDS[1])][0]) for band in BANDS]

    # TUNING CURVES, CONTROL STEPS AND START-UP
    # The whole curve is run in the band where the loop locks at N = 20. The end bands have their
    # middle point from their control steps, and the lock band runs the same steps.
    lock = measure_ring.nearest_band(table, LOCK_HZ)
    curve_bands = sorted({0, lock, BANDS[-1]})
    inner = [(lock, vctrl) for vctrl in (VCTRL_CURVE[1], VCTRL_CURVE[3])]
    bottom = ends[(0, VCTRL_ENDS[0])][1]
    with ThreadPoolExecutor(max_workers=2) as pool:
        stepped = pool.submit(run_steps_checked, lock, "ring_steps_lock", LOCK_LEVELS, band_guesses(table, lock), True)
        startup = pool.submit(run_startup, bottom["f_hz"], bottom["swing_diff"])
        curve = pool.submit(run_curves, inner, "ring_curve_lock", table)
        capacitance = pool.submit(run_vctrl_cap)
        plateaus, steps[lock] = stepped.result()
        ends.update({key: value for key, value in plateaus.items() if key not in ends})
        ends.update(curve.result())
        started = startup.result()
        vctrl_cap = capacitance.result()

    # RANGE, SPANS AND OVERLAP
    spans = [measure_ring.span(band) for band in table]
    lowest, highest = measure_ring.range_ends(table)
    print(f"f_low_ghz = {lowest / 1e9:.4f}")
    print(f"f_high_ghz = {highest / 1e9:.4f}")
    print(f"overlap_min_pct = {100 * measure_ring.least_overlap(table):.2f}")
    print(f"span_min_mhz = {min(spans) / 1e6:.1f}")
    print(f"span_min_used_mhz = {measure_ring.least_used_span(table, *RANGE_HZ) / 1e6:.1f}")

    # TUNING CURVES AND GAIN
    curves = {band: [ends[(band, vctrl)][0] for vctrl in VCTRL_CURVE if (band, vctrl) in ends]
              for band in curve_bands}
    rising = measure_ring.tuning_rises(curves.values(), table)
    gain = measure_ring.secant_gain(*[(vctrl, ends[(lock, vctrl)][0]) for vctrl in (VCTRL_CURVE[1], VCTRL_CURVE[3])])
    print(f"monotonic = {int(rising)}")
    print(f"lock_band = {lock}")
    print(f"gain_mhz_per_v = {gain / 1e6:.1f}")

    # CONTROL STEPS
    named = {f"band{band:02d}_{name}": step for band in steps for name, step in steps[band].items()}
    (tau, tau_at), (settle, settle_at), tail = measure_ring.slowest_step(named)
    print(f"control_tau_ns = {tau * 1e9:.3f}")
    print(f"control_settle_ns = {settle * 1e9:.3f}")
    print(f"control_tail_pct = {100 * tail:.2f}")
    print(f"vctrl_cap_ff = {max(vctrl_cap.values()) * 1e15:.1f}")
    print(f"control_tau_at = {tau_at}, control_settle_at = {settle_at}", file=sys.stderr)

    # START-UP
    print(f"start_ns = {started * 1e9:.2f}")

    # SATURATION MARGIN
    worst = measure_devices.highest_by_device(values["vbc"] for _, values in ends.values())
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
    print(f"bias_ma = {middle['vbias'] * 1e3:.3f}")
    near = measure_ring.nearest_point(ends, RANGE_HZ[1])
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
            "control_tau_s": tau,
            "control_settle_s": settle,
            "control": {band: {name: {"start_hz": step.start_hz, "final_hz": step.final_hz, "tau_s": step.tau_s,
                                      "settle_s": step.settle_s, "tail": None if np.isnan(step.tail) else step.tail}
                               for name, step in steps[band].items()} for band in sorted(steps)},
            "vctrl_cap_f": {str(level): value for level, value in vctrl_cap.items()},
            "cpu_s": CPU_SECONDS,
        }
        Path(args.json).write_text(json.dumps(report, indent=1) + "\n")


if __name__ == "__main__":
    main()
