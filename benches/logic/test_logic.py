import json
import math
import os
import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Edge, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import loop  # noqa: E402
from model.transient import LOCK_WINDOW_S  # noqa: E402
from model.calibration import (FORCE_CYCLES, MID_CODE, RING_STEP, SEARCH_WINDOW, SETTLE, WINDOW,  # noqa: E402
                               CalibrationCounts, CalibrationFailed, codes_from_counts, constants, exact_codes)
from model.plant import Pins, Plant  # noqa: E402
from measure import model as model_figures  # noqa: E402

import expect  # noqa: E402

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
LOCKED_BIT, CAL_DONE_BIT, CAL_FAIL_BIT, LOSS_BIT, HELD_BIT, ERROR_BIT, TIMEOUT_BIT = (1 << bit for bit in range(7))
STICKY_BITS = LOSS_BIT | HELD_BIT | ERROR_BIT | TIMEOUT_BIT
NARROW = 7  # relock control state after a relock timeout, STATE bits 6:4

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
# detect with its registered sample, retake, settle and the ramp.
BIAS_CYCLES = 64
PRESET_CYCLES = 24
WINDOW_SLACK = 8
ARITHMETIC_CYCLES = 1024
RELOCK_CYCLES = PRESET_CYCLES + 24 + expect.LOCK_QUIET + expect.COPY_DELAY + 1 + 2 + 8
PHASE_TOLERANCE_S = 15e-12
AFTER_LOCK_CYCLES = 48  # run on in lock to judge the final phase
LOSS_CYCLES = expect.LOSS_SPAN + expect.COPY_DELAY + 1  # loss-of-lock window, then the request
PAUSE_CYCLES = 100
SEARCH_CYCLES = BIAS_CYCLES + 16 * (SETTLE + SEARCH_WINDOW + 1) + 2 + WINDOW_SLACK
HUNT_CYCLES = 64  # relock cycles without lock before the feedback is released
TIMEOUT_VR_STEP = 16  # DAC codes
NARROW_MODEL_CYCLES = 400
PAUSED_WINDOWS = (("fb_pause_3", 3, False), ("fb_pause_8", 8, False), ("osc_pause_3", 3, True))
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
        self.force_wide = False  # wide held high whatever the plant gives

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
            self.top.wide.value = 1 if self.force_wide else int(record.wide)
            self.set_clocks(pins)

            # pfd_rst follows the relock control on the falling edge, so the cycle ends on the pins after it.
            await Timer(PERIOD_PS // 2, "ps")
            flags["wide"] = int(self.top.wide.value)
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
        self.force_wide = False
        await self.edges(2)
        self.top.rst_n.value = 1
        self.cycles, self.states, self.locked_rises, self.fault = [], [], [], None
        self.start(ring_scale)
        await self.edges(1)

    def hold_wide(self, high):
        """Hold the logic's wide input high from now on, or give it back to the plant at the next cycle."""
        self.force_wide = high
        if high:
            self.top.wide.value = 1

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

    async def shadows(self):
        return {name: await self.read(address) for name, address in
                (("nsel", NSEL), ("band", BAND), ("icp", ICP), ("boost", BOOST), ("k1", K1), ("k2", K2),
                 ("vr", VR), ("gear", GEAR))}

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

    def timeline(self):
        """(cycle, pins, flags) of every cycle the logic was clocked in since the reset.

        The plant skips cycles in which no pin moves, and those cycles repeat the pins and the wide
        flag of the one before. Cycles of a paused reference are left out.
        """
        rows = []
        for edge, pins, _, flags in self.cycles:
            cycle = self.cycle_of(edge)
            if rows:
                last_cycle, last_pins, last_flags = rows[-1]
                rows += [(gap, last_pins, last_flags) for gap in range(last_cycle + 1, cycle)]
            rows.append((cycle, pins, flags))
        return [row for row in rows if row[2]["ref_run"]]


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


def logic_search_counts(bench):
    """fb counts of the last band search, read from the band search's own registers.

    No register shows them, so they are read through the simulator.
    """
    value = bench.top.dut.band_search.counts.value
    if not value.is_resolvable:
        raise RuntimeError(f"band search counts are unknown: {value}")
    word = int(value)
    return [(word >> (14 * band)) & 0x3FFF for band in range(16)]


async def search_check(bench, case, counts, name="search_band"):
    """The band of the search against the rule on the logic's own counts, each as the plant's would give.

    Returns the band that SEARCH_SEL reads.
    """
    chosen = await bench.read(SEARCH_SEL) & 0x0F
    logic = logic_search_counts(bench)
    expected = expect.search_choice(logic, SEARCH_WINDOW)
    off = {band: (logic[band], round(counts[band], 2)) for band in range(16)
           if not expect.count_fits(logic[band], counts[band], SEARCH_WINDOW)}
    CHECKS.add(case, name, chosen == expected and not off,
               f"logic {chosen}, rule {expected} on counts {logic}, plant's choice {model_band(counts)}"
               + (f", counts that the plant would not give {off}" if off else ""))
    return chosen


async def codes_check(bench, case, divide, band, shadows, name="codes_match_model"):
    """Codes over the bus against the model's exact values from the counts read back."""
    measured = await bench.counts_of(band)
    if measured is None:
        CHECKS.add(case, name, False, f"band {band} has no calibration counts")
        return
    try:
        exact = exact_codes(measured, divide)
    except CalibrationFailed as error:
        CHECKS.add(case, name, False, f"model refuses the counts {measured}: {error}")
        return
    allowance = expect.allowances(exact, constants(), measured.delay)
    bus = {"icp": shadows["icp"], "boost": shadows["boost"], "k1": signed8(shadows["k1"]),
           "k2": signed8(shadows["k2"]), "vr": shadows["vr"]}
    misses = expect.code_misses(bus, exact, allowance)
    CHECKS.add(case, name, not misses,
               ", ".join(f"{name} {value} against {exact[name]:.4f} +- {0.5 + allowance[name]:.4f}"
                         for name, value in bus.items()))


def phase_settle(run):
    """Divided phase of every closed comparison, and the comparison from which it holds within 15 ps."""
    phases = [comparison.phase_s for _, _, record in run for comparison in record.comparisons]
    if len(phases) < 16:
        return phases, loop.NEVER_SETTLED + len(phases)
    return phases, loop.settle_index(phases, PHASE_TOLERANCE_S)


# LOCK DETECTOR

def hunts_and_watches(rows):
    """Each hunt and each watch of the relock control, as (first cycle, cycle that ended it or None).

    A hunt starts in the cycle before engage rises on the pins with the sequencer in RELOCK, and a
    watch in the cycle before locked rises. Both end in the cycle before their pins show the change.
    """
    hunts, watches = [], []
    for index in range(1, len(rows)):
        pins, flags = rows[index][1], rows[index][2]
        before, before_flags = rows[index - 1][1], rows[index - 1][2]
        if pins.engage and not before.engage and flags["state"] == RELOCK:
            end = next((later for later in range(index + 1, len(rows))
                        if rows[later][1].retake or rows[later][2]["locked"] or rows[later][1].preset
                        or rows[later][2]["state"] != RELOCK), None)
            hunts.append((index - 1, end))
        if flags["locked"] and not before_flags["locked"]:
            end = next((later for later in range(index + 1, len(rows)) if not rows[later][2]["locked"]), None)
            watches.append((index - 1, end))
    return hunts, watches


def detector_checks(bench, case, since_ps):
    """Lock and loss of lock on exactly the cycle that the detector's rule gives on the recorded wide flags."""
    rows = bench.timeline()
    flags = [row[2]["wide"] for row in rows]
    since = bench.cycle_of(since_ps)
    first = next((index for index, row in enumerate(rows) if row[0] >= since), len(rows))
    hunts, watches = hunts_and_watches(rows)

    def judge(start, end, expected, declared):
        # seen: the edge at which the logic declared it, or None when the hunt or watch ended otherwise
        seen = end - 1 if end is not None and declared(end) else None
        if seen is not None:
            return expected == seen, f"from cycle {start}: edge {seen}, rule {expected}"
        last = (end - 1) if end is not None else len(rows) - 1
        passed = expected is None or expected > last
        return passed, f"from cycle {start}: none up to edge {last}, rule {expected}"

    lock_results = [judge(start, end, expect.lock_edge(flags, start),
                          lambda end: rows[end][1].retake or rows[end][2]["locked"])
                    for start, end in hunts if end is None or end >= first]
    loss_results = [judge(start, end, expect.loss_edge(flags, start), lambda end: rows[end][2]["state"] == LOST)
                    for start, end in watches if end is None or end >= first]
    for name, results in (("lock_on_cycle", lock_results), ("loss_on_cycle", loss_results)):
        if results:
            CHECKS.add(case, name, all(passed for passed, _ in results), "; ".join(text for _, text in results))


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

    chosen = await search_check(bench, case, counts)
    active_band = bench.pin("band")
    CHECKS.add(case, "band_in_use", active_band == chosen, f"band pin {active_band}, search {chosen}")

    # Codes over the bus against the pins at the start of the relock
    relock = bench.run_from(enabled)
    engaged = [pins for _, pins, _ in relock if pins.engage and not pins.pfd_rst]
    shadows = await bench.shadows()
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

    await codes_check(bench, case, divide, chosen, shadows)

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
             "vr_code,wide,error_ps,phase_ps,vc1_v,vctrl_v,v_r,frequency_mhz,wide_in"]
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
                   f"{record.v_r:.4f}", f"{record.frequency_hz / 1e6:.3f}", flags.get("wide", "")]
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
        if bench.fault is None:
            detector_checks(bench, case, started)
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
    if locked:
        chosen = await search_check(bench, case, counts, f"search_band_n{divide}")
        shadows = await bench.shadows()
        await codes_check(bench, case, divide, chosen, shadows, f"codes_match_model_n{divide}")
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
    await bench.write(STATUS, STICKY_BITS)


