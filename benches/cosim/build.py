import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "faiplace_relock"
BENCH_TOP = "loop_bench"
BENCH_SOURCES = [ROOT / "benches" / "cosim" / "reference_clock.sv", ROOT / "benches" / "cosim" / "loop_bench.sv"]

PERIOD = 8e-9             # reference period (s)
OUTPUT_DELAY = 150e-12    # clock to output of the controller
INPUT_DELAY = 10e-12      # adc_bridge
EDGE = 50e-12             # dac_bridge rise and fall
RESET_PULSE = (50e-12, 250e-12)   # rst_n high between these, then low until the release

# D_COSIM PORT ORDER
# The ivlng shim maps the module's ports in declaration order, inputs and
# outputs apart, with every vector MSB first.
INPUTS = (["ref_clk", "rst_n", "relock_req", "vr_from_dac", "wide"]
          + [f"k1_preset{bit}" for bit in range(5, -1, -1)]
          + [f"k2_preset{bit}" for bit in range(5, -1, -1)]
          + [f"boost_preset{bit}" for bit in range(5, -1, -1)]
          + [f"gear_step{bit}" for bit in range(2, -1, -1)])
OUTPUTS = (["preset", "pfd_rst", "engage", "relock", "gear", "retake", "vr_sel"]
           + [f"k1_{bit}" for bit in range(5, -1, -1)]
           + [f"k2_{bit}" for bit in range(5, -1, -1)]
           + [f"boost{bit}" for bit in range(5, -1, -1)]
           + [f"ramp{bit}" for bit in range(2, -1, -1)]
           + ["locked"]
           + [f"state{bit}" for bit in range(2, -1, -1)])


