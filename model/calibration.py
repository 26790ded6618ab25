import numpy as np

DAC_LOW_V = 0.5  # vref_dac range
DAC_HIGH_V = 2.0
DAC_CODES = 127
DAC_LSB_V = (DAC_HIGH_V - DAC_LOW_V) / DAC_CODES
CALIBRATION_WINDOW = 1024  # reference cycles a count
PRESET_CODES = (4, 8, 16)  # DAC steps either side of the lock point


# DAC

def dac_code(voltage):
    return int(min(max(round((voltage - DAC_LOW_V) / DAC_LSB_V), 0), DAC_CODES))


def dac_voltage(code):
    return DAC_LOW_V + code * DAC_LSB_V


# COUNT RESOLUTION

def count_step_v(params, window_cycles=CALIBRATION_WINDOW):
    """Control voltage that moves the fb count over one window by one."""
    return params.n * params.fref_hz / (window_cycles * params.kvco_hz_per_v)


def count_gain_error(params, preset_codes, window_cycles=CALIBRATION_WINDOW):
    """Worst ring gain error from integer fb counts at presets preset_codes DAC steps either side.

    Each of the two outer counts can be one off, so the count difference can be
    two off.
    """
    step_v = preset_codes * DAC_LSB_V
    difference = 2 * step_v / count_step_v(params, window_cycles)
    return 2.0 / difference


def lock_voltage_error_v(params, window_cycles=CALIBRATION_WINDOW):
    """Worst error of the preset's lock voltage: one count, and half a DAC step of rounding."""
    return count_step_v(params, window_cycles) + DAC_LSB_V / 2


def preset(params, error_v):
    """DAC code and its voltage for a lock voltage predicted error_v off the true one."""
    code = dac_code(params.v_lock_v + error_v)
    return code, dac_voltage(code)
