#!/usr/bin/env python3
"""Relock blocks: loop_filter, ref_delay and state_feedback on transistors at one corner."""

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicerun  # noqa: E402
from measure import edges, relock, wave  # noqa: E402

BENCHES = Path(__file__).resolve().parent / "relock"

K1_NOMINAL = 14
K2_SWEEP = 31             # k2 at full code, so its delay swing is a few tenths of a ns
K1_STEPS = [-0.35, 0.0, 0.35]
K2_STEPS = [-0.75, 0.0, 0.75]
OSC_STEPS = [-0.2, 0.2]
ISTARVE_UA = [10, 14, 18, 22, 50]
VCENTER = 1.25
RANGE_LOW, RANGE_HIGH = 0.5, 2.0
LIMIT_CODES = {"p": 31, "n": -32}
RUN_PREFIX = "relock"

# PRESET
PRESET_TOLERANCE = 0.01
PRESET_BY = 80e-9            # ten reference cycles after the preset edge
PRESET_NODES = ("vc1", "vctrl")
PRESET_DIRECTIONS = ("up", "down")

# One ngspice time step bound for every transient here. Delays moved by under 1 ps against 20 ps.
STEP = "50p"

# The decks of summer pairs loosen reltol from the corner header's 1e-4 to 3e-4, which halves their CPU
# time. On six pairs at ff_cold the delays moved by 13 ps at most, the slopes either side of zero by
# 1 % and the summer offset by 0.2 ps. At 1e-3 the delays moved by up to 40 ps.
# Their operating point needs gmin stepping at every corner, and noopiter skips the direct attempt
# that fails before it.
PAIR_OPTIONS = ".options method=trap klu rshunt=1e12 reltol=3e-4 noopiter"

# SUMMER DECK TIMING
# engage rises before the first reference edge. The hold starts empty, and the fourth edge (25 ns)
# runs on the third sample, within about 2 ps of the settled delay. The oscillator starts after the
# first hold.
ENGAGE_AT = 0.5e-9
DELAY_EDGE = 4
HOLD_EDGE = 2
OSC_START = 4e-9
OSC_FROM = 10e-9
SUMMER_STOP = 29.5e-9


def deck_from_file(name, cells):
    title, body = (BENCHES / f"{name}.spice").read_text().split("\n", 1)
    load = (BENCHES / "pfd_input_load.spice").read_text()
    return title + "\n" + spicerun.header_text() + spicerun.cells_text(cells) + load + body


def pins(code):
    return " ".join(relock.code_pins(code))


def pair_preamble():
    """Models, cells, supplies, controls and reference of the decks of state_feedback into ref_delay."""
    return [
        spicerun.header_text() + spicerun.cells_text(["state_feedback", "ref_delay"]),
        "* SUPPLIES AND CONTROLS",
        "Vavdd avdd 0 {vdd}",
        "Vdvdd dvdd 0 {dvdd}",
        "Vlow low 0 0",
        "Vhigh high 0 {vdd}",
        "Vdlow dlow 0 0",
        f"Vengage engage 0 pwl(0 0 {ENGAGE_AT:g} 0 {ENGAGE_AT + 0.1e-9:g} {{vdd}})",
        "* 125 MHz CMOS reference through 50 Ohm with 50 ps edges",
        "Vref ref_src 0 pulse(0 {dvdd} 1n 50p 50p 3.95n 8n)",
        "Rref ref_src ref_in 50", "",
    ]


def pair_lines(case):
    """One state_feedback into one ref_delay, with its own vc1, vctrl and V_R.

    istarve passes a 0 V sense source between the blocks. The pfd input load hangs on ref_out.
    """
    tag = case["tag"]
    engage = "engage" if case.get("engage", True) else "low"
    osc = "oscen" if case.get("osc") else "dlow"
    return [
        f"Vc1_{tag} vc1_{tag} 0 {case['vc1']:g}",
        f"Vct_{tag} vct_{tag} 0 {case['vctrl']:g}",
        f"Vvr_{tag} vr_{tag} 0 {case['vr']:g}",
        f"Iib_{tag} 0 ib_{tag} 50u",
        f"Xsf_{tag} vc1_{tag} vct_{tag} vr_{tag} smp_{tag} {engage} low high {pins(case['k1'])} "
        f"{pins(case['k2'])} ist_{tag} ib_{tag} avdd dvdd 0 state_feedback",
        f"Vis_{tag} ist_{tag} istd_{tag} 0",
        f"Xrd_{tag} ref_in out_{tag} smp_{tag} istd_{tag} {osc} osc_{tag} dvdd 0 ref_delay",
        f"Xpfd_{tag} out_{tag} smp_{tag} dvdd 0 pfd_input_load",
    ]


