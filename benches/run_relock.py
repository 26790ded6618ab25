#!/usr/bin/env python3
"""Relock blocks: loop_filter, ref_delay and state_feedback on transistors at one corner."""

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

BENCHES = Path(__file__).resolve().parent / "relock"

K1_NOMINAL = 14
K2_NOMINAL = 10
K1_STEPS = [-0.6, -0.2, 0.0, 0.2, 0.6]
K2_STEPS = [-0.6, 0.0, 0.6]
ISTARVE_UA = [10, 12, 14, 16, 18, 20, 22, 25, 30, 35, 40, 50, 60, 70]
VCENTER = 1.25
CYCLE = 8e-9
RUN_PREFIX = "relock"


def deck_from_file(name, cells):
    title, body = (BENCHES / f"{name}.spice").read_text().split("\n", 1)
    load = (BENCHES / "pfd_input_load.spice").read_text()
    return title + "\n" + spicerun.header_text() + spicerun.cells_text(cells) + load + body


def code_pins(value):
    value &= 63
    return " ".join("high" if (value >> bit) & 1 else "low" for bit in range(5, -1, -1))


def pair_preamble():
    """Models, cells, supplies and controls shared by the decks of state_feedback into ref_delay."""
    return [
        spicerun.header_text() + spicerun.cells_text(["state_feedback", "ref_delay"]),
        "* SUPPLIES AND CONTROLS",
        "Vavdd avdd 0 {vdd}",
        "Vdvdd dvdd 0 {dvdd}",
        "Vlow low 0 0",
        "Vhigh high 0 {vdd}",
        "Vdlow dlow 0 0",
        f"Vvr vr 0 {VCENTER}",
        "Vengage engage 0 pwl(0 0 6n 0 6.1n {vdd})",
    ]


def summer_deck(cases):
    """One state_feedback and ref_delay pair for each case, with V_R from the vr pin."""
    lines = [
        "* state_feedback into ref_delay, delay against summer input",
        *pair_preamble(),
        "* The oscillator starts after the first samples have set the held istarve.",
        "Voscen oscen 0 pwl(0 0 12n 0 12.1n {dvdd})",
        "* 125 MHz CMOS reference through 50 Ohm with 50 ps edges",
        "Vref ref_src 0 pulse(0 {dvdd} 1n 50p 50p 3.95n 8n)",
        "Rref ref_src ref_in 50", "",
        "* CASES",
        "* istarve passes a 0 V sense source between the blocks",
    ]
    for case in cases:
        tag = case["tag"]
        engage = "engage" if case.get("engage", True) else "low"
        osc = "oscen" if case.get("osc") else "dlow"
        lines += [
            f"Vc1_{tag} vc1_{tag} 0 {VCENTER + case['dv1']}",
            f"Vct_{tag} vct_{tag} 0 {VCENTER + case['dv2']}",
            f"Iib_{tag} 0 ib_{tag} 50u",
            f"Xsf_{tag} vc1_{tag} vct_{tag} vr smp_{tag} {engage} low high {code_pins(case['k1'])} "
            f"{code_pins(case['k2'])} ist_{tag} ib_{tag} avdd dvdd 0 state_feedback",
            f"Vis_{tag} ist_{tag} istd_{tag} 0",
            f"Xrd_{tag} ref_in out_{tag} smp_{tag} istd_{tag} {osc} osc_{tag} dvdd 0 ref_delay",
            f"Xpfd_{tag} out_{tag} smp_{tag} dvdd 0 pfd_input_load",
        ]
    lines += ["", (BENCHES / "pfd_input_load.spice").read_text(),
              ".options method=trap klu rshunt=1e12", ".control", "tran 20p 42n", "let half = 0.5*v(dvdd)[0]", ""]
    for case in cases:
        tag = case["tag"]
        if case.get("osc"):
            lines += [f"meas tran p_{tag} trig v(osc_{tag}) val=half td=22n rise=1 targ v(osc_{tag}) val=half td=22n rise=3",
                      f"let per_{tag} = p_{tag}/2", f'echo "period_{tag} = $&per_{tag}"']
        else:
            lines += [f"meas tran d_{tag} trig v(ref_in) val=half rise=5 targ v(out_{tag}) val=half rise=5",
                      f'echo "delay_{tag} = $&d_{tag}"',
                      f"meas tran i_{tag} find i(vis_{tag}) at=38n",
                      f'echo "istarve_{tag} = $&i_{tag}"']
    lines += ["", "* HOLD INSTANT, REF_OUT TO THE AVDD-LEVEL TRACK FALLING",
              "let ahalf = 0.5*v(avdd)[0]",
              "meas tran hold_delay trig v(out_z) val=half td=26n rise=1 targ v(xsf_z.track) val=ahalf td=26n fall=1",
              'echo "hold_delay_s = $&hold_delay"',
              "", "* HOLD ON THE NOMINAL CASE",
              "* The late point is just before the next reference edge, ahead of the starved stages' kicks.",
              "meas tran hold_t when v(xsf_z.track)=ahalf td=26n fall=1",
              "let before = hold_t - 0.1n", "let after = hold_t + 0.5n", "let late = hold_t + 2.4n",
              "meas tran i_before find i(vis_z) at=before",
              "meas tran i_after find i(vis_z) at=after",
              "meas tran i_late find i(vis_z) at=late",
              "meas tran v_after find v(xsf_z.hold) at=after",
              "* The end point is 5 ns after the hold, ahead of the next track.",
              "let hold_end = hold_t + 5n",
              "meas tran v_end find v(xsf_z.hold) at=hold_end",
              "let pedestal = i_after - i_before", "let droop = i_late - i_after",
              "let droop_v = v_end - v_after",
              'echo "sh_pedestal_a = $&pedestal"', 'echo "sh_droop_a = $&droop"',
              'echo "sh_droop_cycle_v = $&droop_v"',
              "let window_end = hold_t + 8n",
              "meas tran q_vctrl integ i(vct_z) from=hold_t to=window_end",
              "let kick = abs(q_vctrl)*1e15",
              'echo "sh_kick_vctrl_fc = $&kick"',
              ".endc", ".end", ""]
    return "\n".join(lines)