async def reference_pause(bench, case):
    if not await ensure_lock(bench, case, (22, 20)):
        return
    await bench.write(STATUS, STICKY_BITS)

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


def hunt_from(bench, since_ps):
    """Timeline, and the first hunt that starts after since_ps as (start, end), or None."""
    rows = bench.timeline()
    since = bench.cycle_of(since_ps)
    hunts, _ = hunts_and_watches(rows)
    return rows, next(((start, end) for start, end in hunts if rows[start][0] >= since), None)


async def relock_timeout(bench, case):
    if not await ensure_lock(bench, case, (22, 20)):
        return
    divide = 2 * (bench.pin("nsel") + 8)
    await bench.write(STATUS, STICKY_BITS)

    # Relock to a new VR, so that the released feedback leaves the narrow loop a phase error, with
    # wide held high from the request to the timeout
    vr = await bench.read(VR)
    await bench.write(VR, vr + TIMEOUT_VR_STEP if vr + TIMEOUT_VR_STEP <= 127 else vr - TIMEOUT_VR_STEP)
    await bench.write(CTRL, ENABLE | RELOCK_REQUEST)
    requested = now_ps()
    bench.hold_wide(True)
    await bench.edges(PRESET_CYCLES + HUNT_CYCLES - WINDOW_SLACK)
    for _ in range(4 * WINDOW_SLACK):
        if bench.pin("engage") == 0:
            break
        await bench.edges(1)
    bench.hold_wide(False)
    given_back = now_ps()
    status, state = await bench.read(STATUS), await bench.read(STATE)
    CHECKS.add(case, "relock_timeout_flag", bool(status & TIMEOUT_BIT) and not status & LOCKED_BIT
               and state >> 4 == NARROW, f"STATUS = {status:#04x}, STATE = {state:#04x}")

    # The narrow loop alone acquires once the plant has wide again
    bound = narrow_bound(bench.plant, bench.pin("icp"))
    locked = await bench.wait_for([bench.top.locked], bound)
    CHECKS.add(case, "narrow_lock_within_bound", locked,
               f"{'locked' if locked else 'no lock'} {(now_ps() - given_back) / PERIOD_PS:.0f} cycles after wide "
               f"was given back, {(given_back - requested) / PERIOD_PS:.0f} after the request, bound {bound}")
    await bench.edges(WINDOW_SLACK)

    # Feedback released HUNT_CYCLES after the hunt started, on the pins one cycle later
    rows, hunt = hunt_from(bench, requested)
    start = hunt[0] if hunt is not None else None
    released = next((index for index in range(start + 1, len(rows)) if not rows[index][1].engage), None) \
        if start is not None else None
    CHECKS.add(case, "timeout_on_cycle", start is not None and released == start + HUNT_CYCLES + 1,
               f"hunt from cycle {start}, engage low at cycle {released}, expected "
               f"{None if start is None else start + HUNT_CYCLES + 1}")
    after = rows[released:] if released is not None else []
    fields = ("engage", "k1", "k2", "boost", "relock", "gear", "retake", "preset", "pfd_rst", "vr_sel")
    raised = sorted({name for _, pins, _ in after for name in fields if getattr(pins, name)})
    CHECKS.add(case, "feedback_released", bool(after) and not raised,
               f"{len(after)} cycles from the timeout, through lock, nonzero {raised}")
    await bench.write(STATUS, TIMEOUT_BIT)
    status = await bench.read(STATUS)
    CHECKS.add(case, "relock_timeout_cleared", not status & TIMEOUT_BIT, f"STATUS = {status:#04x}")
    if not locked:
        return
    await bench.edges(STABLE_CYCLES)

    # Start of calibration written in the middle of a relock with wide held high
    await bench.write(CTRL, ENABLE | RELOCK_REQUEST)
    requested = now_ps()
    bench.hold_wide(True)
    await bench.edges(HUNT_CYCLES // 2)
    hunting = bench.pin("state") == RELOCK and bench.pin("engage") == 1
    counts = search_counts(bench.plant, divide)
    bound = lock_bound(reachable_bands(counts, divide, codes_per_count_q()))
    await bench.write(CTRL, ENABLE | START_CAL)
    written = now_ps()
    await bench.edges(4)
    taken = bench.state_seen(SEARCH, written) and bench.pin("engage") == 0
    bench.hold_wide(False)
    CHECKS.add(case, "start_calibration_in_relock", hunting and taken,
               f"{'hunting' if hunting else 'not hunting'} at the write, states {bench.history(requested)}")
    locked = taken and await bench.wait_for([bench.top.locked, bench.top.cal_fail], bound)
    locked = locked and bench.pin("locked") == 1
    CHECKS.add(case, "calibration_from_relock_locks", locked,
               f"{'locked' if locked else 'no lock'} {(now_ps() - written) / PERIOD_PS:.0f} cycles after start "
               f"calibration, bound {bound}, states {bench.history(written)}")
    if locked:
        await search_check(bench, case, counts)
        await codes_check(bench, case, divide, bench.pin("band"), await bench.shadows())


def narrow_bound(plant, icp):
    """Cycles to lock once wide is given back after a relock timeout.

    The model's linear narrow loop, with the gear open and the pump at icp, starts from the largest
    phase step that releasing the delay can leave. Twice the cycles until it stays inside the lock
    window, then the lock detection and the pins.
    """
    params = plant.params
    sampled = loop.sampled(params, 0.0, icp * params.icp_lsb_a, gear_closed=False)
    closed = sampled.closed(0.0, 0.0)
    step = max(params.delay_max_s - params.delay_nominal_s, params.delay_nominal_s - params.delay_min_s)
    state = np.array([0.0, 0.0, step])
    outside = 0
    for cycle in range(1, NARROW_MODEL_CYCLES):
        if abs(sampled.phase_row @ state) > LOCK_WINDOW_S:
            outside = cycle
        state = closed @ state
    return 2 * outside + expect.LOCK_QUIET + expect.COPY_DELAY + 2


async def paused_window(bench, case, name, pause, oscillator):
    """Start calibration, pause the reference in the middle of a count window, and expect cal_fail.

    The window is the first fb window, or the first delay oscillator window. The pins, the codes and
    the shadows must stay as they were.
    """
    before = await bench.registers()
    pins = {field: bench.pin(field) for field in ("nsel", "band", "icp", "vr_code")}
    divide = 2 * (pins["nsel"] + 8)
    bound = lock_bound(reachable_bands(search_counts(bench.plant, divide), divide, codes_per_count_q()))
    await bench.write(CTRL, ENABLE | START_CAL)
    started = now_ps()

    def elapsed():
        return (now_ps() - started) / PERIOD_PS

    while elapsed() < bound and not (bench.pin("state") == CALIBRATE and (bench.pin("osc_en") or not oscillator)):
        await bench.edges(SETTLE)

    # Only a count window holds the codes for SETTLE + WINDOW cycles, so a still half window is inside
    # one. Icarus reports every assignment as a change, so the pins are compared cycle by cycle.
    codes, still = None, 0
    while still < SETTLE + WINDOW // 2 and elapsed() < bound:
        await bench.edges(1)
        now = (bench.pin("state"), bench.pin("band"), bench.pin("vr_code"))
        still = still + 1 if now == codes else 0
        codes = now
    if not (still >= SETTLE + WINDOW // 2 and bench.pin("state") == CALIBRATE):
        CHECKS.add(case, f"{name}_cal_fail", False, f"no count window found, states {bench.history(started)}")
        return False

    await Timer(PERIOD_PS // 2, "ps")
    bench.top.ref_run.value = 0
    await Timer(pause * PERIOD_PS, "ps")
    bench.top.ref_run.value = 1
    failed = await bench.wait_for([bench.top.cal_fail, bench.top.locked], WINDOW + SETTLE + WINDOW_SLACK)
    await bench.edges(4)
    status = await bench.read(STATUS)
    CHECKS.add(case, f"{name}_cal_fail", failed and bench.pin("cal_fail") == 1 and bool(status & CAL_FAIL_BIT)
               and not status & LOCKED_BIT, f"cal_fail pin {bench.pin('cal_fail')}, STATUS = {status:#04x}, "
               f"paused {elapsed():.0f} cycles after start calibration, states {bench.history(started)}")
    active = {field: bench.pin(field) for field in pins}
    after = await bench.registers()
    shadows = {address: (before[address], after[address]) for address in range(NSEL, CAL_BAND)
               if before[address] != after[address]}
    CHECKS.add(case, f"{name}_codes_unchanged", active == pins and not shadows,
               f"pins {active} against {pins}, shadows changed {shadows}")
    return failed


async def calibration_pause(bench, case):
    if not await ensure_lock(bench, case, (22, 20)):
        return
    for name, pause, oscillator in PAUSED_WINDOWS:
        if not await paused_window(bench, case, name, pause, oscillator):
            return


async def search_tie(bench, case):
    """Ring scaled so that the two bands either side of the search target lie a quarter count from a tie.

    Their distances from the target differ by half a count, so the integer counts leave the choice
    to the target and the tie rule.
    """
    counts = search_counts(Plant.from_case(CASE), 20)
    below = max(band for band in range(15) if counts[band] < SEARCH_WINDOW)
    scale = (2 * SEARCH_WINDOW + 0.5) / (counts[below] + counts[below + 1])
    await bench.reset(ring_scale=scale)
    await bench.write(NSEL, 2)
    counts = search_counts(bench.plant, 20)
    await bench.write(CTRL, ENABLE)
    enabled = now_ps()
    while bench.pin("state") in (IDLE, BIAS, SEARCH) and (now_ps() - enabled) / PERIOD_PS < SEARCH_CYCLES:
        await bench.edges(SETTLE)
    CHECKS.add(case, "search_done", bench.pin("state") == CALIBRATE,
               f"ring scaled by {scale:.4f}, bands {below} and {below + 1} at {counts[below]:.2f} and "
               f"{counts[below + 1]:.2f} counts, states {bench.history(enabled)}")
    await search_check(bench, case, counts)
    await bench.write(CTRL, 0)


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
    await run_case(top, "relock_timeout", relock_timeout)
    await run_case(top, "calibration_pause", calibration_pause)
    await run_case(top, "search_tie", search_tie)
    await run_case(top, "calibration_fails", calibration_fails)
    await run_case(top, "writes_and_reset", writes_and_reset)
    BENCH.get(top).stop()