def hold_start(cases):
    """The hold node floats at the operating point, because its switch is open between samples.

    It is held at its working level for the operating point and released at time zero, so that the
    operating point of many pairs converges. The first samples then set it.
    """
    return [f".ic v(xsf_{case['tag']}.hold)=0.9" for case in cases]


def summer_cases():
    """Both sweeps share their zero-input case, so every case of the two sweeps carries both codes."""
    cases = [dict(tag=f"a{index}", vc1=VCENTER + dv, vctrl=VCENTER, vr=VCENTER, k1=K1_NOMINAL, k2=K2_SWEEP)
             for index, dv in enumerate(K1_STEPS)]
    cases += [dict(tag=f"b{index}", vc1=VCENTER, vctrl=VCENTER + dv, vr=VCENTER, k1=K1_NOMINAL, k2=K2_SWEEP)
              for index, dv in enumerate(K2_STEPS) if dv != 0.0]
    cases += [dict(tag="off", vc1=VCENTER, vctrl=VCENTER, vr=VCENTER, k1=K1_NOMINAL, k2=K2_SWEEP, engage=False)]
    # both inputs at one end of their range and V_R at the other, at the largest code of each sign
    for sign, code in LIMIT_CODES.items():
        cases.append(dict(tag=f"l{sign}h", vc1=RANGE_HIGH, vctrl=RANGE_HIGH, vr=RANGE_LOW, k1=code, k2=code))
        cases.append(dict(tag=f"l{sign}l", vc1=RANGE_LOW, vctrl=RANGE_LOW, vr=RANGE_HIGH, k1=code, k2=code))
    cases += [dict(tag=f"o{index}", vc1=VCENTER + dv, vctrl=VCENTER, vr=VCENTER, k1=K1_NOMINAL, k2=0, osc=True)
              for index, dv in enumerate(OSC_STEPS)]
    return cases


def summer_deck(cases, hold=True):
    lines = ["* state_feedback into ref_delay, delay against summer input", *pair_preamble(),
             f"Voscen oscen 0 pwl(0 0 {OSC_START:g} 0 {OSC_START + 0.1e-9:g} {{dvdd}})", "", "* CASES"]
    for case in cases:
        lines += pair_lines(case)
    lines += ["", (BENCHES / "pfd_input_load.spice").read_text(), *hold_start(cases),
              PAIR_OPTIONS, ".control", f"tran {STEP} {SUMMER_STOP:g}",
              "let half = 0.5*v(dvdd)[0]", ""]
    for case in cases:
        tag = case["tag"]
        if case.get("osc"):
            lines += [f"meas tran p_{tag} trig v(osc_{tag}) val=half td={OSC_FROM:g} rise=1 "
                      f"targ v(osc_{tag}) val=half td={OSC_FROM:g} rise=2",
                      f'echo "period_{tag} = $&p_{tag}"']
        else:
            lines += [f"meas tran d_{tag} trig v(ref_in) val=half rise={DELAY_EDGE} targ v(out_{tag}) val=half "
                      f"rise={DELAY_EDGE}",
                      f'echo "delay_{tag} = $&d_{tag}"']

    if not hold:
        return "\n".join(lines + [".endc", ".end", ""])

    # HOLD INSTANT AND HOLD ON THE ZERO-INPUT CASE
    # The late point is just before the next reference edge, ahead of the starved stages' kicks, and
    # the end point is 5 ns after the hold, ahead of the next track.
    edge_time = 1e-9 + (HOLD_EDGE - 1) * 8e-9
    lines += ["", "let ahalf = 0.5*v(avdd)[0]",
              f"meas tran hold_delay trig v(out_a1) val=half td={edge_time - 0.5e-9:g} rise=1 "
              f"targ v(xsf_a1.track) val=ahalf td={edge_time - 0.5e-9:g} fall=1",
              'echo "hold_delay_s = $&hold_delay"',
              f"meas tran hold_t when v(xsf_a1.track)=ahalf td={edge_time - 0.5e-9:g} fall=1",
              "let before = hold_t - 0.1n", "let after = hold_t + 0.5n", "let late = hold_t + 2.4n",
              "let hold_end = hold_t + 5n", "let window_end = hold_t + 8n",
              "meas tran i_before find i(vis_a1) at=before",
              "meas tran i_after find i(vis_a1) at=after",
              "meas tran i_late find i(vis_a1) at=late",
              "meas tran v_after find v(xsf_a1.hold) at=after",
              "meas tran v_end find v(xsf_a1.hold) at=hold_end",
              "let pedestal = i_after - i_before", "let droop = i_late - i_after", "let droop_v = v_end - v_after",
              'echo "sh_pedestal_a = $&pedestal"', 'echo "sh_droop_a = $&droop"',
              'echo "sh_droop_cycle_v = $&droop_v"',
              "meas tran q_vctrl integ i(vct_a1) from=hold_t to=window_end",
              "let kick = abs(q_vctrl)*1e15",
              'echo "sh_kick_vctrl_fc = $&kick"',
              f"meas tran i_nominal find i(vis_a1) at={SUMMER_STOP - 1e-9:g}",
              'echo "istarve_nominal_a = $&i_nominal"',
              ".endc", ".end", ""]
    return "\n".join(lines)


