#!/usr/bin/env python3
import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import numpy as np

import spicerun

sys.path.insert(0, str(spicerun.ROOT))
from measure import pump as measure  # noqa: E402
from measure.wave import WaveError  # noqa: E402

HERE = Path(__file__).resolve().parent / "pump"
PERIOD = 8e-9
EDGE = 30e-12
FIRST_EDGE = 3e-9
WINDOW = (3e-9, 5e-9)  # a cycle's charge window, before and after its reference edge
RAMP_DELAY = 150e-12  # the relock control's clock to output after the reference edge
PARALLEL = 2  # ngspice processes at once

PTAT_OUTPUTS = ["ib_div2", "ib_div23", "ib_c2c", "ib_m2c"]
BIAS_OUTPUTS = ["ib_ring"] + PTAT_OUTPUTS + ["ib_cp", "ib_sf"]  # in the bias block's port order

ICP_CODE = 25
BOOST_CODE = 31
BOOST_MAX = 63
ENDS = (0.5, 2.0)
MIDDLE = 1.25
RELOCK_STEP = 500e-12
WARMUP = [0.0, 0.0]
NARROW_ERRORS = [0.0, -100e-12, -30e-12, -10e-12, 10e-12, 30e-12, 100e-12]
GAIN_ERRORS = [500e-12, -500e-12, 1000e-12, -1000e-12]  # the charge per ns is the slope between the two sizes
DEAD_ZONE_ERRORS = [200e-12, -200e-12, 100e-12, -100e-12]
RAMP = list(range(8))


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


def tag(volts):
    return f"{volts:.2f}".replace(".", "p")


class Clock:
    """CPU seconds of every ngspice process of the bench."""

    def __init__(self):
        self.seconds = 0.0
        self.runs = {}

    def run(self, text, folder):
        values, seconds = spicerun.run_timed(text, folder)
        self.seconds += seconds
        self.runs[Path(folder).name] = seconds
        return values


CLOCK = Clock()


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
    values = CLOCK.run(text, spicerun.run_folder("pump2_bias"))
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
        "bias_supply_a": measure.delivered(need(values, "supply_a")),
        "bias_supply_off_a": measure.delivered(need(values, "supply_off_a")),
    }


# VREF_DAC

def run_vref_dac(vdd):
    codes = "\n".join(f"Vcode{k} code{k} 0 pulse(0 {vdd} 10n 100p 100p 1u 2u)" for k in range(7))
    levels = []
    for value in range(128):
        levels += [f"alter Vcode{k} dc={vdd if (value >> k) & 1 else 0}" for k in range(7)]
        levels += ["op", f"let dac_code{value}_v = v(vr)", f"let dac_code{value}_a = i(Va)",
                   f"print dac_code{value}_v dac_code{value}_a"]
    # 1 % of the full-scale step below the final level
    settle = 2.0 * vdd / 2.5 - 0.01 * 1.5 * vdd / 2.5
    text = deck("vref_dac_tb.spice", ["vref_dac"], vdd=vdd, codes=codes,
                settle_level=f"{settle:.4f}", levels="\n".join(levels))
    values = CLOCK.run(text, spicerun.run_folder("pump2_vref_dac"))
    volts = np.array([need(values, f"dac_code{value}_v") for value in range(128)])
    amps = measure.delivered([need(values, f"dac_code{value}_a") for value in range(128)])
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

