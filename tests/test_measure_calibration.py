import math

import pytest

from measure import calibration
from measure.calibration import CalibrationError

# A straight 500 MHz/V curve through 2.5 GHz at 1.25 V
LINE_V = [0.5, 1.25, 2.0]
LINE_HZ = [2.125e9, 2.5e9, 2.875e9]


# CONSTANTS

def test_constants_read_every_name():
    text = "// written by the model\n\nlocalparam int WINDOW = 1024;\nlocalparam int BOOST_NUM = 2376;\n" \
           "localparam int ICP_NUM = 1903;\nlocalparam int GEAR_REF = -1;\n"
    values = calibration.constants(text)
    assert values == {"WINDOW": 1024, "BOOST_NUM": 2376, "ICP_NUM": 1903, "GEAR_REF": -1}


def test_constants_missing_name_fails():
    with pytest.raises(CalibrationError, match="BOOST_NUM"):
        calibration.constants("localparam int WINDOW = 1024;\nlocalparam int ICP_NUM = 1903;\n")


def test_constants_garbled_line_fails():
    with pytest.raises(CalibrationError, match="unparsed"):
        calibration.constants("localparam int WINDOW = 1024;\nlocalparam int BOOST_NUM = 23x6;\n"
                              "localparam int ICP_NUM = 1903;\n")


# COUNTS

def test_fb_count_known_answer():
    # 2.5 GHz over N = 20 is 125 MHz, one fb edge a reference cycle
    assert calibration.fb_count(1.25, LINE_V, LINE_HZ, 20, 1024, 125e6) == pytest.approx(1024)
    # 0.1 V more is 50 MHz, 20.48 more edges over the window
    assert calibration.fb_count(1.35, LINE_V, LINE_HZ, 20, 1024, 125e6) == pytest.approx(1044.48)


def test_fb_count_follows_the_segment_and_extends_its_ends():
    volts, hertz = [0.5, 1.0, 1.5], [2.0e9, 2.5e9, 2.6e9]
    # 200 MHz/V in the upper segment, 1 GHz/V in the lower one and below it
    assert calibration.fb_count(1.25, volts, hertz, 20, 1000, 125e6) == pytest.approx(2.55e9 * 1000 / 2.5e9)
    assert calibration.fb_count(0.4, volts, hertz, 20, 1000, 125e6) == pytest.approx(1.9e9 * 1000 / 2.5e9)
    assert calibration.fb_count(1.6, volts, hertz, 20, 1000, 125e6) == pytest.approx(2.62e9 * 1000 / 2.5e9)


def test_pump_count_rounds_the_difference_and_keeps_its_sign():
    # 0.2734 V at 500 MHz/V and N = 20: 56.0 edges
    assert calibration.pump_count(1.0, 1.2734, LINE_V, LINE_HZ, 20, 1024, 125e6) == 56
    assert calibration.pump_count(1.2734, 1.0, LINE_V, LINE_HZ, 20, 1024, 125e6) == -56
    # N = 40 halves it, a window of 2048 doubles it
    assert calibration.pump_count(1.0, 1.2734, LINE_V, LINE_HZ, 40, 1024, 125e6) == 28
    assert calibration.pump_count(1.0, 1.2734, LINE_V, LINE_HZ, 20, 2048, 125e6) == 112


@pytest.mark.parametrize("volts, hertz", [
    ([0.5, 1.25, 2.0], [2.125e9, 2.5e9]),
    ([0.5], [2.5e9]),
    ([0.5, 0.5, 2.0], LINE_HZ),
    (LINE_V, [2.875e9, 2.5e9, 2.125e9]),
    (LINE_V, [2.125e9, float("nan"), 2.875e9]),
    (LINE_V, ["2.1e9", "fast", "2.9e9"]),
])
def test_fb_count_bad_curve_fails(volts, hertz):
    with pytest.raises(CalibrationError):
        calibration.fb_count(1.25, volts, hertz, 20, 1024, 125e6)


def test_fb_count_bad_vctrl_or_setting_fails():
    with pytest.raises(CalibrationError):
        calibration.fb_count(float("nan"), LINE_V, LINE_HZ, 20, 1024, 125e6)
    with pytest.raises(CalibrationError):
        calibration.fb_count(1.25, LINE_V, LINE_HZ, 0, 1024, 125e6)


# CODES

def test_divided_code_rounds_half_up():
    assert calibration.divided_code(2376, 99) == 24       # 24.0
    assert calibration.divided_code(2376, 22) == 108      # 108.0
    assert calibration.divided_code(2376, 76) == 31       # 31.26
    assert calibration.divided_code(2376, 77) == 31       # 30.86
    assert calibration.divided_code(15, 2) == 8           # 7.5 goes up
    assert calibration.divided_code(13, 2) == 7           # 6.5 goes up


def test_divided_code_fails_without_a_positive_count():
    for pump in (0, -5):
        with pytest.raises(CalibrationError, match="did not raise"):
            calibration.divided_code(2376, pump)
    for pump in (22.4, True, "22"):
        with pytest.raises(CalibrationError, match="integer"):
            calibration.divided_code(2376, pump)


def test_error_pct_sign_and_scale():
    assert calibration.error_pct(31, 24.9) == pytest.approx(24.498, abs=1e-3)
    assert calibration.error_pct(20, 25.0) == pytest.approx(-20.0)
    assert calibration.error_pct(108, 24.9) == pytest.approx(333.73, abs=0.01)


def test_error_pct_bad_design_fails():
    for design in (0.0, -3.0, float("nan"), "x"):
        with pytest.raises(CalibrationError):
            calibration.error_pct(24, design)
    assert math.isfinite(calibration.error_pct(24, 1e-3))
