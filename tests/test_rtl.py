import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
TESTBENCH = ROOT / "tests" / "rtl" / "faiplace_relock_tb.sv"
LOGIC_TESTBENCH = ROOT / "tests" / "rtl" / "faiplace_logic_tb.sv"
ARITHMETIC_TESTBENCH = ROOT / "tests" / "rtl" / "faiplace_arithmetic_tb.sv"
RESET_TEST = ROOT / "benches" / "logic" / "reset_tb.sv"
LATCHES = "t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_* t:$_SR_*"
UNRESET = ("t:$_DFF_P_ t:$_DFF_N_ t:$_DFFE_PP_ t:$_DFFE_PN_ t:$_DFFE_NP_ t:$_DFFE_NN_ "
           "t:$_SDFF_* t:$_SDFFE_* t:$_SDFFCE_* t:$_ALDFF_* t:$_ALDFFE_*")

# Loaded by path under its own name, because "build" is also the name of a PyPI package.
_spec = importlib.util.spec_from_file_location("faiplace_cosim_build", ROOT / "benches" / "cosim" / "build.py")
build = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(build)


def run(command, cwd=ROOT):
    return subprocess.run(command, capture_output=True, text=True, cwd=cwd)


# TESTBENCH

@pytest.mark.parametrize("settle_cycles", [2, 1])
def test_testbench(tmp_path, settle_cycles):
    compiled = tmp_path / "tb.vvp"
    result = run(["iverilog", "-g2012", "-Wall", f"-Pfaiplace_relock_tb.SETTLE_CYCLES={settle_cycles}",
                  "-o", str(compiled), *SOURCES, str(TESTBENCH)])
    assert result.returncode == 0, result.stderr
    assert "warning" not in result.stderr.lower(), result.stderr
    result = run(["vvp", "-n", str(compiled)])
    assert result.returncode == 0, result.stderr
    closing = re.findall(r"^(\d+) passed, (\d+) failed$", result.stdout, re.M)
    assert len(closing) == 1, result.stdout
    passed, failed = map(int, closing[0])
    assert failed == 0, result.stdout
    assert passed > 250, result.stdout


# SYNTHESIS

def test_synthesis_has_no_latch():
    script = ("read_slang -I . --top faiplace_relock rtl/*.sv; synth -top faiplace_relock; check -assert; "
              f"select -assert-none {LATCHES}; select -assert-none {UNRESET}; select -assert-min 60 t:$_DFF*")
    result = run(["yosys", "-p", script])
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    assert "Latch inferred" not in result.stdout


def test_lint():
    result = run(["verilator", "--lint-only", "-Wall", "--top-module", "faiplace_relock", *SOURCES])
    assert result.returncode == 0, result.stdout + result.stderr
    assert "%Warning" not in result.stderr, result.stderr


# WHOLE LOGIC

def test_logic_lint():
    result = run(["verilator", "--lint-only", "-Wall", "--top-module", "faiplace_logic", *SOURCES])
    assert result.returncode == 0, result.stdout + result.stderr
    assert "%Warning" not in result.stderr, result.stderr


def test_logic_synthesis_has_no_latch():
    script = ("read_slang -I . --top faiplace_logic rtl/*.sv; synth -top faiplace_logic; check -assert; "
              f"select -assert-none {LATCHES}; select -assert-none {UNRESET}; select -assert-min 1500 t:$_DFF*; "
              "select -assert-count 3 t:$_DFF_N*")
    result = run(["yosys", "-p", script])
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    assert "Latch inferred" not in result.stdout


