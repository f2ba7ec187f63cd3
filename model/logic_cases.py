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

from model.logic import (EDGE_LIMIT_S, RAMP_TEMPS_C, LogicError, period_ps, ramp_setup, settle_time,
                         slow_reference_fit)
from model.parameters import RATIOS, LoopFit
from model.timestep import TimeStepLoop

# register map
CONTROL, RATIO, BAND, STATUS, BAND_USED = range(5)
ENABLE, POWERDOWN, BYPASS, RECALIBRATE = 1, 2, 4, 8
OVERRIDE = 8
STATUS_BITS = {"locked": 0, "lock_lost": 1, "reband_needed": 2, "calibration_failed": 3, "bad_write": 4,
               "band_valid": 5, "outer_low": 6, "inner_low": 7, "inner_high": 8, "outer_high": 9}
RATIO_CODES = {16: 0, 18: 1, 20: 2}

# limits of the checks
LOCK_LIMIT_S = 10e-6
AFTER_LOCK_S = 2e-6
OFFSET_LIMIT_S = 0.5e-9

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
        for edges, level in ((step.fb_rise_s, 1), (step.fb_fall_s, 0)):
            for edge in edges:
                if not step.start_s <= edge < step.start_s + self.loop.period_s:
                    raise LogicError(f"fb edge at {edge} s lies outside the step from {step.start_s} s")
                delay = 0.0 if self.jitter is None else self.jitter()
                time_ps = round((edge + delay) * 1e12) + self.origin_ps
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
            self.apply(kind, value)

    def apply(self, kind, value):
        dut = self.dut
        if kind == "fb":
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
