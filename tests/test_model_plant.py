import json
from pathlib import Path

import numpy as np
import pytest

from model.plant import Pins, Plant, PlantError, Ring, pins

CASE = Path(__file__).parent / "cases" / "logic_plant_tt.json"
PERIOD_S = 8e-9
IDLE = dict(preset=1, pfd_rst=1, engage=0, relock=0, gear=1, retake=0, vr_sel=1, force_up=0, osc_en=0,
            bias_en=1, nsel=2, band=7, icp=25, boost=31, ramp=0, k1=0, k2=0, vr_code=64)


@pytest.fixture
def case():
    return json.loads(CASE.read_text())


@pytest.fixture
def plant(case):
    return Plant.from_case(case)


def dac(case, code):
    blocks = case["blocks"]
    return blocks["dac_code0_v"] + code * (blocks["dac_code127_v"] - blocks["dac_code0_v"]) / 127


def ring_hz(case, band, vctrl):
    ring = case["ring"]
    lock = np.asarray(ring["lock_hz"])
    share = np.interp(vctrl, ring["vctrl_v"], (lock - lock[0]) / (lock[-1] - lock[0]))
    return ring["band_low_hz"][band] + share * (ring["band_high_hz"][band] - ring["band_low_hz"][band])


# RING AND PRESET

def test_band_ends_and_shape(case, plant):
    ring = case["ring"]
    for band in (0, 7, 15):
        assert plant.ring.frequency(band, 0.5) == pytest.approx(ring["band_low_hz"][band], rel=1e-12)
        assert plant.ring.frequency(band, 2.0) == pytest.approx(ring["band_high_hz"][band], rel=1e-12)
    lock = ring["lock_band"]
    for vctrl, frequency in zip(ring["vctrl_v"], ring["lock_hz"]):
        assert plant.ring.frequency(lock, vctrl) == pytest.approx(frequency, rel=1e-12)


@pytest.mark.parametrize("nsel, band, code", [(2, 7, 64), (4, 9, 30), (0, 4, 100)])
def test_fb_period_at_a_preset(case, plant, nsel, band, code):
    setting = pins(**dict(IDLE, nsel=nsel, band=band, vr_code=code))
    expected = 2 * (8 + nsel) / ring_hz(case, band, dac(case, code))
    edges = []
    for _ in range(6):
        edges += plant.cycle(setting).feedback_s
    assert np.diff(edges) == pytest.approx(expected, rel=1e-9)
    assert plant.feedback_period_s(setting) == pytest.approx(expected, rel=1e-12)
    assert plant.vc1 == plant.vctrl == pytest.approx(dac(case, code), abs=1e-12)


def test_preset_cycle_has_no_comparison_and_is_wide(plant):
    record = plant.cycle(pins(**IDLE))
    assert record.wide and not record.comparisons
    assert plant.time == pytest.approx(PERIOD_S)


# FORCED PUMP

@pytest.mark.parametrize("icp, cycles", [(25, 1), (50, 3)])
def test_forced_up_charge(case, plant, icp, cycles):
    blocks = case["blocks"]
    plant.cycle(pins(**dict(IDLE, vr_code=40)))
    free = dict(IDLE, preset=0, icp=icp)
    start = plant.vc1
    for _ in range(cycles):
        plant.cycle(pins(**dict(free, force_up=1)))
    for _ in range(8):
        plant.cycle(pins(**free))
    charge = blocks["c1_f"] * (plant.vc1 - start) + blocks["c2_f"] * (plant.vctrl - start)
    expected = blocks["icp_narrow_a"] * icp / blocks["icp_code"] * cycles * PERIOD_S
    assert charge == pytest.approx(expected, rel=1e-3)
    assert plant.static(pins(**free))


def test_forced_up_pushes_through_a_reset_detector(plant):
    plant.cycle(pins(**IDLE))
    start = plant.vctrl
    plant.cycle(pins(**dict(IDLE, preset=0, force_up=1, pfd_rst=1)))
    assert plant.vctrl > start + 0.05


# DETECTOR AND PUMPS

