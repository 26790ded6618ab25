#!/usr/bin/env python3

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SLIPS = ROOT / "tests" / "faults" / "logic_slips"
SCRATCH = ROOT / "build" / "slips"
FAILED_CHECK = re.compile(r"^fail: (\S+) (\S+?)\.(\S+): ")
COUNT = re.compile(r"^(failures|unknown_outputs) = (\d+)$", re.MULTILINE)
BUILD_MESSAGE = re.compile(r"error", re.IGNORECASE)


class SlipError(RuntimeError):
    pass


# SCRATCH COPY

def project_files():
    listing = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "-z"], cwd=ROOT,
                             capture_output=True, text=True)
    if listing.returncode != 0:
        raise SlipError(f"git ls-files failed: {listing.stderr.strip()}")
    return [name for name in listing.stdout.split("\0") if name and (ROOT / name).is_file()]


def copy_project(folder):
    if folder.exists():
        shutil.rmtree(folder)
    for name in project_files():
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)


def apply(patch, folder):
    run = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=folder,
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise SlipError(f"{patch.name} does not apply: {(run.stdout + run.stderr).strip()}")


# RUNS

def build(folder, log):
    run = subprocess.run(["make", "build", f"PYTHON={sys.executable}"], cwd=folder, capture_output=True, text=True)
    text = run.stdout + run.stderr
    log.write_text(text)
    if run.returncode == 0:
        return None
    lines = [line.strip() for line in text.splitlines() if line.startswith("ERROR")]
    lines += [line.strip() for line in text.splitlines() if BUILD_MESSAGE.search(line)]
    return lines[0] if lines else f"make build exited {run.returncode}"


def bench(folder, log):
    """Failed checks of the logic bench in the copy, as 'case.check' with the corners that failed it."""
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    run = subprocess.run([sys.executable, "benches/run_logic.py"], cwd=folder, capture_output=True, text=True,
                         env=environment)
    log.write_text(run.stdout + "\n" + run.stderr)
    counts = dict((name, int(value)) for name, value in COUNT.findall(run.stdout))
    if run.returncode != 0 or set(counts) != {"failures", "unknown_outputs"}:
        last = run.stderr.strip().splitlines()[-2:] if run.stderr.strip() else ["no output"]
        return [f"bench stopped (exit {run.returncode}): {' '.join(last)}"]
    failed = {}
    for line in run.stderr.splitlines():
        match = FAILED_CHECK.match(line)
        if match:
            corner, case, check = match.groups()
            failed.setdefault(f"{case}.{check}", []).append(corner)
    found = [f"{name} ({', '.join(corners)})" for name, corners in failed.items()]
    if counts["unknown_outputs"]:
        found.append(f"unknown_outputs = {counts['unknown_outputs']}")
    if counts["failures"] and not failed:
        found.append(f"failures = {counts['failures']}")
    return found


def run_slip(patch):
    folder = SCRATCH / patch.stem
    project = folder / "project"
    copy_project(project)
    apply(patch, project)
    message = build(project, folder / "build.log")
    if message is not None:
        return "make build", [message]
    failed = bench(project, folder / "logic.log")
    return ("logic bench", failed) if failed else ("missed", [])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--slip", action="append", help="run this patch only (its name without .patch)")
    arguments = parser.parse_args(argv)
    patches = sorted(SLIPS.glob("*.patch"))
    if arguments.slip:
        patches = [patch for patch in patches if patch.stem in arguments.slip]
    if not patches:
        print(f"run_slips: no patch in {SLIPS.relative_to(ROOT)}", file=sys.stderr)
        return 1

    rows = []
    for patch in patches:
        print(f"== {patch.stem}", flush=True)
        try:
            caught, found = run_slip(patch)
        except SlipError as error:
            print(f"run_slips: {error}", file=sys.stderr)
            return 1
        print(f"{patch.stem}: {caught}" + (f": {found[0]}" if found else ""), flush=True)
        rows.append((patch.stem, caught, found))

    # The table as doc/logic_bench.md lists it
    print()
    print("| Slip | Caught by | Failing check or build message |")
    print("|---|---|---|")
    for name, caught, found in rows:
        print(f"| {name} | {caught} | {'; '.join(found) if found else ''} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