def run_pump_dc(vdd, folder=None, clock=CLOCK):
    folder = folder or spicerun.run_folder("pump2_dc")
    codes = code_sources("icp", 7, ICP_CODE, vdd) + "\n" + code_sources("boost", 6, BOOST_CODE, vdd)
    sweeps = []
    for state, up, dn in (("up", 1, 0), ("dn", 0, 1)):
        sweeps += [f"alter Vup dc={vdd * up}", f"alter Vupb dc={vdd * (1 - up)}",
                   f"alter Vdn dc={vdd * dn}", f"alter Vdnb dc={vdd * (1 - dn)}",
                   f"dc Vc 0.2 {vdd - 0.2:.3f} 0.05", f"wrdata sweep_{state}.txt i(Vc) i(Ec1)"]
        for volts in (ENDS[0], MIDDLE, ENDS[1]):
            name = f"{state}_{tag(volts)}"
            sweeps += [f"meas dc narrow_{name} find i(Vc) at={volts}",
                       f"meas dc relock_{name} find i(Ec1) at={volts}",
                       f"print narrow_{name} relock_{name}"]
    # largest code at 1.25 V, the reference of the relock gain at code 63
    sweeps += [f"alter Vboost{bit} dc={vdd}" for bit in range(6)]
    for state, up, dn in (("up", 1, 0), ("dn", 0, 1)):
        sweeps += [f"alter Vup dc={vdd * up}", f"alter Vupb dc={vdd * (1 - up)}",
                   f"alter Vdn dc={vdd * dn}", f"alter Vdnb dc={vdd * (1 - dn)}",
                   f"alter Vc dc={MIDDLE}", "op", f"let relock63_{state} = i(Ec1)", f"print relock63_{state}"]
    sweeps += [f"alter Vboost{bit} dc={vdd if (BOOST_CODE >> bit) & 1 else 0}" for bit in range(6)]
    sweeps += [f"alter Vup dc=0", f"alter Vupb dc={vdd}", f"alter Vdn dc=0", f"alter Vdnb dc={vdd}"]
    text = deck("pump_dc_tb.spice", ["charge_pump"], vdd=vdd, codes=codes, sweeps="\n".join(sweeps))
    values = clock.run(text, folder)
    result = {}
    for pump in ("narrow", "relock"):
        sources, sinks = [], []
        for volts in (ENDS[0], MIDDLE, ENDS[1]):
            sources.append(need(values, f"{pump}_up_{tag(volts)}"))
            sinks.append(-need(values, f"{pump}_dn_{tag(volts)}"))
            result[f"cp_{pump}_source_{tag(volts)}_a"] = sources[-1]
            result[f"cp_{pump}_sink_{tag(volts)}_a"] = sinks[-1]
        result[f"cp_{pump}_mismatch_pct"] = 100 * measure.source_sink_mismatch(sources, sinks)
    result["cp_relock63_source_1p25_a"] = need(values, "relock63_up")
    result["cp_relock63_sink_1p25_a"] = -need(values, "relock63_dn")
    result["cp_vctrl_cap_f"] = need(values, "pump_vctrl_cap_f")
    result["cp_vc1_cap_f"] = need(values, "pump_vc1_cap_f")

    # wrdata writes the sweep voltage before every vector
    up = np.loadtxt(Path(folder) / "sweep_up.txt")
    dn = np.loadtxt(Path(folder) / "sweep_dn.txt")
    for pump, column in (("narrow", 1), ("relock", 3)):
        source, sink = up[:, column], -dn[:, column]
        try:
            low, high = measure.common_range([
                measure.compliance(up[:, 0], source, result[f"cp_{pump}_source_1p25_a"]),
                measure.compliance(dn[:, 0], sink, result[f"cp_{pump}_sink_1p25_a"])])
        except measure.ChargeError as error:
            raise spicerun.SpiceError(f"{pump} pump: {error}") from error
        result[f"cp_{pump}_compliance_low_v"] = low
        result[f"cp_{pump}_compliance_high_v"] = high
    return result


def loop_parameters(folder):
    """Pump figures the loop model needs: the DC bench and the relock pump's dead zone at 1.25 V."""
    vdd, dvdd, _ = spicerun.supplies()
    clock = Clock()
    # one run after the other, because the loop bench already runs its blocks side by side
    figures = run_pump_dc(vdd, Path(folder) / "dc", clock)
    figures.update(relock_middle_figures(middle_case().run(vdd, dvdd, Path(folder) / "relock", clock)))
    return model_keys(figures)