def release(plant, error_s, **changes):
    """One preset cycle, then a relock cycle in which fb meets ref_out error_s late."""
    held = dict(IDLE, vr_code=64, **changes)
    plant.cycle(pins(**held))
    running = pins(**dict(held, preset=0, pfd_rst=0, relock=1))
    plant.place_feedback(plant.time + plant.params.delay_nominal_s + error_s, running)
    return plant.cycle(running)


@pytest.mark.parametrize("late_s, sign", [(300e-12, 1), (-300e-12, -1)])
def test_pulse_sign_moves_vc1_and_vctrl(plant, late_s, sign):
    start = plant.dac(64)
    record = release(plant, late_s)
    assert len(record.comparisons) == 1
    if sign < 0:
        assert record.comparisons[0].error_s == pytest.approx(late_s, abs=1e-15)
    else:
        # the UP pulse speeds the ring up before fb arrives, so fb comes a little early
        assert 0.98 * late_s < record.comparisons[0].error_s < late_s
    assert np.sign(plant.vc1 - start) == sign
    assert np.sign(plant.vctrl - start) == sign

    # relock pump at 31 codes over the pulse less its dead zone, and the narrow pump
    params = plant.params
    width = abs(record.comparisons[0].error_s)
    moved = params.c1_f * (plant.vc1 - start) + params.c2_f * (plant.vctrl - start)
    expected = sign * (params.icp_relock_a * (width - params.relock_dead_zone_s) + params.icp_narrow_a * width)
    assert moved == pytest.approx(expected, rel=0.01)


def test_ramp_scales_relock_pump(plant):
    start = plant.dac(64)
    release(plant, -300e-12)
    full = plant.vc1 - start
    other = Plant.from_case(CASE)
    release(other, -300e-12, ramp=6)
    narrow_only = Plant.from_case(CASE)
    release(narrow_only, -300e-12, boost=0)
    base = narrow_only.vc1 - start
    assert (other.vc1 - start - base) == pytest.approx((full - base) * 2 / 8, rel=0.01)


@pytest.mark.parametrize("error_s, wide", [(60e-12, True), (40e-12, False), (-60e-12, True), (-40e-12, False)])
def test_wide_threshold(plant, error_s, wide):
    record = release(plant, error_s, icp=0, boost=0)
    assert record.wide is wide


def test_no_reference_holds_dn_down_to_compliance(plant):
    params = plant.params
    free = pins(**dict(IDLE, preset=0, pfd_rst=0))
    plant.cycle(pins(**IDLE))
    for _ in range(100):
        record = plant.cycle(free, reference=False)
        assert record.wide and not record.comparisons
    assert plant.vctrl == pytest.approx(params.compliance_low_v - params.compliance_knee_v, abs=0.01)
    assert plant.vctrl < plant.vc1


# V_R AND THE OSCILLATOR

def test_vr_tracks_until_engaged(plant):
    plant.cycle(pins(**dict(IDLE, vr_code=64)))
    assert plant.v_r == plant.dac(64)
    plant.cycle(pins(**dict(IDLE, vr_code=47, engage=1)))
    assert plant.v_r == plant.dac(64)
    plant.cycle(pins(**dict(IDLE, vr_code=47, engage=1, retake=1)))
    assert plant.v_r == plant.dac(47)


@pytest.mark.parametrize("k1, step", [(14, -17), (14, 17), (7, 17)])
def test_oscillator_period(case, plant, k1, step):
    periods = case["blocks"]["osc_period_s"]
    plant.cycle(pins(**dict(IDLE, vr_code=64)))
    running = pins(**dict(IDLE, vr_code=64 + step, engage=1, osc_en=1, k1=k1))
    edges = []
    for _ in range(4):
        edges += plant.cycle(running).oscillator_s
    dv = dac(case, 64 + step) - dac(case, 64)
    x = dv * k1 / 14
    expected = periods["period_s"][0] + (x + 0.2) * (periods["period_s"][1] - periods["period_s"][0]) / 0.4
    assert np.diff(edges) == pytest.approx(expected, rel=1e-9)
    if k1 == 14:
        assert expected == pytest.approx(periods["period_s"][int(step > 0)], rel=0.01)


