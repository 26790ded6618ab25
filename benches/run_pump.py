#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path
from string import Template

import numpy as np

import spicerun

HERE = Path(__file__).resolve().parent / "pump"
PERIOD = 8e-9
EDGE = 30e-12

PTAT_OUTPUTS = (["ib_ring"] + [f"ib_tap{k}" for k in range(4)] + [f"ib_lane{k}" for k in range(16)]
                + ["ib_div2", "ib_div23", "ib_c2c", "ib_m2c"])
BIAS_OUTPUTS = PTAT_OUTPUTS + ["ib_cp", "ib_sf"]

ICP_CODE = 25
BOOST_CODE = 31
NARROW_ERRORS = [0.0, -200e-12, -100e-12, -50e-12, -30e-12, -10e-12, 10e-12, 30e-12, 50e-12,
                 100e-12, 200e-12]
RELOCK_ERRORS = [0.0, -1e-9, -500e-12, -200e-12, -100e-12, -50e-12, 50e-12, 100e-12, 200e-12, 500e-12, 1e-9]
FIRST_RELOCK_ERRORS = [500e-12, 500e-12, 500e-12]
WARMUP_CYCLES = 3


def deck(template, cells, **fields):
    body = Template((HERE / template).read_text()).substitute(**fields)
    title, rest = body.split("\n", 1)
    return title + "\n" + spicerun.header_text() + spicerun.cells_text(cells) + rest


def code_sources(prefix, bits, value, vdd):
    return "\n".join(f"V{prefix}{k} {prefix}{k} 0 {vdd if (value >> k) & 1 else 0}" for k in range(bits))


def need(values, name):
    if name not in values:
        raise spicerun.SpiceError(f"figure {name} missing from the run")
    return values[name]


# BIAS

def run_bias(vdd):
    loads, measures = [], []
    for name in BIAS_OUTPUTS:
        loads.append(f"V{name} {name} load_{name} 0")
        loads.append(f"Xload_{name} load_{name} load_{name} 0 0 sg13_hv_nmos w=10u l=1u")
        measures.append(f"meas tran {name}_a find i(V{name}) at=2.9u")
        measures.append(f"meas tran {name}_off_a find i(V{name}) at=0.95u")
    measures.append("meas tran pin_v find v(load_ib_cp) at=2.9u")
    measures.append("meas tran supply_a find i(Va) at=2.9u")
    measures.append("meas tran supply_off_a find i(Va) at=0.95u")
    measures.append("print " + " ".join(m.split()[2] for m in measures))
    text = deck("bias_tb.spice", ["bias"], vdd=vdd, ports=" ".join(BIAS_OUTPUTS),
                loads="\n".join(loads), measures="\n".join(measures))
    values = spicerun.run(text, spicerun.run_folder("pump2_bias"))
    ptat = [need(values, f"{name}_a") for name in PTAT_OUTPUTS]
    off = max(abs(need(values, f"{name}_off_a")) for name in BIAS_OUTPUTS)
    return {
        "bias_ib_ring_a": need(values, "ib_ring_a"),
        "bias_ptat_min_a": min(ptat),
        "bias_ptat_max_a": max(ptat),
        "bias_ib_cp_a": need(values, "ib_cp_a"),
        "bias_ib_sf_a": need(values, "ib_sf_a"),
        "bias_pin_v": need(values, "pin_v"),
        "bias_off_max_a": off,
        "bias_supply_a": -need(values, "supply_a"),
        "bias_supply_off_a": -need(values, "supply_off_a"),
    }


# VREF_DAC

