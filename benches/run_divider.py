#!/usr/bin/env python3
"""Divider chain bench: input cycles per fb period at every M, and the saturation margin of its HBTs."""

import argparse
import json
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicerun  # noqa: E402
from measure import devices as measure_devices, divider, edges, wave  # noqa: E402

FREQUENCIES = (2.0e9, 3.0e9)          # ends of the output range
# Top of the highest band (band 15, vctrl 2.0 V) from the ring bench at each corner, plus 5 %,
# because band search can run the ring there.
TOP_OF_BAND = {"tt": 5.01e9, "ss_hot": 3.97e9, "ff_cold": 6.16e9, "ss_cold": 4.41e9, "ff_hot_low": 5.52e9}
MODULI = (12, 8, 9, 11, 10)   # one program bit changes at a time
FMAX_STEPS = (5.0, 5.5, 6.0, 6.5, 7.0, 7.5, 8.0)   # GHz, searched upwards

RAMP = 1e-9                 # supply ramp
PROGRAM_SETTLE = 0.5e-9     # program bit edge through its driver and the cell's level
SETTLE_PERIODS = 1      # whole periods left out after a program change
COUNTED_PERIODS = 1
WINDOW_MARGIN = 0.1     # periods
STEPS_PER_CYCLE = 32
MAX_STEP = 12.5e-12         # runs at 2 GHz stopped more often with longer steps
# ngspice now and then stops a run on a NaN from a device model (see the note on the divider
# bench start), so a run that stops is rerun with a shorter step, twice at most.
RERUN_STEPS = (1.0, 0.9, 0.8)
SWING = 0.4                 # single-ended, ring node
RING_LOAD = 420             # ohm, the ring stage's load resistor
PROGRAM_DRIVER = 1e3        # ohm
ONSET_CURRENT = 200e-6      # latch tail

CELLS = ["bias", "tap_buffer", "lane_buffer", "cml_div2", "cml_div23", "cml_to_cmos", "cmos_to_cml",
         "tspc_div23"]
CML_INSTANCES = {   # instance: (cell, connections)
    "xdiv2": ("cml_div2", "tap_p tap_n c1_p c1_n ib_div2 avdd_div 0"),
    "xcell1": ("cml_div23", "c1_p c1_n p0 mod1_p mod1_n mod1 o1_p o1_n ib_div23 avdd_div 0"),
    "xc2c": ("cml_to_cmos", "o1_p o1_n ck2 ib_c2c avdd_div dvdd 0"),
    "xm2c": ("cmos_to_cml", "mod2 mod1_p mod1_n ib_m2c avdd_div dvdd 0"),
}
BIAS_OUTPUTS = ["ib_ring", "ib_div2", "ib_div23", "ib_c2c", "ib_m2c", "ib_cp", "ib_sf"]
BIAS_USED = {"ib_div2", "ib_div23", "ib_c2c", "ib_m2c"}


def program(modulus):
    step = modulus - 8
    return step & 1, (step >> 1) & 1, (step >> 2) & 1


def start_time():
    """Counting starts once the bias block has come up from the supply ramp.

    The chain's first right period begins at 13 to 26 ns at 27 C and below, 32 ns at
    ff_hot_low and 37 to 41 ns at ss_hot, because the bias block comes up more slowly when hot.
    The settling period that follows start_time is not counted either.
    """
    _, _, temp = spicerun.supplies()
    return 36e-9 if temp > 85 else 22e-9


def schedule(frequency, moduli):
    """Time at which each modulus is programmed, and the end of the run.

    The period cut by a change can run as long as the modulus that the old and new program bits
    give together (11 to 12 can give one period of M = 15), so each window allows for that.
    """
    times, moment = [], 0.0
    for index, modulus in enumerate(moduli):
        times.append(moment)
        if index == 0:
            moment, mixed = start_time(), modulus
        else:
            bits = [old | new for old, new in zip(program(moduli[index - 1]), program(modulus))]
            mixed = 8 + bits[0] + 2 * bits[1] + 4 * bits[2]
        periods = SETTLE_PERIODS + COUNTED_PERIODS + WINDOW_MARGIN
        moment += PROGRAM_SETTLE + 2 * (mixed + periods * modulus) / frequency
    return times, moment


