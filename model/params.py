import bisect
import json
import re
from dataclasses import dataclass, field, fields, replace
from pathlib import Path

import numpy as np


class ParameterError(ValueError):
    pass


# NOMINAL DESIGN POINT

@dataclass(frozen=True)
class LoopParams:
    n: int = 20
    fref_hz: float = 125e6
    kvco_hz_per_v: float = 500e6  # ring gain at the lock point
    v_lock_v: float = 1.25
    icp_narrow_a: float = 50e-6
    icp_code: int = 25  # narrow pump code at which icp_narrow_a holds
    icp_relock_a: float = 1.984e-3
    boost_code: int = 31  # relock pump code at which icp_relock_a holds
    r1_ohm: float = 33.6e3
    r1a_ohm: float = 8.4e3
    c1_f: float = 3.0e-12
    c2_f: float = 0.21e-12
    sample_delay_s: float = 2.5e-9
    delay_command_s: tuple = ()  # delay curve, commanded move (s)
    delay_s: tuple = ()  # delay curve, ref_in to ref_out (s)
    delay_min_s: float = 1.0e-9
    delay_max_s: float = 4.0e-9
    compliance_low_v: float = 0.5
    compliance_high_v: float = 2.0
    compliance_knee_v: float = 0.2
    relock_dead_zone_s: float = 0.0  # the relock pump conducts only for the part of a pulse beyond this
    relock_gain_vc1_v: tuple = ()  # relock pump per sign against vc1, at boost_code, when measured
    relock_up_gain_a: tuple = ()
    relock_dn_gain_a: tuple = ()
    narrow_gain_vctrl_v: tuple = ()  # narrow pump per sign against vctrl, at icp_code, when measured
    narrow_up_gain_a: tuple = ()
    narrow_dn_gain_a: tuple = ()
    relock_zero_vc1_v: tuple = ()  # relock pump's net charge a cycle at zero error against vc1
    relock_zero_charge_c: tuple = ()
    narrow_zero_vctrl_v: tuple = ()  # narrow pump's net charge a cycle at zero error against vctrl
    narrow_zero_charge_c: tuple = ()
    hold_carry_up: float = 0.0  # pole of the held delay after a step that lengthens it
    hold_carry_down: float = 0.0  # and after one that shortens it
    gear_charge_vctrl_c: float = 1e-15
    gear_charge_vc1_c: float = 10e-15
    k1_lsb_s_per_v: float = 0.125e-9
    k2_lsb_s_per_v: float = 0.0125e-9
    tuning_v: tuple = ()  # ring curve of the band in use, when measured
    tuning_hz: tuple = ()
    defaulted: tuple = field(default=(), compare=False)

    def __post_init__(self):
        if not self.delay_s:
            command, delay = starved_delay_curve(2.5e-9)
            object.__setattr__(self, "delay_command_s", tuple(command))
            object.__setattr__(self, "delay_s", tuple(delay))
        check(self)

    @property
    def period_s(self):
        return 1.0 / self.fref_hz

    @property
    def icp_lsb_a(self):
        return self.icp_narrow_a / self.icp_code

    @property
    def boost_lsb_a(self):
        return self.icp_relock_a / self.boost_code

    @property
    def delay_nominal_s(self):
        return float(np.interp(0.0, self.delay_command_s, self.delay_s))

    @property
    def delay_gain(self):
        """Slope of the delay curve at zero command (s of delay per s commanded)."""
        span = 50e-12
        return float((np.interp(span, self.delay_command_s, self.delay_s)
                      - np.interp(-span, self.delay_command_s, self.delay_s)) / (2 * span))

    def ring_offset_hz(self, offset_v):
        """Ring frequency change for vctrl offset_v from the lock point.

        The measured curve is extended past its ends along its end slopes, and
        without a curve the ring is linear at kvco_hz_per_v.
        """
        if not self.tuning_v:
            return self.kvco_hz_per_v * offset_v
        return _along(self.tuning_v, self.tuning_hz, self.v_lock_v + offset_v) \
            - _along(self.tuning_v, self.tuning_hz, self.v_lock_v)

    def delay(self, command_s):
        """ref_in to ref_out for a commanded move, held at the delay's own limits.

        Past the measured points the curve goes on along its end slopes, because the bench
        measures a few points near zero and the limits apart.
        """
        command, delay = self.delay_command_s, self.delay_s
        if command_s < command[0]:
            value = delay[0] + (command_s - command[0]) * (delay[1] - delay[0]) / (command[1] - command[0])
        elif command_s > command[-1]:
            value = delay[-1] + (command_s - command[-1]) * (delay[-1] - delay[-2]) / (command[-1] - command[-2])
        else:
            value = float(np.interp(command_s, command, delay))
        return min(max(value, self.delay_min_s), self.delay_max_s)

    def relock_gains(self, vc1):
        """UP and DN charge per second of pulse of the relock pump at boost_code (A)."""
        return _pump_gains(self.icp_relock_a, self.relock_gain_vc1_v, self.relock_up_gain_a,
                           self.relock_dn_gain_a, vc1)

    def narrow_gains(self, vctrl):
        """UP and DN charge per second of pulse of the narrow pump at icp_code (A)."""
        return _pump_gains(self.icp_narrow_a, self.narrow_gain_vctrl_v, self.narrow_up_gain_a,
                           self.narrow_dn_gain_a, vctrl)

    def relock_zero_charge(self, vc1):
        """Net charge the relock pump puts into vc1 in a cycle without phase error (C)."""
        return float(np.interp(vc1, self.relock_zero_vc1_v, self.relock_zero_charge_c)) \
            if self.relock_zero_vc1_v else 0.0

    def narrow_zero_charge(self, vctrl):
        """Net charge the narrow pump puts into vctrl in a cycle without phase error (C)."""
        return float(np.interp(vctrl, self.narrow_zero_vctrl_v, self.narrow_zero_charge_c)) \
            if self.narrow_zero_vctrl_v else 0.0

    def hold_carry(self, rising):
        return self.hold_carry_up if rising else self.hold_carry_down

    def scaled(self, **changes):
        return replace(self, **changes)


