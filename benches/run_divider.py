#!/usr/bin/env python3
"""Divider chain bench: tap level in, fb out, counted input cycles per fb period at every M."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

import spicerun

FREQUENCIES = (2.0e9, 3.0e9)          # ends of the output range
# Top of the highest band (band 15, vctrl 2.0 V) from the ring bench at each corner, plus 5 %,
# because band search can run the ring there.
TOP_OF_BAND = {"tt": 5.7e9, "ss_hot": 4.6e9, "ff_cold": 7.0e9, "ss_cold": 5.0e9, "ff_hot_low": 6.0e9}
MODULI = (8, 9, 10, 11, 12)
FMAX_STEPS = (5.0, 5.5, 6.0, 6.5, 7.0, 7.5, 8.0)   # GHz, searched upwards at the moduli that swallow
FMAX_MODULI = (9, 11)
SETTLE_PERIODS = 2      # fb periods thrown away after the start
COUNTED_PERIODS = 3
SWING = 0.4   # single-ended, ring node
IB = 50e-6

CELLS = ["tap_buffer", "lane_buffer", "cml_div2", "cml_div23", "cml_to_cmos", "cmos_to_cml", "tspc_div23"]


def program(modulus):
    step = modulus - 8
    return step & 1, (step >> 1) & 1, (step >> 2) & 1


def deck_text(frequency, modulus, ramp=False):
    vdd, dvdd, _ = spicerun.supplies()
    p0, p1, p2 = program(modulus)
    period = 1.0 / frequency
    fb_period = 2 * modulus * period
    stop = (SETTLE_PERIODS + COUNTED_PERIODS + 1.2) * fb_period
    step = period / 50
    # The operating point with self-heating in the HBTs diverges for some moduli and corners, and a
    # start from zero diverges for others, so a run that fails one way is run the other way.
    if ramp:
        supplies = (f"Vavdd avdd 0 pwl(0 0 1n {vdd})\nVchain avdd_div 0 pwl(0 0 1n {vdd})\n"
                    f"Vdvdd dvdd 0 pwl(0 0 1n {dvdd})")
    else:
        supplies = f"Vavdd avdd 0 {vdd}\nVchain avdd_div 0 {vdd}\nVdvdd dvdd 0 {dvdd}"
    return (
        f"* divider chain at {frequency / 1e9:g} GHz, M = {modulus}\n"
        + spicerun.header_text()
        + spicerun.cells_text(CELLS)
        + f"""
* SUPPLIES
{supplies}

* RING PHASE AND TAP 0
* A ring phase is close to a sine at these frequencies. Sine sources also keep the pulse breakpoints,
* which stalled the time step, out of the run. They start at a peak so the operating point is not balanced.
Vsrc_p src_p 0 sin({vdd - SWING / 2} {SWING / 2} {frequency} 0 0 90)
Vsrc_n src_n 0 sin({vdd - SWING / 2} {-SWING / 2} {frequency} 0 0 90)
Rsrc_p src_p ring_p 50
Rsrc_n src_n ring_n 50
Xtap ring_p ring_n tap_p tap_n ib_tap avdd 0 tap_buffer
Iib_tap avdd ib_tap {IB}

* LANE BUFFERS ON TAP 0
Xlane0 tap_p tap_n lane0_p lane0_n ib_lane0 avdd 0 lane_buffer
Xlane1 tap_p tap_n lane1_p lane1_n ib_lane1 avdd 0 lane_buffer
Xlane2 tap_p tap_n lane2_p lane2_n ib_lane2 avdd 0 lane_buffer
Xlane3 tap_p tap_n lane3_p lane3_n ib_lane3 avdd 0 lane_buffer
Iib_lane0 avdd ib_lane0 {IB}
Iib_lane1 avdd ib_lane1 {IB}
Iib_lane2 avdd ib_lane2 {IB}
Iib_lane3 avdd ib_lane3 {IB}

* BIAS CURRENTS
Iib_div2  avdd ib_div2  {IB}
Iib_div23 avdd ib_div23 {IB}
Iib_c2c   avdd ib_c2c   {IB}
Iib_m2c   avdd ib_m2c   {IB}

* PROGRAM
Vp0 p0 0 {vdd * p0}
Vp1 p1 0 {dvdd * p1}
Vp2 p2 0 {dvdd * p2}

* CHAIN
Xdiv2  tap_p tap_n c1_p c1_n ib_div2 avdd_div 0 cml_div2
Xcell1 c1_p c1_n p0 mod1_p mod1_n mod1 o1_p o1_n ib_div23 avdd_div 0 cml_div23
Xc2c   o1_p o1_n ck2 ib_c2c avdd_div dvdd 0 cml_to_cmos
Xcell2 ck2 p1 mod3 mod2 o2 dvdd 0 tspc_div23
Xcell3 o2 p2 dvdd mod3 fb dvdd 0 tspc_div23
Xm2c   mod2 mod1_p mod1_n ib_m2c avdd_div dvdd 0 cmos_to_cml