def build(folder, clock=None):
    """Compile rtl/*.sv with Icarus into folder and return the path of the .vvp.

    With clock, a dict of the bench clock's parameters (PERIOD, SYNC_AFTER, LAG, STEP_CYCLE, STEP,
    SECOND_CYCLE, SECOND in ps and edges), the relock control is built inside loop_bench beside the
    bench's reference clock. The d_cosim shim runs one Icarus simulation in an ngspice process, so
    the two share it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    top, sources, options = TOP, list(map(str, SOURCES)), []
    if clock is not None:
        top = BENCH_TOP
        sources += [str(path) for path in BENCH_SOURCES]
        options = [f"-P{BENCH_TOP}.{name}={int(value)}" for name, value in clock.items()]
    target = folder / f"{top}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", top, *options, "-o", str(target), *sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return target


def bits(value, width, signed=False):
    """Bits of a code, MSB first; a signed code is two's complement."""
    low, high = (-(1 << (width - 1)), (1 << (width - 1)) - 1) if signed else (0, (1 << width) - 1)
    if not low <= value <= high:
        raise ValueError(f"code {value} outside {low}..{high}")
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def controller_text(vvp, k1, k2, boost, gear_step, vr_from_dac=1, dvdd=1.2, ref="ref", wide="wide",
                    relock_req="relock_req", request_at=None, rst_n=None, reset_release=2.5 * PERIOD,
                    prefix="relock_ctl", clock=None):
    """SPICE lines of the controller with its bridges.

    k1 and k2 are signed codes, boost unsigned. gear_step is the ramp step at
    which the gear opens, numbered 1 to 8 as the model numbers it. vr_from_dac
    is 0, 1 or the name of an analog node. The outputs are analog nodes at dvdd
    levels named as the block ports (preset, pfd_rst, ..., k1_5, ..., boost0,
    locked), and the state is on {prefix}_state2..0.

    With clock, a pair of analog node names (fb, reference), vvp is a loop_bench
    build, whose bench clock takes fb and drives the reference node.

    With relock_req None the request is a level that rises at request_at. With
    rst_n None the reset is released at reset_release, which must leave at
    least one rising reference edge under reset.
    """
    if not 1 <= gear_step <= 8:
        raise ValueError(f"gear_step {gear_step} outside 1..8")
    one, zero = f"{prefix}_one", f"{prefix}_zero"
    tied = {}
    for name, word in (("k1_preset", bits(k1, 6, True)), ("k2_preset", bits(k2, 6, True)),
                       ("boost_preset", bits(boost, 6, False)), ("gear_step", bits(gear_step - 1, 3, False))):
        for position, bit in enumerate(word):
            tied[f"{name}{len(word) - 1 - position}"] = one if bit else zero

    lines = [f"* RELOCK CONTROL ({TOP} in Icarus through d_cosim)"]
    analog_inputs = {"ref_clk": ref, "wide": wide}

    # stimulus sources owned by the snippet
    if relock_req is None:
        if request_at is None:
            raise ValueError("give relock_req or request_at")
        if rst_n is None and request_at <= reset_release:
            raise ValueError(f"request at {request_at:g} s comes before the reset release at {reset_release:g} s")
        relock_req = f"{prefix}_request"
        lines.append(f"v{prefix}_request {relock_req} 0 pwl(0 0 {request_at:.6g} 0 {request_at + EDGE:.6g} {dvdd})")
    if rst_n is None:
        # Icarus resets its flip-flops on an edge of rst_n, and a reset that is low from time zero
        # has none, so the negative-edge pfd_rst stayed unknown (0 V) until the first falling
        # reference edge. A short high pulse at the start gives the falling edge that resets them all.
        rst_n = f"{prefix}_reset"
        lines.append(f"v{prefix}_reset {rst_n} 0 pwl(0 0 {RESET_PULSE[0]:.6g} {dvdd} {RESET_PULSE[1]:.6g} {dvdd} "
                     f"{RESET_PULSE[1] + EDGE:.6g} 0 {reset_release:.6g} 0 {reset_release + EDGE:.6g} {dvdd})")
    analog_inputs["relock_req"] = relock_req
    analog_inputs["rst_n"] = rst_n
    inputs_order, outputs_order = list(INPUTS), list(OUTPUTS)
    if clock is not None:
        analog_inputs["fb"] = clock[0]
        inputs_order.append("fb")
        outputs_order.append("reference")
    if isinstance(vr_from_dac, str):
        analog_inputs["vr_from_dac"] = vr_from_dac
    else:
        tied["vr_from_dac"] = one if vr_from_dac else zero

    # input bridges and constants
    # Both thresholds sit at dvdd/2. A band between them would pass X to
    # Icarus, and a clock through X gives two rising edges.
    names = list(analog_inputs)
    lines.append(f"a{prefix}_in [{' '.join(analog_inputs[name] for name in names)}] "
                 f"[{' '.join(f'{prefix}_d_{name}' for name in names)}] {prefix}_adc")
    lines.append(f"a{prefix}_one {one} {prefix}_pullup")
    lines.append(f"a{prefix}_zero {zero} {prefix}_pulldown")
    digital = {name: f"{prefix}_d_{name}" for name in names}
    digital.update(tied)

    # controller
    inputs = " ".join(digital[name] for name in inputs_order)
    outputs = " ".join(f"{prefix}_d_{name}" for name in outputs_order)
    lines.append(f"a{prefix} [{inputs}] [{outputs}] null {prefix}_cosim")

    # output bridges
    analog_outputs = [f"{prefix}_{name}" if name.startswith("state") else name for name in OUTPUTS]
    if clock is not None:
        analog_outputs.append(clock[1])
    lines.append(f"a{prefix}_out [{outputs}] [{' '.join(analog_outputs)}] {prefix}_dac")

    lines += [
        f".model {prefix}_cosim d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay={OUTPUT_DELAY:.6g}",
        f".model {prefix}_adc adc_bridge in_low={dvdd / 2:.6g} in_high={dvdd / 2:.6g} "
        f"rise_delay={INPUT_DELAY:.6g} fall_delay={INPUT_DELAY:.6g}",
        f".model {prefix}_dac dac_bridge out_low=0 out_high={dvdd:.6g} out_undef={dvdd / 2:.6g} "
        f"t_rise={EDGE:.6g} t_fall={EDGE:.6g}",
        f".model {prefix}_pullup d_pullup",
        f".model {prefix}_pulldown d_pulldown",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compile the relock control for d_cosim.")
    parser.add_argument("folder", type=Path, help="build folder for the .vvp")
    arguments = parser.parse_args(argv)
    print(build(arguments.folder))
    return 0


if __name__ == "__main__":
    sys.exit(main())
