"""cocotb cases of the control logic, closed around the time-step loop model."""

import heapq
import json
import math
import os
import random
from pathlib import Path
from typing import NamedTuple, Optional

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from model.logic import (CHECK_COUNT_CYCLES, CHECK_SETTLE_CYCLES, CHECK_TOLERANCE, EDGE_LIMIT_S, RAMP_TEMPS_C,
                         SEARCH_FIRST_CODE, LogicError, check_count, check_keeps_code, first_empty_period,
                         first_missed_count, mode_order_faults, period_ps, ramp_setup, settle_time,
                         slow_reference_fit)
from model.parameters import CODES, RATIOS, LoopFit
from model.timestep import TimeStepLoop

# register map
CONTROL, RATIO, BAND, STATUS, BAND_USED = range(5)
ENABLE, POWERDOWN, BYPASS, RECALIBRATE = 1, 2, 4, 8
OVERRIDE = 8
STATUS_BITS = {"locked": 0, "lock_lost": 1, "reband_needed": 2, "calibration_failed": 3, "bad_write": 4,
               "band_valid": 5, "outer_low": 6, "inner_low": 7, "inner_high": 8, "outer_high": 9}
RATIO_CODES = {16: 0, 18: 1, 20: 2}
RESET_RATIO = 20

# limits of the checks
LOCK_LIMIT_S = 10e-6
AFTER_LOCK_S = 2e-6
OFFSET_LIMIT_S = 0.5e-9
WINDOW_CYCLES = 32
MODE_CHANGE_S = 1e-6

# lock_lost shows in the status register at most a window and four periods after the start of the reference
# period that holds a missing or extra fb edge. An edge late in the period takes five periods through the
# synchroniser, the edge difference, the detector and the sticky status bit, and its window may end 31 later.
LOSS_LATENCY_CYCLES = 4

# Synchroniser, edge difference, detector and status bit put lock_lost four edges after the edge of a missed count.
EARLIEST_LOSS_CYCLES = 4

# break-before-make edges, in periods from the edge that takes the control write
BYPASS_IN_EDGES = ["select_vco fell 1", "select_ref rose 3"]
BYPASS_OUT_EDGES = ["select_ref fell 1", "select_vco rose 3"]
POWERDOWN_EDGES = ["select_vco fell 1", "analog_enable fell 3"]

# N = 18 keeps the typical fit's code 5, away from the reset and first search code 4.
POWERDOWN_RATIO = 18

# Two code steps from the kept code count far beyond the check's tolerance.
RESTORED_CODE_STEP = 2

# fb edits
SLOW_FB_SHARE = 65 / 66
SLIP_CYCLES = 200
PULSE_WIDTH_PS = 2000
PULSE_CLEARANCE_PS = 1000

# The PHY's bus flops and the comparators switch this long after the reference edge that clocks them.
BUS_DELAY_PS = 1000
FLAG_DELAY_PS = 100

SEED = 20261220


class Record(NamedTuple):
    time_ps: int
    status: Optional[int]
    analog_enable: int
    preset: int
    divider_reset: int
    band: int
    m: int
    select_vco: int
    select_ref: int
    model_start_ps: int
    phase_error_s: Optional[float]
    vctrl: float
    vcap: float
    slipped: bool


def bit(status, name):
    return bool((status >> STATUS_BITS[name]) & 1)


