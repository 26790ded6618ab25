from collections import deque
from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import expm

from measure import model as model_figures

from . import calibration, loop

LOCK_WINDOW_S = 50e-12  # PFD wide threshold
LOCK_CYCLES = 4
RETAKE_HOLD_CYCLES = 3  # relock cycles between the V_R retake and the ramp
PHASE_TOLERANCE_S = 15e-12
FREQUENCY_TOLERANCE = 0.01  # share of the frequency step


class SimulationError(RuntimeError):
    pass


# LOOP STATE AND RECORD

@dataclass
class Trajectory:
    reference_in: list = field(default_factory=list)  # ref_in edge (s)
    reference_out: list = field(default_factory=list)  # ref_out edge (s)
    feedback: list = field(default_factory=list)  # fb edge paired with the cycle (s)
    held_vc1: list = field(default_factory=list)  # V_C1 held at each sample (V)
    held_vctrl: list = field(default_factory=list)  # V_C2 held at each sample (V)
    count: list = field(default_factory=list)  # divided phase at each ref_in edge (fb cycles)
    divide: list = field(default_factory=list)  # N in force at each ref_in edge
    scale: list = field(default_factory=list)  # share of k1, k2 and relock pump in force
    gear_closed: list = field(default_factory=list)
    lock_cycle: int = -1
    retake_cycle: int = -1
    ramp_start_cycle: int = -1
    gear_open_cycle: int = -1
    ramp_radii: list = field(default_factory=list)

    @property
    def cycles(self):
        return min(len(self.reference_in), len(self.feedback))

    @property
    def phase(self):
        """Divided phase per reference cycle: fb edge minus ref_in edge (s), positive when fb lags."""
        count = self.cycles
        return np.array(self.feedback[:count]) - np.array(self.reference_in[:count])

    @property
    def pfd_error(self):
        """fb edge minus ref_out edge (s), what the PFD sees."""
        count = min(self.cycles, len(self.reference_out))
        return np.array(self.feedback[:count]) - np.array(self.reference_out[:count])

    def frequency(self):
        """Ring frequency averaged over each reference cycle (Hz)."""
        divide = np.array(self.divide[:-1])
        return divide * np.diff(self.count) / np.diff(self.reference_in)

    def csv(self):
        lines = ["cycle,ref_in_s,ref_out_s,fb_s,phase_s,pfd_error_s,vc1_v,vctrl_v,scale,gear_closed"]
        phase, error = self.phase, self.pfd_error
        for cycle in range(len(error)):
            held = cycle < len(self.held_vc1)
            lines.append(",".join([
                str(cycle), f"{self.reference_in[cycle]:.6e}", f"{self.reference_out[cycle]:.6e}",
                f"{self.feedback[cycle]:.6e}", f"{phase[cycle]:.6e}", f"{error[cycle]:.6e}",
                f"{self.held_vc1[cycle]:.6f}" if held else "",
                f"{self.held_vctrl[cycle]:.6f}" if held else "",
                f"{self.scale[cycle]:.4f}", str(int(self.gear_closed[cycle]))]))
        return "\n".join(lines) + "\n"


# PUMP COMPLIANCE

def _headroom(voltage, direction, params):
    """Share of the pump current left at this output voltage."""
    knee = params.compliance_knee_v
    if direction > 0:
        share = (params.compliance_high_v + knee - voltage) / knee
    else:
        share = (voltage - params.compliance_low_v + knee) / knee
    return min(max(share, 0.0), 1.0)


# SIMULATOR