# HBT NODES

def hbt_nodes(instance, cell, connections):
    """(device, collector, base, emitter) of every npn of one chain instance, as top-level nodes."""
    text = (spicerun.ROOT / "spice" / f"{cell}.spice").read_text()
    ports = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I).group(1).split()
    if len(ports) != len(connections.split()):
        raise RuntimeError(f"{cell} has {len(ports)} ports, the bench connects {len(connections.split())}")
    mapping = dict(zip(ports, connections.split()))
    devices = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[5].lower() == "npn13g2":
            nodes = [mapping.get(node, f"{instance}.{node}").lower() for node in fields[1:4]]
            devices.append((f"{instance}.{fields[0]}".lower(), *nodes))
    return devices


def voltage(node):
    return "0" if node == "0" else f"v({node})"


# DECK

def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def program_sources(times, moduli, vdd, dvdd):
    """Program bits with 100 ps edges at each modulus change; p0 is on the avdd level."""
    lines = []
    for bit, level in enumerate((vdd, dvdd, dvdd)):
        previous = program(moduli[0])[bit]
        points = [(0.0, 0.0), (RAMP, previous * level)]
        for moment, modulus in zip(times[1:], moduli[1:]):
            value = program(modulus)[bit]
            if value != previous:
                points += [(moment, previous * level), (moment + 100e-12, value * level)]
                previous = value
        lines.append(f"Vp{bit} p{bit}_drive 0 {pwl(points)}")
        lines.append(f"Rp{bit} p{bit}_drive p{bit} {PROGRAM_DRIVER:g}")
    return "\n".join(lines)


def deck_text(frequency, moduli, junctions, shorten=1.0):
    vdd, dvdd, _ = spicerun.supplies()
    times, stop = schedule(frequency, moduli)
    step = min(1.0 / frequency / STEPS_PER_CYCLE, MAX_STEP) * shorten
    bias_pins = " ".join(name if name in BIAS_USED else "0" for name in BIAS_OUTPUTS)

    # Base-collector voltage while counting, collector-emitter voltage from power-up on
    junction_lines = []
    for device, collector, base, emitter in junctions:
        name = device.replace(".", "_")
        junction_lines += [
            f"let vbc_{name} = vecmax(({voltage(base)} - {voltage(collector)}) * late - 10 * (1 - late))",
            f"let vce_{name} = vecmax({voltage(collector)} - {voltage(emitter)})",
            f"print vbc_{name}",
            f"print vce_{name}",
        ]
    junction_lines = "\n".join(junction_lines)

    return (
        f"* divider chain at {frequency / 1e9:g} GHz, M = {', '.join(map(str, moduli))} in turn\n"
        + spicerun.header_text()
        + spicerun.cells_text(CELLS)
        + f"""
* SUPPLIES
* The run starts from zero with every source ramping with its supply, as the chip powers up.
Vavdd avdd 0 pwl(0 0 {RAMP:g} {vdd})
Vchain avdd_div 0 pwl(0 0 {RAMP:g} {vdd})
Vdvdd dvdd 0 pwl(0 0 {RAMP:g} {dvdd})

* BIAS
* Outputs that feed blocks outside this bench run into avss.
Ren avdd en 10k
Xbias avdd 0 en {bias_pins} bias

* RING PHASE AND TAP 0
* The ring phase rides on avdd behind the ring's load resistance. A phase held at its full level
* while avdd was still at zero forward-biased the tap pair's collectors by 2 V in the first steps.
Vsrc_p src_p avdd sin({-SWING / 2} {SWING / 2} {frequency} 0 0 90)
Vsrc_n src_n avdd sin({-SWING / 2} {-SWING / 2} {frequency} 0 0 90)
Rsrc_p src_p ring_p {RING_LOAD}
Rsrc_n src_n ring_n {RING_LOAD}
Xtap ring_p ring_n tap_p tap_n avdd 0 tap_buffer

* LANE BUFFERS ON TAP 0
Xlane0 tap_p tap_n lane0_p lane0_n avdd 0 lane_buffer
Xlane1 tap_p tap_n lane1_p lane1_n avdd 0 lane_buffer
Xlane2 tap_p tap_n lane2_p lane2_n avdd 0 lane_buffer
Xlane3 tap_p tap_n lane3_p lane3_n avdd 0 lane_buffer

* PROGRAM
{program_sources(times, moduli, vdd, dvdd)}

* CHAIN
Xdiv2  {CML_INSTANCES['xdiv2'][1]} cml_div2
Xcell1 {CML_INSTANCES['xcell1'][1]} cml_div23
Xc2c   {CML_INSTANCES['xc2c'][1]} cml_to_cmos
Xcell2 ck2 p1 mod3 mod2 o2 dvdd 0 tspc_div23
Xcell3 o2 p2 dvdd mod3 fb dvdd 0 tspc_div23
Xm2c   {CML_INSTANCES['xm2c'][1]} cmos_to_cml

* FB LOAD
* The pfd input is an lv inverter and a few fF of route.
Xfbl_p fbl fb dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xfbl_n fbl fb 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Cfb fb 0 5f

* reltol goes back to ngspice's default after the corner header's 1e-4, which cost 60 % more CPU
* and moved no count, delay or junction voltage by more than 0.1 ps or 1 mV at tt. Gear rather
* than trap, because trap stopped on a NaN at ff_hot_low in four of five step counts.
.options klu method=gear reltol=1e-3
.tran {step:.4e} {stop:.4e} 0 {step:.4e} uic
.control
run
set wr_singlescale
set wr_vecnames
let tap = v(tap_p) - v(tap_n)
let div2 = v(c1_p) - v(c1_n)
let cell1 = v(o1_p) - v(o1_n)
let modin = v(mod1_p) - v(mod1_n)
wrdata waves.txt tap div2 cell1 modin v(ck2) v(mod2) v(fb)
let late = time ge {start_time():.4e}
let chain_avdd = -mean(i(vchain) * late) / mean(late)
let chain_dvdd = -mean(i(vdvdd) * late) / mean(late)
print chain_avdd
print chain_dvdd
{junction_lines}
.endc
.end
""")