def test_skip_matches_cycles(plant):
    setting = pins(**dict(IDLE, vr_code=90, band=8))
    other = Plant.from_case(CASE)
    for _ in range(50):
        plant.cycle(setting)
    other.cycle(setting)
    other.skip(49, setting)
    assert other.time == pytest.approx(plant.time, rel=1e-12)
    assert other.count == pytest.approx(plant.count, rel=1e-12)


# GARBLED INPUTS

@pytest.mark.parametrize("change", [
    {"nsel": 5}, {"band": 16}, {"icp": 128}, {"boost": 64}, {"k1": 64}, {"k2": -1}, {"vr_code": 128},
    {"ramp": 8}, {"preset": 2}, {"icp": 1.5}, {"band": "3"}, {"gear": None},
])
def test_garbled_pin_raises(change):
    with pytest.raises(PlantError):
        pins(**dict(IDLE, **change))


def test_missing_or_unknown_pin_raises():
    values = dict(IDLE)
    del values["osc_en"]
    with pytest.raises(PlantError, match="osc_en"):
        Pins.of(values)
    with pytest.raises(PlantError, match="spare"):
        Pins.of(dict(IDLE, spare=0))
    with pytest.raises(PlantError):
        Pins.of([0] * 18)


def test_garbled_case_raises(case, tmp_path):
    with pytest.raises(PlantError):
        Plant.from_case({"blocks": case["blocks"]})
    short = dict(case, ring=dict(case["ring"], band_low_hz=case["ring"]["band_low_hz"][:15]))
    with pytest.raises(PlantError):
        Plant.from_case(short)
    falling = dict(case, ring=dict(case["ring"], lock_hz=case["ring"]["lock_hz"][::-1]))
    with pytest.raises(PlantError):
        Plant.from_case(falling)
    blocks = dict(case["blocks"])
    del blocks["osc_period_s"]
    with pytest.raises(PlantError):
        Plant.from_case(dict(case, blocks=blocks))
    broken = tmp_path / "broken.json"
    broken.write_text("{ blocks: ")
    with pytest.raises(PlantError):
        Plant.from_case(broken)
    with pytest.raises(PlantError):
        Ring.from_case({"vctrl_v": [0.5, 2.0]})


def test_skip_needs_standing_pins(plant):
    with pytest.raises(PlantError):
        plant.skip(10, pins(**dict(IDLE, preset=0, pfd_rst=0)))
    with pytest.raises(PlantError):
        plant.skip(-1, pins(**IDLE))
    with pytest.raises(PlantError):
        plant.place_feedback(plant.time + 1e-6, pins(**IDLE))


def test_detector_released_at_the_falling_edge_sees_fb_first(plant):
    """fb in the second half of the release cycle opens DN, which the next ref_out closes."""
    held = dict(IDLE, preset=0, relock=1)
    plant.cycle(pins(**IDLE))
    released = pins(**dict(held, pfd_rst=0))
    plant.place_feedback(plant.time + 6e-9, pins(**held))
    first = plant.cycle(pins(**held), late_pins=released)
    assert first.feedback_s == [pytest.approx(plant.time - 2e-9)]
    assert first.wide and not first.comparisons
    start = plant.vctrl
    second = plant.cycle(released)
    assert second.comparisons[0].feedback_s == first.feedback_s[0]
    assert second.comparisons[0].error_s < -3e-9
    assert second.wide and plant.vctrl < start


def test_phase_is_positive_when_fb_lags(plant):
    record = release(plant, 300e-12)
    comparison = record.comparisons[0]
    assert comparison.reference_in_s == pytest.approx(record.start_s, abs=1e-15)
    # fb lags ref_in by the delay of ref_delay and the 300 ps it was placed late, less what the
    # UP pulse gained back
    expected = plant.params.delay_nominal_s + 300e-12
    assert comparison.phase_s == pytest.approx(expected, abs=6e-12)