def test_build_sees_a_missing_reset(tmp_path):
    # make build on a copy whose active V_R code has no reset must stop at the logic's synthesis.
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    (tmp_path / "benches" / "cosim").mkdir(parents=True)
    shutil.copy(ROOT / "benches" / "cosim" / "build.py", tmp_path / "benches" / "cosim" / "build.py")
    sequencer = tmp_path / "rtl" / "faiplace_sequencer.sv"
    text = sequencer.read_text()
    assert text.count("      vr_active    <= 7'd64;\n") == 1
    sequencer.write_text(text.replace("      vr_active    <= 7'd64;\n", ""))
    result = run(["make", "build", f"PYTHON={sys.executable}"], cwd=tmp_path)
    assert result.returncode != 0, result.stdout[-3000:]
    log = (tmp_path / "build" / "rtl" / "faiplace_logic_synth.log.part").read_text()
    assert "Assertion failed: selection is not empty: t:$_DFF_P_" in log, log[-3000:]
    assert not (tmp_path / "build" / "rtl" / "faiplace_logic_synth.log").exists()


def reset_test(folder, sources):
    compiled = folder / "reset.vvp"
    result = run(["iverilog", "-g2012", "-Wall", "-s", "reset_tb", "-o", str(compiled), *sources, str(RESET_TEST)],
                 cwd=folder)
    assert result.returncode == 0, result.stderr
    assert "warning" not in result.stderr.lower(), result.stderr
    result = run(["vvp", "-n", str(compiled)], cwd=folder)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_reset_test(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    output = reset_test(tmp_path, sorted(str(path) for path in (tmp_path / "rtl").glob("*.sv")))
    assert output == "unknown_outputs = 0\n", output


def test_reset_test_sees_a_missing_reset(tmp_path):
    # The active V_R code has no reset here, so vr_code stays unknown after reset.
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    sequencer = tmp_path / "rtl" / "faiplace_sequencer.sv"
    text = sequencer.read_text()
    assert text.count("      vr_active    <= 7'd64;\n") == 1
    sequencer.write_text(text.replace("      vr_active    <= 7'd64;\n", ""))
    output = reset_test(tmp_path, sorted(str(path) for path in (tmp_path / "rtl").glob("*.sv")))
    assert output == "unknown_outputs = 1\n", output


@pytest.fixture(scope="module")
def logic_run(tmp_path_factory):
    compiled = tmp_path_factory.mktemp("logic") / "tb.vvp"
    result = run(["iverilog", "-g2012", "-Wall", "-s", "faiplace_logic_tb", "-o", str(compiled), *SOURCES,
                  str(LOGIC_TESTBENCH)])
    assert result.returncode == 0, result.stderr
    assert "warning" not in result.stderr.lower(), result.stderr
    result = run(["vvp", "-n", str(compiled)])
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_logic_testbench(logic_run):
    closing = re.findall(r"^(\d+) passed, (\d+) failed$", logic_run, re.M)
    assert len(closing) == 1, logic_run
    passed, failed = map(int, closing[0])
    assert failed == 0, logic_run
    assert passed > 250, logic_run


def test_arithmetic_testbench(tmp_path):
    compiled = tmp_path / "arithmetic.vvp"
    result = run(["iverilog", "-g2012", "-Wall", "-s", "faiplace_arithmetic_tb", "-o", str(compiled),
                  "rtl/faiplace_multiply.sv", "rtl/faiplace_divide.sv", str(ARITHMETIC_TESTBENCH)])
    assert result.returncode == 0, result.stderr
    assert "warning" not in result.stderr.lower(), result.stderr
    result = run(["vvp", "-n", str(compiled)])
    assert result.returncode == 0, result.stderr
    assert re.findall(r"^(\d+) passed, (\d+) failed$", result.stdout, re.M) == [("1226", "0")], result.stdout


def test_logic_codes_match_model(logic_run):
    from model.calibration import CalibrationCounts, codes_from_counts

    pattern = (r"^calibration (\w+) n = (\d+) ring = (\d+) (\d+) (\d+) preset = (\d+) pump = (-?\d+) "
               r"delay = (\d+) (\d+)$")
    runs = re.findall(pattern, logic_run, re.M)
    codes = dict((name, dict(zip(("icp", "boost", "k1", "k2", "vr"), map(int, values))))
                 for name, *values in re.findall(r"^codes (\w+) icp = (-?\d+) boost = (-?\d+) k1 = (-?\d+) "
                                                 r"k2 = (-?\d+) vr = (-?\d+)$", logic_run, re.M))
    assert len(runs) == 2 and set(codes) == {name for name, *_ in runs}, logic_run
    for name, n, low, mid, high, preset, pump, delay_low, delay_high in runs:
        counts = CalibrationCounts(ring=(int(low), int(mid), int(high)), preset=int(preset), pump=int(pump),
                                   delay=(int(delay_low), int(delay_high)))
        model = codes_from_counts(counts, int(n))
        for field, value in codes[name].items():
            assert abs(value - getattr(model, field)) <= 1, (name, field, value, model)


# SNIPPET

def test_snippet_ties_codes(tmp_path):
    text = build.controller_text(tmp_path / "x.vvp", k1=-13, k2=5, boost=63, gear_step=1, vr_from_dac=0,
                                 request_at=40e-9)
    instance = next(line for line in text.splitlines() if line.startswith("arelock_ctl ["))
    inputs = instance.split("[")[1].split("]")[0].split()
    assert len(inputs) == len(build.INPUTS) == 26
    tied = dict(zip(build.INPUTS, inputs))
    assert [tied[f"k1_preset{bit}"] for bit in range(5, -1, -1)] == [
        "relock_ctl_" + ("one" if bit == "1" else "zero") for bit in "110011"]
    assert [tied[f"k2_preset{bit}"] for bit in range(5, -1, -1)] == [
        "relock_ctl_" + ("one" if bit == "1" else "zero") for bit in "000101"]
    assert {tied[f"boost_preset{bit}"] for bit in range(6)} == {"relock_ctl_one"}
    assert {tied[f"gear_step{bit}"] for bit in range(3)} == {"relock_ctl_zero"}
    assert tied["vr_from_dac"] == "relock_ctl_zero"
    assert tied["ref_clk"] == "relock_ctl_d_ref_clk"
    outputs = next(line for line in text.splitlines() if line.startswith("arelock_ctl_out"))
    assert outputs.split("[")[2].split("]")[0].split()[:8] == [
        "preset", "pfd_rst", "engage", "relock", "gear", "retake", "vr_sel", "k1_5"]


@pytest.mark.parametrize("change", [dict(k1=32), dict(k2=-33), dict(boost=64), dict(boost=-1),
                                    dict(gear_step=0), dict(gear_step=9)])
def test_snippet_refuses_bad_codes(tmp_path, change):
    arguments = dict(k1=0, k2=0, boost=0, gear_step=1, request_at=40e-9)
    arguments.update(change)
    with pytest.raises(ValueError):
        build.controller_text(tmp_path / "x.vvp", **arguments)


def test_snippet_needs_a_request(tmp_path):
    with pytest.raises(ValueError):
        build.controller_text(tmp_path / "x.vvp", k1=0, k2=0, boost=0, gear_step=1, relock_req=None)


def test_snippet_request_after_reset(tmp_path):
    with pytest.raises(ValueError):
        build.controller_text(tmp_path / "x.vvp", k1=0, k2=0, boost=0, gear_step=1, relock_req=None,
                              request_at=10e-9, reset_release=20e-9)
    text = build.controller_text(tmp_path / "x.vvp", k1=0, k2=0, boost=0, gear_step=1, relock_req=None,
                                 request_at=48e-9, reset_release=20e-9)
    assert "vrelock_ctl_request relock_ctl_request 0 pwl(0 0 4.8e-08 0" in text
    # a falling edge of rst_n just after the start, then low until the release
    assert "vrelock_ctl_reset relock_ctl_reset 0 pwl(0 0 5e-11 1.2 2.5e-10 1.2 3e-10 0 2e-08 0 2.005e-08 1.2)" in text


# D_COSIM

def test_cosim_sequence():
    result = run([sys.executable, "benches/cosim/run_cosim.py"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert "cosim_locked_cycle = 25" in result.stdout