def onset_deck():
    """One npn at the latch current, its collector swept down past its base."""
    return (
        "* npn13G2 saturation onset\n"
        + spicerun.header_text()
        + f"""
Vb b 0 2.0
Vc c 0 2.0
Ie e 0 {ONSET_CURRENT}
Xq c b e 0 npn13G2 Nx=1
.control
dc vc 2.1 1.0 -0.002
set wr_singlescale
set wr_vecnames
let vbc = 2.0 - v(c)
let collector = -i(vc)
wrdata onset.txt vbc collector
.endc
.end
""")


# MEASUREMENTS

def measure_run(frequency, moduli, junctions):
    folder = spicerun.run_folder(f"divider_{frequency / 1e9:g}ghz")
    for attempt, shorten in enumerate(RERUN_STEPS):
        try:
            values = spicerun.run(deck_text(frequency, moduli, junctions, shorten), folder)
            break
        except spicerun.SpiceError as error:
            if attempt == len(RERUN_STEPS) - 1:
                raise
            print(f"rerun with the step times {RERUN_STEPS[attempt + 1]} after: {error}", file=sys.stderr)
    waves = wave.read_wrdata(folder / "waves.txt")
    time = waves.time
    _, dvdd, _ = spicerun.supplies()

    def differential(name):
        return edges.crossings(time, waves[name], 0.0, "rising", hysteresis=0.05)

    def logic(name):
        return edges.crossings(time, waves[name], dvdd / 2, "rising", hysteresis=0.1 * dvdd)

    tap, div2, cell1, modin = (differential(name) for name in ("tap", "div2", "cell1", "modin"))
    clock2, fb = logic("v(ck2)"), logic("v(fb)")

    times, stop = schedule(frequency, moduli)
    cases = []
    for index, modulus in enumerate(moduli):
        start = start_time() if index == 0 else times[index] + PROGRAM_SETTLE
        end = times[index + 1] if index + 1 < len(moduli) else stop
        periods = divider.cycles_per_period(tap, fb, start, end)
        counts = periods[SETTLE_PERIODS:]
        inside = fb[(fb >= start) & (fb <= end)]
        delay = slack = None
        if len(inside):
            delay = divider.chain_delay(inside[-1], [clock2, cell1, div2, tap])
            slack = divider.setup_slack(modin[(modin >= start) & (modin <= end)], cell1, div2)
        cases.append(dict(frequency_ghz=frequency / 1e9, modulus=modulus, attempt=attempt + 1,
                          counts=counts.tolist(), settling=periods[:SETTLE_PERIODS].tolist(),
                          errors=divider.count_errors(counts, modulus, COUNTED_PERIODS),
                          delay_ps=divider.picoseconds(delay), mod_slack_ps=divider.picoseconds(slack),
                          chain_avdd_ma=values["chain_avdd"] * 1e3, chain_dvdd_ma=values["chain_dvdd"] * 1e3))

    vbc = {device: values[f"vbc_{device.replace('.', '_')}"] for device, *_ in junctions}
    vce = {device: values[f"vce_{device.replace('.', '_')}"] for device, *_ in junctions}
    return cases, vbc, vce, attempt