def model_keys(figures):
    ranges = [(figures[f"cp_{pump}_compliance_low_v"], figures[f"cp_{pump}_compliance_high_v"])
              for pump in ("narrow", "relock")]
    low, high = measure.common_range(ranges)
    return {
        "icp_narrow_a": (figures["cp_narrow_source_1p25_a"] + figures["cp_narrow_sink_1p25_a"]) / 2,
        "icp_code": ICP_CODE,
        "icp_relock_a": (figures["cp_relock_source_1p25_a"] + figures["cp_relock_sink_1p25_a"]) / 2,
        "boost_code": BOOST_CODE,
        "compliance_low_v": low,
        "compliance_high_v": high,
        "up_dn_mismatch_pct": figures["cp_narrow_mismatch_pct"],
        "relock_mismatch_pct": figures["cp_relock_mismatch_pct"],
        "vctrl_cap_f": figures["cp_vctrl_cap_f"],
        "vc1_cap_f": figures["cp_vc1_cap_f"],
        "relock_dead_zone_s": measure.model_dead_zone(figures["relock_dead_zone_s"]),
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


def ramp_points(steps, edges, dvdd, bit):
    """Level of one ramp bit: step k applies from the pulse at edges[k] and is set just after edges[k - 1]."""
    level = lambda step: dvdd if (step >> bit) & 1 else 0.0
    points = [(0.0, level(steps[0]))]
    for k in range(1, len(steps)):
        if level(steps[k]) != level(steps[k - 1]):
            t = edges[k - 1] + RAMP_DELAY
            points += [(t, level(steps[k - 1])), (t + 100e-12, level(steps[k]))]
    return points


def code_levels(prefix, bits, codes, edges, vdd):
    """Sources of one code's bits. A code that changes does so 2 ns after the reference edge, after the pulse."""
    lines = []
    for bit in range(bits):
        level = lambda code: vdd if (code >> bit) & 1 else 0.0
        points = [(0.0, level(codes[0]))]
        for k in range(1, len(codes)):
            if level(codes[k]) != level(codes[k - 1]):
                t = edges[k - 1] + 2e-9
                points += [(t, level(codes[k - 1])), (t + 100e-12, level(codes[k]))]
        lines.append(f"V{prefix}{bit} {prefix}{bit} 0 " + (str(points[0][1]) if len(points) == 1 else pwl(points)))
    return "\n".join(lines)


class Case:
    """One transient run: a phase error per reference cycle with the filter nodes held.

    Each measured cycle has its error, ramp step and boost code.
    """

    def __init__(self, name, errors, vctrl=MIDDLE, vc1=MIDDLE, relock=False, boosts=None,
                 steps=None, warmup=WARMUP):
        self.name, self.vctrl, self.vc1, self.relock = name, vctrl, vc1, relock
        self.warmup = len(warmup)
        self.errors = list(warmup) + list(errors)
        self.measured = slice(self.warmup, self.warmup + len(errors))
        self.steps = [0] * self.warmup + (list(steps) if steps else [0] * len(errors))
        boosts = list(boosts) if boosts else [BOOST_CODE] * len(errors)
        self.boosts = [boosts[0]] * self.warmup + boosts
        if not len(self.steps) == len(self.boosts) == len(self.errors):
            raise ValueError("one ramp step and one boost code per cycle")
        self.edges = [FIRST_EDGE + k * PERIOD for k in range(len(self.errors))]

    def relock_level(self, vdd):
        return f"{vdd}" if self.relock else "0"

    def ramp_drive(self, dvdd):
        if not any(self.steps):
            return "\n".join(f"Vramp{bit} ramp{bit} 0 0" for bit in range(3))
        lines = []
        for bit in range(3):
            lines += [f"Vramp{bit} ramp{bit}_src 0 {pwl(ramp_points(self.steps, self.edges, dvdd, bit))}",
                      f"Rramp{bit} ramp{bit}_src ramp{bit}_l 50",
                      f"Xls_ramp{bit} dvdd avdd 0 ramp{bit}_l ramp{bit} ramp{bit}b level_shifter"]
        return "\n".join(lines)

    def text(self, vdd, dvdd):
        edges = self.edges
        fb_edges = [t + e for t, e in zip(edges, self.errors)]
        zero = edges[self.warmup] - 1e-9
        half_d, half_a = dvdd / 2, vdd / 2
        measures = []
        for path in ("up", "dn"):
            measures += [
                f"meas tran {path}_width trig v({path}_l) val={half_d} rise=1 td={zero:.6e} "
                f"targ v({path}_l) val={half_d} fall=1 td={zero:.6e}",
                f"meas tran {path}_rise trig v({path}_l) val={half_d} rise=1 td={zero:.6e} "
                f"targ v({path}) val={half_a} rise=1 td={zero:.6e}",
                f"meas tran {path}_fall trig v({path}_l) val={half_d} fall=1 td={zero:.6e} "
                f"targ v({path}) val={half_a} fall=1 td={zero:.6e}",
            ]
        measures.append("print " + " ".join(m.split()[2] for m in measures))
        measures.append("wrdata detector.txt v(up_l) v(dn_l)")
        codes = (code_sources("icp", 7, ICP_CODE, vdd) + "\n" + code_levels("boost", 6, self.boosts, edges, vdd))
        return deck("charge_tb.spice", ["pfd", "level_shifter", "charge_pump"], vdd=vdd, dvdd=dvdd,
                    ref_pwl=pwl(clock_points(edges, dvdd)), fb_pwl=pwl(clock_points(fb_edges, dvdd)),
                    rst_pwl=pwl(level_points([], dvdd, start_high=True)),
                    fup_pwl=pwl(level_points([], dvdd)), codes=codes, ramp=self.ramp_drive(dvdd),
                    relock=self.relock_level(vdd), vctrl=self.vctrl, vc1=self.vc1,
                    step="5p", max_step="50p", tstop=f"{edges[-1] + WINDOW[1] + 0.3e-9:.6e}",
                    measures="\n".join(measures))

    def run(self, vdd, dvdd, folder=None, clock=CLOCK):
        folder = Path(folder) if folder else spicerun.run_folder(self.name)
        values = clock.run(self.text(vdd, dvdd), folder)
        data = np.loadtxt(folder / "charge.txt")
        time = data[:, 0]
        starts = [t - WINDOW[0] for t in self.edges]
        stops = [t + WINDOW[1] for t in self.edges]
        self.narrow = measure.cycle_charges(time, data[:, 1], starts, stops)
        self.charge = measure.cycle_charges(time, data[:, 3], starts, stops)
        self.wide = np.interp([t + PERIOD / 2 + EDGE / 2 for t in self.edges], time, data[:, 5])
        first, last = starts[self.warmup], stops[self.warmup]
        self.avdd_a = measure.mean_supply_current(time, data[:, 7], first, last)
        self.dvdd_a = measure.mean_supply_current(time, data[:, 9], first, last)
        detector = np.loadtxt(folder / "detector.txt")
        self.detector = detector[:, 0], detector[:, 1], detector[:, 3]
        self.time, self.vc1_current = time, data[:, 3]
        self.values = values
        return self

    def measured_errors(self):
        return np.array(self.errors[self.measured])

    def pump_charges(self, pump):
        return (self.narrow if pump == "narrow" else self.charge)[self.measured]

    def select(self, pump):
        """Errors and charges of the measured cycles."""
        return self.measured_errors(), self.pump_charges(pump)


def detail_figures(errors, charges, pump, small):
    """Fit, dead zone and small-error gain of a sweep of phase errors."""
    fit = measure.linear_fit(errors, charges, smallest=30e-12)
    figures = {f"{pump}_charge_per_s": fit.gain, f"{pump}_charge_offset_c": fit.offset,
               f"{pump}_static_offset_s": fit.static_offset, f"{pump}_fit_residual_c": fit.residual,
               f"{pump}_dead_zone_s": measure.dead_zone(errors, charges, fit),
               f"{pump}_small_error_gain_ratio": measure.small_error_gain_ratio(errors, charges, fit, small),
               f"{pump}_zero_error_charge_c": measure.zero_charge(errors, charges)}
    return figures, fit


def end_figures(middle, ends, pump, reference_ratio=1.0):
    """Charge per ns of UP and DN at 0.5, 1.25 and 2.0 V, zero-error charge, and the worst of each.

    Code 63 is not run at 1.25 V, and its reference there is the code 31 gain times reference_ratio.
    """
    runs = {(BOOST_CODE, MIDDLE): middle}
    runs.update({(case.boosts[0], case.vc1): case for case in ends})
    figures, gains, zero, lost = {}, {}, [], []
    for (code, volts), case in sorted(runs.items()):
        if pump == "narrow" and code != BOOST_CODE:
            continue
        errors, charges = case.select(pump)
        gains[code, volts] = measure.side_slopes(errors, charges)
        name = f"relock{code}_{tag(volts)}" if pump == "relock" else f"narrow_{tag(volts)}"
        figures[f"{name}_up_gain_a"], figures[f"{name}_dn_gain_a"] = gains[code, volts]
        if np.any(errors == 0):
            figures[f"{name}_zero_fc"] = measure.zero_charge(errors, charges) * 1e15
            zero.append(figures[f"{name}_zero_fc"])
        if pump == "relock":
            lost.append(measure.pulse_dead_zone(errors, charges, *gains[code, volts]))
    if pump == "relock":
        gains[BOOST_MAX, MIDDLE] = tuple(gain * reference_ratio for gain in gains[BOOST_CODE, MIDDLE])
        figures["relock_dead_zone_s"] = measure.worst_dead_zone(lost)
    deviation = []
    for code in sorted({code for code, _ in gains}):
        for side in (0, 1):
            deviation.append(measure.gain_deviation([gains[code, v][side] for v in ENDS], gains[code, MIDDLE][side]))
    figures[f"{pump}_gain_dev_pct"] = 100 * measure.worst(deviation)
    figures[f"{pump}_zero_charge_fc"] = measure.worst(zero)
    return figures


def relock_middle_figures(middle):
    """Relock gains and dead zone at 1.25 V, code 31, for the loop model."""
    errors, charges = middle.select("relock")
    up, dn = measure.side_slopes(errors, charges)
    return {"relock31_1p25_up_gain_a": up, "relock31_1p25_dn_gain_a": dn,
            "relock_dead_zone_s": measure.pulse_dead_zone(errors, charges, up, dn)}


def ramp_figures(middle, ramp):
    """Gain of the first cycle of each ramp step (RELOCK_STEP of error) and the zero-error charge of its second.

    Step 0 is the relock run at 1.25 V, whose cycle without error comes before its RELOCK_STEP cycle.
    """
    errors, charges = ramp.select("relock")
    if np.any(errors[0::2] != RELOCK_STEP) or np.any(errors[1::2] != 0):
        raise measure.ChargeError("the ramp run must alternate the step error and zero error")
    first_errors, first_charges = middle.select("relock")
    full = [float(first_charges[list(first_errors).index(e)]) for e in (RELOCK_STEP, 0.0)]
    stepped = np.concatenate(([full[0]], charges[0::2]))
    zero = np.concatenate(([full[1]], charges[1::2]))
    steps = np.concatenate(([0], ramp.steps[ramp.measured][0::2]))
    gains = (stepped - zero) / RELOCK_STEP
    errors = measure.ramp_errors(gains, steps)
    figures = {}
    for step, charge, error in zip(steps, zero, errors):
        figures[f"ramp{step}_zero_fc"] = charge * 1e15
        figures[f"ramp{step}_gain_err_pct"] = 100 * error
    figures["ramp_gain_err_pct"] = 100 * measure.worst(errors)
    figures["ramp_zero_charge_fc"] = 1e15 * measure.worst(zero)
    return figures


def latency_figures(case, dvdd):
    """Detector edge to the middle of the relock charge, for the RELOCK_STEP cycles of each sign.

    relock_delay_ps takes half the error off, which leaves the pure delay that the loop model adds.
    """
    errors = case.measured_errors()
    picked = np.flatnonzero(np.abs(errors) == RELOCK_STEP)
    references = np.array(case.edges[case.measured])[picked]
    latencies = measure.relock_latencies(case.time, case.vc1_current, *case.detector, dvdd / 2, errors[picked],
                                         references - WINDOW[0], references + WINDOW[1])
    delay = measure.relock_delay(errors[picked], latencies)
    figures = {}
    for side in delay.latency:
        figures[f"relock_latency_{side}_ps"] = delay.latency[side] * 1e12
        figures[f"relock_delay_{side}_ps"] = delay.delay[side] * 1e12
    figures["relock_latency_ps"] = delay.worst_latency * 1e12
    figures["relock_delay_ps"] = delay.worst_delay * 1e12
    return figures


def wide_figures(case, dvdd):
    errors = case.measured_errors()
    flags = case.wide[case.measured] > dvdd / 2
    figures = {f"wide_{'m' if e < 0 else 'p'}{abs(e) * 1e12:.0f}ps": float(flag) for e, flag in zip(errors, flags)}
    figures["wide_correct"] = float(measure.wide_flag_correct(errors, flags))
    return figures


def middle_case():
    return Case("pump2_relock_1p25", [0.0] + GAIN_ERRORS + DEAD_ZONE_ERRORS, relock=True, warmup=[0.0])


def cases():
    """The transient runs of one corner, kept within 5 CPU minutes.

    The narrow pump is measured in lock at 1.25 V, and in the relock runs with vctrl held at vc1,
    which give its gain at all three voltages and its zero-error charge at the ends. Code 63 is not
    run at 1.25 V, and has no cycle without error, which is measured at code 31.
    """
    lock = Case("pump2_lock", NARROW_ERRORS, warmup=[0.0])  # the wide latch can come out of the operating point set
    ends = []
    for code in (BOOST_CODE, BOOST_MAX):
        # A cycle without error needs one cycle to settle from the operating point before it.
        zero = [0.0] if code == BOOST_CODE else []
        errors = zero + GAIN_ERRORS
        ends += [Case(f"pump2_relock{code}_{tag(v)}", errors, vctrl=v, vc1=v, relock=True,
                      boosts=[code] * len(errors), warmup=zero) for v in ENDS]
    ramp = Case("pump2_ramp", [RELOCK_STEP, 0.0] * (len(RAMP) - 1), relock=True,
                steps=[step for step in RAMP[1:] for _ in range(2)], warmup=[0.0])
    return lock, middle_case(), ends, ramp


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--json", type=Path)
    args = parser.parse_args()
    vdd, dvdd, temp = spicerun.supplies()

    lock, middle, ends, ramp = cases()
    with ThreadPoolExecutor(PARALLEL) as pool:
        blocks = [pool.submit(run_bias, vdd), pool.submit(run_vref_dac, vdd), pool.submit(run_pump_dc, vdd)]
        runs = [pool.submit(case.run, vdd, dvdd) for case in [ramp, middle] + ends + [lock]]
        figures = {}
        for block in blocks:
            figures.update(block.result())
        for run in runs:
            run.result()

    # NARROW PUMP AND DETECTOR
    detail, _ = detail_figures(lock.measured_errors(), lock.pump_charges("narrow"), "narrow", 10e-12)
    figures.update(detail)
    figures.update(wide_figures(lock, dvdd))
    values = lock.values
    figures["pfd_reset_s"] = need(values, "up_width")
    figures["pfd_reset_dn_s"] = need(values, "dn_width")
    for path in ("up", "dn"):
        figures[f"ls_{path}_rise_s"] = need(values, f"{path}_rise")
        figures[f"ls_{path}_fall_s"] = need(values, f"{path}_fall")
    figures["ls_updn_skew_s"] = max(abs(figures["ls_up_rise_s"] - figures["ls_dn_rise_s"]),
                                    abs(figures["ls_up_fall_s"] - figures["ls_dn_fall_s"]))
    figures["pump_lock_avdd_w"] = lock.avdd_a * vdd
    figures["pump_lock_avdd_a"] = lock.avdd_a
    figures["pump_lock_dvdd_w"] = lock.dvdd_a * dvdd
    figures["narrow_lock_1p25_zero_fc"] = detail["narrow_zero_error_charge_c"] * 1e15
    figures.update(end_figures(middle, ends, "narrow"))
    figures["narrow_zero_charge_fc"] = measure.worst([figures["narrow_zero_charge_fc"],
                                                      figures["narrow_lock_1p25_zero_fc"]])

    # RELOCK PUMP
    errors, charges = middle.select("relock")
    fit = measure.linear_fit(errors, charges, smallest=min(abs(e) for e in GAIN_ERRORS))
    figures.update({"relock_charge_per_s": fit.gain, "relock_charge_offset_c": fit.offset,
                    "relock_static_offset_s": fit.static_offset,
                    "relock_zero_error_charge_c": measure.zero_charge(errors, charges)})
    for e, q in zip(errors, charges):
        figures[f"relock_charge_{'m' if e < 0 else 'p'}{abs(e) * 1e12:.0f}ps_c"] = q
    figures["pump_relock_avdd_w"] = middle.avdd_a * vdd
    ratio = ((figures["cp_relock63_source_1p25_a"] + figures["cp_relock63_sink_1p25_a"])
             / (figures["cp_relock_source_1p25_a"] + figures["cp_relock_sink_1p25_a"]))
    figures.update(end_figures(middle, ends, "relock", ratio))
    figures.update(ramp_figures(middle, ramp))
    figures.update(latency_figures(middle, dvdd))

    # OFFSETS AT THE HANDOVER
    # Inside the relock pump's dead zone only the narrow pump answers a phase error, so the relock
    # pump's zero-error charge moves the relock settling point by its charge over the narrow gain.
    narrow_gain = figures["narrow_charge_per_s"]
    figures["narrow_offset_ps"] = 1e12 * measure.phase_offset(figures["narrow_zero_charge_fc"] * 1e-15, narrow_gain)
    figures["relock_share_ps"] = 1e12 * measure.phase_offset(figures["relock_zero_charge_fc"] * 1e-15, narrow_gain)
    figures["pump_offset_sum_ps"] = abs(figures["narrow_offset_ps"]) + abs(figures["relock_share_ps"])
    # In lock the relock pump must put nothing into vc1, or the narrow pump takes an offset to match.
    figures["lock_vc1_charge_fc"] = 1e15 * measure.worst(lock.pump_charges("relock"))
    figures["lock_vc1_offset_ps"] = 1e12 * measure.phase_offset(figures["lock_vc1_charge_fc"] * 1e-15, narrow_gain)

    # SIGN-OFF FIGURES
    figures["relock_dead_zone_ps"] = figures["relock_dead_zone_s"] * 1e12
    figures["reset_overlap_ps"] = measure.reset_overlap(figures["pfd_reset_s"], figures["pfd_reset_dn_s"]) * 1e12
    figures["cp_vctrl_cap_ff"] = figures["cp_vctrl_cap_f"] * 1e15
    figures["cp_vc1_cap_ff"] = figures["cp_vc1_cap_f"] * 1e15
    figures["lock_supply_ma"] = 1e3 * measure.lock_supply_current({
        "pump": figures["pump_lock_avdd_a"], "bias": figures["bias_supply_a"], "dac": figures["dac_supply_a"]})
    figures["power_w"] = (figures["pump_lock_avdd_w"] + figures["pump_lock_dvdd_w"]
                          + figures["bias_supply_a"] * vdd + figures["dac_supply_a"] * vdd)
    figures.update({f"cpu_{name}_s": seconds for name, seconds in sorted(CLOCK.runs.items())})
    figures["bench_cpu_s"] = CLOCK.seconds
    figures["cpu_minutes"] = CLOCK.seconds / 60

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
            "charge_narrow": {"error_s": list(lock.measured_errors()),
                              "charge_c": list(lock.pump_charges("narrow"))},
            "charge_relock": {"error_s": list(middle.measured_errors()),
                              "charge_c": list(middle.pump_charges("relock"))},
            "figures": figures,
        })
        args.json.parent.mkdir(parents=True, exist_ok=True)
        args.json.write_text(json.dumps(model, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SpiceError, measure.ChargeError, WaveError) as error:
        print(f"run_pump: {error}", file=sys.stderr)
        sys.exit(1)
