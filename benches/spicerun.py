"""Run one ngspice deck in its own folder, with the corner's models and the project's cells."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"

# CORNERS FOR HAND RUNS
# signoff hands command benches their header in SIGNOFF_HEADER. Hand runs and the
# crossings outside sign-off (slow and cold, fast and hot at low supply) use this table.
CORNERS = {
    "tt": dict(mos="tt", res="typ", cap="typ", hbt="typ", dio="tt", temp=27, vdd=2.5, dvdd=1.2),
    "ss_hot": dict(mos="ss", res="wcs", cap="wcs", hbt="wcs", dio="ss", temp=125, vdd=2.375, dvdd=1.14),
    "ff_cold": dict(mos="ff", res="bcs", cap="bcs", hbt="bcs", dio="ff", temp=-40, vdd=2.625, dvdd=1.26),
    "ss_cold": dict(mos="ss", res="wcs", cap="wcs", hbt="wcs", dio="ss", temp=-40, vdd=2.375, dvdd=1.14),
    "ff_hot_low": dict(mos="ff", res="bcs", cap="bcs", hbt="bcs", dio="ff", temp=125, vdd=2.375, dvdd=1.14),
}

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SpiceError(RuntimeError):
    pass


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def supplies():
    """Analog and logic supply and temperature of the current corner."""
    if "SIGNOFF_VDD" in os.environ:
        return (float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_DVDD"]),
                float(os.environ["SIGNOFF_TEMP"]))
    corner = CORNERS[corner_name()]
    return corner["vdd"], corner["dvdd"], corner["temp"]


def header_text(corner=None):
    """Model and corner lines: signoff's own header when it runs us, else the table above."""
    if corner is None and os.environ.get("SIGNOFF_HEADER"):
        return f".include {os.environ['SIGNOFF_HEADER']}\n"
    corner = CORNERS[corner or corner_name()]
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib mos_{corner['mos']}",
        f".lib {MODELS}/cornerMOShv.lib mos_{corner['mos']}",
        f".lib {MODELS}/cornerRES.lib res_{corner['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{corner['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{corner['hbt']}",
        f".lib {MODELS}/cornerDIO.lib dio_{corner['dio']}",
        ".option seed=1 reltol=1e-4",    # as signoff's header, from the [spice] options
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f".param dvdd={corner['dvdd']}",
    ]
    return "\n".join(lines) + "\n"


def cells_text(cells):
    """The cells under test: signoff's netlist when it runs us, else the files in spice/."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return f".include {os.environ['SIGNOFF_NETLIST']}\n"
    return "".join(f".include {ROOT / 'spice' / (cell + '.spice')}\n" for cell in cells)


def write_spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {OSDI / name}" for name in
              ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_folder(name):
    """One folder a run: under SIGNOFF_DIR when signoff runs us, else build/runs."""
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / corner_name())
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(deck, folder):
    """Run deck (text, with its title line) in folder; return the 'name = number' lines it printed.

    Raises SpiceError on a non-zero exit, an ngspice error line or a failed measure. The run's
    length is bounded by the deck's own stop time, and signoff bounds the bench.
    """
    return run_timed(deck, folder)[0]


def run_timed(deck, folder):
    """run(), and the CPU seconds of this ngspice process alone, so that runs side by side stay apart."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / "deck.spice").write_text(deck)
    # The two streams go to separate files, because ngspice's notes on stderr would otherwise split
    # a printed figure in the middle of its line.
    output, errors = folder / "ngspice.out", folder / "ngspice.err"
    with open(output, "w") as stdout, open(errors, "w") as stderr:
        process = subprocess.Popen(["ngspice", "-b", "deck.spice"], cwd=folder, stdout=stdout, stderr=stderr,
                                   stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    log = output.read_text(errors="replace") + errors.read_text(errors="replace")
    output.unlink()
    errors.unlink()
    (folder / "ngspice.log").write_text(log)
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise SpiceError(f"ngspice exited {code} in {folder}")
    bad = [line for line in log.splitlines()
           if re.search(r"\berror\b|failed|timestep too small|singular matrix", line, re.I)
           and "warning" not in line.lower()]
    if bad:
        raise SpiceError(f"ngspice in {folder}: {bad[0].strip()}")
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values, usage.ru_utime + usage.ru_stime


def with_params(text, **values):
    """The deck with the given .param defaults replaced."""
    for name, value in values.items():
        replacement = f"{value:.6g}" if isinstance(value, float) else f"{value}"
        text, count = re.subn(rf"(^\.param\b.*?\b{name}=)(\S+)", rf"\g<1>{replacement}", text, count=1, flags=re.M)
        if count != 1:
            raise SpiceError(f"no .param {name} in the deck")
    return text
