import dataclasses

import pytest

from model import calibration


@pytest.fixture(scope="module")
def reference():
    return calibration.reference()


def counts(ring=90, pump=60, delay=(2217, 1690), middle=1024, preset=64):
    low = middle - ring // 2
    return calibration.CalibrationCounts((low, middle, low + ring), preset, pump, delay)


# REFERENCE POINT

def test_reference_counts_give_reference_codes(reference):
    values = calibration.constants(reference)
    result = calibration.codes_from_counts(counts(), 20, reference)
    assert (values["K1_REF"], values["K2_REF"], values["BOOST_REF"], values["ICP_REF"]) == (18, 13, 24, 20)
    assert result.gear == values["GEAR_REF"]
    assert 0 < result.k1 <= 31 and 0 < result.k2 <= 31


def test_ratios_scale_the_codes(reference):
    base = calibration.codes_from_counts(counts(ring=60), 20, reference).exact
    wide = calibration.codes_from_counts(counts(ring=120), 20, reference).exact
    strong = calibration.codes_from_counts(counts(ring=60, pump=120), 20, reference).exact
    assert wide["k1"] == pytest.approx(2 * base["k1"], rel=1e-6)
    assert wide["k2"] == pytest.approx(2 * base["k2"], rel=1e-6)
    assert wide["boost"] == pytest.approx(base["boost"], rel=1e-6)
    assert strong["boost"] == pytest.approx(base["boost"] / 2, rel=1e-6)
    assert strong["icp"] == pytest.approx(base["icp"] / 2, rel=1e-6)
    assert strong["k1"] == pytest.approx(base["k1"], rel=1e-6)


def test_delay_gain_from_the_oscillator(reference):
    base = calibration.codes_from_counts(counts(), 20, reference).exact
    # periods W T / count; a period change twice as large halves the feedback codes
    period = calibration.WINDOW * 8e-9
    low = period / 2217
    high = low + 2 * (period / 1690 - low)
    doubled = calibration.codes_from_counts(counts(delay=(2217, round(period / high))), 20, reference).exact
    assert doubled["delay_scale"] == pytest.approx(2 * base["delay_scale"], rel=2e-3)
    assert doubled["k1"] == pytest.approx(base["k1"] / 2, rel=2e-3)


def test_n_cancels(reference):
    results = [calibration.codes_from_counts(counts(), n, reference) for n in (16, 20, 24)]
    assert len({(r.k1, r.k2, r.boost, r.icp, r.vr) for r in results}) == 1


def test_lock_code_from_the_middle_count(reference):
    # 45 counts short of the window over a 90-count step of 32 codes is 16 codes up
    result = calibration.codes_from_counts(counts(middle=1024 - 45), 20, reference)
    assert result.exact["vr"] == pytest.approx(64 + 16)
    result = calibration.codes_from_counts(counts(middle=1024 + 45), 20, reference)
    assert result.exact["vr"] == pytest.approx(64 - 16)


# UNROUNDED CODES

def test_exact_codes_round_to_the_codes(reference):
    exact = calibration.exact_codes(counts(middle=1024 - 45), 20, reference)
    result = calibration.codes_from_counts(counts(middle=1024 - 45), 20, reference)
    assert exact["vr"] == pytest.approx(80.0, abs=1e-12)
    for name in ("icp", "boost", "k1", "k2", "vr"):
        assert getattr(result, name) == int(exact[name] + 0.5)
        assert exact[name] == result.exact[name]


def test_exact_codes_keep_the_fraction(reference):
    # 27 counts short over a 90-count step of 32 codes is 9.6 codes up, which rounds to 10
    exact = calibration.exact_codes(counts(middle=1024 - 27), 20, reference)
    assert exact["vr"] == pytest.approx(64 + 9.6, abs=1e-12)
    assert calibration.codes_from_counts(counts(middle=1024 - 27), 20, reference).vr == 74


def test_exact_codes_out_of_range(reference):
    # 600 counts of ring step puts K1 far above 31, which codes_from_counts refuses
    exact = calibration.exact_codes(counts(ring=600), 20, reference)
    assert exact["k1"] > 31
    with pytest.raises(calibration.CalibrationFailed):
        calibration.codes_from_counts(counts(ring=600), 20, reference)


@pytest.mark.parametrize("ring, delay", [(60, (2400, 1800)), (150, (1800, 1400)), (90, (2217, 1690))])
def test_exact_k_is_the_numerator_times_ring_and_delay(reference, ring, delay):
    values = calibration.constants(reference)
    exact = calibration.exact_codes(counts(ring=ring, delay=delay), 20, reference)
    low, high = delay
    scale = ring * low * high / (low - high) / (1 << values["SHIFT"])
    assert exact["k1"] == pytest.approx(values["K1_NUM"] * scale, rel=0.5 / values["K1_NUM"])
    assert exact["k2"] == pytest.approx(values["K2_NUM"] * scale, rel=0.5 / values["K2_NUM"])


@pytest.mark.parametrize("change", [dict(ring=0), dict(pump=0), dict(delay=(1690, 2217))])
def test_exact_codes_refuse_bad_counts(reference, change):
    with pytest.raises(calibration.CalibrationFailed):
        calibration.exact_codes(counts(**change), 20, reference)


# INTEGER ARITHMETIC OF THE LOGIC

@pytest.mark.parametrize("ring, pump, delay", [(60, 40, (2400, 1800)), (150, 110, (1800, 1400)),
                                               (110, 75, (2000, 1500)), (75, 100, (2300, 1900))])
def test_constants_match_the_model(reference, ring, pump, delay):
    values = calibration.constants(reference)
    exact = calibration.codes_from_counts(counts(ring, pump, delay), 20, reference).exact
    low, high = delay
    scale = 1 << values["SHIFT"]
    product = (2 * low * high + low - high) // (2 * (low - high))
    k1 = (values["K1_NUM"] * ring * product + scale // 2) >> values["SHIFT"]
    boost = (2 * values["BOOST_NUM"] + pump) // (2 * pump)
    icp = (2 * values["ICP_NUM"] + pump) // (2 * pump)
    assert abs(k1 - exact["k1"]) <= 0.51
    assert abs(boost - exact["boost"]) <= 0.51
    assert abs(icp - exact["icp"]) <= 0.51


def test_constants_text_lists_every_constant(reference):
    text = calibration.constants_text(reference)
    for name in ("K1_NUM", "K2_NUM", "BOOST_NUM", "ICP_NUM", "SHIFT", "CODES_PER_COUNT_Q", "GEAR_REF"):
        assert f"localparam int {name} = " in text


# FAILURES

@pytest.mark.parametrize("change", [
    dict(ring=0), dict(ring=-20), dict(pump=0), dict(pump=-5), dict(delay=(1690, 2217)),
    dict(delay=(1690, 1690)), dict(delay=(0, 1690)), dict(middle=calibration.COUNT_LIMIT),
    dict(preset=10), dict(preset=120), dict(ring=600), dict(pump=2),
])
def test_refused(reference, change):
    with pytest.raises(calibration.CalibrationFailed):
        calibration.codes_from_counts(counts(**change), 20, reference)


def test_refuses_a_count_that_is_not_an_integer(reference):
    garbled = dataclasses.replace(counts(), ring=(980, 1024.5, 1070))
    with pytest.raises(calibration.CalibrationFailed):
        calibration.codes_from_counts(garbled, 20, reference)


def test_refuses_missing_counts(reference):
    with pytest.raises(calibration.CalibrationFailed):
        calibration.codes_from_counts(dataclasses.replace(counts(), delay=(2217,)), 20, reference)