class Harness:
    """The logic in Icarus and the loop model, one reference period at a time.

    At each rising reference edge the logic's new outputs set the model's controls, and the model's step over
    the coming period gives the fb edges and window flags that are then replayed into the logic.
    """

    def __init__(self, dut, fit, ratio=20, temp_c=None):
        self.dut = dut
        self.fit = fit
        self.period_ps = period_ps(fit)
        self.loop = TimeStepLoop(fit, ratio=ratio, band=4, temp_c=temp_c)
        self.events = []
        self.sequence = 0
        self.bus_queue = []
        self.read_address = None
        self.reads = []
        self.writes = []
        self.records = []
        self.checks = []
        self.origin_ps = None
        self.jitter = None
        self.temperature = None
        self.clock = None
        self.fb_edit = None
        self.fb_level = 0
        self.fb_rises = []

    # set-up
    async def start(self):
        dut = self.dut
        dut.reset_n.value = 0
        dut.bus_write.value = 0
        dut.bus_address.value = STATUS
        dut.bus_write_data.value = 0
        dut.fb.value = 0
        for name in ("outer_high", "inner_high", "inner_low", "outer_low"):
            getattr(dut, name).value = 0
        self.clock = Clock(dut.clk, self.period_ps, unit="ps").start(start_high=False)
        for _ in range(5):
            await RisingEdge(dut.clk)
        await FallingEdge(dut.clk)
        dut.reset_n.value = 1

    def check(self, name, passed, detail=""):
        self.checks.append({"name": name, "passed": bool(passed), "detail": detail})
        if not passed:
            cocotb.log.warning("check %s failed: %s", name, detail)
        return passed

    # bus
    def write(self, address, data):
        self.bus_queue.append(("write", address, data))

    async def read(self, address):
        self.bus_queue.append(("read", address, None))
        wanted = len(self.reads) + 1
        for _ in range(len(self.bus_queue) + 3):
            await self.cycle()
            if len(self.reads) >= wanted:
                return self.reads[wanted - 1][1]
        raise LogicError(f"read of address {address} never returned")

    async def read_all(self):
        return {address: await self.read(address) for address in (CONTROL, RATIO, BAND, STATUS, BAND_USED)}

    def last_write_time(self, address, mask=None):
        for written, data, time_ps in reversed(self.writes):
            if written == address and (mask is None or data & mask):
                return time_ps
        raise LogicError(f"no write to address {address}")

    # one reference period
    def push(self, time_ps, kind, value):
        heapq.heappush(self.events, (time_ps, self.sequence, kind, value))
        self.sequence += 1

    def sample(self, now):
        values = {}
        for name in ("analog_enable", "preset", "divider_reset", "band", "m", "select_vco", "select_ref",
                     "bus_read_data"):
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                raise LogicError(f"{name} is unknown at {now} ps")
            values[name] = int(value)
        status = None
        if self.read_address is not None:
            self.reads.append((self.read_address, values["bus_read_data"]))
            self.read_address = None
        elif int(self.dut.bus_address.value) == STATUS:
            status = values["bus_read_data"]
        return values, status

    async def cycle(self):
        dut = self.dut
        loop = self.loop
        period = self.period_ps
        await RisingEdge(dut.clk)
        await ReadOnly()
        now = int(get_sim_time("ps"))
        values, status = self.sample(now)

        # controls into the model
        loop.enable = bool(values["analog_enable"])
        loop.preset = bool(values["preset"])
        loop.divider_reset = bool(values["divider_reset"])
        loop.band = values["band"]
        if 2 * values["m"] in RATIOS:
            loop.ratio = 2 * values["m"]
        else:
            self.check("m_valid", False, f"m = {values['m']} at {now} ps")
        if self.origin_ps is None:
            self.origin_ps = now - round(loop.time_s * 1e12)
        time_s = (now - self.origin_ps) * 1e-12
        if self.temperature is not None:
            loop.temp_c = self.temperature(time_s)

        step = loop.step()
        start = round(step.start_s * 1e12) + self.origin_ps
        if start != now:
            raise LogicError(f"model period starts at {start} ps, expected {now}")
        edges = []
        for times in (step.fb_rise_s, step.fb_fall_s):
            edges.append([])
            for edge in times:
                if not step.start_s <= edge < step.start_s + self.loop.period_s:
                    raise LogicError(f"fb edge at {edge} s lies outside the step from {step.start_s} s")
                delay = 0.0 if self.jitter is None else self.jitter()
                edges[-1].append(round((edge + delay) * 1e12) + self.origin_ps)
        if self.fb_edit is not None:
            edges = self.fb_edit(now, *edges)
        for times, level in zip(edges, (1, 0)):
            for time_ps in times:
                # An edge on the very picosecond of a clock edge is a simulator race, so it goes 1 ps later.
                if (time_ps - now) % (period // 2) == 0:
                    time_ps += 1
                self.push(time_ps, "fb", level)
        self.push(start + period // 2 + FLAG_DELAY_PS, "flags", step.flags)
        self.push(now + period // 2 + BUS_DELAY_PS, "bus", now + period)

        self.records.append(Record(now, status, values["analog_enable"], values["preset"],
                                   values["divider_reset"], values["band"], values["m"], values["select_vco"],
                                   values["select_ref"], start, step.phase_error_s, step.vctrl, step.vcap,
                                   step.slipped))

        # replay up to the next rising edge
        time = now
        while self.events and self.events[0][0] < now + period:
            time_ps, _, kind, value = heapq.heappop(self.events)
            if time_ps <= now:
                raise LogicError(f"{kind} event at {time_ps} ps is already past at {now} ps")
            if time_ps > time:
                await Timer(time_ps - time, unit="ps")
                time = time_ps
            self.apply(kind, value, time_ps)

    def apply(self, kind, value, time_ps):
        dut = self.dut
        if kind == "fb":
            if value and not self.fb_level:
                self.fb_rises.append(time_ps)
            self.fb_level = value
            dut.fb.value = value
        elif kind == "flags":
            if value is None:
                raise LogicError("the model gave no window flags")
            for name in ("outer_high", "inner_high", "inner_low", "outer_low"):
                getattr(dut, name).value = int(bool(value[name]))
        elif self.bus_queue:
            action, address, data = self.bus_queue.pop(0)
            dut.bus_address.value = address
            if action == "write":
                dut.bus_write.value = 1
                dut.bus_write_data.value = data
                self.writes.append((address, data, value))
            else:
                dut.bus_write.value = 0
                self.read_address = address
        else:
            dut.bus_write.value = 0
            dut.bus_address.value = STATUS

    async def run(self, seconds, stop=None):
        for _ in range(math.ceil(seconds * 1e12 / self.period_ps)):
            await self.cycle()
            if stop is not None and stop(self.records[-1]):
                return True
        return False

    # figures
    def statuses(self, since_ps=0):
        return [(record.time_ps, record.status) for record in self.records
                if record.status is not None and record.time_ps >= since_ps]

    def first_status(self, name, since_ps=0):
        for time_ps, status in self.statuses(since_ps):
            if bit(status, name):
                return time_ps
        return None

    def rise(self, name, since_ps=0):
        """First time a status bit is seen set after being seen clear, since since_ps."""
        clear = False
        for time_ps, status in self.statuses(since_ps):
            if not bit(status, name):
                clear = True
            elif clear:
                return time_ps
        return None

    def settled(self, since_ps):
        records = [record for record in self.records if record.model_start_ps >= since_ps]
        times = [(record.model_start_ps - since_ps) * 1e-12 for record in records]
        return settle_time(times, [record.phase_error_s for record in records])

    def slips(self, since_ps):
        return sum(record.slipped for record in self.records if record.model_start_ps >= since_ps)


def locked_after(since_ps, hold_s=AFTER_LOCK_S):
    """A stop condition: locked seen rising since since_ps and held for hold_s."""
    clear = False
    rose = None

    def stop(record):
        nonlocal clear, rose
        if record.status is None or record.time_ps < since_ps:
            return False
        if not bit(record.status, "locked"):
            clear, rose = True, None
        elif clear and rose is None:
            rose = record.time_ps
        return rose is not None and record.time_ps - rose >= hold_s * 1e12
    return stop


async def lock_from(harness, name, since_ps, ratio, limit_s=LOCK_LIMIT_S, extra_s=4e-6):
    """Run until locked has held AFTER_LOCK_S, then judge lock from since_ps. Returns the figures."""
    elapsed_s = (harness.records[-1].time_ps - since_ps) * 1e-12
    await harness.run(max(limit_s + extra_s - elapsed_s, 0.0), stop=locked_after(since_ps))
    rose = harness.rise("locked", since_ps)
    locked_s = None if rose is None else (rose - since_ps) * 1e-12
    settled_s = harness.settled(since_ps)
    failed = harness.first_status("calibration_failed", since_ps) is not None
    lost = harness.first_status("lock_lost", since_ps)
    band = await harness.read(BAND_USED)

    harness.check(f"{name}_locked", locked_s is not None and locked_s <= limit_s,
                  f"locked rose {locked_s} s after the start, limit {limit_s} s")
    harness.check(f"{name}_edges_settled", settled_s is not None and settled_s <= limit_s,
                  f"edge error within {EDGE_LIMIT_S * 1e12:.0f} ps from {settled_s} s on")
    harness.check(f"{name}_calibration", not failed, "calibration_failed was set")
    harness.check(f"{name}_no_lock_lost", lost is None, f"lock_lost at {lost} ps")
    harness.check(f"{name}_ratio", harness.records[-1].m * 2 == ratio, f"m = {harness.records[-1].m}")
    harness.check(f"{name}_no_slip_after_lock", rose is None or harness.slips(rose) == 0,
                  "the model slipped a cycle after locked rose")
    return {"ratio": ratio, "band": band & 7, "lock_time_s": settled_s, "locked_s": locked_s,
            "calibration_failed": failed, "vctrl": harness.records[-1].vctrl}


# results
def load_fit():
    path = os.environ.get("GYREX_LOGIC_FIT")
    if not path:
        raise LogicError("GYREX_LOGIC_FIT is not set")
    return LoopFit.load(path)


def save(name, checks, figures):
    folder = os.environ.get("GYREX_LOGIC_RESULTS")
    if not folder:
        raise LogicError("GYREX_LOGIC_RESULTS is not set")
    path = Path(folder) / f"{name}.json"
    path.write_text(json.dumps({"case": name, "checks": checks, "figures": figures}, indent=1) + "\n")


def temperature():
    text = os.environ.get("GYREX_LOGIC_TEMP", "")
    return float(text) if text else None


def inner_window(fit, vctrl):
    return fit.window_v["inner_low"] < vctrl < fit.window_v["inner_high"]


# cases
@cocotb.test()
async def lock(dut):
    """Lock at each ratio from enable."""
    fit = load_fit()
    ratios = [int(text) for text in os.environ.get("GYREX_LOGIC_RATIOS", "16,18,20").split(",")]
    checks, figures = [], {}
    for ratio in ratios:
        harness = Harness(dut, fit, ratio=ratio, temp_c=temperature())
        await harness.start()
        harness.write(RATIO, RATIO_CODES[ratio])
        harness.write(CONTROL, ENABLE)
        await harness.run(3 * harness.period_ps * 1e-12)
        enabled = harness.last_write_time(CONTROL, ENABLE)
        figures[str(ratio)] = await lock_from(harness, f"lock_{ratio}", enabled, ratio)
        checks += harness.checks
    save("lock", checks, figures)


@cocotb.test()
async def ratio_change(dut):
    """A ratio write with recalibrate while locked."""
    fit = load_fit()
    harness = Harness(dut, fit, ratio=20)
    await harness.start()
    harness.write(CONTROL, ENABLE)
    await harness.run(3 * harness.period_ps * 1e-12)
    figures = {"first": await lock_from(harness, "ratio_change_first", harness.last_write_time(CONTROL, ENABLE),
                                        20)}
    harness.write(RATIO, RATIO_CODES[16])
    harness.write(CONTROL, ENABLE | RECALIBRATE)
    await harness.run(3 * harness.period_ps * 1e-12)
    written = harness.last_write_time(CONTROL, RECALIBRATE)
    figures["change"] = await lock_from(harness, "ratio_change", written, 16)
    harness.check("ratio_change_inner_window", inner_window(fit, harness.records[-1].vctrl),
                  f"vctrl {harness.records[-1].vctrl:.3f} V")
    save("ratio_change", harness.checks, figures)


@cocotb.test()
async def slow_reference(dut):
    """A reference too slow for any band: calibration fails and lock is never claimed."""
    fit = slow_reference_fit(load_fit())
    harness = Harness(dut, fit, ratio=20)
    await harness.start()
    harness.write(CONTROL, ENABLE)
    await harness.run(LOCK_LIMIT_S + 4e-6)
    enabled = harness.last_write_time(CONTROL, ENABLE)
    failed = harness.first_status("calibration_failed", enabled)
    locked = harness.first_status("locked", enabled)
    harness.check("slow_reference_calibration_failed", failed is not None, "calibration_failed never set")
    harness.check("slow_reference_never_locked", locked is None, f"locked rose at {locked} ps")
    status = await harness.read(STATUS)
    harness.check("slow_reference_band_invalid", not bit(status, "band_valid"), "band_valid is set")
    figures = {"reference_hz": fit.reference_hz,
               "failed_s": None if failed is None else (failed - enabled) * 1e-12}
    save("slow_reference", harness.checks, figures)


@cocotb.test()
async def fb_offset(dut):
    """fb at the logic up to 0.5 ns either side of the reference, fixed and from cycle to cycle."""
    fit = load_fit()
    harness = Harness(dut, fit, ratio=20)
    await harness.start()

    # The model reports each edge in the period where the logic sees it, so its offset only ever rises here.
    harness.loop.fb_offset_s = -OFFSET_LIMIT_S
    harness.write(CONTROL, ENABLE)
    await harness.run(3 * harness.period_ps * 1e-12)
    enabled = harness.last_write_time(CONTROL, ENABLE)
    figures = {"early": await lock_from(harness, "offset_early", enabled, 20)}
    rose = harness.rise("locked", enabled)
    if rose is None:
        save("fb_offset", harness.checks, figures)
        return

    generator = random.Random(SEED)
    harness.jitter = lambda: generator.uniform(0.0, 2 * OFFSET_LIMIT_S)
    await harness.run(30e-6)
    harness.jitter = None
    harness.loop.fb_offset_s = OFFSET_LIMIT_S
    await harness.run(2e-6)

    lost = harness.first_status("lock_lost", rose)
    dropped = [time_ps for time_ps, status in harness.statuses(rose) if not bit(status, "locked")]
    harness.check("offset_no_lock_lost", lost is None, f"lock_lost at {lost} ps")
    harness.check("offset_locked_held", not dropped, f"locked low at {dropped[:3]} ps")
    harness.check("offset_no_slip", harness.slips(rose) == 0, "the model slipped a cycle")
    figures["checked_s"] = (harness.records[-1].time_ps - rose) * 1e-12
    save("fb_offset", harness.checks, figures)


async def power_down(harness, seconds):
    """Power down, check that the analog side stops with the band held, and stay down."""
    band = harness.records[-1].band
    harness.write(CONTROL, ENABLE | POWERDOWN)
    await harness.run(seconds)
    last = harness.records[-1]
    harness.check("powerdown_outputs", not last.analog_enable and not last.select_vco and not last.select_ref,
                  f"enable {last.analog_enable}, select_vco {last.select_vco}, select_ref {last.select_ref}")
    harness.check("powerdown_band_kept", last.band == band, f"band {last.band}, was {band}")


@cocotb.test()
async def wake_ratio(dut):
    """Ratio changed from 16 to 20 while powered down."""
    fit = load_fit()
    harness = Harness(dut, fit, ratio=16)
    await harness.start()
    harness.write(RATIO, RATIO_CODES[16])
    harness.write(CONTROL, ENABLE)
    await harness.run(3 * harness.period_ps * 1e-12)
    figures = {"first": await lock_from(harness, "wake_ratio_first", harness.last_write_time(CONTROL, ENABLE), 16)}
    await power_down(harness, 1e-6)
    harness.write(RATIO, RATIO_CODES[20])
    await harness.run(1e-6)
    harness.write(CONTROL, ENABLE)
    await harness.run(3 * harness.period_ps * 1e-12)
    woke = harness.last_write_time(CONTROL, ENABLE)
    figures["wake"] = await lock_from(harness, "wake_ratio", woke, 20)
    harness.check("wake_ratio_inner_window", inner_window(fit, harness.records[-1].vctrl),
                  f"vctrl {harness.records[-1].vctrl:.3f} V")
    save("wake_ratio", harness.checks, figures)


@cocotb.test()
async def wake_hot(dut):
    """Band chosen at -40 C, wake at 125 C."""
    fit = load_fit()
    harness = Harness(dut, fit, ratio=20, temp_c=RAMP_TEMPS_C[0])
    await harness.start()
    harness.write(CONTROL, ENABLE)
    await harness.run(3 * harness.period_ps * 1e-12)
    figures = {"cold": await lock_from(harness, "wake_hot_cold", harness.last_write_time(CONTROL, ENABLE), 20)}
    await power_down(harness, 1e-6)
    harness.loop.temp_c = RAMP_TEMPS_C[1]
    harness.write(CONTROL, ENABLE)
    await harness.run(3 * harness.period_ps * 1e-12)
    woke = harness.last_write_time(CONTROL, ENABLE)
    figures["hot"] = await lock_from(harness, "wake_hot", woke, 20)
    harness.check("wake_hot_inner_window", inner_window(fit, harness.records[-1].vctrl),
                  f"vctrl {harness.records[-1].vctrl:.3f} V")
    save("wake_hot", harness.checks, figures)


@cocotb.test()
async def wake_mid_search(dut):
    """Power-down in the middle of the band search."""
    fit = load_fit()
    harness = Harness(dut, fit, ratio=20)
    await harness.start()
    harness.write(CONTROL, ENABLE)

    # into the second search step, past bias, preset and the first count
    enabled = None
    for _ in range(200):
        await harness.cycle()
        if enabled is None and harness.writes:
            enabled = harness.last_write_time(CONTROL, ENABLE)
        if enabled is not None and harness.records[-1].time_ps - enabled >= 110 * harness.period_ps:
            break
    last = harness.records[-1]
    harness.check("wake_mid_search_searching", last.preset and not last.divider_reset,
                  f"preset {last.preset}, divider_reset {last.divider_reset} when powered down")
    await power_down(harness, 2e-6)
    harness.write(CONTROL, ENABLE)
    await harness.run(3 * harness.period_ps * 1e-12)
    woke = harness.last_write_time(CONTROL, ENABLE)
    figures = {"wake": await lock_from(harness, "wake_mid_search", woke, 20)}
    harness.check("wake_mid_search_inner_window", inner_window(fit, harness.records[-1].vctrl),
                  f"vctrl {harness.records[-1].vctrl:.3f} V")

    # a plain wake keeps its valid code after one check count
    band = harness.records[-1].band
    await power_down(harness, 1e-6)
    harness.write(CONTROL, ENABLE)
    await harness.run(3 * harness.period_ps * 1e-12)
    woke = harness.last_write_time(CONTROL, ENABLE)
    figures["again"] = await lock_from(harness, "wake_again", woke, 20)
    bands = {record.band for record in harness.records if record.time_ps >= woke}
    harness.check("wake_again_no_search", bands == {band}, f"bands {sorted(bands)} after the wake, was {band}")
    save("wake_mid_search", harness.checks, figures)


@cocotb.test()
async def drift_ramp(dut):
    """A fast temperature ramp carries vctrl past an inner threshold while lock holds."""
    fit = load_fit()
    setup = ramp_setup(fit)
    if setup is None:
        save("drift_ramp", [{"name": "drift_ramp_setup", "passed": False,
                             "detail": "no ratio and code crosses an inner threshold over the ramp"}], {})
        return
    ramp_s = 30e-6
    harness = Harness(dut, fit, ratio=setup["ratio"], temp_c=setup["start_c"])
    await harness.start()
    harness.write(RATIO, RATIO_CODES[setup["ratio"]])
    harness.write(BAND, OVERRIDE | setup["code"])
    harness.write(CONTROL, ENABLE)
    await harness.run(4 * harness.period_ps * 1e-12)
    enabled = harness.last_write_time(CONTROL, ENABLE)
    figures = {"setup": setup, "lock": await lock_from(harness, "drift_ramp", enabled, setup["ratio"])}
    rose = harness.rise("locked", enabled)
    harness.check("drift_ramp_quiet_before", harness.first_status("reband_needed", enabled) is None,
                  "reband_needed before the ramp")
    if rose is None:
        save("drift_ramp", harness.checks, figures)
        return

    begin = (harness.records[-1].model_start_ps - harness.origin_ps) * 1e-12
    start_c, end_c = setup["start_c"], setup["end_c"]
    harness.temperature = lambda time_s: start_c + (end_c - start_c) * min(max((time_s - begin) / ramp_s, 0), 1)
    ramp_from = harness.records[-1].time_ps
    await harness.run(ramp_s + 2e-6)

    raised = harness.first_status("reband_needed", ramp_from)
    lost = harness.first_status("lock_lost", rose)
    dropped = [time_ps for time_ps, status in harness.statuses(rose) if not bit(status, "locked")]
    harness.check("drift_ramp_reband_needed", raised is not None, "reband_needed never rose")
    harness.check("drift_ramp_lock_held", lost is None and not dropped, f"lock_lost {lost}, locked low {dropped[:3]}")
    harness.check("drift_ramp_no_slip", harness.slips(rose) == 0, "the model slipped a cycle")
    figures["reband_s"] = None if raised is None else (raised - ramp_from) * 1e-12
    figures["vctrl_end"] = harness.records[-1].vctrl
    save("drift_ramp", harness.checks, figures)


@cocotb.test()
async def refused_writes(dut):
    """Ratio codes 3 and up set bad_write and change nothing, idle and in lock."""
    fit = load_fit()
    harness = Harness(dut, fit, ratio=18)
    await harness.start()

    # idle, every register away from its reset value
    harness.write(RATIO, RATIO_CODES[18])
    harness.write(BAND, 5)
    harness.write(CONTROL, BYPASS)
    await harness.run(4 * harness.period_ps * 1e-12)
    before = await harness.read_all()
    bad_bit = 1 << STATUS_BITS["bad_write"]
    harness.check("refused_clean_start", not before[STATUS] & bad_bit, f"status {before[STATUS]:#x}")
    for code in (3, 4, 7, 0x8001, 0xffff):
        harness.write(RATIO, code)
        await harness.run(2 * harness.period_ps * 1e-12)
        after = await harness.read_all()
        harness.check(f"refused_{code:#x}_bad_write", after[STATUS] & bad_bit, f"status {after[STATUS]:#x}")
        changed = [address for address in before
                   if (after[address] & ~bad_bit if address == STATUS else after[address]) != before[address]]
        harness.check(f"refused_{code:#x}_unchanged", not changed,
                      f"registers {changed} changed: {before} to {after}")
        harness.write(STATUS, bad_bit)
        await harness.run(2 * harness.period_ps * 1e-12)
        cleared = await harness.read(STATUS)
        harness.check(f"refused_{code:#x}_cleared", cleared == before[STATUS], f"status {cleared:#x}")

    # an allowed ratio must not set it
    harness.write(RATIO, RATIO_CODES[16])
    harness.write(RATIO, RATIO_CODES[18])
    await harness.run(2 * harness.period_ps * 1e-12)
    status = await harness.read(STATUS)
    harness.check("allowed_ratio_quiet", not status & bad_bit, f"status {status:#x}")

    # in lock, with bypass in and out
    harness.write(CONTROL, ENABLE)
    await harness.run(3 * harness.period_ps * 1e-12)
    enabled = harness.last_write_time(CONTROL, ENABLE)
    figures = {"lock": await lock_from(harness, "refused_lock", enabled, 18)}
    before = await harness.read_all()
    harness.write(RATIO, 3)
    await harness.run(4e-6)
    after = await harness.read_all()
    harness.check("refused_locked_bad_write", after[STATUS] & bad_bit, f"status {after[STATUS]:#x}")
    harness.check("refused_locked_unchanged",
                  all(after[address] == before[address] for address in (CONTROL, RATIO, BAND, BAND_USED))
                  and (after[STATUS] & ~bad_bit) == before[STATUS],
                  f"{before} to {after}")
    harness.check("refused_locked_m", harness.records[-1].m == 9, f"m = {harness.records[-1].m}")

    harness.write(CONTROL, ENABLE | BYPASS)
    await harness.run(1e-6)
    last = harness.records[-1]
    harness.check("bypass_selects", last.select_ref and not last.select_vco,
                  f"select_ref {last.select_ref}, select_vco {last.select_vco}")
    harness.write(CONTROL, ENABLE)
    await harness.run(1e-6)
    last = harness.records[-1]
    rose = harness.rise("locked", enabled)
    dropped = [time_ps for time_ps, status in harness.statuses(rose) if not bit(status, "locked")]
    harness.check("bypass_lock_held", not dropped and last.select_vco and not last.select_ref,
                  f"locked low at {dropped[:3]}, select_vco {last.select_vco}")
    save("refused_writes", harness.checks, figures)


# fb edits: each takes the period's start and its fb rise and fall times, and returns them edited
class SlowFb:
    """A free-running fb at share of the reference frequency whose first rise is one of its periods after last_rise,
    in place of the model's edges."""

    def __init__(self, last_rise_ps, period_ps, share):
        self.origin = last_rise_ps
        self.fb_period = period_ps / share
        self.period = period_ps

    def __call__(self, now, rises, falls):
        end = now + self.period
        first = max(math.floor((now - self.origin) / self.fb_period) - 1, 0)
        rises, falls = [], []
        for n in range(first, first + 4):
            rise = round(self.origin + n * self.fb_period)
            fall = round(self.origin + (n + 0.5) * self.fb_period)
            if n >= 1 and now <= rise < end:
                rises.append(rise)
            if now <= fall < end:
                falls.append(fall)
        return rises, falls


class DropEdge:
    """Removes the first fb rise at or after start_ps and the fall that follows it."""

    def __init__(self, start_ps):
        self.start_ps = start_ps
        self.time_ps = None
        self.fall_ps = None

    def __call__(self, now, rises, falls):
        if self.time_ps is None:
            later = [rise for rise in rises if rise >= self.start_ps]
            if later:
                self.time_ps = later[0]
                rises = [rise for rise in rises if rise != self.time_ps]
        if self.time_ps is not None and self.fall_ps is None:
            later = [fall for fall in falls if fall > self.time_ps]
            if later:
                self.fall_ps = later[0]
                falls = [fall for fall in falls if fall != self.fall_ps]
        return rises, falls


class ExtraPulse:
    """Adds one fb pulse centred three quarters into the first period from start_ps in which fb stays low around
    it. That is fb's low half, a quarter period from the falling and the next rising reference edge."""

    def __init__(self, harness, start_ps):
        self.harness = harness
        self.start_ps = start_ps
        self.time_ps = None

    def __call__(self, now, rises, falls):
        if self.time_ps is not None or now < self.start_ps:
            return rises, falls
        period = self.harness.period_ps
        rise = now + 3 * period // 4 - PULSE_WIDTH_PS // 2
        fall = rise + PULSE_WIDTH_PS
        level = self.harness.fb_level
        for time_ps, value in sorted([(time_ps, 1) for time_ps in rises] + [(time_ps, 0) for time_ps in falls]):
            if time_ps >= rise - PULSE_CLEARANCE_PS:
                if time_ps <= fall + PULSE_CLEARANCE_PS:
                    return rises, falls
                break
            level = value
        if level:
            return rises, falls
        self.time_ps = rise
        return sorted(rises + [rise]), sorted(falls + [fall])


async def locked_at(dut, ratio=RESET_RATIO):
    """A harness enabled at ratio and run until locked has held, its lock figures, and whether locked rose."""
    harness = Harness(dut, load_fit(), ratio=ratio)
    await harness.start()
    if ratio != RESET_RATIO:
        harness.write(RATIO, RATIO_CODES[ratio])
    harness.write(CONTROL, ENABLE)
    await harness.run(3 * harness.period_ps * 1e-12)
    enabled = harness.last_write_time(CONTROL, ENABLE)
    figures = {"lock": await lock_from(harness, "start", enabled, ratio)}
    return harness, figures, harness.rise("locked", enabled) is not None


async def lose_and_relock(harness, name, edit):
    """Run an fb edit while locked, check lock_lost within a window and the latency, clear it and lock again."""
    period = harness.period_ps
    since = harness.records[-1].time_ps + period
    harness.fb_edit = edit
    await harness.run((WINDOW_CYCLES + LOSS_LATENCY_CYCLES + 4) * period * 1e-12)
    harness.fb_edit = None
    if edit.time_ps is None:
        harness.check(f"{name}_made", False, f"no period after {since} ps took the edit")
        return {}

    held = since + (edit.time_ps - since) // period * period
    lost = harness.first_status("lock_lost", since)
    cycles = None if lost is None else (lost - held) // period
    limit = WINDOW_CYCLES + LOSS_LATENCY_CYCLES
    harness.check(f"{name}_lock_lost", cycles is not None and 0 < cycles <= limit,
                  f"lock_lost seen {cycles} periods after the period that holds the edit at {edit.time_ps} ps, "
                  f"limit {limit}" if lost is not None else f"lock_lost never seen after the edit at {edit.time_ps} ps")

    harness.write(STATUS, 1 << STATUS_BITS["lock_lost"])
    await harness.run(LOCK_LIMIT_S + 4e-6, stop=locked_after(since))
    cleared = harness.last_write_time(STATUS)
    rose = harness.rise("locked", since)
    relocked_s = None if rose is None else (rose - held) * 1e-12
    again = harness.first_status("lock_lost", cleared + period)
    harness.check(f"{name}_relocked", relocked_s is not None and relocked_s <= LOCK_LIMIT_S,
                  f"locked rose again {relocked_s} s after the edit, limit {LOCK_LIMIT_S} s" if rose is not None
                  else f"locked did not fall and rise again within {(LOCK_LIMIT_S + 4e-6) * 1e6:.0f} us of the edit")
    harness.check(f"{name}_single_loss", again is None, f"lock_lost again at {again} ps")
    return {"edge_ps": edit.time_ps - held, "lost_cycles": cycles, "relocked_s": relocked_s}


@cocotb.test()
async def slip_slow(dut):
    """Loss of lock on an fb that slips slowly.

    Once locked has held 2 us, the fb that the logic sees is no longer the model's. The harness replaces it by a
    free-running fb at 65/66 of the reference frequency, whose first rise comes one of its periods after the last
    fb rise that the logic saw, as from a ring running 1/66 slow that the loop cannot pull back. The model loop
    runs on undisturbed and its window flags are still replayed.
    """
    harness, figures, locked = await locked_at(dut)
    if not locked:
        save("slip_slow", harness.checks, figures)
        return

    period = harness.period_ps
    slowed = harness.records[-1].time_ps + period
    harness.fb_edit = SlowFb(harness.fb_rises[-1], period, SLOW_FB_SHARE)
    await harness.run(SLIP_CYCLES * period * 1e-12)

    # A locked fb that rose a few picoseconds ahead of its reference edge leaves the first period of the slow fb
    # empty with no slip, so the search starts at the period of the slow fb's first rise.
    rises = [rise for rise in harness.fb_rises if rise >= slowed]
    first = slowed if not rises else slowed + (rises[0] - slowed) // period * period
    starts = [record.time_ps for record in harness.records if record.time_ps >= first]
    empty = first_empty_period(starts[:-1], period, rises)
    lost = harness.first_status("lock_lost", slowed)
    limit = 2 * WINDOW_CYCLES + LOSS_LATENCY_CYCLES
    cycles = None if lost is None or empty is None else (lost - empty) // period
    harness.check("fb_period_missed", empty is not None, f"every period from {slowed} ps held an fb rise")
    harness.check("lock_lost_within_two_windows", cycles is not None and cycles <= limit,
                  f"lock_lost seen {cycles} periods after the first period with no fb rise, limit {limit}"
                  if lost is not None else f"lock_lost never seen in {SLIP_CYCLES} periods of the slow fb")

    # The slow fb's rise first leaves a count where it crosses a falling reference edge.
    missed = first_missed_count([record.time_ps for record in harness.records if record.time_ps >= slowed][:-1],
                                period, harness.fb_rises)
    earliest = None if missed is None else missed + EARLIEST_LOSS_CYCLES * period
    harness.check("fb_count_missed", missed is not None, f"every count from {slowed} ps took an fb rise")
    harness.check("lock_lost_after_missed_count", lost is not None and earliest is not None and lost >= earliest,
                  f"lock_lost seen at {lost} ps, the first count with no fb rise at {missed} ps, "
                  f"earliest {earliest} ps")
    claimed = [time_ps for time_ps, status in harness.statuses(lost or slowed) if bit(status, "locked")]
    harness.check("locked_stays_low", lost is not None and not claimed,
                  f"locked high at {claimed[:3]} ps after lock_lost at {lost} ps" if lost is not None
                  else f"lock_lost never seen, locked high at {claimed[:3]} ps of the slow fb")
    figures.update({"slowed_ps": slowed, "empty_after_cycles": None if empty is None else (empty - slowed) // period,
                    "missed_after_cycles": None if missed is None else (missed - slowed) // period,
                    "lost_after_missed_cycles": None if lost is None or missed is None else (lost - missed) // period,
                    "lost_after_cycles": None if lost is None else (lost - slowed) // period,
                    "lost_after_empty_cycles": cycles})
    save("slip_slow", harness.checks, figures)


@cocotb.test()
async def fb_edges(dut):
    """One fb edge dropped and, after a new lock, one added, each while locked has held 2 us.

    The harness edits the fb that the logic sees. It removes one rise and the fall after it, and later adds one
    2 ns pulse three quarters into a reference period, where fb is low. The model loop runs on undisturbed.
    """
    harness, figures, locked = await locked_at(dut)
    if not locked:
        save("fb_edges", harness.checks, figures)
        return

    start = harness.records[-1].time_ps + harness.period_ps
    figures["dropped"] = await lose_and_relock(harness, "dropped", DropEdge(start))
    start = harness.records[-1].time_ps + harness.period_ps
    figures["added"] = await lose_and_relock(harness, "added", ExtraPulse(harness, start))
    save("fb_edges", harness.checks, figures)


async def mode_change(harness, name, control, wanted, seconds=MODE_CHANGE_S):
    since = harness.records[-1].time_ps
    harness.write(CONTROL, control)
    await harness.run(seconds)
    return judge_order(harness, name, since, wanted)


def judge_order(harness, name, since, wanted):
    """Break-before-make checks on the changes after since, and the selects and analog_enable reached.

    Returns each change of the three as text, timed in periods from the edge that took the control write.
    """
    samples = [(record.time_ps, record.select_vco, record.select_ref, record.analog_enable)
               for record in harness.records]
    faults = mode_order_faults(samples, harness.period_ps, since_ps=since + harness.period_ps)
    for rule, found in faults.items():
        harness.check(f"{name}_{rule}", not found, "; ".join(found[:3]))
    last = harness.records[-1]
    reached = (last.select_vco, last.select_ref, last.analog_enable)
    harness.check(f"{name}_reached", reached == wanted,
                  f"select_vco, select_ref and analog_enable {reached}, wanted {wanted}")

    written = harness.last_write_time(CONTROL)
    changes = []
    for before, after in zip(harness.records, harness.records[1:]):
        if after.time_ps <= since:
            continue
        for signal in ("select_vco", "select_ref", "analog_enable"):
            if getattr(before, signal) != getattr(after, signal):
                changes.append(f"{signal} {'rose' if getattr(after, signal) else 'fell'} "
                               f"{(after.time_ps - written) // harness.period_ps}")
    return changes


@cocotb.test()
async def mode_order(dut):
    """Bypass in and out, power-down from lock, wake, bypass in and power-down from bypass, each breaking the
    clock mux before it makes."""
    harness, figures, _ = await locked_at(dut)

    figures["bypass_in"] = await mode_change(harness, "bypass_in", ENABLE | BYPASS, (0, 1, 1))
    figures["bypass_out"] = await mode_change(harness, "bypass_out", ENABLE, (1, 0, 1))
    figures["powerdown"] = await mode_change(harness, "powerdown", ENABLE | POWERDOWN, (0, 0, 0))

    since = harness.records[-1].time_ps
    harness.write(CONTROL, ENABLE)
    await harness.run(3 * harness.period_ps * 1e-12)
    figures["wake_lock"] = await lock_from(harness, "wake", harness.last_write_time(CONTROL, ENABLE), 20)
    figures["wake"] = judge_order(harness, "wake", since, (1, 0, 1))

    figures["bypass_again"] = await mode_change(harness, "bypass_again", ENABLE | BYPASS, (0, 1, 1))
    figures["powerdown_bypass"] = await mode_change(harness, "powerdown_bypass", ENABLE | BYPASS | POWERDOWN,
                                                    (0, 0, 0))
    save("mode_order", harness.checks, figures)


async def ratio_mode(harness, ratio):
    """A ratio write, then control = enable | recalibrate, and lock again at the new ratio. Returns the figures."""
    name = f"ratio_{ratio}"
    period = harness.period_ps

    # One idle bus cycle between the writes gives a status sample that shows the ratio write's own clear.
    harness.write(RATIO, RATIO_CODES[ratio])
    await harness.run(2 * period * 1e-12)
    harness.write(CONTROL, ENABLE | RECALIBRATE)
    await harness.run(3 * period * 1e-12)
    written = harness.last_write_time(RATIO)
    recalibrated = harness.last_write_time(CONTROL, RECALIBRATE)
    figures = await lock_from(harness, name, written, ratio)

    wrong = [(record.time_ps, record.m) for record in harness.records
             if record.time_ps >= written and 2 * record.m != ratio]
    harness.check(f"{name}_m", not wrong, f"(time in ps, m) {wrong[:3]} after the write at {written} ps")

    between = [status for time_ps, status in harness.statuses(written) if written < time_ps < recalibrated]
    harness.check(f"{name}_band_valid_cleared", between and not any(bit(status, "band_valid") for status in between),
                  f"band_valid {[bit(status, 'band_valid') for status in between]} between the ratio write at "
                  f"{written} ps and the recalibrate at {recalibrated} ps")

    released = next((record.time_ps for record in harness.records
                     if record.time_ps > recalibrated and not record.preset), None)
    wrong = [time_ps for time_ps, status in harness.statuses(recalibrated)
             if bit(status, "band_valid") != (released is not None and time_ps >= released)]
    harness.check(f"{name}_band_valid_search", released is not None and not wrong,
                  f"band_valid wrong at {wrong[:3]} ps, search passed at {released} ps" if released is not None
                  else "the preset was never released")
    figures["released_s"] = None if released is None else (released - written) * 1e-12
    return figures


@cocotb.test()
async def mode_ratio(dut):
    """From lock at N = 20, a ratio change to 16, to 18 and to 20, each locking again."""
    harness, figures, locked = await locked_at(dut)
    if not locked:
        save("mode_ratio", harness.checks, figures)
        return

    for ratio in (16, 18, 20):
        figures[f"ratio_{ratio}"] = await ratio_mode(harness, ratio)
    save("mode_ratio", harness.checks, figures)


def lock_held(harness, name, since):
    """Checks that locked held in every status sample from since, which must come before the last control write,
    with no lock_lost and no slip of the model."""
    samples = harness.statuses(since)
    written = harness.last_write_time(CONTROL)
    dropped = [time_ps for time_ps, status in samples if not bit(status, "locked")]
    harness.check(f"{name}_locked_held", samples and samples[0][0] < written and not dropped,
                  f"locked low at {dropped[:3]} ps" if samples and samples[0][0] < written
                  else f"no status sample before the control write at {written} ps")
    lost = harness.first_status("lock_lost", since)
    harness.check(f"{name}_no_lock_lost", lost is None, f"lock_lost at {lost} ps")
    slips = harness.slips(since)
    harness.check(f"{name}_no_slip", slips == 0, f"the model slipped {slips} cycles")


async def bypass_change(harness, name, control, wanted, edges):
    since = harness.records[-1].time_ps
    changes = await mode_change(harness, name, control, wanted, seconds=AFTER_LOCK_S)
    harness.check(f"{name}_edges", changes == edges, f"{changes}, wanted {edges}")
    lock_held(harness, name, since)
    return changes


@cocotb.test()
async def mode_bypass(dut):
    """Bypass in and out while locked, with lock held throughout."""
    harness, figures, locked = await locked_at(dut)
    if not locked:
        save("mode_bypass", harness.checks, figures)
        return

    figures["bypass_in"] = await bypass_change(harness, "bypass_in", ENABLE | BYPASS, (0, 1, 1), BYPASS_IN_EDGES)
    figures["bypass_out"] = await bypass_change(harness, "bypass_out", ENABLE, (1, 0, 1), BYPASS_OUT_EDGES)
    save("mode_bypass", harness.checks, figures)


async def power_down_kept(harness, name):
    """Power-down from lock, with the selects falling before analog_enable and the band code kept valid."""
    before = await harness.read_all()
    since = harness.records[-1].time_ps
    changes = await mode_change(harness, name, ENABLE | POWERDOWN, (0, 0, 0))
    harness.check(f"{name}_edges", changes == POWERDOWN_EDGES, f"{changes}, wanted {POWERDOWN_EDGES}")
    after = await harness.read_all()
    bands = {record.band for record in harness.records if record.time_ps >= since}
    harness.check(f"{name}_band_kept", bands == {before[BAND_USED]} and after[BAND_USED] == before[BAND_USED]
                  and after[BAND] == before[BAND],
                  f"bands {sorted(bands)}, band_used {before[BAND_USED]} to {after[BAND_USED]}, band register "
                  f"{before[BAND]:#x} to {after[BAND]:#x}")
    harness.check(f"{name}_band_valid_kept", bit(after[STATUS], "band_valid"), f"status {after[STATUS]:#x}")
    return changes


async def wake(harness, name, ratio):
    harness.write(CONTROL, ENABLE)
    await harness.run(3 * harness.period_ps * 1e-12)
    woke = harness.last_write_time(CONTROL, ENABLE)
    return woke, await lock_from(harness, name, woke, ratio)


def judge_check(harness, name, woke, band, keeps):
    """The wake's check count from the fb rises that the logic saw, and the sequencer's choice against the rule.

    The code is kept when the preset is released on the edge that ends the count. keeps says whether the count
    should pass, so that a wake meant to search fails when its count passes. The search counts each code for
    one check's length, and its codes are read at those steps.
    """
    period = harness.period_ps
    records = [record for record in harness.records if record.time_ps >= woke]
    released = next((record.time_ps for record in records if not record.divider_reset), None)
    try:
        if released is None:
            raise LogicError(f"the divider was not released after the wake at {woke} ps")
        count = check_count(harness.fb_rises, released, period)
    except LogicError as error:
        harness.check(f"{name}_check_count", False, str(error))
        return {}
    harness.check(f"{name}_check_count", check_keeps_code(count) == keeps,
                  f"count {count}, wanted {'within' if keeps else 'more than'} {CHECK_TOLERANCE} of "
                  f"{CHECK_COUNT_CYCLES}")

    step = (CHECK_SETTLE_CYCLES + CHECK_COUNT_CYCLES) * period
    held = {record.band for record in records if released <= record.time_ps < released + step}
    harness.check(f"{name}_check_band_held", held == {band}, f"bands {sorted(held)} during the count, was {band}")
    preset = {record.time_ps: record.preset for record in records}
    kept = preset.get(released + step) == 0
    harness.check(f"{name}_check_rule", kept == check_keeps_code(count),
                  f"count {count}, code {'kept' if kept else 'not kept'} at the end of the count")

    # codes of the search, one a step, until the preset is released
    bands = {record.time_ps: record.band for record in records}
    ended = next((time_ps for time_ps in sorted(preset) if time_ps >= released + step and not preset[time_ps]), None)
    codes = [] if ended is None else [bands[time_ps] for time_ps in range(released + step, ended, step)]
    preset_periods = None if ended is None else (ended - released) // period
    if keeps:
        visited = {record.band for record in records}
        harness.check(f"{name}_no_search", visited == {band}, f"bands {sorted(visited)} after the wake, was {band}")
    else:
        whole = ended is not None and (ended - released) % step == 0
        harness.check(f"{name}_searched", whole and len(codes) in (3, 4) and codes[0] == SEARCH_FIRST_CODE,
                      f"codes {codes} counted, preset released {preset_periods} periods after the divider")
    return {"count": count, "kept": kept, "search_codes": codes, "released_periods": preset_periods}


@cocotb.test()
async def mode_powerdown(dut):
    """Power-down from lock at N = 18, a wake that checks the kept code, and a second power-down whose wake meets
    a restored code far from the kept one and runs the full search."""
    harness, figures, locked = await locked_at(dut, POWERDOWN_RATIO)
    if not locked:
        save("mode_powerdown", harness.checks, figures)
        return

    band = harness.records[-1].band
    figures["first_powerdown"] = await power_down_kept(harness, "first_powerdown")
    woke, figures["first_wake_lock"] = await wake(harness, "first_wake", POWERDOWN_RATIO)
    figures["first_wake"] = judge_check(harness, "first_wake", woke, band, keeps=True)

    # A PHY restores a code with override set and then clears override, which leaves the code valid for the check.
    figures["second_powerdown"] = await power_down_kept(harness, "second_powerdown")
    restored = band + RESTORED_CODE_STEP if band + RESTORED_CODE_STEP in CODES else band - RESTORED_CODE_STEP
    harness.write(BAND, OVERRIDE | restored)
    harness.write(BAND, restored)
    await harness.run(3 * harness.period_ps * 1e-12)
    status = await harness.read(STATUS)
    used = await harness.read(BAND_USED)
    harness.check("restored_code", used == restored and bit(status, "band_valid"),
                  f"band_used {used}, status {status:#x}, restored {restored}")
    woke, figures["second_wake_lock"] = await wake(harness, "second_wake", POWERDOWN_RATIO)
    figures["second_wake"] = judge_check(harness, "second_wake", woke, restored, keeps=False)
    figures["restored_code"] = restored
    save("mode_powerdown", harness.checks, figures)