def run_vref_dac(vdd):
    codes = "\n".join(f"Vcode{k} code{k} 0 pulse(0 {vdd} 10n 100p 100p 1u 2u)" for k in range(7))
    levels = []
    for value in range(128):
        levels += [f"alter Vcode{k} dc={vdd if (value >> k) & 1 else 0}" for k in range(7)]
        levels += ["op", f"let dac_code{value}_v = v(vr)", f"let dac_code{value}_a = -i(Va)",
                   f"print dac_code{value}_v dac_code{value}_a"]
    # 1 % of the full-scale step below the final level
    settle = 2.0 * vdd / 2.5 - 0.01 * 1.5 * vdd / 2.5
    text = deck("vref_dac_tb.spice", ["vref_dac"], vdd=vdd, codes=codes,
                settle_level=f"{settle:.4f}", levels="\n".join(levels))
    values = spicerun.run(text, spicerun.run_folder("pump2_vref_dac"))
    volts = np.array([need(values, f"dac_code{value}_v") for value in range(128)])
    amps = np.array([need(values, f"dac_code{value}_a") for value in range(128)])
    lsb = (volts[-1] - volts[0]) / 127
    steps = np.diff(volts) / lsb - 1
    return {
        "dac_code0_v": volts[0], "dac_code64_v": volts[64], "dac_code127_v": volts[127],
        "dac_dnl_min_lsb": steps.min(), "dac_dnl_max_lsb": steps.max(),
        "dac_inl_max_lsb": np.max(np.abs(volts - volts[0] - lsb * np.arange(128))) / lsb,
        "dac_supply_a": amps.mean(), "dac_supply_max_a": amps.max(),
        "dac_settle_1pct_s": need(values, "dac_settle_1pct_s"),
    }


# CHARGE PUMP CURRENTS

def compliance(volts, current, reference, tolerance=0.05):
    """Output range around 1.25 V over which the current stays within tolerance of reference."""
    inside = np.abs(current - reference) <= tolerance * abs(reference)
    middle = int(np.argmin(np.abs(volts - 1.25)))
    if not inside[middle]:
        raise spicerun.SpiceError("pump current out of tolerance at 1.25 V")
    low = high = middle
    while low > 0 and inside[low - 1]:
        low -= 1
    while high < len(volts) - 1 and inside[high + 1]:
        high += 1
    return float(volts[low]), float(volts[high])


def run_pump_dc(vdd, folder=None):
    folder = folder or spicerun.run_folder("pump2_dc")
    codes = code_sources("icp", 7, ICP_CODE, vdd) + "\n" + code_sources("boost", 6, BOOST_CODE, vdd)
    sweeps = []
    for state, up, dn in (("up", 1, 0), ("dn", 0, 1)):
        sweeps += [f"alter Vup dc={vdd * up}", f"alter Vupb dc={vdd * (1 - up)}",
                   f"alter Vdn dc={vdd * dn}", f"alter Vdnb dc={vdd * (1 - dn)}",
                   f"dc Vc 0.2 {vdd - 0.2:.3f} 0.05", f"wrdata sweep_{state}.txt i(Vc) i(Ec1)"]
        for volts in (0.5, 1.25, 2.0):
            tag = f"{state}_{volts:.2f}".replace(".", "p")
            sweeps += [f"meas dc narrow_{tag} find i(Vc) at={volts}",
                       f"meas dc relock_{tag} find i(Ec1) at={volts}",
                       f"print narrow_{tag} relock_{tag}"]
    sweeps += [f"alter Vup dc=0", f"alter Vupb dc={vdd}", f"alter Vdn dc=0", f"alter Vdnb dc={vdd}"]
    text = deck("pump_dc_tb.spice", ["charge_pump"], vdd=vdd, codes=codes, sweeps="\n".join(sweeps))
    values = spicerun.run(text, folder)
    result = {}
    for pump in ("narrow", "relock"):
        mismatch = []
        for volts in (0.5, 1.25, 2.0):
            tag = f"{volts:.2f}".replace(".", "p")
            source = need(values, f"{pump}_up_{tag}")
            sink = -need(values, f"{pump}_dn_{tag}")
            result[f"cp_{pump}_source_{tag}_a"] = source
            result[f"cp_{pump}_sink_{tag}_a"] = sink
            mismatch.append(200.0 * abs(source - sink) / (source + sink))
        result[f"cp_{pump}_mismatch_pct"] = max(mismatch)
    result["cp_vctrl_cap_f"] = need(values, "pump_vctrl_cap_f")

    # wrdata writes the sweep voltage before every vector
    up = np.loadtxt(Path(folder) / "sweep_up.txt")
    dn = np.loadtxt(Path(folder) / "sweep_dn.txt")
    for pump, column in (("narrow", 1), ("relock", 3)):
        source, sink = up[:, column], -dn[:, column]
        low_source, high_source = compliance(up[:, 0], source, result[f"cp_{pump}_source_1p25_a"])
        low_sink, high_sink = compliance(dn[:, 0], sink, result[f"cp_{pump}_sink_1p25_a"])
        result[f"cp_{pump}_compliance_low_v"] = max(low_source, low_sink)
        result[f"cp_{pump}_compliance_high_v"] = min(high_source, high_sink)
    return result


