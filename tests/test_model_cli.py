import re
from pathlib import Path

import pytest

from model import calibration, run, sweeps

FIGURE = re.compile(r"^([A-Za-z_][\w.]*) = ([-+0-9.eE]+)$")
CASES = Path(__file__).parent / "cases"


def figures(text):
    lines = text.strip().splitlines()
    assert lines and all(FIGURE.match(line) for line in lines), text
    return {FIGURE.match(line)[1]: float(FIGURE.match(line)[2]) for line in lines}


def test_dr6_sweep(capsys):
    assert sweeps.main(["dr6"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["radius_sample_p0ps"] < 1e-4
    assert 0.01 < values["radius_sample_m500ps"] < 0.2
    assert 0.01 < values["radius_sample_p500ps"] < 0.2
    assert values["radius_duty_40pct"] == values["radius_duty_60pct"] == values["radius_sample_p0ps"]
    assert values["radius_falling_edge_duty_40pct"] > 0.05
    assert values["radius_max"] == max(values["radius_sample_m500ps"], values["radius_sample_p500ps"])


def test_dr1_sweep(capsys):
    assert sweeps.main(["dr1"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["radius_loop_gain_100pct"] < 1e-4
    assert values["radius_loop_gain_80pct"] > values["radius_loop_gain_90pct"] > 0.05
    assert values["radius_max"] < 0.33


def test_run_with_bench_files(tmp_path, capsys):
    trajectory = tmp_path / "phase.csv"
    benches = [str(CASES / f"model_{name}.json") for name in ("pump", "ring", "relock")]
    assert run.main(["--params", *benches, "--print", "--csv", str(trajectory)]) == 0
    values = figures(capsys.readouterr().out)
    for name in ("k1_ns_per_v", "k2_ns_per_v", "relock_pump_a", "pole_radius_max",
                 "relock_settle_cycles", "nstep_settle_cycles", "nstep_overshoot_pct"):
        assert name in values
    assert values["k1_ns_per_v"] == pytest.approx(1.664, rel=0.01)
    assert values["relock_settle_cycles"] <= 24
    assert values["nstep_settle_cycles"] <= 16
    assert len(trajectory.read_text().splitlines()) == 65


def test_run_with_missing_key_fails(tmp_path, capsys):
    benches = [str(CASES / f"model_{name}.json") for name in ("pump", "ring")]
    assert run.main(["--params", *benches, "--print"]) == 2
    assert "c1_f" in capsys.readouterr().err


def test_count_gain_error():
    from model.params import LoopParams
    # 8 DAC steps either side is 0.0945 V, 38.7 fb counts apart in 1024 cycles
    assert calibration.count_gain_error(LoopParams(), 8) == pytest.approx(2 / 38.698, rel=1e-3)
    assert calibration.count_gain_error(LoopParams(), 16) == pytest.approx(1 / 38.698, rel=1e-3)


def test_accuracy_scan_finds_each_edge():
    # passes from -23 % to +31 %, in 1 % steps after a 5 % scan
    def window(low, high):
        return lambda error: low - 1e-9 <= error <= high + 1e-9
    assert sweeps._reach(window(-0.23, 0.31), 0.05, 0.01, 0.5) == pytest.approx([-0.23, 0.31])
    assert sweeps._reach(window(-0.04, 0.5), 0.05, 0.01, 0.5) == pytest.approx([-0.04, 0.5])
    assert sweeps._reach(window(-0.27, 0.13), 0.1, 0.02, 0.4) == pytest.approx([-0.26, 0.12])
    assert sweeps._reach(lambda error: False) == [0.0, 0.0]


def test_dr7_sweep(capsys):
    assert sweeps.main(["dr7"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["radius_delay_gain_100pct"] < 1e-4
    assert values["radius_delay_gain_130pct"] > values["radius_delay_gain_120pct"] > 0.5
    assert values["settle_cycles_delay_gain_100pct"] <= 24
    assert values["settle_cycles_delay_gain_130pct"] > 24


def test_dr3_sweep(capsys):
    assert sweeps.main(["dr3"]) == 0
    values = figures(capsys.readouterr().out)
    # one count in 1024 cycles at N = 22 is 5.37 mV, and half a DAC step 5.91 mV
    assert values["nstep_up_preset_error_mv"] == pytest.approx(11.28, abs=0.01)
    assert values["nstep_up_settle_cycles"] <= 16 and values["nstep_down_settle_cycles"] <= 16
    assert abs(values["nstep_up_lock_high_error_mhz_00"]) < 10
    assert values["lost_lock_cycle"] > 0