def _along(x, y, value):
    """Piecewise-linear y(value), extended along the end segments.

    Written with bisect on tuples, because the simulator calls it twice a time step.
    """
    index = min(max(bisect.bisect(x, value), 1), len(x) - 1)
    return y[index - 1] + (value - x[index - 1]) * (y[index] - y[index - 1]) / (x[index] - x[index - 1])


def _pump_gains(design_a, voltages, up, down, voltage):
    # Held at the end values past the measured points, where compliance takes over.
    if not voltages:
        return design_a, design_a
    return float(np.interp(voltage, voltages, up)), float(np.interp(voltage, voltages, down))


def starved_delay_curve(nominal_s, spacing_s=10e-12):
    """Delay of a current-starved stage, which goes as 1/I, with unit slope at zero."""
    first, last = round(-3 * nominal_s / spacing_s), round(0.9 * nominal_s / spacing_s)
    command = spacing_s * np.arange(first, last + 1)
    return command, nominal_s / (1.0 - command / nominal_s)


def check(params):
    positive = ["fref_hz", "kvco_hz_per_v", "icp_narrow_a", "icp_relock_a", "r1_ohm", "r1a_ohm",
                "c1_f", "c2_f", "sample_delay_s", "delay_min_s", "delay_max_s",
                "compliance_knee_v", "k1_lsb_s_per_v", "k2_lsb_s_per_v"]
    for name in positive:
        value = getattr(params, name)
        if not (np.isfinite(value) and value > 0):
            raise ParameterError(f"{name} must be positive and finite, got {value}")
    if params.n not in range(16, 25, 2):
        raise ParameterError(f"N must be 16 to 24 in steps of 2, got {params.n}")
    if params.icp_code <= 0 or params.boost_code <= 0:
        raise ParameterError("pump codes must be positive")
    if not params.r1a_ohm < params.r1_ohm:
        raise ParameterError("r1a_ohm must be less than r1_ohm")
    if not params.compliance_low_v < params.compliance_high_v:
        raise ParameterError("pump compliance range is empty")
    if not (np.isfinite(params.relock_dead_zone_s) and params.relock_dead_zone_s >= 0):
        raise ParameterError(f"relock_dead_zone_s must be zero or more, got {params.relock_dead_zone_s}")
    if not params.delay_min_s < params.delay_max_s:
        raise ParameterError("delay range is empty")
    command = np.asarray(params.delay_command_s, dtype=float)
    delay = np.asarray(params.delay_s, dtype=float)
    if command.shape != delay.shape or command.ndim != 1 or len(command) < 3:
        raise ParameterError("delay curve needs at least three points of command and delay")
    if not (np.all(np.isfinite(command)) and np.all(np.isfinite(delay))):
        raise ParameterError("delay curve contains a value that is not finite")
    if np.any(np.diff(command) <= 0) or np.any(np.diff(delay) <= 0):
        raise ParameterError("delay curve must rise with the command")
    if not command[0] < 0 < command[-1]:
        raise ParameterError("delay curve must span zero command")
    for carry in ("hold_carry_up", "hold_carry_down"):
        value = getattr(params, carry)
        if not (np.isfinite(value) and -1 < value < 1):
            raise ParameterError(f"{carry} must lie between -1 and 1, got {value}")
    for pump, volts in (("relock", "relock_zero_vc1_v"), ("narrow", "narrow_zero_vctrl_v")):
        voltages, charges = getattr(params, volts), getattr(params, f"{pump}_zero_charge_c")
        if len(voltages) != len(charges) or np.any(np.diff(voltages) <= 0) \
                or not np.all(np.isfinite(np.asarray(tuple(voltages) + tuple(charges), dtype=float))):
            raise ParameterError(f"{pump} pump zero-error charge needs one finite value a rising voltage")
    for pump in ("relock", "narrow"):
        voltages = getattr(params, "relock_gain_vc1_v" if pump == "relock" else "narrow_gain_vctrl_v")
        up, down = getattr(params, f"{pump}_up_gain_a"), getattr(params, f"{pump}_dn_gain_a")
        if not (len(voltages) == len(up) == len(down)):
            raise ParameterError(f"{pump} pump gains need one UP and one DN value a voltage")
        values = np.asarray(tuple(voltages) + tuple(up) + tuple(down), dtype=float)
        if not np.all(np.isfinite(values)) or np.any(np.diff(voltages) <= 0) \
                or np.any(np.asarray(up) <= 0) or np.any(np.asarray(down) <= 0):
            raise ParameterError(f"{pump} pump gains must be positive at rising voltages")
    if params.tuning_v:
        vctrl = np.asarray(params.tuning_v, dtype=float)
        freq = np.asarray(params.tuning_hz, dtype=float)
        if vctrl.shape != freq.shape or len(vctrl) < 3 or np.any(np.diff(vctrl) <= 0) \
                or np.any(np.diff(freq) <= 0):
            raise ParameterError("tuning curve needs three or more points rising with vctrl")