def memory_deck(step=0.3, code=K1_NOMINAL):
    """V_C1 - V_R steps between two samples, up in one pair and down in the other.

    The step lands at 24 ns, after the hold of the 17 ns reference edge and 1 ns ahead of the next
    edge, so the 33 ns edge is the first one that sees the new sample and the 41 ns edge the second.
    """
    lines = ["* state_feedback hold memory, delay in the cycles after a step of V_C1", *pair_preamble(), "* STEPS"]
    cases = []
    for tag, start in (("up", -step), ("down", step)):
        case = dict(tag=tag, vc1=VCENTER, vctrl=VCENTER, vr=VCENTER, k1=code, k2=0)
        cases.append(case)
        body = pair_lines(case)
        body[0] = f"Vc1_{tag} vc1_{tag} 0 pwl(0 {VCENTER + start:g} 24n {VCENTER + start:g} 24.2n {VCENTER - start:g})"
        lines += body
    lines += ["", (BENCHES / "pfd_input_load.spice").read_text(), *hold_start(cases),
              PAIR_OPTIONS, ".control", f"tran {STEP} 45.5n", "let half = 0.5*v(dvdd)[0]", ""]
    for tag in ("up", "down"):
        for index, edge in enumerate(range(3, 7)):
            lines += [f"meas tran m_{tag}{index} trig v(ref_in) val=half rise={edge} targ v(out_{tag}) val=half rise={edge}",
                      f'echo "memory_{tag}_{index} = $&m_{tag}{index}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


class Runs:
    """The bench's ngspice runs, one at a time, with their CPU seconds added up."""

    def __init__(self):
        self.cpu_s = {}

    def run(self, deck, name):
        values, cpu = spicerun.run_timed(deck, spicerun.run_folder(f"{RUN_PREFIX}_{name}"))
        self.cpu_s[name] = cpu
        return values


def run_memory(runs):
    """Share of the step still missing in the first cycle after it, and delays around the step."""
    values = runs.run(memory_deck(), "memory")
    figures = {}
    for tag in ("up", "down"):
        before, first, second = (values[f"memory_{tag}_{index}"] for index in (1, 2, 3))
        figures[f"memory_{tag}_delay_before_s"] = before
        figures[f"memory_{tag}_delay_first_s"] = first
        figures[f"memory_{tag}_delay_second_s"] = second
        figures[f"memory_{tag}_carried"] = (second - first) / (second - before)
        figures[f"memory_{tag}_leak_before"] = (before - values[f"memory_{tag}_0"]) / (second - before)
    figures["memory_carried_max"] = max(abs(figures["memory_up_carried"]), abs(figures["memory_down_carried"]))
    return figures


def run_filter(runs):
    values = runs.run(deck_from_file("filter_ac", ["loop_filter"]), "filter")
    gear = runs.run(deck_from_file("gear_charge", ["loop_filter"]), "gear")
    values.update(gear)
    for pin in ("vctrl", "vc1"):
        charges = [gear[f"gear_q_{pin}_{level}_fc"] for level in ("050", "125", "200")]
        values[f"gear_q_{pin}_fc_worst"] = relock.worst_magnitude(charges)
        values[f"gear_q_{pin}_fc_max"] = relock.largest_magnitude(charges)
    return values


def run_ref_delay(runs, oscillators=True):
    """The oscillator has its own deck, for the same reason as the summer's oscillator pairs."""
    values = runs.run(deck_from_file("ref_delay_sweep", ["ref_delay"]), "ref_delay")
    if oscillators:
        values.update(runs.run(deck_from_file("ref_delay_osc", ["ref_delay"]), "ref_delay_osc"))
    delays = [values[f"delay_ist{current}u_s"] for current in ISTARVE_UA]
    low, high = ISTARVE_UA.index(18), ISTARVE_UA.index(22)
    values["delay_gain_s_per_a"] = (delays[high] - delays[low]) / ((ISTARVE_UA[high] - ISTARVE_UA[low]) * 1e-6)
    return values, delays


def run_preset(runs):
    """vc1 and vctrl preset from both ends of the range, against V_R as the DAC gives it unloaded.

    V_R is vr in the operating point, before the preset switches and driver touch it.
    """
    runs.run(deck_from_file("preset", ["loop_filter", "vref_dac", "state_feedback"]), "preset")
    waves = wave.read_wrdata(spicerun.run_folder(f"{RUN_PREFIX}_preset") / "preset.txt")
    vdd, _, _ = spicerun.supplies()
    rises = edges.crossings(waves.time, waves["v(preset)"], 0.5 * vdd)
    if len(rises) != 1:
        raise relock.RelockError(f"preset rose {len(rises)} times")
    start = rises[0]
    figures, settles, errors = {}, [], []
    for direction in PRESET_DIRECTIONS:
        target = waves[f"v(vr_{direction})"][0]
        figures[f"preset_{direction}_vr_v"] = target
        for node in PRESET_NODES:
            values = waves[f"v({node}_{direction})"]
            settle = relock.settle_time(waves.time, values, target, PRESET_TOLERANCE, start)
            error = relock.error_at(waves.time, values, target, start + PRESET_BY)
            figures[f"preset_{direction}_{node}_settle_ns"] = settle * 1e9
            figures[f"preset_{direction}_{node}_error_mv"] = error * 1e3
            settles.append(settle)
            errors.append(error)
    figures["preset_settle_ns"] = relock.latest(settles) * 1e9
    figures["preset_error_mv"] = abs(relock.worst_magnitude(errors)) * 1e3
    return figures


def run_summer(runs, oscillators=True):
    """The oscillator pairs run in their own deck, so that their edges, out of step with the
    reference, no longer set the time step of the other pairs."""
    cases = summer_cases()
    values = runs.run(summer_deck([case for case in cases if not case.get("osc")]), "summer")
    if oscillators:
        values.update(runs.run(summer_deck([case for case in cases if case.get("osc")], hold=False), "summer_osc"))
    values.update(runs.run(deck_from_file("sf_input_load", ["state_feedback"]), "sf_load"))
    return values


def summer_figures(summer):
    k1_delays = [summer[f"delay_a{index}"] for index in range(len(K1_STEPS))]
    k2_delays = [summer["delay_a1"] if dv == 0.0 else summer[f"delay_b{index}"] for index, dv in enumerate(K2_STEPS)]
    k1_below, k1_above = relock.side_slopes(K1_STEPS, k1_delays)
    k2_below, k2_above = relock.side_slopes(K2_STEPS, k2_delays)
    k1_gain = relock.end_slope(K1_STEPS, k1_delays)
    k2_gain = relock.end_slope(K2_STEPS, k2_delays)
    limit_tags = [f"l{sign}{end}" for sign in LIMIT_CODES for end in "hl"]
    delay_min, delay_max = relock.limits([summer[f"delay_{tag}"] for tag in limit_tags])
    zero = k1_delays[K1_STEPS.index(0.0)]
    figures = {f"delay_limit_{tag[1]}_{tag[2]}_s": summer[f"delay_{tag}"] for tag in limit_tags}
    figures.update({
        "delay_min_s": delay_min,
        "delay_max_s": delay_max,
        "delay_nominal_s": zero,
        "delay_engage_off_s": summer["delay_off"],
        "summer_offset_v": relock.offset_volts(delay_engaged=zero, delay_released=summer["delay_off"],
                                               gain_s_per_v=k1_gain),
        "k1_slope_below_s_per_v": k1_below,
        "k1_slope_above_s_per_v": k1_above,
        "k1_slope_mismatch": relock.mismatch(k1_below, k1_above),
        "k2_slope_below_s_per_v": k2_below,
        "k2_slope_above_s_per_v": k2_above,
        "k2_slope_mismatch": relock.mismatch(k2_below, k2_above),
        "k1_nominal_s_per_v": k1_gain,
        "k2_full_code_s_per_v": k2_gain,
        "k1_s_per_v_per_lsb": k1_gain / K1_NOMINAL,
        "k2_s_per_v_per_lsb": k2_gain / K2_SWEEP,
    })
    if "period_o0" in summer or "period_o1" in summer:
        figures.update({
            "osc_period_dv_minus_s": summer["period_o0"],
            "osc_period_dv_plus_s": summer["period_o1"],
            "osc_period_change_s": relock.period_change(OSC_STEPS, [summer["period_o0"], summer["period_o1"]]),
        })
    for key in ("sh_pedestal_a", "sh_droop_a", "sh_droop_cycle_v", "sh_kick_vctrl_fc", "istarve_nominal_a",
                "hold_delay_s", "sf_c_vctrl_f", "sf_c_vc1_f"):
        figures[key] = summer[key]
    return figures, k1_delays, k2_delays


def measure(parts=("filter", "ref_delay", "summer"), oscillators=True):
    """Printed figures and the model's parameters of the chosen parts.

    Without oscillators the calibration oscillators of ref_delay and of the summer are not run,
    for the loop and model benches, which take no more than the summer's (see loopblocks.measure).
    """
    figures = {}
    model = {"corner": spicerun.corner_name(), "source": "schematic (transistors)"}
    runs = Runs()

    # FILTER AND GEAR CHARGE
    if "filter" in parts:
        filter_values = run_filter(runs)
        figures.update(filter_values)
        for key in ("r1_ohm", "r1a_ohm", "c1_f", "c2_f"):
            model[key] = filter_values[key]
        model["gear_q_vctrl_c"] = filter_values["gear_q_vctrl_fc_max"] * 1e-15
        model["gear_q_vc1_c"] = filter_values["gear_q_vc1_fc_max"] * 1e-15
        for pin in ("vctrl", "vc1"):
            model[f"gear_charge_{pin}_c"] = filter_values[f"gear_q_{pin}_fc_worst"] * 1e-15

    # DELAY AGAINST ISTARVE
    if "ref_delay" in parts:
        delay_values, delays = run_ref_delay(runs, oscillators)
        figures.update(delay_values)
        model["delay_vs_istarve"] = {"istarve_a": [current * 1e-6 for current in ISTARVE_UA], "delay_s": delays}
        model["sample_delay_s"] = delay_values["sample_delay_s"]
        model["delay_gain_s_per_a"] = delay_values["delay_gain_s_per_a"]

    # DELAY AGAINST SUMMER INPUT
    if "summer" in parts:
        summer, k1_delays, k2_delays = summer_figures(run_summer(runs, oscillators))
        figures.update(summer)
        model.update({
            "delay_vs_dv": {"dv_v": K1_STEPS, "delay_s": k1_delays, "k1_code": K1_NOMINAL, "k2_code": K2_SWEEP},
            "delay_vs_dv_k2": {"dv_v": K2_STEPS, "delay_s": k2_delays, "k1_code": K1_NOMINAL, "k2_code": K2_SWEEP},
            "delay_nominal_s": summer["delay_nominal_s"],
            "delay_min_s": summer["delay_min_s"],
            "delay_max_s": summer["delay_max_s"],
            "sample_delay_s": summer["hold_delay_s"],
            "k1_s_per_v_per_lsb": summer["k1_s_per_v_per_lsb"],
            "k2_s_per_v_per_lsb": summer["k2_s_per_v_per_lsb"],
            "sf_c_vctrl_f": summer["sf_c_vctrl_f"],
            "sf_c_vc1_f": summer["sf_c_vc1_f"],
        })
        if oscillators:
            model["osc_period_s"] = {"dv_v": OSC_STEPS, "k1_code": K1_NOMINAL,
                                     "period_s": [summer["osc_period_dv_minus_s"], summer["osc_period_dv_plus_s"]]}

    # PRESET FROM BOTH ENDS
    if "preset" in parts:
        figures.update(run_preset(runs))

    # HOLD MEMORY
    if "memory" in parts:
        figures.update(run_memory(runs))

    for name, cpu in runs.cpu_s.items():
        figures[f"cpu_{name}_s"] = cpu
    figures["relock_cpu_s"] = sum(runs.cpu_s.values())
    return figures, model


def loop_parameters():
    return measure()[1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--json", help="write the model parameters to this file")
    parser.add_argument("--only", choices=["filter", "ref_delay", "summer", "preset", "memory"], action="append")
    args = parser.parse_args()
    figures, model = measure(args.only or ["filter", "ref_delay", "summer", "preset", "memory"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.json:
        Path(args.json).write_text(json.dumps(model, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