class Simulator:
    """Cycle-by-cycle loop in relock and narrow mode, integrated on a fine time grid.

    The filter is advanced exactly between pump charges, the pump charge of a
    step is the real overlap of the UP or DN pulse with that step, and the fb
    edge is interpolated where the divided phase crosses an integer. The ring
    follows its measured tuning curve where the parameters carry one.
    """

    def __init__(self, params, codes, steps_per_cycle=200, loop_gain_error=1.0,
                 delay_gain_error=1.0, sample_delay_s=None, gear_step=None, gains=None,
                 hold_cycles=RETAKE_HOLD_CYCLES, pump_latency_s=(0.0, 0.0)):
        self.params = params
        self.hold_cycles = hold_cycles
        self.steps = steps_per_cycle
        self.loop_gain_error = loop_gain_error
        self.delay_gain_error = delay_gain_error
        self.sample_delay = params.sample_delay_s if sample_delay_s is None else sample_delay_s
        self.gear_step = loop.gear_step(params, codes) if gear_step is None else gear_step
        self.dt = params.period_s / steps_per_cycle

        # Detector to filter latency of the relock and the narrow pump, in whole time steps
        if len(pump_latency_s) != 2 or not all(np.isfinite(value) and 0 <= value < params.period_s
                                               for value in pump_latency_s):
            raise SimulationError(f"pump latency {pump_latency_s} must be two values within a cycle")
        self.latency_steps = tuple(int(round(value / self.dt)) for value in pump_latency_s)

        # Summer gains are the codes' nominal delay per volt. gains, when given,
        # replaces the codes with unquantized (k1, k2, relock pump, narrow pump).
        if gains is None:
            self.summer_k1 = codes.k1 * params.k1_lsb_s_per_v
            self.summer_k2 = codes.k2 * params.k2_lsb_s_per_v
            self.relock_a = codes.boost * params.boost_lsb_a
            self.narrow_a = codes.icp * params.icp_lsb_a
        else:
            k1, k2, self.relock_a, self.narrow_a = gains
            self.summer_k1 = k1 / params.delay_gain
            self.summer_k2 = k2 / params.delay_gain
        self.half_step = {closed: self._filter_step(closed) for closed in (True, False)}
        self.relock_per_sign = bool(params.relock_gain_vc1_v)
        self.narrow_per_sign = bool(params.narrow_gain_vctrl_v)

    def _filter_step(self, gear_closed):
        state, _ = loop.continuous(self.params, 0.0, 0.0, gear_closed)
        return expm(state[:2, :2] * self.dt / 2)

    def frequency_of(self, vctrl, divide, v_lock):
        offset = self.params.ring_offset_hz(vctrl - v_lock)
        return divide * self.params.fref_hz + self.loop_gain_error * offset

    def run(self, cycles, reference_step_s=0.0, vc1=None, vctrl=None, v_lock=None, v_r=None,
            divide=None, engaged=True, phase_offset_s=0.0):
        """Run from lock at the old reference phase with the relock engaged at cycle 0.

        reference_step_s moves every ref_in edge from cycle 0 on (positive is later).
        vc1, vctrl and v_r default to the lock voltage v_lock, and divide to N.
        """
        params = self.params
        period = params.period_s
        nominal = params.delay_nominal_s
        dead_zone = params.relock_dead_zone_s
        v_lock = params.v_lock_v if v_lock is None else v_lock
        v1 = v_lock if vc1 is None else vc1
        v2 = v_lock if vctrl is None else vctrl
        v_r = v_lock if v_r is None else v_r
        divide = params.n if divide is None else divide
        if not abs(reference_step_s) < period / 2:
            raise SimulationError("reference step must stay within half a reference period")

        # Start half a cycle ahead, fb aligned with the unstepped ref_out
        time = -period / 2
        count = (time - nominal - phase_offset_s) / period
        next_count = np.floor(count) + 1

        record = Trajectory()
        held = (v1, v2)
        delay = nominal
        relock_design = (params.icp_relock_a, params.icp_relock_a)
        narrow_design = (params.icp_narrow_a, params.icp_narrow_a)
        scale = 1.0 if engaged else 0.0
        gear_closed = engaged
        up_since = None  # ref_out edge waiting for its fb edge
        down_since = None  # fb edge waiting for its ref_out edge
        pending_out = []
        pending_sample = []
        late_vc1 = deque([0.0] * self.latency_steps[0])
        late_vctrl = deque([0.0] * self.latency_steps[1])
        widths = []  # detector pulses closed since the last ref_in edge (s)
        wide_registered = True  # the logic judges each cycle's wide at the second edge after it
        lock_run = 0
        state = "relock" if engaged else "narrow"
        ramp_step = 0
        cycle = 0
        next_in = reference_step_s

        while cycle <= cycles:
            end = time + self.dt

            # SEQUENCER AT REF_IN
            if next_in < end:
                rate = self.frequency_of(v2, divide, v_lock) / divide
                record.reference_in.append(next_in)
                record.count.append(count + (next_in - time) * rate)
                record.divide.append(divide)
                if cycle == cycles:
                    break
                # The detector flags wide on a pulse over the window, and on a cycle whose
                # comparison has not closed, which is how a cycle slip shows.
                opened = up_since if up_since is not None else down_since
                wide = (not widths or max(widths) > LOCK_WINDOW_S
                        or (opened is not None and next_in - opened > LOCK_WINDOW_S))
                widths = []
                judged, wide_registered = wide_registered, wide

                if state == "relock":
                    lock_run = 0 if judged else lock_run + 1
                    if lock_run >= LOCK_CYCLES:
                        state = "hold"
                        record.lock_cycle = cycle
                        record.retake_cycle = cycle
                        v_r = held[0]
                        hold_left = self.hold_cycles
                        if hold_left == 0:
                            state = "ramp"
                            record.ramp_start_cycle = cycle
                elif state == "hold":
                    hold_left -= 1
                    if hold_left == 0:
                        state = "ramp"
                        record.ramp_start_cycle = cycle
                if state == "ramp":
                    ramp_step += 1
                    scale = (loop.RAMP_STEPS - ramp_step) / loop.RAMP_STEPS
                    if ramp_step == self.gear_step and gear_closed:
                        gear_closed = False
                        record.gear_open_cycle = cycle
                        v1 += params.gear_charge_vc1_c / params.c1_f
                        v2 += params.gear_charge_vctrl_c / params.c2_f
                    if ramp_step == loop.RAMP_STEPS:
                        state = "narrow"

                # Held delay, with the part of the last one that the hold carries over
                command = scale * (self.summer_k1 * (held[0] - v_r) + self.summer_k2 * (held[1] - v_r))
                if scale > 0:
                    target = params.delay(self.delay_gain_error * command)
                    delay = target + params.hold_carry(target > delay) * (delay - target)
                else:
                    delay = nominal
                reference_out = next_in + delay
                pending_out.append(reference_out)
                pending_sample.append(reference_out + self.sample_delay)
                record.reference_out.append(reference_out)
                record.scale.append(scale)
                record.gear_closed.append(gear_closed)
                cycle += 1
                next_in = reference_step_s + cycle * period

            # EDGES IN THIS STEP
            rate = self.frequency_of(v2, divide, v_lock) / divide
            predicted = count + rate * self.dt
            events = []
            if pending_out and pending_out[0] < end:
                events.append((pending_out.pop(0), "ref"))
            if predicted >= next_count:
                events.append((time + (next_count - count) / rate, "fb"))
                next_count += 1
            events.sort()

            # PFD AND PUMP
            # The relock pump conducts only once a pulse is longer than its dead zone.
            up_time = down_time = relock_up = relock_down = 0.0
            zero_vc1 = zero_vctrl = 0.0
            mark = time
            for when, kind in events:
                # The trapezoid can put a crossing a hair before this step, so the
                # pump time is clamped to the step while fb keeps its own time.
                clamped = min(max(when, time), end)
                if up_since is not None:
                    up_time += clamped - mark
                    relock_up += max(0.0, clamped - max(mark, up_since + dead_zone))
                if down_since is not None:
                    down_time += clamped - mark
                    relock_down += max(0.0, clamped - max(mark, down_since + dead_zone))
                mark = clamped
                if kind == "ref":
                    # Charge that each pump nets in a comparison whatever the error
                    if scale > 0:
                        zero_vc1 += scale * params.relock_zero_charge(v1)
                    zero_vctrl += params.narrow_zero_charge(v2)
                    if down_since is not None:
                        widths.append(when - down_since)
                        down_since = None
                    elif up_since is None:
                        up_since = when
                else:
                    record.feedback.append(when)
                    if up_since is not None:
                        widths.append(when - up_since)
                        up_since = None
                    elif down_since is None:
                        down_since = when
            if up_since is not None:
                up_time += end - mark
                relock_up += max(0.0, end - max(mark, up_since + dead_zone))
            if down_since is not None:
                down_time += end - mark
                relock_down += max(0.0, end - max(mark, down_since + dead_zone))

            # Each pump's own gain per sign at its output voltage, over the gain the codes assume
            relock_gain_up, relock_gain_down = params.relock_gains(v1) if self.relock_per_sign else relock_design
            narrow_gain_up, narrow_gain_down = params.narrow_gains(v2) if self.narrow_per_sign else narrow_design
            relock_share = scale * self.relock_a / params.icp_relock_a
            narrow_share = self.narrow_a / params.icp_narrow_a
            charge_vc1 = relock_share * (relock_up * relock_gain_up * _headroom(v1, 1, params)
                                         - relock_down * relock_gain_down * _headroom(v1, -1, params))
            charge_vctrl = narrow_share * (up_time * narrow_gain_up * _headroom(v2, 1, params)
                                           - down_time * narrow_gain_down * _headroom(v2, -1, params))
            charge_vc1 += zero_vc1
            charge_vctrl += zero_vctrl
            late_vc1.append(charge_vc1)
            late_vctrl.append(charge_vctrl)
            charge_vc1, charge_vctrl = late_vc1.popleft(), late_vctrl.popleft()

            # FILTER, CHARGE AT MID-STEP
            half = self.half_step[gear_closed]
            start_v1, start_v2 = v1, v2
            v1, v2 = half[0, 0] * v1 + half[0, 1] * v2, half[1, 0] * v1 + half[1, 1] * v2
            v1 += charge_vc1 / params.c1_f
            v2 += charge_vctrl / params.c2_f
            v1, v2 = half[0, 0] * v1 + half[0, 1] * v2, half[1, 0] * v1 + half[1, 1] * v2

            # DIVIDED PHASE
            average = (self.frequency_of(start_v2, divide, v_lock)
                       + self.frequency_of(v2, divide, v_lock)) / 2
            count += average / divide * self.dt

            # SAMPLE AND HOLD
            if pending_sample and pending_sample[0] < end:
                share = (pending_sample.pop(0) - time) / self.dt
                held = (start_v1 + share * (v1 - start_v1), start_v2 + share * (v2 - start_v2))
                record.held_vc1.append(held[0])
                record.held_vctrl.append(held[1])

            time = end
            if not (np.isfinite(v1) and np.isfinite(v2)):
                raise SimulationError(f"filter voltage diverged at {time:.4g} s")

        return record


