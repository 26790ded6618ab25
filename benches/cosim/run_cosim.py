import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import build  # noqa: E402
import spicerun  # noqa: E402

PERIOD = build.PERIOD
FIRST_EDGE = 2e-9           # first rising reference edge
CYCLES = 41
K1, K2, BOOST, GEAR_STEP = 14, -6, 31, 4

# STIMULUS, IN REFERENCE CYCLES
REQUESTS = (3, 33)          # request set just after these edges, for one cycle
WIDE_CYCLES = (4, 5, 6, 7, 8, 26, 28, 30)
DAC_UNTIL = 26              # vr_from_dac low from this cycle on

STATES = {0: "preset", 1: "relock", 2: "retake", 3: "settle", 4: "ramp", 5: "monitor", 6: "lost", 7: "narrow"}
SAVED = build.OUTPUTS[:-3] + [f"relock_ctl_state{bit}" for bit in (2, 1, 0)]


def edge(cycle):
    return FIRST_EDGE + cycle * PERIOD


def pulse_train(cycles, dvdd, offset=0.5e-9):
    """PWL text high through each listed cycle, switching offset after its edge."""
    points = [(0.0, 0.0)]
    for cycle in sorted(cycles):
        start, stop = edge(cycle) + offset, edge(cycle + 1) + offset
        if points[-1][0] >= start:
            points.pop()
            points.append((stop, dvdd))
        else:
            points += [(start, 0.0), (start + build.EDGE, dvdd)]
        points += [(stop, dvdd), (stop + build.EDGE, 0.0)]
    cleaned = []
    for time, value in points:
        if cleaned and time <= cleaned[-1][0]:
            continue
        cleaned.append((time, value))
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in cleaned)


def deck(vvp, dvdd, controller=True):
    """The demo deck, or with controller False the same sources alone, to count the time points."""
    stop = edge(CYCLES)
    text = "* Relock control through d_cosim\n"
    text += (f"vref ref 0 pulse(0 {dvdd} {FIRST_EDGE:.6g} 50p 50p {PERIOD / 2 - 50e-12:.6g} {PERIOD:.6g})\n"
             f"vwide wide 0 pwl({pulse_train(WIDE_CYCLES, dvdd)})\n"
             f"vrequest relock_req 0 pwl({pulse_train(REQUESTS, dvdd, offset=1e-9)})\n"
             f"vdac vr_from_dac 0 pwl(0 {dvdd} {edge(DAC_UNTIL):.6g} {dvdd} "
             f"{edge(DAC_UNTIL) + build.EDGE:.6g} 0)\n")
    text += ".control\n" + f"tran 100p {stop:.6g}\n"
    if controller:
        text = text.replace(".control\n", build.controller_text(
            vvp, K1, K2, BOOST, GEAR_STEP, vr_from_dac="vr_from_dac", dvdd=dvdd,
            reset_release=edge(1) + 3e-9) + ".control\n")
        saved = " ".join(f"v({name})" for name in SAVED)
        text += ("set wr_singlescale\nset wr_vecnames\n"
                 f"wrdata outputs.txt {saved}\n"
                 "meas tran t_locked when v(locked)=0.6 rise=1\n"
                 "meas tran t_lost when v(locked)=0.6 fall=1\n"
                 "meas tran t_retake when v(retake)=0.6 rise=1\n"
                 f"let locked_cycle = floor((t_locked - {FIRST_EDGE:.6g}) / {PERIOD:.6g})\n"
                 f"let lost_cycle = floor((t_lost - {FIRST_EDGE:.6g}) / {PERIOD:.6g})\n"
                 f"let retake_cycle = floor((t_retake - {FIRST_EDGE:.6g}) / {PERIOD:.6g})\n"
                 "print locked_cycle lost_cycle retake_cycle\n")
    text += "let time_points = length(time)\nprint time_points\n.endc\n.end\n"
    return text


def code(levels, names, dvdd, signed):
    value = 0
    for name in names:
        value = 2 * value + int(levels[name] > dvdd / 2)
    if signed and value >= 32:
        value -= 64
    return value


def ramp(preset, step):
    return int(preset * (7 - step) / 8)


