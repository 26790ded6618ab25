"""Decks of the whole loop: the top netlist with its lane loads, reference, supplies and relock control."""

import re
from pathlib import Path

import spicerun
from cosim.build import bits

ROOT = spicerun.ROOT
TOP = ROOT / "spice" / "faiplace_pll.spice"
BEHAVIOURAL = ROOT / "benches" / "behavioural" / "blocks.spice"
LANE_LOAD = ROOT / "benches" / "fixtures" / "lane_load.spice"
START_PHASE = 0.75     # fitted oscillator's phase at the start, in cycles, where fb is low

FREF = 125e6
PERIOD = 1 / FREF
EDGE = 30e-12          # reference edge, 10 to 90 %
SOURCE_OHM = 50        # reference source impedance

# blocks the fitted oscillator replaces in the fallback run
RING_AND_DIVIDERS = ("ring_vco", "tap_buffer", "lane_buffer", "cml_div2", "cml_div23", "cml_to_cmos",
                     "cmos_to_cml", "tspc_div23")


def top_netlist(behavioural=(), fitted=False):
    """The top netlist, with the named blocks swapped for their behavioural stand-ins.

    With fitted, the ring, buffers and dividers give way to one fitted oscillator that drives fb.
    """
    logical = []
    for line in TOP.read_text().splitlines():
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:].strip()
        else:
            logical.append(line)
    out = []
    for line in logical:
        words = line.split()
        if words and words[0].lower().startswith("x"):
            model = words[-1]
            if fitted and model in RING_AND_DIVIDERS:
                continue
            if model in behavioural:
                line = " ".join(words[:-1] + [f"{model}_beh"])
        out.append(line)
    text = "\n".join(out) + "\n"
    if fitted:
        text = text.replace(".ends faiplace_pll",
                            "xfitted vctrl fb dvdd avss ring_divider_fitted n={n_divide}\n"
                            ".ends faiplace_pll")
        # the fitted oscillator leaves the lane outputs floating: tie them through a high resistance
        text = text.replace(".ends faiplace_pll",
                            "\n".join(f"rlane{index}_p lane{index}_p avdd 1meg\nrlane{index}_n lane{index}_n avdd 1meg"
                                      for index in range(16)) + "\n.ends faiplace_pll")
    return text


def static_codes(codes):
    """Register outputs that hold still during the run, tied to the logic supply or ground."""
    pins = {}
    pins.update({f"icp{6 - index}": bit for index, bit in enumerate(bits(codes["icp"], 7))})
    pins.update({f"band{3 - index}": bit for index, bit in enumerate(bits(codes["band"], 4))})
    pins.update({f"vr{6 - index}": bit for index, bit in enumerate(bits(codes["vr_code"], 7))})
    m = codes["n"] // 2 - 8
    if not 0 <= m <= 4:
        raise ValueError(f"N = {codes['n']} is outside 16 to 24")
    pins.update({"p0": m & 1, "p1": (m >> 1) & 1, "p2": (m >> 2) & 1})
    pins.update({"bias_en": 1, "force_up": 0, "osc_en": 0})
    return {name: ("dvdd" if bit else "0") for name, bit in pins.items()}


def top_instance(codes, control):
    """The faiplace_pll instance: static codes tied off, the others from the relock control."""
    static = static_codes(codes)
    order = TOP.read_text().split(".subckt faiplace_pll", 1)[1].split("\n\n", 1)[0]
    ports = order.replace("\n+", " ").split()
    nets = []
    for port in ports:
        if port in static:
            nets.append(static[port])
        elif port in control:
            nets.append(control[port])
        elif port == "avss":
            nets.append("0")
        else:
            nets.append(port)
    words = ["xpll"] + nets + ["faiplace_pll"]
    lines, line = [], words[0]
    for word in words[1:]:
        if len(line) + len(word) > 110:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines) + "\n"


def reference_source(node):
    """The bench clock's output behind the reference source impedance."""
    return f"rrefsrc {node} ref_in {SOURCE_OHM}\n"


def clock_parameters(sync_after, lag, steps=()):
    """The bench clock's parameters: sync time, lag of fb, and up to two phase steps (edge, seconds)."""
    steps = list(steps) + [(1000, 0.0)] * (2 - len(steps))
    if len(steps) != 2:
        raise ValueError("the bench clock takes two phase steps at most")
    picoseconds = lambda value: int(round(value * 1e12))  # noqa: E731
    return {"PERIOD": picoseconds(PERIOD), "SYNC_AFTER": picoseconds(sync_after), "LAG": picoseconds(lag),
            "STEP_CYCLE": steps[0][0], "STEP": picoseconds(steps[0][1]),
            "SECOND_CYCLE": steps[1][0], "SECOND": picoseconds(steps[1][1])}


def lane_loads():
    return "".join(f"xload{index} lane{index}_p lane{index}_n vlane 0 lane_load\n" for index in range(16))


def fitted_oscillator(vctrl, f_hz, tau_s, frozen=False):
    """Ring and divider chain as one phase integrator, fitted to the ring bench.

    The tuning curve is the ring bench's for the band in use, and the frequency follows vctrl
    through the single pole tau_s that the bench measures after a vctrl step. The phase of fb is
    kept in cycles on a 1 F node, so its current is the fb frequency. The frozen copy holds the
    phase where fb is low, for the operating point that the runs start from.
    """
    table = ", ".join(f"{v:.4f}, {f / 1e9:.6f}" for v, f in zip(vctrl, f_hz))
    phase = (f"vphase phase avss {START_PHASE}\n" if frozen
             else "bfreq avss phase i = 1e9 * v(fghz) / n\ncphase phase avss 1\n")
    return (".subckt ring_divider_fitted vctrl fb dvdd avss n=20\n"
            "elag follow avss vctrl avss 1\n"
            "rlag follow lagged 1k\n"
            f"clag lagged avss {tau_s / 1e3:.4e}\n"
            f"bfghz fghz avss v = pwl(v(lagged), {table})\n" + phase +
            "bfb fb avss v = v(dvdd) * 0.5 * (1 + tanh(25 * sin(2 * pi * v(phase))))\n"
            ".ends ring_divider_fitted\n")