# BENCH RESULTS

# Keys read from the block benches' JSON files. Every REQUIRED key must be
# present in one of the files. OPTIONAL keys fall back to the nominal design
# point and are listed in LoopParams.defaulted, which the CLI prints.
REQUIRED = {
    "icp_narrow_a": "narrow pump current at icp_code (A), pump bench",
    "icp_relock_a": "relock pump current at boost_code (A), pump bench",
    "r1_ohm": "R1a plus R1b (Ohm), relock bench",
    "r1a_ohm": "R1a, left in place when the gear is closed (Ohm), relock bench",
    "c1_f": "everything on vc1 (F): the relock bench's C1, the pump's vc1 port and the summer's input",
    "c2_f": "everything on vctrl (F), relock bench",
    "delay_vs_dv": "ref_delay against summer input (see delay_from_bench), relock bench",
    "sample_delay_s": "ref_out to the sample instant (s), relock bench",
}
RING = {
    "kvco_hz_per_v": "ring gain at the lock point (Hz/V), ring bench",
    "tuning": "{'vctrl_v': [...], 'freq_hz': [...]} of the band in use, ring bench",
}
OPTIONAL = {
    "n": "division ratio",
    "fref_hz": "reference frequency (Hz)",
    "v_lock_v": "lock voltage when no tuning table is given (V)",
    "icp_code": "code of the icp_narrow_a measurement",
    "boost_code": "code of the icp_relock_a measurement",
    "compliance_low_v": "lowest output voltage at full pump current (V), pump bench",
    "compliance_high_v": "highest output voltage at full pump current (V), pump bench",
    "compliance_knee_v": "span over which the current falls to zero beyond compliance (V)",
    "relock_dead_zone_s": "pulse width below which the relock pump moves no charge (s), pump bench",
    "delay_min_s": "shortest delay (s), relock bench",
    "delay_max_s": "longest delay (s), relock bench",
    "gear_charge_vctrl_c": "net charge into vctrl when the gear opens (C), relock bench",
    "gear_charge_vc1_c": "net charge into vc1 when the gear opens (C), relock bench",
    "k1_lsb_s_per_v": "k1 delay gain per code (s/V)",
    "k2_lsb_s_per_v": "k2 delay gain per code (s/V)",
}


