import bisect
import json
import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.linalg import expm

from . import loop
from .params import ParameterError, from_benches
from .transient import LOCK_WINDOW_S, _headroom

STEPS_PER_CYCLE = 100
SETTLED_V = 1e-7  # V_C1 - V_C2 below which a free filter counts as settled
RAMP_STEPS = 8
FIELDS = {  # pin: highest value
    "preset": 1, "pfd_rst": 1, "engage": 1, "relock": 1, "gear": 1, "retake": 1, "vr_sel": 1,
    "force_up": 1, "osc_en": 1, "bias_en": 1,
    "nsel": 4, "band": 15, "icp": 127, "boost": 63, "ramp": 7, "k1": 63, "k2": 63, "vr_code": 127,
}


class PlantError(ValueError):
    pass


# LOGIC OUTPUTS

@dataclass(frozen=True)
class Pins:
    preset: int
    pfd_rst: int
    engage: int
    relock: int
    gear: int
    retake: int
    vr_sel: int
    force_up: int
    osc_en: int
    bias_en: int
    nsel: int
    band: int
    icp: int
    boost: int
    ramp: int
    k1: int  # 6-bit two's complement word, as on the pins
    k2: int
    vr_code: int

    def __post_init__(self):
        for name, highest in FIELDS.items():
            value = getattr(self, name)
            if isinstance(value, (bool, np.bool_)):
                value = int(value)
                object.__setattr__(self, name, value)
            if not isinstance(value, (int, np.integer)) or not 0 <= value <= highest:
                raise PlantError(f"pin {name} = {value!r} is not a whole number from 0 to {highest}")
            object.__setattr__(self, name, int(value))

    @classmethod
    def of(cls, values):
        if isinstance(values, Pins):
            return values
        if not isinstance(values, dict):
            raise PlantError(f"pins must be a dict of {len(FIELDS)} values, got {type(values).__name__}")
        missing = sorted(set(FIELDS) - set(values))
        unknown = sorted(set(values) - set(FIELDS))
        if missing or unknown:
            raise PlantError("pins missing: " + ", ".join(missing) + "; unknown: " + ", ".join(unknown))
        return cls(**values)

    @property
    def divide(self):
        return 2 * (8 + self.nsel)

    @property
    def k1_signed(self):
        return loop.from_twos_complement(self.k1)

    @property
    def k2_signed(self):
        return loop.from_twos_complement(self.k2)


def pins(**values):
    return Pins.of(values)


# RING BANDS

@dataclass(frozen=True)
class Ring:
    """Every band takes the lock band's curve, stretched between its own ends at 0.5 and 2.0 V."""
    vctrl_v: tuple
    shape: tuple  # lock band's curve, 0 at the low end and 1 at the high end
    low_hz: tuple  # each band at the low end of vctrl_v
    high_hz: tuple

    def __post_init__(self):
        if len(self.vctrl_v) != len(self.shape) or len(self.vctrl_v) < 3:
            raise PlantError("ring shape needs three or more points")
        if len(self.low_hz) != 16 or len(self.high_hz) != 16:
            raise PlantError("ring needs the two ends of 16 bands")
        values = np.asarray(self.vctrl_v + self.shape + self.low_hz + self.high_hz, dtype=float)
        if not np.all(np.isfinite(values)):
            raise PlantError("ring holds a value that is not finite")
        if np.any(np.diff(self.vctrl_v) <= 0) or np.any(np.diff(self.shape) <= 0):
            raise PlantError("ring shape must rise with vctrl")
        if any(high <= low for low, high in zip(self.low_hz, self.high_hz)) or min(self.low_hz) <= 0:
            raise PlantError("every band's high end must lie above its low end")

    @classmethod
    def from_case(cls, ring, scale=1.0):
        try:
            vctrl = tuple(float(value) for value in ring["vctrl_v"])
            lock = [float(value) for value in ring["lock_hz"]]
            low = tuple(scale * float(value) for value in ring["band_low_hz"])
            high = tuple(scale * float(value) for value in ring["band_high_hz"])
        except (KeyError, TypeError, ValueError) as error:
            raise PlantError(f"ring case is incomplete or garbled: {error!r}") from None
        if len(lock) != len(vctrl) or len(lock) < 3 or lock[-1] <= lock[0]:
            raise PlantError("lock band curve must rise and match vctrl_v")
        shape = tuple((value - lock[0]) / (lock[-1] - lock[0]) for value in lock)
        return cls(vctrl, shape, low, high)

    def frequency(self, band, vctrl):
        """Band curve at vctrl, extended past the ends along the end segments."""
        x, y = self.vctrl_v, self.shape
        index = min(max(bisect.bisect(x, vctrl), 1), len(x) - 1)
        share = y[index - 1] + (vctrl - x[index - 1]) * (y[index] - y[index - 1]) / (x[index] - x[index - 1])
        return self.low_hz[band] + share * (self.high_hz[band] - self.low_hz[band])


