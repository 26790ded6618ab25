#!/usr/bin/env python3
"""Sampled loop model at one corner, from the blocks measured here on transistors."""

import argparse
import json
import re
import resource
import subprocess
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loopblocks  # noqa: E402
import spicerun  # noqa: E402
from measure import model as model_figures  # noqa: E402
from model import loop, transient  # noqa: E402
from model.params import ParameterError  # noqa: E402

N = 20
N_STEP = (20, 22)
PHASE_STEPS_S = (2e-9, -2e-9)  # 90 degrees, reference late and early
CYCLES = 64
FOLLOWERS = ("run_noise.py", "run_spur.py", "run_calibration.py")  # runs that take this bench's block figures
FIGURE = re.compile(r"^\s*[A-Za-z_][\w.]*\s*=\s*[-+0-9.eE]+\s*$")


def limit_spice_jobs(jobs):
    """Let at most jobs ngspice runs go at once, whatever the block stage's own pool."""
    gate = threading.BoundedSemaphore(jobs)
    run_timed = spicerun.run_timed

    def gated(deck, folder):
        with gate:
            return run_timed(deck, folder)

    spicerun.run_timed = gated


def cpu_seconds():
    """This process, its threads and every child it has waited for, ngspice included."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# MODEL AT THE CORNER

def relock(params, codes):
    """90 degree relock of each sign at the calibrated codes, and the worst settling."""
    results = [transient.phase_step(params, codes["model_codes"], step, CYCLES, gear_step=codes["gear_step"])
               for step in PHASE_STEPS_S]
    return int(model_figures.worst([result.settle_cycles for result in results])), results


# RUNS THAT FOLLOW

def follow(script, blocks):
    """Run one follower on the block figures and hand its figures on unchanged."""
    path = Path(__file__).resolve().parent / script
    if not path.exists():
        print(f"run_model: {script} is not in benches/, its figures are not measured", file=sys.stderr)
        return True
    done = subprocess.run([sys.executable, str(path), "--blocks", str(blocks)], cwd=spicerun.ROOT,
                          capture_output=True, text=True)
    sys.stderr.write(done.stderr)
    for line in done.stdout.splitlines():
        if FIGURE.match(line):
            print(line.strip())
    if done.returncode != 0:
        print(f"run_model: {script} exited {done.returncode}", file=sys.stderr)
    return done.returncode == 0


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--blocks", type=Path, help="block figures of an earlier run, while designing")
    parser.add_argument("--spice-jobs", type=int, help="most ngspice runs at once in the block stage")
    arguments = parser.parse_args(argv)
    if arguments.spice_jobs:
        limit_spice_jobs(arguments.spice_jobs)
    folder = spicerun.run_folder("model")

    # BLOCKS
    blocks = json.loads(arguments.blocks.read_text()) if arguments.blocks else loopblocks.measure(N, ring_control=False)
    blocks_path = folder / "blocks.json"
    blocks_path.write_text(json.dumps(blocks, indent=1))
    codes = loopblocks.codes(blocks, N)
    params = codes["params"]
    if params.defaulted:
        print("run_model: nominal values used for " + ", ".join(params.defaulted), file=sys.stderr)

    # MODEL
    relock_settle, relock_results = relock(params, codes)
    nstep_settle, nstep_overshoot, preset_error_v, nstep_results = transient.calibrated_n_step(
        params, *N_STEP, CYCLES)
    nstep_codes = loop.best_codes(params.scaled(n=N_STEP[1]), loop.design_relock(params.scaled(n=N_STEP[1])))
    cpu = cpu_seconds()

    figures = {
        "nstep_settle_cycles": nstep_settle,
        "nstep_overshoot_pct": nstep_overshoot,
        "relock_settle_cycles": relock_settle,
        "relock_settle_cycles_ref_late": relock_results[0].settle_cycles,
        "relock_settle_cycles_ref_early": relock_results[1].settle_cycles,
        "nstep_preset_error_mv": 1e3 * preset_error_v,
        "k1_code": codes["k1"],
        "k2_code": codes["k2"],
        "boost_code": codes["boost"],
        "icp_code": codes["icp"],
        "gear_step": codes["gear_step"],
        "vr_code": codes["vr_code"],
        "band": codes["band"],
        "nstep_k1_code": nstep_codes.k1,
        "nstep_k2_code": nstep_codes.k2,
        "nstep_boost_code": nstep_codes.boost,
        "nstep_icp_code": nstep_codes.icp,
        "pole_radius_codes": loop.code_radius(params, codes["model_codes"]),
        "cpu_minutes": cpu / 60,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")

    record = {"figures": figures, "defaulted": list(params.defaulted),
              "relock_phase_s": [list(map(float, result.trajectory.phase)) for result in relock_results],
              "nstep_frequency_hz": [list(map(float, result.frequency_hz)) for result in nstep_results]}
    (folder / "model.json").write_text(json.dumps(record, indent=1))
    (folder / "relock_ref_late.csv").write_text(relock_results[0].trajectory.csv())

    # JITTER AND SPUR ESTIMATES, CALIBRATION STEP
    followed = [follow(script, blocks_path) for script in FOLLOWERS]
    return 0 if all(followed) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SpiceError, ParameterError, loop.DesignError, transient.SimulationError) as error:
        print(f"run_model: {error}", file=sys.stderr)
        sys.exit(1)