# SCENARIOS

@dataclass
class PhaseStepResult:
    trajectory: Trajectory
    settle_cycles: int
    final_phase_s: float
    ramp_radii: list
    gear_step: int


def phase_step(params, codes=None, step_s=2e-9, cycles=64, steps_per_cycle=200, **options):
    """Relock from a reference phase step at the same N, V_R held at engage."""
    if codes is None:
        _, codes, _ = loop.design_point(params)
    simulator = Simulator(params, codes, steps_per_cycle, **options)
    trajectory = simulator.run(cycles, reference_step_s=step_s)
    phase = trajectory.phase
    settle = loop.settle_index(phase, PHASE_TOLERANCE_S)
    radii = loop.ramp_radii(params, codes, simulator.gear_step)
    trajectory.ramp_radii = radii
    return PhaseStepResult(trajectory, settle, float(np.mean(phase[-8:])), radii, simulator.gear_step)


def phase_response(params, codes, step_s, cycles=64, **options):
    """Divided phase less the nominal delay per cycle, as the loop bench measures it (s)."""
    trajectory = Simulator(params, codes, **options).run(cycles, reference_step_s=step_s)
    return trajectory.phase - params.delay_nominal_s


@dataclass
class FrequencyStepResult:
    trajectory: Trajectory
    frequency_hz: np.ndarray
    settle_cycles: int
    overshoot_pct: float


