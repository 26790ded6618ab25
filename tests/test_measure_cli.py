import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import cli

ROOT = Path(__file__).resolve().parent.parent
PULSE_DECK = ROOT / "tests" / "cases" / "pulse_pair.cir"
T = 8e-9
EDGE = 30e-12
CYCLES = 40
START = 20e-9  # first reference edge, also the phase step


def pulses(rising, high=1.2):
    """Corner points of a clock that rises at each time given and stays high for T/4."""
    time, values = [0.0], [0.0]
    assert np.all(np.diff(rising) > T / 4 + EDGE)
    for edge in rising:
        for corner, value in ((edge - EDGE / 2, 0.0), (edge + EDGE / 2, high),
                              (edge + T / 4 - EDGE / 2, high), (edge + T / 4 + EDGE / 2, 0.0)):
            time.append(corner)
            values.append(value)
    return np.array(time), np.array(values)


def loop_file(folder, error):
    reference = START + T * np.arange(CYCLES)
    ref_time, ref_values = pulses(reference)
    fb_time, fb_values = pulses(reference + error)
    time = np.union1d(ref_time, fb_time)
    time = np.union1d(time, [START + T * (CYCLES + 0.5)])
    columns = [time, np.interp(time, ref_time, ref_values), np.interp(time, fb_time, fb_values),
               np.full(len(time), -12e-3), np.full(len(time), -2e-3)]
    path = folder / "loop.txt"
    columns.append(np.full(len(time), 2.5))
    header = "time v(ref_in) v(fb) i(vavdd) i(vdvdd) v(avdd)"
    np.savetxt(path, np.column_stack(columns), header=header, comments="", fmt="%.12e")
    return path


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines()}


def test_loop_figures(tmp_path, capsys):
    # A 2 ns step that halves every cycle settles to 37 ps on cycle 8.
    error = 37e-12 + 2e-9 * 0.5 ** np.arange(CYCLES)
    path = loop_file(tmp_path, error)
    model = tmp_path / "model.txt"
    model_response = error.copy()
    model_response[3] -= 100e-12
    np.savetxt(model, model_response)
    status = cli.main(["loop", str(path), "--reference", "v(ref_in)", "--feedback", "v(fb)",
                       "--level", "0.6", "--hysteresis", "0.2", "--step-time", str(START),
                       "--supply", "avdd=v(avdd):i(vavdd)", "--supply", "dvdd=1.2:i(vdvdd)",
                       "--model", str(model), "--step", "2e-9"])
    values = figures(capsys.readouterr().out)
    assert status == 0
    assert values["loop.settle_cycles"] == 8
    assert values["loop.residual_ps"] == pytest.approx(0, abs=0.01)
    assert values["loop.power_mw"] == pytest.approx(2.5 * 12 + 1.2 * 2, rel=1e-6)
    assert values["loop.agreement_pct"] == pytest.approx(5, rel=1e-4)


def test_loop_against_ideal_reference(tmp_path, capsys):
    path = loop_file(tmp_path, np.full(CYCLES, 37e-12))
    status = cli.main(["loop", str(path), "--period", str(T), "--first", str(START),
                       "--feedback", "fb", "--level", "0.6", "--phase-out",
                       str(tmp_path / "phase.txt")])
    values = figures(capsys.readouterr().out)
    assert status == 0
    assert values["loop.settle_cycles"] == 0
    np.testing.assert_allclose(np.loadtxt(tmp_path / "phase.txt"), 37e-12, atol=1e-15)


@pytest.mark.parametrize("reference, feedback, sign", [("ref", "fb", 1), ("fb", "ref", -1)])
def test_ngspice_clock_pair(tmp_path, capsys, reference, feedback, sign):
    done = subprocess.run(["ngspice", "-b", str(PULSE_DECK)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    phase = tmp_path / "phase.txt"
    status = cli.main(["loop", str(tmp_path / "pulse_pair.raw"), "--reference", reference,
                       "--feedback", feedback, "--level", "0.6", "--hysteresis", "0.2",
                       "--supply", "avdd=2.5:i(vdd)", "--phase-out", str(phase)])
    values = figures(capsys.readouterr().out)
    assert status == 0
    np.testing.assert_allclose(np.loadtxt(phase), sign * 37e-12, atol=0.01e-12)
    assert len(np.loadtxt(phase)) == 20
    assert values["loop.settle_cycles"] == 0
    assert values["loop.power_mw"] == pytest.approx(6.25, rel=1e-6)


def test_edges_command(tmp_path, capsys):
    path = loop_file(tmp_path, np.zeros(CYCLES))
    assert cli.main(["edges", str(path), "v(ref_in)", "--level", "0.6"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["edges.count"] == CYCLES
    assert values["edges.period_ps"] == pytest.approx(8000, rel=1e-9)


def test_missing_edge_fails(tmp_path, capsys):
    error = np.full(CYCLES, 37e-12)
    error[10] = 4.5e-9  # nearer the next reference edge than its own
    path = loop_file(tmp_path, error)
    status = cli.main(["loop", str(path), "--reference", "ref_in", "--feedback", "fb",
                       "--level", "0.6"])
    assert status == 1
    assert "cycle slip" in capsys.readouterr().err


def test_missing_file_and_vector_fail(tmp_path, capsys):
    assert cli.main(["edges", str(tmp_path / "absent.txt"), "fb"]) == 1
    path = loop_file(tmp_path, np.zeros(CYCLES))
    assert cli.main(["edges", str(path), "v(clk)"]) == 1
    assert "no vector" in capsys.readouterr().err


def test_garbled_model_fails(tmp_path, capsys):
    path = loop_file(tmp_path, np.full(CYCLES, 37e-12))
    model = tmp_path / "model.txt"
    model.write_text("0.0\nnot a number\n")
    status = cli.main(["loop", str(path), "--reference", "ref_in", "--feedback", "fb",
                       "--level", "0.6", "--model", str(model), "--step", "2e-9"])
    assert status == 1
    assert capsys.readouterr().err.startswith("measure: ")


def test_module_entry(tmp_path):
    path = loop_file(tmp_path, np.zeros(CYCLES))
    done = subprocess.run([sys.executable, "-m", "measure", "edges", str(path), "fb",
                           "--level", "0.6"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "edges.count = 40" in done.stdout
