#!/usr/bin/env python3

import argparse
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic"
CORNERS = ("tt", "ss_hot", "ff_cold")
CASES = ("cold_start_n16", "cold_start_n24", "cold_start_n20", "rate_change", "reference_pause",
         "relock_timeout", "calibration_pause", "search_tie", "calibration_fails", "writes_and_reset")
TOP = "faiplace_logic_bench"
SEED = 1
RESULTS = ("pass", "fail")
FIGURES = ("relock_settle", "nstep_settle")  # printed as NAME_max, the largest over cases and corners
COUNT = re.compile(r"^([A-Za-z_]\w*) = (\d+)$")


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# OUTPUT OF THE RUNS

def read_count(text, name):
    """The count on the one line "name = N" of a run's output; a missing, repeated or garbled line raises."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(name)]
    if len(lines) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(lines)}")
    match = COUNT.match(lines[0])
    if not match or match.group(1) != name:
        raise BenchError(f"garbled line {lines[0]!r}")
    return int(match.group(2))


def read_checks(path, corner):
    """Checks and figures that one corner's run recorded.

    Each check has its case, name, result and detail, and each figure its case, name, whole value
    and detail.
    """
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise BenchError(f"checks of {corner} can't be read: {error}") from None
    if not isinstance(record, dict) or set(record) != {"checks", "figures"}:
        raise BenchError(f"checks of {corner} are not a record of checks and figures")
    items, figures = record["checks"], record["figures"]
    if not isinstance(items, list) or not items or not isinstance(figures, list):
        raise BenchError(f"checks of {corner} hold no list of checks")
    for item in items:
        if not (isinstance(item, dict) and item.get("corner") == corner
                and all(isinstance(item.get(key), str) for key in ("case", "check", "detail"))
                and item.get("result") in RESULTS):
            raise BenchError(f"garbled check of {corner}: {item!r}")
    for item in figures:
        if not (isinstance(item, dict) and item.get("corner") == corner and item.get("case") in CASES
                and item.get("figure") in FIGURES and isinstance(item.get("detail"), str)
                and type(item.get("value")) is int and item["value"] >= 0):
            raise BenchError(f"garbled figure of {corner}: {item!r}")
    ran = {item["case"] for item in items if item["check"] == "ran"}
    missing = [case for case in CASES if case not in ran]
    if missing:
        raise BenchError(f"cases of {corner} that did not finish: {', '.join(missing)}")
    return items, figures


def largest(figures):
    """The largest value of each figure over cases and corners, with the item that gave it."""
    worst = {}
    for item in figures:
        name = item["figure"]
        if name not in worst or item["value"] > worst[name]["value"]:
            worst[name] = item
    return worst


# RESET TEST

def reset_test(folder):
    source = BENCH / "reset_tb.sv"
    if not source.exists():
        raise BenchError(f"{source.relative_to(ROOT)} is missing")
    image = folder / "reset_tb.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    build = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT), "-o", str(image), *sources, str(source)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"reset test does not compile:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"reset test exited {run.returncode}")
    return read_count(run.stdout, "unknown_outputs")


# CLOSED-LOOP CASES

def runner():
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        from cocotb.runner import get_runner
    return get_runner("icarus")


def closed_loop(folder, corners=CORNERS):
    simulator = runner()
    build = folder / "sim"
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [BENCH / "faiplace_logic_bench.sv"]
    try:
        simulator.build(sources=sources, includes=[ROOT], hdl_toplevel=TOP, build_dir=build,
                        always=True, log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"the logic does not build (see {folder / 'build.log'}): {error}") from None

    checks, figures = [], []
    for corner in corners:
        results = folder / f"checks_{corner}.json"
        results.unlink(missing_ok=True)
        try:
            simulator.test(test_module="test_logic", hdl_toplevel=TOP, build_dir=build, test_dir=BENCH,
                           seed=SEED, results_xml=str(folder / f"results_{corner}.xml"),
                           extra_env={"LOGIC_CORNER": corner, "LOGIC_RESULTS": str(results),
                                      "LOGIC_TRACES": str(folder / "traces")},
                           log_file=folder / f"run_{corner}.log")
        except (RuntimeError, SystemExit) as error:
            raise BenchError(f"the run at {corner} stopped (see {folder / f'run_{corner}.log'}): {error}") from None
        corner_checks, corner_figures = read_checks(results, corner)
        checks += corner_checks
        figures += corner_figures
    return checks, figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="run this corner only, while designing (all three by default)")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "runs" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    if not (ROOT / "rtl" / "faiplace_logic.sv").exists():
        print("run_logic: rtl/faiplace_logic.sv is missing", file=sys.stderr)
        return 1

    try:
        unknown = reset_test(folder)
        checks, figures = closed_loop(folder, tuple(arguments.corner or CORNERS))
    except BenchError as error:
        print(f"run_logic: {error}", file=sys.stderr)
        print(f"cpu_seconds = {cpu_seconds():.1f}", file=sys.stderr)
        return 1

    missed = [item for item in checks if item["result"] != "pass"]
    for item in missed:
        print(f"{item['result']}: {item['corner']} {item['case']}.{item['check']}: {item['detail']}", file=sys.stderr)
    print(f"checks = {len(checks)}", file=sys.stderr)

    # Relock dynamics of the model's plant, printed for the model bench's rows to be read against.
    # A value of 1000 and above is a run that never settled (1000 plus its length).
    for item in figures:
        print(f"figure: {item['corner']} {item['case']}.{item['figure']} = {item['value']}: {item['detail']}",
              file=sys.stderr)
    worst = largest(figures)
    for name in FIGURES:
        if name not in worst:
            print(f"{name}_max: no case measured it", file=sys.stderr)
    print(f"cpu_seconds = {cpu_seconds():.1f}", file=sys.stderr)
    print(f"failures = {len(missed)}")
    print(f"unknown_outputs = {unknown}")
    for name in FIGURES:
        if name in worst:
            print(f"{name}_max = {worst[name]['value']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