def loop_parameters(folder):
    """Pump figures the loop model needs, from the DC bench alone."""
    vdd, _, _ = spicerun.supplies()
    figures = run_pump_dc(vdd, Path(folder))
    return model_keys(figures)


def model_keys(figures):
    return {
        "icp_narrow_a": (figures["cp_narrow_source_1p25_a"] + figures["cp_narrow_sink_1p25_a"]) / 2,
        "icp_code": ICP_CODE,
        "icp_relock_a": (figures["cp_relock_source_1p25_a"] + figures["cp_relock_sink_1p25_a"]) / 2,
        "boost_code": BOOST_CODE,
        "compliance_low_v": max(figures["cp_narrow_compliance_low_v"], figures["cp_relock_compliance_low_v"]),
        "compliance_high_v": min(figures["cp_narrow_compliance_high_v"], figures["cp_relock_compliance_high_v"]),
        "up_dn_mismatch_pct": figures["cp_narrow_mismatch_pct"],
        "relock_mismatch_pct": figures["cp_relock_mismatch_pct"],
        "vctrl_cap_f": figures["cp_vctrl_cap_f"],
    }


# PFD, LEVEL SHIFTERS AND PUMP CHARGE

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def clock_points(edges, dvdd):
    points = [(0.0, 0.0)]
    for t in edges:
        points += [(t, 0.0), (t + EDGE, dvdd), (t + PERIOD / 2, dvdd), (t + PERIOD / 2 + EDGE, 0.0)]
    return points


def level_points(windows, dvdd, start_high=False):
    points = [(0.0, dvdd), (2e-9, dvdd), (2.1e-9, 0.0)] if start_high else [(0.0, 0.0)]
    for start, stop in windows:
        points += [(start, 0.0), (start + 100e-12, dvdd), (stop, dvdd), (stop + 100e-12, 0.0)]
    return points


def relock_source(relock, relock_cycle, ref_edges, vdd):
    """Constant relock level, or a rise 3 ns before the reference edge of relock_cycle."""
    if not relock:
        return "0"
    if relock_cycle is None:
        return f"{vdd}"
    start = ref_edges[relock_cycle] - 3e-9
    return pwl([(0.0, 0.0), (start, 0.0), (start + 100e-12, vdd)])