* FB LOAD
* The pfd input is an lv inverter and a few fF of route.
Xfbl_p fbl fb dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xfbl_n fbl fb 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Cfb fb 0 5f

* The operating point stalls in the tap pair without a shunt. 1 GOhm on every node is far below any signal current.
.options rshunt=1e9 klu method=trap
.tran {step} {stop} 0 {step}{' uic' if ramp else ''}
.control
run
let tap = v(tap_p) - v(tap_n)
let div2 = v(c1_p) - v(c1_n)
let cell1 = v(o1_p) - v(o1_n)
let modin = v(mod1_p) - v(mod1_n)
let chain_avdd = -mean(i(vchain))
let chain_dvdd = -mean(i(vdvdd))
print chain_avdd chain_dvdd
wrdata waves.txt tap div2 cell1 modin v(ck2) v(mod2) v(fb)
.endc
.end
""")


def crossings(time, signal, level, rising=True):
    above = signal > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def last_before(edges, moments):
    position = np.searchsorted(edges, moments) - 1
    return np.where(position >= 0, edges[np.clip(position, 0, None)], np.nan)


def measure(frequency, modulus):
    folder = spicerun.run_folder(f"divider_{frequency / 1e9:g}ghz_m{modulus}")
    try:
        values = spicerun.run(deck_text(frequency, modulus), folder)
    except spicerun.SpiceError:
        values = spicerun.run(deck_text(frequency, modulus, ramp=True), folder)
    data = np.loadtxt(folder / "waves.txt")
    time = data[:, 0]
    tap, div2, cell1, modin = data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    clock2, mod2, fb = data[:, 9], data[:, 11], data[:, 13]
    _, dvdd, _ = spicerun.supplies()

    tap_edges = crossings(time, tap, 0.0)
    div2_edges = crossings(time, div2, 0.0)
    cell1_edges = crossings(time, cell1, 0.0)
    clock2_edges = crossings(time, clock2, dvdd / 2)
    fb_edges = crossings(time, fb, dvdd / 2)
    counted = fb_edges[SETTLE_PERIODS:]
    counts = [int(np.count_nonzero((tap_edges > start) & (tap_edges <= end)))
              for start, end in zip(counted[:-1], counted[1:])][:COUNTED_PERIODS]
    if len(counts) < 2:
        counts.append(0)   # a chain that stopped is an error, not a short table

    # Input to fb, stage by stage, each stage from the input edge just before its output edge
    delay = np.nan
    if len(fb_edges) >= 2:
        edge = fb_edges[-1]
        total = 0.0
        for source in (clock2_edges, cell1_edges, div2_edges, tap_edges):
            before = last_before(source, np.array([edge]))[0]
            total += edge - before
            edge = before
        delay = total

    # Modulus setup slack at cell 1: from the mod_in crossing to the clock edge that samples it
    mod_edges = crossings(time, modin, 0.0)
    slack = np.nan
    if len(mod_edges):
        fall_of_a = cell1_edges[np.searchsorted(cell1_edges, mod_edges).clip(max=len(cell1_edges) - 1)]
        sample = last_before(div2_edges, fall_of_a)
        valid = fall_of_a > mod_edges
        if np.any(valid):
            slack = float(np.min(sample[valid] - mod_edges[valid]))

    return dict(frequency_ghz=frequency / 1e9, modulus=modulus, counts=counts,
                chain_avdd_ma=values["chain_avdd"] * 1e3 + 4 * IB * 1e3,
                chain_dvdd_ma=values["chain_dvdd"] * 1e3,
                delay_ps=picoseconds(delay), mod_slack_ps=picoseconds(slack))


def picoseconds(value):
    return None if np.isnan(value) else round(float(value) * 1e12, 1)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--json", help="write the table of counts, currents and delays here")
    parser.add_argument("--frequency", type=float, action="append", help="ring frequency in GHz")
    parser.add_argument("--modulus", type=int, action="append", help="M from 8 to 12")
    parser.add_argument("--fmax", action="store_true", help="also search the highest input frequency that counts")
    args = parser.parse_args()
    frequencies = ([value * 1e9 for value in args.frequency] if args.frequency
                   else list(FREQUENCIES) + [TOP_OF_BAND[spicerun.corner_name()]])
    moduli = args.modulus or MODULI

    table = [measure(frequency, modulus) for frequency in frequencies for modulus in moduli]
    errors = sum(any(count != 2 * row["modulus"] for count in row["counts"]) for row in table)
    print(f"count_errors = {errors}")

    if args.fmax:
        passed = 0.0
        for frequency in FMAX_STEPS:
            rows = [measure(frequency * 1e9, modulus) for modulus in FMAX_MODULI]
            table += rows
            if any(count != 2 * row["modulus"] for row in rows for count in row["counts"]):
                break
            passed = frequency
        print(f"fmax_ghz = {passed}")
    if args.json:
        Path(args.json).write_text(json.dumps(dict(corner=spicerun.corner_name(), source="schematic",
                                                   cases=table), indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
