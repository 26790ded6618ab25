"""What the loop bench takes from the block benches, the model and the relock control."""

import json
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import spicerun
from cosim import build as cosim

from model import loop as model_loop, transient
from model.params import from_benches

CELLS = ["bias", "vref_dac", "pfd", "level_shifter", "charge_pump", "loop_filter", "state_feedback",
         "ref_delay", "ring_vco", "tap_buffer", "lane_buffer", "cml_div2", "cml_div23", "cml_to_cmos",
         "cmos_to_cml", "tspc_div23"]

# top-level ports driven by the relock control, by the controller's own node names
CONTROL = ["preset", "pfd_rst", "engage", "relock", "gear", "retake", "vr_sel"]
CONTROL += [f"k1_{bit}" for bit in range(6)] + [f"k2_{bit}" for bit in range(6)] + [f"boost{bit}" for bit in range(6)]
CONTROL += [f"ramp{bit}" for bit in range(3)]
CONTROL_NETS = {name: name for name in CONTROL}

DAC_LOW, DAC_HIGH, DAC_CODES = 0.5, 2.0, 127
TUNING_VCTRL = [0.5, 0.875, 1.25, 1.625, 2.0]
MIDDLE_VCTRL = 1.25      # where the band walk reads each band
K1_LSB_NOMINAL = 0.125e-9

# Band that held the lock point at N = 20 at each sign-off corner in the CI run of b799d57. The
# walk ends at the band nearest the target from any start, and starting here saves the steps from
# the typical frequency plan's guess, band 8 (four at ff_cold, one at tt and ss_hot).
LOCK_BANDS_N20 = {"tt": 7, "ss_hot": 10, "ff_cold": 3}


def ring_parameters(target_hz, control=True, start=None):
    """Band whose mid-range frequency is nearest the target, and its tuning curve there.

    control adds the time constant of the ring's frequency after a vctrl step, which only the
    loop bench's fitted oscillator takes. The walk starts at the band start, or at the typical
    frequency plan's guess.
    """
    import run_ring

    # Walk from the first band towards the target until the mid-range frequency passes it, then
    # take the nearer of the last two bands.
    if start is None:
        start = min(range(16), key=lambda guess: abs(run_ring.typical_frequency(guess) - target_hz))
    band = start
    middle = {}
    while True:
        middle[band] = run_ring.run_points([(band, MIDDLE_VCTRL)], f"loop_ring_band{band:02d}")[0][0]
        step = 1 if middle[band] < target_hz else -1
        neighbour = band + step
        if neighbour in middle or not 0 <= neighbour <= 15:
            break
        band = neighbour
    band = min(middle, key=lambda key: abs(middle[key] - target_hz))

    # The walk has already run the middle point of this band, with the same deck, step and stop time.
    others = [vctrl for vctrl in TUNING_VCTRL if vctrl != MIDDLE_VCTRL]
    points = run_ring.run_points([(band, vctrl) for vctrl in others], "loop_ring_curve")
    curve = {vctrl: frequency for vctrl, (frequency, _) in zip(others, points)}
    curve[MIDDLE_VCTRL] = middle[band]
    frequencies = [curve[vctrl] for vctrl in TUNING_VCTRL]
    if np.any(np.diff(frequencies) <= 0):
        raise spicerun.SpiceError(f"band {band}: tuning curve not monotonic {frequencies}")
    vctrl_cap = max(run_ring.run_vctrl_cap().values())
    ring = {"band": band, "tuning": {"vctrl_v": TUNING_VCTRL, "freq_hz": frequencies}, "ring_vctrl_cap_f": vctrl_cap}
    if control:
        ring["ring_control_tau_s"] = run_ring.control_step(band, "loop_ring_control", (frequencies[0], frequencies[-1]))
    return ring