def run_charge(vdd, dvdd, errors, relock, name, relock_cycle=None):
    cycles = WARMUP_CYCLES + len(errors) + 2
    ref_edges = [4e-9 + k * PERIOD for k in range(cycles)]
    error_of = [0.0] * WARMUP_CYCLES + list(errors) + [0.0, 0.0]
    fb_edges = [t + e for t, e in zip(ref_edges, error_of)]
    rst_cycle, fup_cycle = cycles - 2, cycles - 1
    rst_window = (ref_edges[rst_cycle] - 2e-9, ref_edges[rst_cycle] + 3e-9)
    fup_window = (ref_edges[fup_cycle] - 1e-9, ref_edges[fup_cycle] + 5e-9)
    source = "Vhold1" if relock else "Vhold"
    measures = []
    for k in range(cycles):
        start, stop = ref_edges[k] - 3e-9, ref_edges[k] + 5e-9
        measures.append(f"meas tran q{k} integ i({source}) from={start:.6e} to={stop:.6e}")
        measures.append(f"meas tran wide{k} find v(wide) at={ref_edges[k] + PERIOD / 2 + EDGE / 2:.6e}")
    zero = ref_edges[WARMUP_CYCLES] - 1e-9
    half_d, half_a = dvdd / 2, vdd / 2
    for path in ("up", "dn"):
        measures += [
            f"meas tran {path}_width trig v({path}_l) val={half_d} rise=1 td={zero:.6e} "
            f"targ v({path}_l) val={half_d} fall=1 td={zero:.6e}",
            f"meas tran {path}_rise trig v({path}_l) val={half_d} rise=1 td={zero:.6e} "
            f"targ v({path}) val={half_a} rise=1 td={zero:.6e}",
            f"meas tran {path}_fall trig v({path}_l) val={half_d} fall=1 td={zero:.6e} "
            f"targ v({path}) val={half_a} fall=1 td={zero:.6e}",
        ]
    window = f"from={ref_edges[WARMUP_CYCLES] - 3e-9:.6e} to={ref_edges[WARMUP_CYCLES] + 5e-9:.6e}"
    measures += [f"meas tran avdd_a avg i(Va) {window}", f"meas tran dvdd_a avg i(Vd) {window}"]
    measures.append("print " + " ".join(m.split()[2] for m in measures))
    codes = code_sources("icp", 7, ICP_CODE, vdd) + "\n" + code_sources("boost", 6, BOOST_CODE, vdd)
    text = deck("charge_tb.spice", ["pfd", "level_shifter", "charge_pump"], vdd=vdd, dvdd=dvdd,
                ref_pwl=pwl(clock_points(ref_edges, dvdd)), fb_pwl=pwl(clock_points(fb_edges, dvdd)),
                rst_pwl=pwl(level_points([rst_window], dvdd, start_high=True)),
                fup_pwl=pwl(level_points([fup_window], dvdd)),
                codes=codes, relock=relock_source(relock, relock_cycle, ref_edges, vdd), tstop=f"{ref_edges[-1] + 6e-9:.6e}",
                measures="\n".join(measures))
    values = spicerun.run(text, spicerun.run_folder(name))
    charge = [need(values, f"q{k}") for k in range(cycles)]
    wide = [need(values, f"wide{k}") for k in range(cycles)]
    return {
        "errors": error_of, "charge": charge, "wide": wide,
        "rst_charge": charge[rst_cycle], "fup_charge": charge[fup_cycle],
        "fup_seconds": fup_window[1] - fup_window[0],
        "values": values,
    }


def charge_figures(run, prefix):
    errors = np.array(run["errors"][WARMUP_CYCLES:-2])
    charge = np.array(run["charge"][WARMUP_CYCLES:-2])
    large = np.abs(errors) >= 30e-12
    gain, offset = np.polyfit(errors[large], charge[large], 1)
    figures = {f"{prefix}_charge_per_s": gain, f"{prefix}_charge_offset_c": offset,
               f"{prefix}_static_offset_s": -offset / gain}
    residual = np.max(np.abs(charge[large] - (gain * errors[large] + offset)))
    figures[f"{prefix}_fit_residual_c"] = residual
    dead = [abs(e) for e, q in zip(errors, charge) if e != 0 and abs(q - offset) < 0.5 * abs(gain * e)]
    figures[f"{prefix}_dead_zone_s"] = max(dead) if dead else 0.0
    small = (errors != 0) & (np.abs(errors) <= (100e-12 if prefix == "relock" else 10e-12))
    if small.sum() >= 2:
        slope = np.polyfit(errors[small], charge[small], 1)[0]
        figures[f"{prefix}_small_error_gain_ratio"] = slope / gain
    figures[f"{prefix}_zero_error_charge_c"] = float(charge[errors == 0][0])
    if prefix == "relock":
        for e, q in zip(errors, charge):
            figures[f"relock_charge_{'m' if e < 0 else 'p'}{abs(e) * 1e12:.0f}ps_c"] = q
    figures[f"{prefix}_rst_charge_c"] = run["rst_charge"] - offset
    figures[f"{prefix}_force_up_current_a"] = run["fup_charge"] / run["fup_seconds"]
    return figures


