import json
import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import Edge, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import loop  # noqa: E402
from model.calibration import (FORCE_CYCLES, MID_CODE, RING_STEP, SEARCH_WINDOW, SETTLE, WINDOW,  # noqa: E402
                               CalibrationCounts, CalibrationFailed, codes_from_counts, constants)
from model.plant import Pins, Plant  # noqa: E402
from measure import model as model_figures  # noqa: E402

CORNER = os.environ.get("LOGIC_CORNER", "tt")
CASE = ROOT / "tests" / "cases" / f"logic_plant_{CORNER}.json"
RESULTS = Path(os.environ.get("LOGIC_RESULTS", "logic_checks.json"))
TRACES = Path(os.environ["LOGIC_TRACES"]) if os.environ.get("LOGIC_TRACES") else None  # per-cycle CSV of each case

PERIOD_PS = 8000
FIRST_EDGE_PS = 4000  # rising ref edges at FIRST_EDGE_PS + k PERIOD_PS
REFERENCE_HZ = 125e6

# Sequencer states
IDLE, BIAS, SEARCH, CALIBRATE, RELOCK, MONITOR, LOST, FAIL = range(8)

# Registers
CTRL, STATUS, STATE, NSEL, BAND, ICP, BOOST, K1, K2, VR, GEAR, CAL_BAND = range(12)
CAL_COUNT = (0x0C, 0x0E, 0x10)
CAL_PRESET, CAL_PUMP, CAL_DELAY, SEARCH_SEL = 0x12, 0x13, (0x15, 0x17), 0x19
REGISTERS = range(0x1A)
ENABLE, SOFT_RESET, START_CAL, RELOCK_REQUEST = 1, 2, 4, 8
LOCKED_BIT, CAL_DONE_BIT, CAL_FAIL_BIT, LOSS_BIT, HELD_BIT, ERROR_BIT = (1 << bit for bit in range(6))

# Pin vector of the bench top, most significant first
PIN_FIELDS = (("ref_run", 1), ("locked", 1), ("cal_fail", 1), ("state", 4), ("preset", 1), ("pfd_rst", 1),
              ("engage", 1), ("relock", 1), ("gear", 1), ("retake", 1), ("vr_sel", 1), ("force_up", 1),
              ("osc_en", 1), ("bias_en", 1), ("nsel", 3), ("band", 4), ("icp", 7), ("boost", 6), ("ramp", 3),
              ("k1", 6), ("k2", 6), ("vr_code", 7))
OUTPUTS = ("reg_rdata", "bias_en", "nsel", "band", "icp", "boost", "ramp", "k1", "k2", "vr_code", "preset",
           "pfd_rst", "engage", "relock", "gear", "retake", "vr_sel", "force_up", "osc_en", "locked",
           "cal_fail", "state")

# BOUNDS
# Lock from the enable write, in reference cycles: the sequence of the calibration as specified,
# with every count window given 8 cycles for its synchroniser and state changes and 1024 cycles for
# the arithmetic, then the relock preset, the specification's 24 cycles of relock settling, lock
# detect, retake, settle and the ramp.
BIAS_CYCLES = 64
PRESET_CYCLES = 24
WINDOW_SLACK = 8
ARITHMETIC_CYCLES = 1024
RELOCK_CYCLES = PRESET_CYCLES + 24 + 4 + 1 + 2 + 8
PHASE_TOLERANCE_S = 15e-12
AFTER_LOCK_CYCLES = 48  # run on in lock to judge the final phase
LOSS_CYCLES = 8 + 1  # loss-of-lock window, then the request
PAUSE_CYCLES = 100
STABLE_CYCLES = 32  # in MONITOR, for a case that carries on from the last one's lock


def lock_bound(reachable):
    windows = 16 + 4 * reachable + 1 + 2
    return (BIAS_CYCLES + 16 * (SETTLE + SEARCH_WINDOW) + reachable * 4 * (SETTLE + WINDOW)
            + (SETTLE + 2 + FORCE_CYCLES + SETTLE + WINDOW) + (SETTLE + 2 * (SETTLE + WINDOW))
            + windows * WINDOW_SLACK + ARITHMETIC_CYCLES + RELOCK_CYCLES)


# CHECKS

class Checks:
    """Every check and figure of the run, written out after each one so that a run cut short keeps its record.

    The figures are the loop's relock dynamics on the model's plant, which the model bench judges.
    They are printed, not judged here.
    """

    def __init__(self, path):
        self.path = path
        self.items = []
        self.figures = []

    def add(self, case, name, passed, detail=""):
        self.items.append({"corner": CORNER, "case": case, "check": name,
                           "result": "pass" if passed else "fail", "detail": str(detail)})
        self.save()
        return passed

    def figure(self, case, name, value, detail=""):
        self.figures.append({"corner": CORNER, "case": case, "figure": name, "value": int(value),
                             "detail": str(detail)})
        self.save()

    def save(self):
        self.path.write_text(json.dumps({"checks": self.items, "figures": self.figures}, indent=1))