def measure_onset():
    folder = spicerun.run_folder("divider_onset")
    spicerun.run(onset_deck(), folder)
    sweep = wave.read_wrdata(folder / "onset.txt")
    return divider.saturation_onset(sweep["vbc"], sweep["collector"])


def cpu_seconds():
    """CPU time of every ngspice process this bench has run, failed ones included."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--json", help="write the cases, junction voltages and delays here")
    parser.add_argument("--frequency", type=float, action="append", help="ring frequency in GHz")
    parser.add_argument("--modulus", type=int, action="append", help="M from 8 to 12")
    parser.add_argument("--fmax", action="store_true", help="also search the highest input frequency that counts")
    args = parser.parse_args()
    frequencies = ([value * 1e9 for value in args.frequency] if args.frequency
                   else list(FREQUENCIES) + [TOP_OF_BAND[spicerun.corner_name()]])
    moduli = tuple(sorted(args.modulus)) if args.modulus else MODULI
    junctions = [device for instance, (cell, connections) in CML_INSTANCES.items()
                 for device in hbt_nodes(instance, cell, connections)]

    onset = measure_onset()
    table, vbc_runs, vce_runs, reruns = [], [], [], 0
    for frequency in frequencies:
        cases, vbc, vce, retried = measure_run(frequency, moduli, junctions)
        table += cases
        vbc_runs.append(vbc)
        vce_runs.append(vce)
        reruns += retried
    vbc, vce = measure_devices.highest_by_device(vbc_runs), measure_devices.highest_by_device(vce_runs)

    errors = divider.failing_cases([case["errors"] for case in table])
    least, margin = divider.saturation_margin(vbc, onset)
    stressed, vce_max = divider.highest(vce)
    print(f"count_errors = {errors}")
    print(f"mod_slack_min_ps = {divider.least_slack([case['mod_slack_ps'] for case in table])}")
    print(f"vbc_max_v = {vbc[least]:.4f}")
    print(f"saturation_onset_v = {onset:.4f}")
    print(f"saturation_margin_v = {margin:.4f}")
    print(f"vce_max_v = {vce_max:.4f}")
    print(f"reruns = {reruns}")
    print(f"least saturation margin in {least}, highest vce in {stressed}", file=sys.stderr)

    if args.fmax:
        passed = 0.0
        for frequency in FMAX_STEPS:
            cases, *_ = measure_run(frequency * 1e9, moduli, junctions)
            table += cases
            if any(case["errors"] for case in cases):
                break
            passed = frequency
        print(f"fmax_ghz = {passed}")
    cpu = cpu_seconds()
    print(f"cpu_minutes = {cpu / 60:.2f}")

    if args.json:
        Path(args.json).write_text(json.dumps(dict(
            corner=spicerun.corner_name(), source="schematic", cpu_minutes=round(cpu / 60, 2), cases=table,
            saturation_onset_v=onset, vbc_max_v=vbc, vce_max_v=vce), indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