def wide_figures(run, dvdd):
    figures, correct = {}, True
    for e, level in zip(run["errors"][WARMUP_CYCLES:-2], run["wide"][WARMUP_CYCLES:-2]):
        flag = level > dvdd / 2
        tag = f"{'m' if e < 0 else 'p'}{abs(e) * 1e12:.0f}ps"
        figures[f"wide_{tag}"] = float(flag)
        if abs(e) <= 30e-12 + 1e-15 and flag:
            correct = False
        if abs(e) >= 100e-12 - 1e-15 and not flag:
            correct = False
    figures["wide_correct"] = float(correct)
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--json", type=Path)
    args = parser.parse_args()
    vdd, dvdd, temp = spicerun.supplies()

    figures = {}
    figures.update(run_bias(vdd))
    figures.update(run_vref_dac(vdd))
    figures.update(run_pump_dc(vdd))

    narrow = run_charge(vdd, dvdd, NARROW_ERRORS, False, "pump2_charge_narrow")
    figures.update(charge_figures(narrow, "narrow"))
    figures.update(wide_figures(narrow, dvdd))
    values = narrow["values"]
    figures["pfd_reset_s"] = need(values, "up_width")
    figures["pfd_reset_dn_s"] = need(values, "dn_width")
    for path in ("up", "dn"):
        figures[f"ls_{path}_rise_s"] = need(values, f"{path}_rise")
        figures[f"ls_{path}_fall_s"] = need(values, f"{path}_fall")
    figures["ls_updn_skew_s"] = max(abs(figures["ls_up_rise_s"] - figures["ls_dn_rise_s"]),
                                    abs(figures["ls_up_fall_s"] - figures["ls_dn_fall_s"]))
    figures["pump_lock_avdd_w"] = -need(values, "avdd_a") * vdd
    figures["pump_lock_dvdd_w"] = -need(values, "dvdd_a") * dvdd

    relock = run_charge(vdd, dvdd, RELOCK_ERRORS, True, "pump2_charge_relock")
    figures.update(charge_figures(relock, "relock"))
    figures["pump_relock_avdd_w"] = -need(relock["values"], "avdd_a") * vdd

    # relock rises 3 ns before the first measured reference edge
    first = run_charge(vdd, dvdd, FIRST_RELOCK_ERRORS, True, "pump2_charge_first_relock",
                       relock_cycle=WARMUP_CYCLES)
    steady = figures["relock_charge_per_s"] * FIRST_RELOCK_ERRORS[0] + figures["relock_charge_offset_c"]
    for k in range(len(FIRST_RELOCK_ERRORS)):
        figures[f"relock_first_cycle{k}_ratio"] = first["charge"][WARMUP_CYCLES + k] / steady

    figures["power_w"] = (figures["pump_lock_avdd_w"] + figures["pump_lock_dvdd_w"]
                          + figures["bias_supply_a"] * vdd + figures["dac_supply_a"] * vdd)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    if args.json:
        model = {"corner": spicerun.corner_name(), "vdd": vdd, "dvdd": dvdd, "temp": temp,
                 "source": "schematic"}
        model.update(model_keys(figures))
        model.update({
            "pfd_reset_s": figures["pfd_reset_s"],
            "charge_per_s_narrow": figures["narrow_charge_per_s"],
            "charge_per_s_relock": figures["relock_charge_per_s"],
            "static_offset_s": figures["narrow_static_offset_s"],
            "relock_static_offset_s": figures["relock_static_offset_s"],
            "dead_zone_s": figures["narrow_dead_zone_s"],
            "bias_currents": {name: figures[name] for name in figures if name.startswith("bias_")},
            "vref_dac": {name: figures[name] for name in figures if name.startswith("dac_")},
            "charge_narrow": {"error_s": narrow["errors"][WARMUP_CYCLES:-2],
                              "charge_c": narrow["charge"][WARMUP_CYCLES:-2]},
            "charge_relock": {"error_s": relock["errors"][WARMUP_CYCLES:-2],
                              "charge_c": relock["charge"][WARMUP_CYCLES:-2]},
            "figures": figures,
        })
        args.json.parent.mkdir(parents=True, exist_ok=True)
        args.json.write_text(json.dumps(model, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