def measure(n, ring_control=True, delay_sweep=True, summer_oscillator=True):
    """Block parameters at the corner, each from its own bench run here, four ngspice runs at a time.

    The loop bench needs the ring's control time constant and the model bench ref_delay's
    delay against istarve (for the noise estimate). The model bench's blocks also keep the summer's
    calibration oscillator, whose periods the logic's calibration constants and the logic bench's
    plant cases are made from. The loop bench takes nothing from the oscillators.
    """
    import run_pump
    import run_relock

    folder = spicerun.run_folder("loop_blocks")
    relock_parts = ("filter", "ref_delay", "summer") if delay_sweep else ("filter", "summer")
    with ThreadPoolExecutor(4) as pool:
        start = LOCK_BANDS_N20.get(spicerun.corner_name()) if n == 20 else None
        ring = pool.submit(ring_parameters, n * 125e6, ring_control, start)
        pump = pool.submit(run_pump.loop_parameters, folder / "pump")
        parts = [pool.submit(run_relock.measure, (part,), oscillators=summer_oscillator and part == "summer")
                 for part in relock_parts]
        dac = pool.submit(run_pump.run_vref_dac, spicerun.supplies()[0])
        memory = pool.submit(run_relock.measure, ("memory",))
    results = {"n": n}
    results.update(ring.result())
    results.update(pump.result())
    results.update({key: float(dac.result()[key]) for key in ("dac_code0_v", "dac_code127_v")})

    # merged in the order that run_relock.measure takes its parts
    relock = {}
    for part in parts:
        relock.update(part.result()[1])
    results.update(relock)
    carried = memory.result()[0]
    results.update({key: float(carried[key]) for key in ("memory_up_carried", "memory_down_carried")})

    # The model takes the summer's k1 gain from the delay curve, as a share of the nominal k1 LSB.
    # k2's LSB is given in those same commanded units, so that its own measured gain holds.
    results["k2_lsb_s_per_v"] = relock["k2_s_per_v_per_lsb"] * K1_LSB_NOMINAL / relock["k1_s_per_v_per_lsb"]
    # everything on vctrl: the filter's C2, the pump's output, the summer's input and the ring's gates
    results["c2_f"] = relock["c2_f"] + results["vctrl_cap_f"] + relock["sf_c_vctrl_f"] + results["ring_vctrl_cap_f"]
    # everything on vc1: the filter's C1, the pump's relock port and the summer's input
    results["c1_f"] = relock["c1_f"] + results["vc1_cap_f"] + relock["sf_c_vc1_f"]
    (folder / "blocks.json").write_text(json.dumps(results, indent=1))
    return results


def codes(blocks, n):
    """Preset codes the calibration would give: band, DAC code, pump and feedback codes, gear step."""
    params = from_benches(blocks)
    _, found, gear = model_loop.design_point(params)

    # The DAC's ladder hangs from avdd, so its ends move with the supply. Calibration finds the code
    # from counts, which comes to the same as reading the measured ends.
    scale = spicerun.supplies()[0] / 2.5
    low = blocks.get("dac_code0_v", DAC_LOW * scale)
    high = blocks.get("dac_code127_v", DAC_HIGH * scale)
    vr_code = min(max(round((params.v_lock_v - low) / (high - low) * DAC_CODES), 0), DAC_CODES)
    return {
        "n": n, "band": int(blocks["band"]), "vr_code": vr_code,
        "v_dac": low + (high - low) * vr_code / DAC_CODES,
        "icp": found.icp, "boost": found.boost, "k1": found.k1, "k2": found.k2, "gear_step": gear,
        "v_lock": params.v_lock_v, "params": params, "model_codes": found,
        "tuning_vctrl": blocks["tuning"]["vctrl_v"], "tuning_hz": blocks["tuning"]["freq_hz"],
        "ring_tau_s": blocks.get("ring_control_tau_s"), "delay_s": params.delay_nominal_s,
    }


def controller(codes, dvdd, release, vvp, reset_release):
    """The relock control in d_cosim, clocked by ref_out, requested at the release time.

    vvp is a loop_bench build, so the bench's reference clock runs beside it on refclk_src.
    """
    return cosim.controller_text(vvp, k1=codes["k1"], k2=codes["k2"], boost=codes["boost"],
                                 gear_step=codes["gear_step"], vr_from_dac=1, dvdd=dvdd, ref="xpll.ref_out",
                                 wide="wide", relock_req=None, request_at=release, reset_release=reset_release,
                                 clock=("fb", "refclk_src"))


def model_response(codes, step, cycles):
    """The model's divided phase for the same step, relative to its nominal delay (s)."""
    return transient.phase_response(codes["params"], codes["model_codes"], step, cycles)