PRINTED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def _printed(text, source):
    """Figures a bench printed as "name = number", one a line."""
    data = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = PRINTED.match(line)
        try:
            data[match.group(1)] = float(match.group(2))
        except (AttributeError, ValueError):
            raise ParameterError(f"bench results {source}: {line.strip()!r} is not a figure") from None
    return data


def load(sources):
    """Merge bench results, later ones winning.

    A source is a dict, a JSON file, or a .txt file of the figures a bench printed.
    """
    merged = {}
    for source in sources:
        if isinstance(source, dict):
            data = source
        else:
            try:
                text = Path(source).read_text()
                data = _printed(text, source) if Path(source).suffix == ".txt" else json.loads(text)
            except (OSError, json.JSONDecodeError) as error:
                raise ParameterError(f"cannot read bench results {source}: {error}") from error
        if not isinstance(data, dict):
            raise ParameterError(f"bench results {source} are not a JSON object")
        merged.update(data)
    return merged


def _number(data, key):
    if key not in data:
        raise ParameterError(f"bench results lack {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        raise ParameterError(f"{key} must be a finite number, got {value!r}")
    return float(value)


def _table(table, x_key, y_key, name):
    if not isinstance(table, dict) or x_key not in table or y_key not in table:
        raise ParameterError(f"{name} must be an object with lists {x_key} and {y_key}")
    try:
        x = np.asarray(table[x_key], dtype=float)
        y = np.asarray(table[y_key], dtype=float)
    except (TypeError, ValueError) as error:
        raise ParameterError(f"{name} holds a value that is not a number") from error
    if x.ndim != 1 or x.shape != y.shape or len(x) < 3:
        raise ParameterError(f"{name} needs two lists of equal length, at least three points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ParameterError(f"{name} contains a value that is not finite")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise ParameterError(f"{name} repeats a value of {x_key}")
    return x, y


def ring_from_tuning(tuning, target_hz):
    """Lock voltage and local ring gain where the band's curve crosses target_hz."""
    vctrl, freq = _table(tuning, "vctrl_v", "freq_hz", "tuning")
    if np.any(np.diff(freq) <= 0):
        raise ParameterError("tuning curve must rise with vctrl")
    if not freq[0] <= target_hz <= freq[-1]:
        raise ParameterError(f"tuning curve {freq[0]:.4g} to {freq[-1]:.4g} Hz "
                             f"does not reach {target_hz:.4g} Hz")
    v_lock = float(np.interp(target_hz, freq, vctrl))
    gain = float(np.interp(v_lock, vctrl, np.gradient(freq, vctrl)))
    return v_lock, gain


def delay_from_bench(table):
    """Delay curve from the relock bench.

    The bench steps V_C1 - V_R (dv_v) with k1 at a known gain and k2 at zero and
    records ref_in to ref_out (delay_s). The gain is k1_code times the k1 LSB, or
    k1_s_per_v directly. Returns (commanded move, delay), the command being the
    nominal delay move k1 dv.
    """
    if not isinstance(table, dict):
        raise ParameterError("delay_vs_dv must be an object")
    dv, delay = _table(table, "dv_v", "delay_s", "delay_vs_dv")
    if "k1_s_per_v" in table:
        gain = _number(table, "k1_s_per_v")
    elif "k1_code" in table:
        lsb = LoopParams.k1_lsb_s_per_v
        if "k1_lsb_s_per_v" in table:
            lsb = _number(table, "k1_lsb_s_per_v")
        gain = _number(table, "k1_code") * lsb
    else:
        raise ParameterError("delay_vs_dv needs k1_s_per_v or k1_code")
    if gain <= 0:
        raise ParameterError("delay_vs_dv must be taken with a positive k1")
    return dv * gain, delay


# PUMPS AND HOLD FROM THE BENCHES' OWN FIGURES

VOLTAGE_TAG = re.compile(r"^(\d+)p(\d+)$")  # 1p25 is 1.25 V


def _figures(data):
    """Top-level keys, over the pump bench's own figures where its JSON nests them."""
    figures = dict(data.get("figures", {})) if isinstance(data.get("figures"), dict) else {}
    figures.update(data)
    return figures


def pump_per_sign(data, pump, code, v_lock):
    """(voltages, UP gains, DN gains) of one pump from the bench figures, or None.

    A single pair of gains at the lock voltage wins over the pump bench's gains at its
    held voltages, which are read at the code the model's current was measured at.
    """
    figures = _figures(data)
    if f"{pump}_up_gain_a" in figures or f"{pump}_dn_gain_a" in figures:
        return (v_lock,), (_number(figures, f"{pump}_up_gain_a"),), (_number(figures, f"{pump}_dn_gain_a"),)
    prefix = f"relock{code}_" if pump == "relock" else "narrow_"
    points = {}
    for key in figures:
        if not (key.startswith(prefix) and key.endswith("_up_gain_a")):
            continue
        match = VOLTAGE_TAG.match(key[len(prefix):-len("_up_gain_a")])
        if not match:
            continue
        down = key[:-len("_up_gain_a")] + "_dn_gain_a"
        if down not in figures:
            raise ParameterError(f"{key} has no {down}")
        volts = float(f"{match.group(1)}.{match.group(2)}")
        points[volts] = (_number(figures, key), _number(figures, down))
    if not points:
        return None
    voltages = sorted(points)
    return tuple(voltages), tuple(points[v][0] for v in voltages), tuple(points[v][1] for v in voltages)


def pump_zero_charge(data, pump, code, v_lock):
    """(voltages, charges) of one pump's net charge a cycle at zero error, or None.

    relock_zero_charge_c or narrow_zero_charge_c holds at the lock voltage. Otherwise the pump
    bench's relockCODE_V_zero_fc or narrow_V_zero_fc at its held voltages are read, in fC.
    """
    figures = _figures(data)
    if f"{pump}_zero_charge_c" in figures:
        return (v_lock,), (_number(figures, f"{pump}_zero_charge_c"),)
    prefix = f"relock{code}_" if pump == "relock" else "narrow_"
    points = {}
    for key in figures:
        if key.startswith(prefix) and key.endswith("_zero_fc"):
            match = VOLTAGE_TAG.match(key[len(prefix):-len("_zero_fc")])
            if match:
                points[float(f"{match.group(1)}.{match.group(2)}")] = _number(figures, key) * 1e-15
    if not points:
        return None
    voltages = sorted(points)
    return tuple(voltages), tuple(points[v] for v in voltages)


def hold_carries(data):
    """Poles of the held delay for a rising and a falling step, or None.

    The memory bench gives the share c of a step still missing in the first cycle that sees it,
    taken against the second cycle. A held value that follows x[k] = (1 - p) u[k] + p x[k-1]
    misses p of the step in the first cycle and p^2 in the second, so c = p / (1 + p).
    """
    figures = _figures(data)
    if "hold_carry_up" in figures or "hold_carry_down" in figures:
        return _number(figures, "hold_carry_up"), _number(figures, "hold_carry_down")
    if "memory_up_carried" in figures or "memory_down_carried" in figures:
        shares = [_number(figures, f"memory_{tag}_carried") for tag in ("up", "down")]
        if not all(-0.5 < share < 0.5 for share in shares):
            raise ParameterError(f"hold memory shares {shares} are outside -0.5 to 0.5")
        return tuple(share / (1 - share) for share in shares)
    return None


def from_benches(*sources):
    """Loop parameters from block bench results; missing required keys raise."""
    data = load(sources)
    missing = [key for key in REQUIRED if key not in data]
    if not any(key in data for key in RING):
        missing.append("kvco_hz_per_v or tuning")
    if missing:
        raise ParameterError("bench results lack " + ", ".join(missing))

    # The pump bench nests its printed figures, relock_dead_zone_s among them.
    values = {}
    defaulted = []
    figures = _figures(data)
    for key in OPTIONAL:
        if key in figures:
            values[key] = _number(figures, key)
        else:
            defaulted.append(key)
    for key in ("n", "icp_code", "boost_code"):
        if key in values:
            if values[key] != int(values[key]):
                raise ParameterError(f"{key} must be an integer")
            values[key] = int(values[key])

    for key in REQUIRED:
        if key != "delay_vs_dv":
            values[key] = _number(data, key)
    command, delay = delay_from_bench(data["delay_vs_dv"])
    values["delay_command_s"] = tuple(command)
    values["delay_s"] = tuple(delay)

    # Ring gain and lock voltage
    n = values.get("n", LoopParams.n)
    fref = values.get("fref_hz", LoopParams.fref_hz)
    if "tuning" in data:
        v_lock, gain = ring_from_tuning(data["tuning"], n * fref)
        vctrl, freq = _table(data["tuning"], "vctrl_v", "freq_hz", "tuning")
        values["tuning_v"] = tuple(vctrl)
        values["tuning_hz"] = tuple(freq)
        values["v_lock_v"] = v_lock
        values["kvco_hz_per_v"] = _number(data, "kvco_hz_per_v") if "kvco_hz_per_v" in data else gain
        if "v_lock_v" in defaulted:
            defaulted.remove("v_lock_v")
    else:
        values["kvco_hz_per_v"] = _number(data, "kvco_hz_per_v")

    # Pumps per sign and the hold's memory
    v_lock = values.get("v_lock_v", LoopParams.v_lock_v)
    for pump, volts_key, code in (("relock", "relock_gain_vc1_v", values.get("boost_code", LoopParams.boost_code)),
                                  ("narrow", "narrow_gain_vctrl_v", values.get("icp_code", LoopParams.icp_code))):
        gains = pump_per_sign(data, pump, int(code), v_lock)
        if gains is None:
            defaulted.append(f"{pump} pump per sign")
        else:
            values[volts_key], values[f"{pump}_up_gain_a"], values[f"{pump}_dn_gain_a"] = gains
    for pump, volts_key, code in (("relock", "relock_zero_vc1_v", values.get("boost_code", LoopParams.boost_code)),
                                  ("narrow", "narrow_zero_vctrl_v", 0)):
        charges = pump_zero_charge(data, pump, int(code), v_lock)
        if charges is None:
            defaulted.append(f"{pump} pump zero-error charge")
        else:
            values[volts_key], values[f"{pump}_zero_charge_c"] = charges
    carries = hold_carries(data)
    if carries is None:
        defaulted.append("hold memory")
    else:
        values["hold_carry_up"], values["hold_carry_down"] = carries

    return LoopParams(**values, defaulted=tuple(defaulted))


def nominal(**changes):
    """The nominal design point, for a run without bench results."""
    names = {item.name for item in fields(LoopParams)}
    unknown = set(changes) - names
    if unknown:
        raise ParameterError("unknown parameters: " + ", ".join(sorted(unknown)))
    return LoopParams(**changes)