# CYCLE RECORD

@dataclass
class Comparison:
    reference_in_s: float
    reference_out_s: float
    feedback_s: float

    @property
    def phase_s(self):
        """Divided phase, fb less ref_in (positive when fb lags)."""
        return self.feedback_s - self.reference_in_s

    @property
    def error_s(self):
        """What the detector saw, fb less ref_out."""
        return self.feedback_s - self.reference_out_s


@dataclass
class Cycle:
    start_s: float
    period_s: float
    feedback_s: list = field(default_factory=list)  # fb rising edges in the cycle
    oscillator_s: list = field(default_factory=list)  # osc rising edges in the cycle
    wide: bool = True
    reference_out_s: float = None
    comparisons: list = field(default_factory=list)  # comparisons that closed in the cycle
    divide: int = 20
    frequency_hz: float = 0.0  # ring, averaged over the cycle
    vc1_v: float = 0.0  # at the end of the cycle
    vctrl_v: float = 0.0
    v_r: float = 0.0

    @property
    def feedback_period_s(self):
        """Mean fb period over the cycle, None with the ring stopped."""
        return None if self.frequency_hz <= 0 else self.divide / self.frequency_hz


# PLANT

class Plant:
    """The loop's analog side, advanced one reference cycle at a time against the logic's pins."""

    def __init__(self, params, ring, dac_v, oscillator, steps_per_cycle=STEPS_PER_CYCLE):
        self.params = params
        self.ring = ring
        self.dac_low_v, self.dac_high_v = (float(value) for value in dac_v)
        if not self.dac_low_v < self.dac_high_v:
            raise PlantError("DAC range is empty")
        self.oscillator = _oscillator(oscillator)
        self.period = params.period_s
        self.steps = int(steps_per_cycle)
        if self.steps < 10:
            raise PlantError("need at least 10 steps a cycle")
        self.dt = self.period / self.steps
        self.half_step = {closed: self._filter_step(closed) for closed in (True, False)}

        # STATE
        self.time = 0.0
        self.vc1 = self.vctrl = self.dac(64)
        self.held = (self.vc1, self.vctrl)
        self.v_r = self.vc1
        self.delay = params.delay_nominal_s
        self.count = 0.0  # divided phase (fb cycles)
        self.next_feedback = 1.0
        self.oscillator_count = 0.0
        self.up_since = None  # (ref_in, ref_out) of an open UP pulse
        self.down_since = None  # fb edge of an open DN pulse
        self.pending_sample = []
        self.gear = 1
        self._record = None

    @classmethod
    def from_case(cls, case, ring_scale=1.0, steps_per_cycle=STEPS_PER_CYCLE):
        if isinstance(case, (str, Path)):
            try:
                case = json.loads(Path(case).read_text())
            except (OSError, json.JSONDecodeError) as error:
                raise PlantError(f"cannot read plant case {case}: {error}") from None
        if not isinstance(case, dict) or not {"blocks", "ring"} <= set(case):
            raise PlantError("plant case needs blocks and ring")
        blocks = case["blocks"]
        try:
            params = from_benches(blocks)
            dac = (blocks["dac_code0_v"], blocks["dac_code127_v"])
            oscillator = blocks["osc_period_s"]
        except (ParameterError, KeyError, TypeError) as error:
            raise PlantError(f"plant case blocks: {error!r}") from None
        return cls(params, Ring.from_case(case["ring"], ring_scale), dac, oscillator, steps_per_cycle)

    def _filter_step(self, gear_closed):
        state, _ = loop.continuous(self.params, 0.0, 0.0, gear_closed)
        return expm(state[:2, :2] * self.dt / 2)

    # PIECES

    def dac(self, code):
        return self.dac_low_v + code * (self.dac_high_v - self.dac_low_v) / 127

    def ring_hz(self, pins, vctrl):
        return self.ring.frequency(pins.band, vctrl) if pins.bias_en else 0.0

    def oscillator_period_s(self, k1_code, dv):
        """ref_delay's oscillator, linear in k1 dv through the two points measured at k1 = 14."""
        (low_v, high_v), (low_s, high_s), code = self.oscillator
        x = dv * k1_code / code
        period = low_s + (x - low_v) * (high_s - low_s) / (high_v - low_v)
        if not period > 0:
            raise PlantError(f"oscillator period {period:.3g} s at k1 = {k1_code} and dv = {dv:.3f} V")
        return period

    def _source(self, pins):
        return self.dac(pins.vr_code) if pins.vr_sel else self.held[0]

    def _relock_share(self, pins):
        if not pins.relock:
            return 0.0
        current = pins.boost * (RAMP_STEPS - pins.ramp) / RAMP_STEPS * self.params.boost_lsb_a
        return current / self.params.icp_relock_a

    def static(self, pins):
        """True when another cycle at these pins changes nothing but the phases."""
        pins = Pins.of(pins)
        if pins.retake or pins.force_up or not pins.pfd_rst:
            return False
        if pins.preset:
            return True
        return abs(self.vc1 - self.vctrl) < SETTLED_V

    def feedback_period_s(self, pins):
        pins = Pins.of(pins)
        vctrl = self.dac(pins.vr_code) if pins.preset else self.vctrl
        frequency = self.ring_hz(pins, vctrl)
        return pins.divide / frequency if frequency > 0 else None

    def oscillator_running_period_s(self, pins):
        pins = Pins.of(pins)
        if not (pins.osc_en and pins.bias_en):
            return None
        vc1 = self.dac(pins.vr_code) if pins.preset else self.vc1
        v_r = self._source(pins) if (not pins.engage or pins.retake) else self.v_r
        return self.oscillator_period_s(pins.k1_signed, vc1 - v_r)

    # ONE CYCLE

    def cycle(self, pins, reference=True, late_pins=None):
        """Advance one reference cycle from self.time; reference False is a cycle with no ref_in edge.

        late_pins are the pins after the falling reference edge, where only pfd_rst may differ.
        """
        self.begin(pins, reference)
        return self.finish(pins if late_pins is None else late_pins)

    def begin(self, pins, reference=True):
        """First half of a cycle, up to the falling reference edge; returns the record with wide set.

        The logic samples wide on the falling edge, and every ref_out edge comes before it, so wide
        is known here.
        """
        pins = Pins.of(pins)
        params = self.params
        start = self.time
        record = Cycle(start, self.period, divide=pins.divide)

        # Gear charge lands as the switch opens
        if self.gear and not pins.gear and not pins.preset:
            self.vc1 += params.gear_charge_vc1_c / params.c1_f
            self.vctrl += params.gear_charge_vctrl_c / params.c2_f
        self.gear = pins.gear

        # V_R follows its source unless held
        if not pins.engage or pins.retake:
            self.v_r = self._source(pins)

        # Held delay, with the part of the last one that the hold carries over
        if pins.engage:
            command = (pins.k1_signed * params.k1_lsb_s_per_v * (self.held[0] - self.v_r)
                       + pins.k2_signed * params.k2_lsb_s_per_v * (self.held[1] - self.v_r))
            target = params.delay(command)
            self.delay = target + params.hold_carry(target > self.delay) * (self.delay - target)
        else:
            self.delay = params.delay_nominal_s
        passes = reference and not pins.osc_en
        record.reference_out_s = start + self.delay if passes else None
        if passes:
            self.pending_sample.append(record.reference_out_s + params.sample_delay_s)
        if pins.pfd_rst:
            self.up_since = self.down_since = None

        self._pins = pins
        self._record = record
        self._waiting = record.reference_out_s
        self._count_start = self.count
        self._oscillator = self.oscillator_running_period_s(pins)
        widths = self._advance(pins, 0, self.steps // 2)

        # Wide on a long pulse, on a pulse already long at the falling edge, or with no comparison
        middle = start + self.steps // 2 * self.dt
        opened = self.up_since[1] if self.up_since is not None else self.down_since
        record.wide = bool(not widths or max(widths) > LOCK_WINDOW_S
                           or (opened is not None and middle - opened > LOCK_WINDOW_S))
        return record

    def finish(self, late_pins):
        """Second half of the cycle begun last, with the detector reset as the late pins have it."""
        if self._record is None:
            raise PlantError("finish needs a cycle begun")
        late = Pins.of(late_pins)
        pins, record = self._pins, self._record
        if late.pfd_rst != pins.pfd_rst:
            pins = replace(pins, pfd_rst=late.pfd_rst)
            if pins.pfd_rst:
                self.up_since = self.down_since = None
        self._advance(pins, self.steps // 2, self.steps)

        # Oscillator edges
        start = record.start_s
        oscillator = self._oscillator
        if oscillator is None:
            self.oscillator_count = 0.0
        else:
            end_count = self.oscillator_count + self.period / oscillator
            edge = math.floor(self.oscillator_count) + 1
            while edge <= end_count:
                record.oscillator_s.append(start + (edge - self.oscillator_count) * oscillator)
                edge += 1
            self.oscillator_count = end_count

        record.frequency_hz = pins.divide * (self.count - self._count_start) / self.period
        record.vc1_v, record.vctrl_v, record.v_r = self.vc1, self.vctrl, self.v_r
        self.time = start + self.period
        self._record = None
        return record

    def _advance(self, pins, first, last):
        """Steps first to last of the cycle; returns the widths of the pulses that closed."""
        if pins.preset:
            return self._preset_steps(pins, first, last)
        return self._free_steps(pins, first, last)

    def _compare(self, pins, events, record, widths):
        """Tri-state detector on the sorted events of a stretch."""
        for when, kind in events:
            when = float(when)
            if kind == "ref":
                if pins.pfd_rst:
                    continue
                if self.down_since is not None:
                    widths.append(when - self.down_since)
                    record.comparisons.append(Comparison(record.start_s, when, self.down_since))
                    self.down_since = None
                elif self.up_since is None:
                    self.up_since = (record.start_s, when)
            else:
                record.feedback_s.append(when)
                if pins.pfd_rst:
                    continue
                if self.up_since is not None:
                    widths.append(when - self.up_since[1])
                    record.comparisons.append(Comparison(*self.up_since, when))
                    self.up_since = None
                elif self.down_since is None:
                    self.down_since = when

    def _preset_steps(self, pins, first, last):
        """Filter held at the DAC, so the stretch is exact in closed form."""
        record = self._record
        begin = record.start_s + first * self.dt
        end = record.start_s + last * self.dt if last < self.steps else record.start_s + self.period
        self.vc1 = self.vctrl = self.dac(pins.vr_code)
        rate = self.ring_hz(pins, self.vctrl) / pins.divide
        end_count = self.count + rate * (end - begin)
        events = []
        while self.next_feedback <= end_count:
            events.append((begin + (self.next_feedback - self.count) / rate, "fb"))
            self.next_feedback += 1
        if self._waiting is not None and self._waiting < end:
            events.append((self._waiting, "ref"))
            self._waiting = None
        events.sort()
        widths = []
        self._compare(pins, events, record, widths)
        self.count = end_count
        if rate == 0:
            self.next_feedback = math.floor(self.count) + 1
        while self.pending_sample and self.pending_sample[0] < end:
            self.pending_sample.pop(0)
            self.held = (self.vc1, self.vctrl)
        return widths

    def _free_steps(self, pins, first, last):
        """Filter integrated on a fine grid, with each pump's charge the real overlap of its pulse."""
        params = self.params
        record = self._record
        dead_zone = params.relock_dead_zone_s
        relock_share = self._relock_share(pins)
        narrow_share = pins.icp * params.icp_lsb_a / params.icp_narrow_a
        relock_per_sign = bool(params.relock_gain_vc1_v)
        narrow_per_sign = bool(params.narrow_gain_vctrl_v)
        half = self.half_step[bool(pins.gear)]
        divide = pins.divide
        dt = self.dt
        start = record.start_s
        widths = []
        v1, v2 = self.vc1, self.vctrl
        for step in range(first, last):
            time = start + step * dt
            end = time + dt
            rate = self.ring_hz(pins, v2) / divide

            # EDGES IN THIS STEP
            events = []
            if self._waiting is not None and self._waiting < end:
                events.append((self._waiting, "ref"))
                self._waiting = None
            if rate > 0 and self.count + rate * dt >= self.next_feedback:
                events.append((time + (self.next_feedback - self.count) / rate, "fb"))
                self.next_feedback += 1
            events.sort()

            # DETECTOR AND PUMPS
            up_time = down_time = relock_up = relock_down = 0.0
            zero_vc1 = zero_vctrl = 0.0
            mark = time
            for when, kind in events:
                clamped = min(max(when, time), end)
                up_time, down_time, relock_up, relock_down = self._on_times(
                    mark, clamped, dead_zone, up_time, down_time, relock_up, relock_down)
                mark = clamped
                if kind == "ref" and not pins.pfd_rst:
                    zero_vc1 += relock_share * params.relock_zero_charge(v1)
                    zero_vctrl += params.narrow_zero_charge(v2)
                self._compare(pins, [(when, kind)], record, widths)
            up_time, down_time, relock_up, relock_down = self._on_times(
                mark, end, dead_zone, up_time, down_time, relock_up, relock_down)
            if pins.force_up:
                up_time = dt
            if not pins.bias_en:
                up_time = down_time = relock_up = relock_down = zero_vc1 = zero_vctrl = 0.0

            relock_gain_up, relock_gain_down = (params.relock_gains(v1) if relock_per_sign
                                                else (params.icp_relock_a, params.icp_relock_a))
            narrow_gain_up, narrow_gain_down = (params.narrow_gains(v2) if narrow_per_sign
                                                else (params.icp_narrow_a, params.icp_narrow_a))
            charge_vc1 = relock_share * (relock_up * relock_gain_up * _headroom(v1, 1, params)
                                         - relock_down * relock_gain_down * _headroom(v1, -1, params))
            charge_vctrl = narrow_share * (up_time * narrow_gain_up * _headroom(v2, 1, params)
                                           - down_time * narrow_gain_down * _headroom(v2, -1, params))
            charge_vc1 += zero_vc1
            charge_vctrl += zero_vctrl

            # FILTER, CHARGE AT MID-STEP
            start_v1, start_v2 = v1, v2
            v1, v2 = half[0, 0] * v1 + half[0, 1] * v2, half[1, 0] * v1 + half[1, 1] * v2
            v1 += charge_vc1 / params.c1_f
            v2 += charge_vctrl / params.c2_f
            v1, v2 = half[0, 0] * v1 + half[0, 1] * v2, half[1, 0] * v1 + half[1, 1] * v2

            # DIVIDED PHASE
            self.count += (rate + self.ring_hz(pins, v2) / divide) / 2 * dt

            # SAMPLE AND HOLD
            while self.pending_sample and self.pending_sample[0] < end:
                share = (max(self.pending_sample.pop(0), time) - time) / dt
                self.held = (start_v1 + share * (v1 - start_v1), start_v2 + share * (v2 - start_v2))

        if not (np.isfinite(v1) and np.isfinite(v2)):
            raise PlantError(f"filter voltage diverged at {start:.4g} s")
        self.vc1, self.vctrl = float(v1), float(v2)
        if self.ring_hz(pins, v2) == 0:
            self.next_feedback = math.floor(self.count) + 1
        return widths

    def _on_times(self, mark, until, dead_zone, up_time, down_time, relock_up, relock_down):
        if self.up_since is not None:
            opened = self.up_since[1]
            up_time += until - mark
            relock_up += max(0.0, until - max(mark, opened + dead_zone))
        if self.down_since is not None:
            down_time += until - mark
            relock_down += max(0.0, until - max(mark, self.down_since + dead_zone))
        return up_time, down_time, relock_up, relock_down

    def place_feedback(self, time_s, pins):
        """Move the divided phase so that the next fb edge falls at time_s at the present frequency."""
        pins = Pins.of(pins)
        period = self.feedback_period_s(pins)
        if period is None or not 0 <= time_s - self.time < period:
            raise PlantError(f"next fb edge at {time_s:.4g} s is not within one fb period of {self.time:.4g} s")
        self.count = self.next_feedback - (time_s - self.time) / period

    # STATIC STRETCHES

    def skip(self, cycles, pins):
        """Advance cycles reference cycles at once at pins for which static() holds."""
        pins = Pins.of(pins)
        if not isinstance(cycles, (int, np.integer)) or cycles < 0:
            raise PlantError(f"cycles must be a whole number of zero or more, got {cycles!r}")
        if cycles == 0:
            return
        if not self.static(pins) or self._record is not None:
            raise PlantError("skip needs pins at which the plant stands still, between cycles")
        if pins.preset:
            self.vc1 = self.vctrl = self.dac(pins.vr_code)
        if self.gear and not pins.gear and not pins.preset:
            self.vc1 += self.params.gear_charge_vc1_c / self.params.c1_f
            self.vctrl += self.params.gear_charge_vctrl_c / self.params.c2_f
        self.gear = pins.gear
        if not pins.osc_en:
            self.held = (self.vc1, self.vctrl)
        if not pins.engage:
            self.v_r = self._source(pins)
            self.delay = self.params.delay_nominal_s
        oscillator = self.oscillator_running_period_s(pins)
        duration = cycles * self.period
        self.count += self.ring_hz(pins, self.vctrl) / pins.divide * duration
        self.next_feedback = math.floor(self.count) + 1
        self.oscillator_count = 0.0 if oscillator is None else self.oscillator_count + duration / oscillator
        self.up_since = self.down_since = None
        self.pending_sample = []
        self.time += duration


def _oscillator(figures):
    try:
        low_v, high_v = (float(value) for value in figures["dv_v"])
        low_s, high_s = (float(value) for value in figures["period_s"])
        code = int(figures["k1_code"])
    except (KeyError, TypeError, ValueError) as error:
        raise PlantError(f"osc_period_s needs dv_v, period_s and k1_code: {error!r}") from None
    if not (low_v < high_v and low_s > 0 and high_s > 0 and code != 0):
        raise PlantError("osc_period_s needs two rising inputs, positive periods and a k1 code")
    return (low_v, high_v), (low_s, high_s), code