def n_step(params, n_from=20, n_to=22, cycles=64, lock_error_v=0.01, steps_per_cycle=200, **options):
    """N step with the band and the filter preset to the predicted lock voltage.

    The ring's lock voltage in the new band is lock_error_v above the DAC's
    prediction, which is also V_R, so the relock loop has that error to remove.
    """
    new = params.scaled(n=n_to)
    design = loop.design_relock(new)
    codes = loop.best_codes(new, design)
    simulator = Simulator(new, codes, steps_per_cycle, **options)
    predicted = params.v_lock_v
    trajectory = simulator.run(cycles, vc1=predicted, vctrl=predicted, v_r=predicted,
                               v_lock=predicted + lock_error_v)
    frequency = trajectory.frequency()
    start, final = n_from * params.fref_hz, n_to * params.fref_hz
    settle = model_figures.frequency_settle_cycles(frequency, start, final, FREQUENCY_TOLERANCE)
    overshoot = model_figures.overshoot_pct(frequency, start, final)
    return FrequencyStepResult(trajectory, frequency, settle, overshoot)


def calibrated_n_step(params, n_from=20, n_to=22, cycles=64, **options):
    """N step with the preset missing the lock voltage by calibration's worst error of each sign.

    Returns the worse settling and overshoot, the preset error (V) and both results.
    """
    error_v = calibration.lock_voltage_error_v(params.scaled(n=n_to))
    results = [n_step(params, n_from, n_to, cycles, lock_error_v=sign * error_v, **options) for sign in (1, -1)]
    settle = int(model_figures.worst([result.settle_cycles for result in results]))
    overshoot = model_figures.worst([result.overshoot_pct for result in results])
    return settle, overshoot, error_v, results