def memory_deck(step=0.3, code=K1_NOMINAL):
    """V_C1 - V_R steps between two samples, up in one pair and down in the other."""
    lines = [
        "* state_feedback hold memory, delay in the cycles after a step of V_C1",
        *pair_preamble(),
        "* 125 MHz CMOS reference through 50 Ohm with 50 ps edges",
        "Vref ref_src 0 pulse(0 {dvdd} 1n 50p 50p 3.95n 8n)",
        "Rref ref_src ref_in 50", "",
        "* STEPS",
        "* The step lands at 40 ns, after the hold of the 33 ns reference edge and 1 ns ahead of",
        "* the next edge, so the 49 ns edge is the first one that sees the new sample.",
    ]
    for tag, start in (("up", -step), ("down", step)):
        lines += [
            f"Vc1_{tag} vc1_{tag} 0 pwl(0 {VCENTER + start} 40n {VCENTER + start} 40.2n {VCENTER - start})",
            f"Iib_{tag} 0 ib_{tag} 50u",
            f"Xsf_{tag} vc1_{tag} vr vr smp_{tag} engage low high {code_pins(code)} {code_pins(0)} "
            f"ist_{tag} ib_{tag} avdd dvdd 0 state_feedback",
            f"Xrd_{tag} ref_in out_{tag} smp_{tag} ist_{tag} dlow osc_{tag} dvdd 0 ref_delay",
            f"Xpfd_{tag} out_{tag} smp_{tag} dvdd 0 pfd_input_load",
        ]
    lines += ["", (BENCHES / "pfd_input_load.spice").read_text(),
              ".options method=trap klu rshunt=1e12", ".control", "tran 20p 70n", "let half = 0.5*v(dvdd)[0]", ""]
    for tag in ("up", "down"):
        for index, edge in enumerate(range(5, 10)):
            lines += [f"meas tran m_{tag}{index} trig v(ref_in) val=half rise={edge} targ v(out_{tag}) val=half rise={edge}",
                      f'echo "memory_{tag}_{index} = $&m_{tag}{index}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_memory():
    """Share of the step still missing in the first cycle after it, and delays around the step."""
    values = spicerun.run(memory_deck(), spicerun.run_folder(f"{RUN_PREFIX}_memory"))
    figures = {}
    for tag in ("up", "down"):
        before, first, second, third = (values[f"memory_{tag}_{index}"] for index in (1, 2, 3, 4))
        figures[f"memory_{tag}_delay_before_s"] = before
        figures[f"memory_{tag}_delay_first_s"] = first
        figures[f"memory_{tag}_delay_second_s"] = second
        figures[f"memory_{tag}_delay_third_s"] = third
        figures[f"memory_{tag}_carried"] = (second - first) / (second - before)
        figures[f"memory_{tag}_leak_before"] = (before - values[f"memory_{tag}_0"]) / (second - before)
    figures["memory_carried_max"] = max(abs(figures["memory_up_carried"]), abs(figures["memory_down_carried"]))
    return figures


def slope(xs, ys, x0, x1):
    y0 = ys[xs.index(x0)]
    y1 = ys[xs.index(x1)]
    return (y1 - y0) / (x1 - x0)


def run_filter():
    values = spicerun.run(deck_from_file("filter_ac", ["loop_filter"]), spicerun.run_folder(f"{RUN_PREFIX}_filter"))
    gear = spicerun.run(deck_from_file("gear_charge", ["loop_filter"]), spicerun.run_folder(f"{RUN_PREFIX}_gear"))
    values.update(gear)
    values["gear_q_vctrl_fc_max"] = max(abs(gear[f"gear_q_vctrl_{v}_fc"]) for v in ("050", "125", "200"))
    values["gear_q_vc1_fc_max"] = max(abs(gear[f"gear_q_vc1_{v}_fc"]) for v in ("050", "125", "200"))
    return values


def run_ref_delay():
    values = spicerun.run(deck_from_file("ref_delay_sweep", ["ref_delay"]), spicerun.run_folder(f"{RUN_PREFIX}_ref_delay"))
    delays = [values[f"delay_ist{current}u_s"] for current in ISTARVE_UA]
    values["delay_gain_s_per_a"] = slope(ISTARVE_UA, delays, 18, 22) * 1e6
    return values, delays


def run_summer():
    cases = [dict(tag=f"a{index}", dv1=dv, dv2=0.0, k1=K1_NOMINAL, k2=0) for index, dv in enumerate(K1_STEPS)]
    cases += [dict(tag=f"b{index}", dv1=0.0, dv2=dv, k1=0, k2=K2_NOMINAL) for index, dv in enumerate(K2_STEPS)]
    cases += [dict(tag="z", dv1=0.0, dv2=0.0, k1=K1_NOMINAL, k2=K2_NOMINAL),
              dict(tag="off", dv1=0.4, dv2=0.4, k1=K1_NOMINAL, k2=K2_NOMINAL, engage=False),
              dict(tag="neg", dv1=0.2, dv2=0.0, k1=-K1_NOMINAL, k2=0),
              dict(tag="oscm", dv1=-0.2, dv2=0.0, k1=K1_NOMINAL, k2=0, osc=True),
              dict(tag="oscp", dv1=0.2, dv2=0.0, k1=K1_NOMINAL, k2=0, osc=True)]
    values = spicerun.run(summer_deck(cases), spicerun.run_folder(f"{RUN_PREFIX}_summer"))
    values.update(spicerun.run(deck_from_file("sf_input_load", ["state_feedback"]),
                               spicerun.run_folder(f"{RUN_PREFIX}_sf_load")))
    return values


def measure(parts=("filter", "ref_delay", "summer")):
    """Printed figures and the model's parameters of the chosen parts."""
    figures = {}
    model = {"corner": spicerun.corner_name(), "source": "schematic (transistors)"}

    # FILTER AND GEAR CHARGE
    if "filter" in parts:
        filter_values = run_filter()
        figures.update(filter_values)
        for key in ("r1_ohm", "r1a_ohm", "c1_f", "c2_f"):
            model[key] = filter_values[key]
        model["gear_q_vctrl_c"] = filter_values["gear_q_vctrl_fc_max"] * 1e-15
        model["gear_q_vc1_c"] = filter_values["gear_q_vc1_fc_max"] * 1e-15
        for pin in ("vctrl", "vc1"):
            signed = [filter_values[f"gear_q_{pin}_{v}_fc"] for v in ("050", "125", "200")]
            model[f"gear_charge_{pin}_c"] = max(signed, key=abs) * 1e-15

    # DELAY AGAINST ISTARVE
    if "ref_delay" in parts:
        delay_values, delays = run_ref_delay()
        figures.update(delay_values)
        model["delay_vs_istarve"] = {"istarve_a": [current * 1e-6 for current in ISTARVE_UA], "delay_s": delays}
        model["sample_delay_s"] = delay_values["sample_delay_s"]
        model["delay_gain_s_per_a"] = delay_values["delay_gain_s_per_a"]

    # DELAY AGAINST SUMMER INPUT
    if "summer" in parts:
        summer = run_summer()
        k1_delays = [summer[f"delay_a{index}"] for index in range(len(K1_STEPS))]
        k2_delays = [summer[f"delay_b{index}"] for index in range(len(K2_STEPS))]
        k1_gain = slope(K1_STEPS, k1_delays, -0.2, 0.2)
        k2_gain = slope(K2_STEPS, k2_delays, -0.6, 0.6)
        figures.update({
            "delay_nominal_s": summer["delay_z"],
            "delay_engage_off_s": summer["delay_off"],
            "k1_nominal_s_per_v": k1_gain,
            "k2_nominal_s_per_v": k2_gain,
            "k1_s_per_v_per_lsb": k1_gain / K1_NOMINAL,
            "k2_s_per_v_per_lsb": k2_gain / K2_NOMINAL,
            "k1_negative_code_delay_s": summer["delay_neg"],
            "osc_period_dv_minus_s": summer["period_oscm"],
            "osc_period_dv_plus_s": summer["period_oscp"],
            "sh_pedestal_a": summer["sh_pedestal_a"],
            "sh_droop_a": summer["sh_droop_a"],
            "sh_droop_cycle_v": summer["sh_droop_cycle_v"],
            "sh_kick_vctrl_fc": summer["sh_kick_vctrl_fc"],
            "istarve_nominal_a": summer["istarve_z"],
            "hold_delay_s": summer["hold_delay_s"],
            "sf_c_vctrl_f": summer["sf_c_vctrl_f"],
            "sf_c_vc1_f": summer["sf_c_vc1_f"],
        })
        model.update({
            "delay_vs_dv": {"dv_v": K1_STEPS, "delay_s": k1_delays, "k1_code": K1_NOMINAL, "k2_code": 0},
            "delay_vs_dv_k2": {"dv_v": K2_STEPS, "delay_s": k2_delays, "k1_code": 0, "k2_code": K2_NOMINAL},
            "delay_nominal_s": summer["delay_z"],
            "sample_delay_s": summer["hold_delay_s"],
            "k1_s_per_v_per_lsb": k1_gain / K1_NOMINAL,
            "k2_s_per_v_per_lsb": k2_gain / K2_NOMINAL,
            "sf_c_vctrl_f": summer["sf_c_vctrl_f"],
            "osc_period_s": {"dv_v": [-0.2, 0.2], "k1_code": K1_NOMINAL,
                             "period_s": [summer["period_oscm"], summer["period_oscp"]]},
        })

    # HOLD MEMORY
    if "memory" in parts:
        figures.update(run_memory())

    return figures, model


def loop_parameters():
    return measure()[1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--json", help="write the model parameters to this file")
    parser.add_argument("--only", choices=["filter", "ref_delay", "summer", "memory"], action="append")
    args = parser.parse_args()
    figures, model = measure(args.only or ["filter", "ref_delay", "summer", "memory"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.json:
        Path(args.json).write_text(json.dumps(model, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