def main():
    _, dvdd, _ = spicerun.supplies()
    folder = spicerun.run_folder("cosim_relock")
    vvp = build.build(folder)
    values = spicerun.run(deck(vvp, dvdd), folder)
    bare = spicerun.run(deck(vvp, dvdd, controller=False), spicerun.run_folder("cosim_sources"))

    # CYCLE SAMPLES
    table = np.loadtxt(folder / "outputs.txt", skiprows=1)
    header = (folder / "outputs.txt").read_text().split("\n", 1)[0].split()
    time = table[:, 0]
    columns = {name.removeprefix("v(").removesuffix(")"): table[:, index] for index, name in enumerate(header)
               if index > 0}
    samples = []
    for cycle in range(CYCLES):
        instant = edge(cycle) + PERIOD / 2
        samples.append({name: float(np.interp(instant, time, wave)) for name, wave in columns.items()})
    states = [STATES.get(code(sample, [f"relock_ctl_state{bit}" for bit in (2, 1, 0)], dvdd, False), "bad")
              for sample in samples]
    print(" ".join(f"{cycle}:{state}" for cycle, state in enumerate(states)))

    def first(state, after=0):
        return next((cycle for cycle in range(after, CYCLES) if states[cycle] == state), -1)

    # EVERY OUTPUT AGAINST THE STATE
    # The state bits come through the same bridges as the other outputs, so a
    # swapped or shifted port shows as a mismatch here.
    mismatches = 0
    ramp_start = first("ramp")
    step = 0
    for cycle in range(2, CYCLES):
        state, sample = states[cycle], samples[cycle]
        active = state in ("relock", "retake", "settle", "ramp")
        step = step + 1 if state == "ramp" and states[cycle - 1] == "ramp" else 0
        # the relock pump keeps its code through the ramp and steps its reference instead
        if state == "ramp":
            codes = (ramp(K1, step), ramp(K2, step), BOOST, min(step + 1, 7))
        elif active:
            codes = (K1, K2, BOOST, 0)
        elif state == "preset":
            codes = (0, 0, BOOST, 0)
        else:
            codes = (0, 0, 0, 0)
        want = {
            # pfd_rst follows the state on the falling edge, half a cycle later
            "preset": state == "preset", "pfd_rst": "preset" in (state, states[cycle - 1]), "engage": active,
            "relock": (active and not (state == "ramp" and step == 7)) or state == "preset",
            "gear": state in ("preset", "relock", "retake", "settle") or (state == "ramp" and step < GEAR_STEP - 1),
            "retake": state == "retake", "vr_sel": state in ("preset", "relock"), "locked": state == "monitor",
        }  # both relocks take V_R from the DAC, the second because it follows a loss of lock
        got = {name: sample[name] > dvdd / 2 for name in want}
        got_codes = (code(sample, [f"k1_{bit}" for bit in range(5, -1, -1)], dvdd, True),
                     code(sample, [f"k2_{bit}" for bit in range(5, -1, -1)], dvdd, True),
                     code(sample, [f"boost{bit}" for bit in range(5, -1, -1)], dvdd, False),
                     code(sample, [f"ramp{bit}" for bit in range(2, -1, -1)], dvdd, False))
        if got != want or got_codes != codes:
            mismatches += 1
            print(f"cycle {cycle} ({state}): outputs {got} codes {got_codes}, expected {want} {codes}",
                  file=sys.stderr)
    gear_open = next((cycle for cycle in range(max(ramp_start, 0), CYCLES) if samples[cycle]["gear"] < dvdd / 2),
                     ramp_start - 1)
    second = first("relock", first("lost"))

    figures = {
        "cosim_relock_start_cycle": first("relock"),
        "cosim_retake_cycle": first("retake"),
        "cosim_ramp_start_cycle": ramp_start,
        "cosim_gear_open_step": gear_open - ramp_start + 1,
        "cosim_locked_cycle": first("monitor"),
        "cosim_lost_cycle": first("lost"),
        "cosim_relock_after_loss_vr_sel": int(samples[second]["vr_sel"] > dvdd / 2) if second >= 0 else -1,
        "cosim_output_mismatches": mismatches,
        "cosim_added_points_per_cycle": (values["time_points"] - bare["time_points"]) / CYCLES,
    }
    for name, value in values.items():
        print(f"{name} = {value:g}")
    for name, value in figures.items():
        print(f"{name} = {value:g}")

    expected = {"cosim_relock_start_cycle": 4, "cosim_retake_cycle": 14, "cosim_ramp_start_cycle": 17,
                "cosim_gear_open_step": GEAR_STEP, "cosim_locked_cycle": 25, "cosim_lost_cycle": 32,
                "cosim_relock_after_loss_vr_sel": 1, "cosim_output_mismatches": 0}
    misses = [name for name, value in expected.items() if figures[name] != value]
    # A cycle may add the output edge and the end of its ramp. More points mean the
    # controller is setting the analog step.
    if figures["cosim_added_points_per_cycle"] > 4:
        misses.append("cosim_added_points_per_cycle")
        expected["cosim_added_points_per_cycle"] = "4 at most"
    for name in misses:
        print(f"cosim: {name} is {figures[name]}, expected {expected[name]}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