CHECKS = Checks(RESULTS)


def changed(signal):
    return signal.value_change if hasattr(signal, "value_change") else Edge(signal)


def now_ps():
    return get_sim_time("ps")


def signed8(value):
    return value - 256 if value & 0x80 else value


def signed16(value):
    return value - 65536 if value & 0x8000 else value


# BENCH

class Bench:
    """The plant around the logic, and the firmware's register accesses."""

    def __init__(self, top):
        self.top = top
        self.ring_scale = None
        self.plant = None
        self.driver = None
        self.locked_now = 0
        self.cycles = []  # (edge ps, Pins, Cycle, flags) of every cycle the plant ran one by one
        self.states = []  # (ps, sequencer state)
        self.locked_rises = []
        self.fault = None

    # TIME

    async def edges(self, count=1):
        """Wait until just after the count-th rising reference edge from here."""
        last = FIRST_EDGE_PS + PERIOD_PS * math.floor((now_ps() - FIRST_EDGE_PS - 1) / PERIOD_PS)
        await Timer(int(last + count * PERIOD_PS + 1 - now_ps()), "ps")

    def cycle_of(self, time_ps):
        return round((time_ps - FIRST_EDGE_PS) / PERIOD_PS)

    # PLANT

    def read_pins(self):
        value = self.top.pins.value
        if not value.is_resolvable:
            raise RuntimeError(f"a pin of the logic is unknown: {value}")
        word = int(value)
        fields = {}
        shift = sum(width for _, width in PIN_FIELDS)
        for name, width in PIN_FIELDS:
            shift -= width
            fields[name] = (word >> shift) & ((1 << width) - 1)
        flags = {name: fields.pop(name) for name in ("ref_run", "locked", "cal_fail", "state")}
        return Pins.of(fields), flags

    def set_clocks(self, pins):
        feedback = self.plant.feedback_period_s(pins)
        oscillator = self.plant.oscillator_running_period_s(pins)
        self.top.fb_half_ps.value = 0.0 if feedback is None else feedback * 0.5e12
        self.top.osc_half_ps.value = 0.0 if oscillator is None else oscillator * 0.5e12

    async def drive(self):
        try:
            await self.run_plant()
        except Exception as error:  # kept for the case to report, so the test itself goes on
            self.fault = error

    async def run_plant(self):
        await self.edges(1)
        self.plant.time = (now_ps() - 1) * 1e-12
        while True:
            edge = now_ps() - 1
            pins, flags = self.read_pins()
            running = bool(flags["ref_run"])
            self.note(edge, flags)
            record = self.plant.begin(pins, reference=running)
            self.top.wide.value = int(record.wide)
            self.set_clocks(pins)

            # pfd_rst follows the relock control on the falling edge, so the cycle ends on the pins after it.
            await Timer(PERIOD_PS // 2, "ps")
            late, _ = self.read_pins()
            self.plant.finish(late)
            self.cycles.append((edge, pins, record, flags))
            if not (running and self.plant.static(late)):
                await Timer(PERIOD_PS // 2, "ps")
                continue

            # Nothing moves until a pin changes, so the plant waits for that at once.
            await changed(self.top.pins)
            await self.edges(1)
            skipped = self.cycle_of(now_ps() - 1) - self.cycle_of(edge) - 1
            self.plant.skip(skipped, late)

    def note(self, time_ps, flags):
        if not self.states or self.states[-1][1] != flags["state"]:
            self.states.append((time_ps, flags["state"]))
        if flags["locked"] and not self.locked_now:
            self.locked_rises.append(time_ps)
        self.locked_now = flags["locked"]

    def start(self, ring_scale=1.0):
        self.stop()
        if self.plant is None or ring_scale != self.ring_scale:
            self.plant = Plant.from_case(CASE, ring_scale)
            self.ring_scale = ring_scale
        self.locked_now = 0
        self.driver = cocotb.start_soon(self.drive())

    def stop(self):
        if self.driver is not None and not self.driver.done():
            self.driver.cancel()
        self.driver = None

    async def reset(self, ring_scale=1.0):
        """Hold rst_n low over two rising edges, with a fresh plant."""
        self.stop()
        self.plant = None
        self.top.rst_n.value = 0
        self.top.reg_write.value = 0
        self.top.ref_run.value = 1
        self.top.wide.value = 1
        await self.edges(2)
        self.top.rst_n.value = 1
        self.cycles, self.states, self.locked_rises, self.fault = [], [], [], None
        self.start(ring_scale)
        await self.edges(1)

    # REGISTERS

    async def write(self, address, value):
        self.top.reg_addr.value = address
        self.top.reg_wdata.value = value & 0xFF
        self.top.reg_write.value = 1
        await self.edges(1)
        self.top.reg_write.value = 0

    async def read(self, address):
        self.top.reg_addr.value = address
        await self.edges(2)
        value = self.top.reg_rdata.value
        if not value.is_resolvable:
            raise RuntimeError(f"register {address:#04x} reads {value}")
        return int(value)

    async def read_raw(self, address):
        """A register as read, unknown bits included, for a report."""
        self.top.reg_addr.value = address
        await self.edges(2)
        return str(self.top.reg_rdata.value)

    async def read16(self, address):
        return await self.read(address) | await self.read(address + 1) << 8

    async def registers(self):
        return {address: await self.read(address) for address in REGISTERS}

    async def counts_of(self, band):
        """Calibration counts of one band over the bus, or None when it was not calibrated."""
        await self.write(CAL_BAND, band)
        preset = await self.read(CAL_PRESET)
        if not preset & 0x80:
            return None
        ring = tuple([await self.read16(address) for address in CAL_COUNT])
        pump = signed16(await self.read16(CAL_PUMP))
        delay = tuple([await self.read16(address) for address in CAL_DELAY])
        return CalibrationCounts(ring=ring, preset=preset & 0x7F, pump=pump, delay=delay)

    # PINS AND STATES

    def pin(self, name):
        value = getattr(self.top, name).value
        return int(value) if value.is_resolvable else None

    def history(self, since_ps):
        """Sequencer states since a time, each with the cycle it was entered, counted from that time."""
        return " ".join(f"{state}@{(time - since_ps) / PERIOD_PS:.0f}" for time, state in self.states
                        if time >= since_ps)

    def state_seen(self, state, since_ps=0):
        return any(code == state for time, code in self.states if time >= since_ps)

    async def wait_for(self, signals, cycles):
        """Wait for a rising edge of one of the signals, for at most cycles cycles; True when one came."""
        timeout = Timer(int(cycles * PERIOD_PS), "ps")
        fired = await First(*[RisingEdge(signal) for signal in signals], timeout)
        await self.edges(1)
        return fired is not timeout

    def run_from(self, since_ps):
        return [(edge, pins, record) for edge, pins, record, _ in self.cycles if edge >= since_ps]


# MODEL EXPECTATIONS

def search_counts(plant, divide):
    """Fractional fb counts of each band over the search window at the middle preset."""
    nsel = divide // 2 - 8
    counts = []
    for band in range(16):
        pins = Pins.of(dict(preset=1, pfd_rst=1, engage=0, relock=0, gear=1, retake=0, vr_sel=1, force_up=0,
                            osc_en=0, bias_en=1, nsel=nsel, band=band, icp=0, boost=0, ramp=0, k1=0, k2=0,
                            vr_code=MID_CODE))
        counts.append(SEARCH_WINDOW * plant.period / plant.feedback_period_s(pins))
    return counts


def model_band(counts):
    """Least |count - SEARCH_WINDOW|, the lower band on a tie."""
    return min(range(16), key=lambda band: (abs(counts[band] - SEARCH_WINDOW), band))


def reachable_bands(counts, divide, codes_per_count_q):
    half = divide // 2
    reachable = 0
    for count in counts:
        estimates = [MID_CODE + (((SEARCH_WINDOW - whole) * 4 * half * codes_per_count_q) >> 13)
                     for whole in (math.floor(count), math.ceil(count))]
        reachable += any(-RING_STEP <= estimate <= 127 + RING_STEP for estimate in estimates)
    return reachable


def codes_per_count_q():
    return constants()["CODES_PER_COUNT_Q"]


def phase_settle(run):
    """Divided phase of every closed comparison, and the comparison from which it holds within 15 ps."""
    phases = [comparison.phase_s for _, _, record in run for comparison in record.comparisons]
    if len(phases) < 16:
        return phases, loop.NEVER_SETTLED + len(phases)
    return phases, loop.settle_index(phases, PHASE_TOLERANCE_S)


# CASES

async def cold_start(bench, case, divide, reset=True):
    """Enable at N = divide, from reset unless told not to, and run to lock.

    Returns the enable time, the registers before it, the model's search counts, and the bound
    when lock came within it (None otherwise).
    """
    if reset:
        await bench.reset()
    await bench.write(NSEL, divide // 2 - 8)
    before = await bench.registers()
    counts = search_counts(bench.plant, divide)
    reachable = reachable_bands(counts, divide, codes_per_count_q())
    bound = lock_bound(reachable)
    await bench.write(CTRL, ENABLE)
    enabled = now_ps()
    locked = await bench.wait_for([bench.top.locked, bench.top.cal_fail], bound + 8)
    cycles = (now_ps() - enabled) / PERIOD_PS
    locked = locked and bench.pin("locked") == 1
    detail = f"locked after {cycles:.0f} cycles, bound {bound} ({reachable} reachable bands)"
    if not locked:
        status, chosen = await bench.read_raw(STATUS), await bench.read_raw(SEARCH_SEL)
        detail = (f"no lock after {cycles:.0f} cycles, bound {bound}: STATUS = {status}, SEARCH_SEL = {chosen}, "
                  f"model band {model_band(counts)}, states {bench.history(enabled)}")
    CHECKS.add(case, "lock_within_bound", locked, detail)
    return enabled, before, counts, bound if locked else None


async def judge_lock(bench, case, divide, enabled, counts):
    """Run on in lock, then check the band, the codes and the phase."""
    await bench.edges(AFTER_LOCK_CYCLES)
    status = await bench.read(STATUS)
    CHECKS.add(case, "cal_done", bool(status & CAL_DONE_BIT), f"STATUS = {status:#04x}")

    # Band against the model's choice. One count of quantisation can swap two bands that lie
    # within two counts of each other, so that is allowed.
    chosen = await bench.read(SEARCH_SEL) & 0x0F
    best = model_band(counts)
    margin = abs(counts[chosen] - SEARCH_WINDOW) - abs(counts[best] - SEARCH_WINDOW)
    CHECKS.add(case, "search_band", chosen == best or margin <= 2,
               f"logic {chosen}, model {best}, distances {abs(counts[chosen] - SEARCH_WINDOW):.2f} "
               f"and {abs(counts[best] - SEARCH_WINDOW):.2f} counts")
    active_band = bench.pin("band")
    CHECKS.add(case, "band_in_use", active_band == chosen, f"band pin {active_band}, search {chosen}")

    # Codes over the bus against the pins at the start of the relock
    relock = bench.run_from(enabled)
    engaged = [pins for _, pins, _ in relock if pins.engage and not pins.pfd_rst]
    shadows = {name: await bench.read(address) for name, address in
               (("nsel", NSEL), ("band", BAND), ("icp", ICP), ("boost", BOOST), ("k1", K1), ("k2", K2),
                ("vr", VR), ("gear", GEAR))}
    if engaged:
        first = engaged[0]
        active = {"nsel": first.nsel, "band": first.band, "icp": first.icp, "boost": first.boost,
                  "k1": first.k1_signed, "k2": first.k2_signed, "vr": first.vr_code}
        bus = dict(shadows, k1=signed8(shadows["k1"]), k2=signed8(shadows["k2"]))
        differ = {name: (bus[name], value) for name, value in active.items() if bus[name] != value}
        CHECKS.add(case, "bus_codes_equal_pins", not differ, f"bus, pin: {differ}" if differ else "equal")
        gear_open = [pins.ramp for _, pins, _ in relock if pins.engage and not pins.pfd_rst and not pins.gear]
        CHECKS.add(case, "gear_opens_at_gear_code", bool(gear_open) and gear_open[0] == shadows["gear"] + 1,
                   f"gear opens at ramp {gear_open[0] if gear_open else None}, GEAR = {shadows['gear']}")
    else:
        CHECKS.add(case, "bus_codes_equal_pins", False, "no engaged cycle was seen")

    # Codes against the model's design from the same counts
    measured = await bench.counts_of(chosen)
    if measured is None:
        CHECKS.add(case, "codes_match_model", False, f"band {chosen} has no calibration counts")
    else:
        try:
            model = codes_from_counts(measured, divide)
            bus = {"icp": shadows["icp"], "boost": shadows["boost"], "k1": signed8(shadows["k1"]),
                   "k2": signed8(shadows["k2"]), "vr": shadows["vr"]}
            misses = {name: (value, getattr(model, name)) for name, value in bus.items()
                      if abs(value - getattr(model, name)) > 1}
            CHECKS.add(case, "codes_match_model", not misses,
                       f"logic, model: {misses}" if misses else
                       ", ".join(f"{name} {value}/{getattr(model, name)}" for name, value in bus.items()))
        except CalibrationFailed as error:
            CHECKS.add(case, "codes_match_model", False, f"model refuses the counts {measured}: {error}")

    # Phase from the detector's release
    released = [index for index, (_, pins, _) in enumerate(relock) if not pins.pfd_rst]
    phases, settle = phase_settle(relock[released[0]:] if released else [])
    CHECKS.figure(case, "relock_settle", settle, f"settled at comparison {settle} of {len(phases)}")
    return shadows


class BenchStore:
    def __init__(self):
        self.bench = None

    def get(self, top):
        if self.bench is None:
            self.bench = Bench(top)
        return self.bench


BENCH = BenchStore()


def write_trace(bench, case, since_ps):
    lines = ["cycle,state,locked,preset,pfd_rst,engage,relock,gear,retake,vr_sel,ramp,k1,k2,boost,icp,band,"
             "vr_code,wide,error_ps,phase_ps,vc1_v,vctrl_v,v_r,frequency_mhz"]
    for edge, pins, record, flags in bench.cycles:
        if edge < since_ps:
            continue
        last = record.comparisons[-1] if record.comparisons else None
        values = [bench.cycle_of(edge), flags["state"], flags["locked"]]
        values += [getattr(pins, name) for name in ("preset", "pfd_rst", "engage", "relock", "gear", "retake",
                                                    "vr_sel", "ramp", "k1_signed", "k2_signed", "boost", "icp",
                                                    "band", "vr_code")]
        values += [int(record.wide), f"{last.error_s * 1e12:.1f}" if last else "",
                   f"{last.phase_s * 1e12:.1f}" if last else "", f"{record.vc1_v:.4f}", f"{record.vctrl_v:.4f}",
                   f"{record.v_r:.4f}", f"{record.frequency_hz / 1e6:.3f}"]
        lines.append(",".join(str(value) for value in values))
    TRACES.mkdir(parents=True, exist_ok=True)
    (TRACES / f"{CORNER}_{case}.csv").write_text("\n".join(lines) + "\n")


async def run_case(top, case, body):
    """Run one case; a fault of the bench or the plant is a failed check and the next case still runs."""
    bench = BENCH.get(top)
    error = None
    started = now_ps()
    try:
        await body(bench, case)
    except Exception as raised:
        error = raised
    if TRACES is not None:
        write_trace(bench, case, started)
    error = error or bench.fault
    if error is not None:
        bench.stop()
    CHECKS.add(case, "ran", error is None, "" if error is None else repr(error))


async def ensure_lock(bench, case, divides):
    """Carry on from a lock that the last case left at one of divides, or start cold at the last of them.

    The lock counts when the sequencer stays in MONITOR for STABLE_CYCLES.
    """
    if (bench.driver is not None and not bench.driver.done() and bench.ring_scale == 1.0
            and bench.pin("nsel") in [divide // 2 - 8 for divide in divides]):
        since = now_ps()
        await bench.edges(STABLE_CYCLES)
        if bench.pin("state") == MONITOR and not bench.history(since):
            return True
    enabled, _, counts, bound = await cold_start(bench, case, divides[-1])
    return bound is not None


def first_index(run, condition):
    return next((index for index, (_, pins, _) in enumerate(run) if condition(pins)), None)


def relock_phase_figure(bench, case, since_ps):
    run = bench.run_from(since_ps)
    released = first_index(run, lambda pins: not pins.pfd_rst and pins.engage)
    phases, settle = phase_settle(run[released:] if released is not None else [])
    CHECKS.figure(case, "relock_settle", settle, f"settled at comparison {settle} of {len(phases)}")


def preset_check(bench, case, since_ps):
    """The relock from the DAC starts with PRESET_CYCLES of preset, engage low and V_R on the DAC."""
    run = bench.run_from(since_ps)
    engaged = first_index(run, lambda pins: pins.engage)
    start = engaged
    while start and run[start - 1][1].preset and not run[start - 1][1].engage and run[start - 1][1].vr_sel:
        start -= 1
    cycles = bench.cycle_of(run[engaged][0]) - bench.cycle_of(run[start][0]) if engaged is not None else 0
    codes = {run[index][1].vr_code for index in range(start, engaged)} if engaged is not None else set()
    CHECKS.add(case, "preset_before_engage", cycles >= PRESET_CYCLES and len(codes) == 1,
               f"{cycles} cycles of preset with V_R on the DAC before engage, vr_code {sorted(codes)}")


def lock_code(plant, band, divide):
    """DAC code, fractional, at which the band runs at divide times the reference, or None out of range."""
    def frequency(code):
        return plant.ring.frequency(band, plant.dac(code))

    target = divide * REFERENCE_HZ
    low, high = 0.0, 127.0
    if not frequency(low) <= target <= frequency(high):
        return None
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if frequency(middle) < target else (low, middle)
    return (low + high) / 2


async def calibrate_at(bench, case, divide):
    """Start calibration from lock with NSEL at divide, and run to the new lock; True when it came."""
    await bench.write(NSEL, divide // 2 - 8)
    counts = search_counts(bench.plant, divide)
    bound = lock_bound(reachable_bands(counts, divide, codes_per_count_q()))
    await bench.write(CTRL, ENABLE | START_CAL)
    started = now_ps()

    # Icarus reports every assignment to locked, also of an unchanged 1, so lock must fall first.
    await bench.edges(4)
    searching = bench.pin("locked") == 0 and bench.state_seen(SEARCH, started)
    locked = searching and await bench.wait_for([bench.top.locked, bench.top.cal_fail], bound + 8)
    locked = locked and bench.pin("locked") == 1 and bench.pin("nsel") == divide // 2 - 8
    CHECKS.add(case, f"calibration_n{divide}_locks", locked,
               f"{'locked' if locked else 'no lock'} {(now_ps() - started) / PERIOD_PS:.0f} cycles after start "
               f"calibration, bound {bound}, states {bench.history(started)}")
    return locked


async def kept_counts(bench):
    """The CAL registers of every calibrated band and the band of the search, as firmware keeps them."""
    chosen = await bench.read(SEARCH_SEL) & 0x0F
    kept = {}
    for band in range(16):
        counts = await bench.counts_of(band)
        if counts is not None:
            kept[band] = counts
    return chosen, kept


async def rate_change(bench, case):
    if not await ensure_lock(bench, case, (20,)):
        return

    # Bring-up: calibrate at N = 22 and keep its counts, then calibrate back at N = 20
    if not await calibrate_at(bench, case, 22):
        return
    band, kept = await kept_counts(bench)
    calibrated_vr = await bench.read(VR)
    if not await calibrate_at(bench, case, 20):
        return
    await bench.edges(AFTER_LOCK_CYCLES)

    # Firmware's codes for N = 22 from the kept counts of the band its search chose
    codes, refused = None, ""
    if band in kept:
        try:
            codes = codes_from_counts(kept[band], 22)
        except CalibrationFailed as error:
            refused = f", model refuses the counts {kept[band]}: {error}"
    plant_code = lock_code(bench.plant, band, 22)
    CHECKS.add(case, "firmware_finds_codes", codes is not None,
               f"band {band}, VR {codes.vr if codes else None} against {calibrated_vr} from the calibration at "
               f"N = 22 and {'none' if plant_code is None else f'{plant_code:.1f}'} on the plant" + refused)
    if codes is None:
        return
    old = {name: bench.pin(name) for name in ("nsel", "band", "icp", "vr_code")}
    new = {"nsel": 3, "band": band, "icp": codes.icp, "vr_code": codes.vr}
    for address, value in ((ICP, codes.icp), (BOOST, codes.boost), (K1, codes.k1), (K2, codes.k2),
                           (VR, codes.vr), (GEAR, codes.gear), (BAND, band), (NSEL, 3)):
        await bench.write(address, value)
    await bench.edges(2)
    now = {name: bench.pin(name) for name in old}
    CHECKS.add(case, "shadow_writes_leave_pins", now == old, f"before {old}, after the writes {now}")

    # Request, then one write in the middle of the relock
    await bench.write(CTRL, ENABLE | RELOCK_REQUEST)
    requested = now_ps()
    engaged = await bench.wait_for([bench.top.engage], PRESET_CYCLES + 16)
    held_icp = codes.icp + 3 if codes.icp <= 124 else codes.icp - 3
    await bench.edges(2)
    await bench.write(ICP, held_icp)
    status = await bench.read(STATUS)
    CHECKS.add(case, "write_held_flag", engaged and bool(status & HELD_BIT), f"STATUS = {status:#04x}")
    bound = RELOCK_CYCLES + WINDOW_SLACK
    left = bound - (now_ps() - requested) / PERIOD_PS
    locked = left > 0 and await bench.wait_for([bench.top.locked], left)
    CHECKS.add(case, "locks_within_bound", locked,
               f"{'locked' if locked else 'no lock'} {(now_ps() - requested) / PERIOD_PS:.0f} cycles after "
               f"the request, bound {bound}")
    await bench.edges(AFTER_LOCK_CYCLES)

    # Commit in one cycle, and the held write kept off the pins
    run = bench.run_from(requested)
    committed = first_index(run, lambda pins: pins.nsel == 3)
    if committed is None:
        CHECKS.add(case, "commit_in_one_cycle", False, "NSEL never reached the pins")
    else:
        pins = run[committed][1]
        seen = {"nsel": pins.nsel, "band": pins.band, "icp": pins.icp, "vr_code": pins.vr_code}
        before = run[committed - 1][1] if committed else None
        unchanged = before is not None and all(getattr(before, name) == old[name] for name in old)
        CHECKS.add(case, "commit_in_one_cycle", seen == new and unchanged,
                   f"pins {seen} at the commit, expected {new}")
        icp_pins = {pins.icp for _, pins, _ in run[committed:]}
        CHECKS.add(case, "held_write_kept_off_pins", icp_pins == {codes.icp},
                   f"icp pins {sorted(icp_pins)}, committed {codes.icp}, held {held_icp}")
        first_engaged = first_index(run, lambda pins: pins.engage and not pins.pfd_rst)
        CHECKS.add(case, "vr_from_dac", first_engaged is not None and run[first_engaged][1].vr_sel == 1,
                   "vr_sel at the first relock cycle")
    preset_check(bench, case, requested)
    shadow = await bench.read(ICP)
    CHECKS.add(case, "held_write_in_shadow", shadow == held_icp, f"ICP reads {shadow}, written {held_icp}")

    # New frequency within 1 % of the step from the detector's release
    released = first_index(run, lambda pins: not pins.pfd_rst and pins.engage)
    frequency = [record.frequency_hz for _, _, record in run[released:]] if released is not None else []
    settle = (model_figures.frequency_settle_cycles(frequency, 20 * REFERENCE_HZ, 22 * REFERENCE_HZ)
              if len(frequency) >= 16 else model_figures.NEVER_SETTLED)
    CHECKS.figure(case, "nstep_settle", settle, f"within 1 % of the step from cycle {settle} of {len(frequency)}")
    relock_phase_figure(bench, case, requested)

    # Firmware puts the committed code back and clears the sticky flags
    await bench.write(ICP, codes.icp)
    await bench.write(STATUS, LOSS_BIT | HELD_BIT | ERROR_BIT)


async def reference_pause(bench, case):
    if not await ensure_lock(bench, case, (22, 20)):
        return
    await bench.write(STATUS, LOSS_BIT | HELD_BIT | ERROR_BIT)

    # ref_run changes only while the reference is low
    await Timer(PERIOD_PS // 2, "ps")
    bench.top.ref_run.value = 0
    await Timer(PAUSE_CYCLES * PERIOD_PS, "ps")
    drained = bench.plant.vctrl
    bench.top.ref_run.value = 1
    resumed = now_ps()
    bound = LOSS_CYCLES + RELOCK_CYCLES + WINDOW_SLACK
    lost = await bench.wait_for([bench.top.lost_flag], LOSS_CYCLES + WINDOW_SLACK)
    locked = lost and await bench.wait_for([bench.top.locked], bound)
    locked = locked and bench.state_seen(LOST, resumed)
    waited = f"{(now_ps() - resumed) / PERIOD_PS:.0f} cycles after the reference returned"
    CHECKS.add(case, "loss_then_lock_within_bound", locked,
               f"{'locked again' if locked else 'no lock'} {waited}, bound {bound}, vctrl drained to "
               f"{drained:.3f} V, states {bench.history(resumed)}")
    await bench.edges(AFTER_LOCK_CYCLES)
    status = await bench.read(STATUS)
    CHECKS.add(case, "loss_of_lock_flag", bool(status & LOSS_BIT) and bench.state_seen(LOST, resumed),
               f"STATUS = {status:#04x}")
    run = bench.run_from(resumed)
    first_engaged = first_index(run, lambda pins: pins.engage and not pins.pfd_rst)
    CHECKS.add(case, "vr_from_dac", first_engaged is not None and run[first_engaged][1].vr_sel == 1,
               "vr_sel at the first relock cycle after the pause")
    preset_check(bench, case, resumed)
    relock_phase_figure(bench, case, resumed)


async def calibration_fails(bench, case):
    """Every band scaled to lie below the target, so no band can reach it."""
    plant = Plant.from_case(CASE)
    scale = 0.9 * 20 * REFERENCE_HZ / max(plant.ring.high_hz)
    await bench.reset(ring_scale=scale)
    await bench.write(NSEL, 2)
    before = await bench.registers()
    counts = search_counts(bench.plant, 20)
    bound = lock_bound(reachable_bands(counts, 20, codes_per_count_q()))
    await bench.write(CTRL, ENABLE)
    failed = await bench.wait_for([bench.top.cal_fail, bench.top.locked], bound)
    await bench.edges(256)
    status = await bench.read(STATUS)
    CHECKS.add(case, "cal_fail", failed and bench.pin("cal_fail") == 1 and bool(status & CAL_FAIL_BIT)
               and not status & CAL_DONE_BIT, f"cal_fail pin {bench.pin('cal_fail')}, STATUS = {status:#04x}, "
               f"ring scaled by {scale:.3f}")
    CHECKS.add(case, "no_lock_claimed", not bench.locked_rises and not bench.state_seen(MONITOR)
               and not status & LOCKED_BIT, f"locked rose at {bench.locked_rises}")
    CHECKS.add(case, "held_in_fail", bench.pin("state") == FAIL and bench.pin("preset") == 1
               and bench.pin("pfd_rst") == 1, f"state {bench.pin('state')}, preset {bench.pin('preset')}")
    pins = {"nsel": before[NSEL], "band": before[BAND], "icp": before[ICP], "vr_code": before[VR]}
    active = {name: bench.pin(name) for name in pins}
    after = await bench.registers()
    shadows = {address: (before[address], after[address]) for address in range(NSEL, CAL_BAND)
               if before[address] != after[address]}
    CHECKS.add(case, "codes_unchanged", active == pins and not shadows,
               f"pins {active} against {pins}, shadows changed {shadows}")


REFUSED = ((NSEL, 5), (BAND, 16), (ICP, 128), (BOOST, 64), (K1, 32), (K1, -33), (K2, 32), (K2, -33),
           (VR, 128), (GEAR, 8), (CAL_BAND, 16), (STATE, 0), (CAL_COUNT[0], 1), (CAL_PRESET, 1),
           (SEARCH_SEL, 1), (0x1A, 0), (0x1F, 0xFF))
ACCEPTED = ((NSEL, 4), (BAND, 15), (ICP, 127), (BOOST, 63), (K1, 31), (K1, -32), (K2, 31), (K2, -32),
            (VR, 127), (GEAR, 7), (CAL_BAND, 15))


def differences(before, after):
    changed = {address: (before[address], after[address]) for address in before
               if address != STATUS and before[address] != after[address]}
    if (before[STATUS] ^ after[STATUS]) & ~ERROR_BIT & 0xFF:
        changed[STATUS] = (before[STATUS], after[STATUS])
    return changed


async def writes_and_reset(bench, case):
    await bench.reset()
    before = await bench.registers()
    for address, value in REFUSED:
        await bench.write(address, value)
        status = await bench.read(STATUS)
        changed = differences(before, await bench.registers())
        CHECKS.add(case, f"refused_{address:02x}_{value & 0xFF:02x}", bool(status & ERROR_BIT) and not changed,
                   f"STATUS = {status:#04x}, changed {changed}")
        await bench.write(STATUS, ERROR_BIT)
    for address, value in ACCEPTED:
        await bench.write(address, value)
        read, status = await bench.read(address), await bench.read(STATUS)
        CHECKS.add(case, f"accepted_{address:02x}_{value & 0xFF:02x}",
                   read == value & 0xFF and not status & ERROR_BIT, f"reads {read:#04x}, STATUS = {status:#04x}")
        await bench.write(address, before[address])

    # Reset in the middle of calibration
    await bench.write(NSEL, 2)
    await bench.write(CTRL, ENABLE)
    for _ in range(200):
        if bench.pin("state") == CALIBRATE:
            break
        await bench.edges(64)
    calibrating = bench.pin("state") == CALIBRATE
    await bench.edges(1500)
    await Timer(2345, "ps")
    bench.top.rst_n.value = 0
    await bench.edges(2)
    await Timer(1234, "ps")
    bench.top.rst_n.value = 1
    await bench.edges(4)
    unknown = [name for name in OUTPUTS if not getattr(bench.top, name).value.is_resolvable]
    CHECKS.add(case, "reset_mid_calibration_known_outputs", calibrating and not unknown,
               f"reset in state {CALIBRATE if calibrating else 'other'}, unknown outputs {unknown}")
    CHECKS.add(case, "reset_mid_calibration_idle", bench.pin("state") == IDLE, f"state {bench.pin('state')}")
    enabled, _, counts, bound = await cold_start(bench, case, 20, reset=False)
    CHECKS.add(case, "fresh_enable_locks", bound is not None, "after the reset in calibration")


@cocotb.test()
async def logic_cases(top):
    for divide in (16, 24, 20):
        async def start(bench, case, divide=divide):
            enabled, _, counts, bound = await cold_start(bench, case, divide)
            if bound is not None:
                await judge_lock(bench, case, divide, enabled, counts)
        await run_case(top, f"cold_start_n{divide}", start)
    await run_case(top, "rate_change", rate_change)
    await run_case(top, "reference_pause", reference_pause)
    await run_case(top, "calibration_fails", calibration_fails)
    await run_case(top, "writes_and_reset", writes_and_reset)
    BENCH.get(top).stop()
