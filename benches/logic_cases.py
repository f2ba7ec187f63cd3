"""cocotb cases of the control logic, closed around the time-step loop model."""

import json
import math
import os
import random
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from benches.logic import RAMP_TEMPS_C, first_empty_period, first_missed_count, ramp_setup, slow_reference_fit
from model import modes
from model.control import (BAND, BAND_USED, BYPASS, CONTROL, ENABLE, OUTPUTS, OVERRIDE, POWERDOWN, RATIO,
                           RATIO_CODES, RECALIBRATE, STATUS, STATUS_BITS, WINDOW_FLAGS, GyrexControl, State)
from model.modes import (LOCK_LIMIT_S, RESET_CYCLES, Harness, LogicError, bit, judge_order, lock_from,
                         locked_after, locked_at, mode_change)
from model.parameters import LoopFit

# limits of the checks
OFFSET_LIMIT_S = 0.5e-9
WINDOW_CYCLES = 32

# lock_lost shows in the status register at most a window and four periods after the start of the reference
# period that holds a missing or extra fb edge. An edge late in the period takes five periods through the
# synchroniser, the edge difference, the detector and the sticky status bit, and its window may end 31 later.
LOSS_LATENCY_CYCLES = 4

# Synchroniser, edge difference, detector and status bit put lock_lost four edges after the edge of a missed count.
EARLIEST_LOSS_CYCLES = 4

# fb edits
SLOW_FB_SHARE = 65 / 66
SLIP_CYCLES = 200
PULSE_WIDTH_PS = 2000
PULSE_CLEARANCE_PS = 1000

SEED = 20261220


class RtlHarness(Harness):
    """The harness on the RTL in Icarus."""

    def __init__(self, dut, fit, ratio=20, temp_c=None):
        super().__init__(fit, ratio=ratio, temp_c=temp_c)
        self.dut = dut
        self.clock = None

    async def start(self):
        dut = self.dut
        dut.reset_n.value = 0
        dut.fb.value = 0
        for kind in ("bus", "flags"):
            self.drive(kind, None)
        self.clock = Clock(dut.clk, self.period_ps, unit="ps").start(start_high=False)
        for _ in range(RESET_CYCLES):
            await RisingEdge(dut.clk)
        await FallingEdge(dut.clk)
        dut.reset_n.value = 1

    async def edge(self):
        await RisingEdge(self.dut.clk)
        await ReadOnly()
        now = int(get_sim_time("ps"))
        values = {}
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                raise LogicError(f"{name} is unknown at {now} ps")
            values[name] = int(value)
        values["locked"] = int(self.dut.locked.value)
        return now, values

    async def wait(self, delay_ps):
        await Timer(delay_ps, unit="ps")

    def drive(self, kind, value):
        dut = self.dut
        if kind == "fb":
            dut.fb.value = value
        elif kind == "flags":
            for name in WINDOW_FLAGS:
                getattr(dut, name).value = self.pins[name]
        else:
            for name in ("bus_write", "bus_address", "bus_write_data"):
                getattr(dut, name).value = self.pins[name]

    def check(self, name, passed, detail=""):
        if not passed:
            cocotb.log.warning("check %s failed: %s", name, detail)
        return super().check(name, passed, detail)


def harnesses(dut):
    """make_harness for the shared cases: a harness on the RTL at a ratio, on the bench's fit."""
    fit = load_fit()
    return lambda ratio: RtlHarness(dut, fit, ratio=ratio)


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
        harness = RtlHarness(dut, fit, ratio=ratio, temp_c=temperature())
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
    harness = RtlHarness(dut, fit, ratio=20)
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
    harness = RtlHarness(dut, fit, ratio=20)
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
    harness = RtlHarness(dut, fit, ratio=20)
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
    harness = RtlHarness(dut, fit, ratio=16)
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
    harness = RtlHarness(dut, fit, ratio=20, temp_c=RAMP_TEMPS_C[0])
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
    harness = RtlHarness(dut, fit, ratio=20)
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
    harness = RtlHarness(dut, fit, ratio=setup["ratio"], temp_c=setup["start_c"])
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
    harness = RtlHarness(dut, fit, ratio=18)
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
class FreeRunningFb:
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
    harness, figures, locked = await locked_at(harnesses(dut))
    if not locked:
        save("slip_slow", harness.checks, figures)
        return

    period = harness.period_ps
    slowed = harness.records[-1].time_ps + period
    harness.fb_edit = FreeRunningFb(harness.fb_rises[-1], period, SLOW_FB_SHARE)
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
    harness, figures, locked = await locked_at(harnesses(dut))
    if not locked:
        save("fb_edges", harness.checks, figures)
        return

    start = harness.records[-1].time_ps + harness.period_ps
    figures["dropped"] = await lose_and_relock(harness, "dropped", DropEdge(start))
    start = harness.records[-1].time_ps + harness.period_ps
    figures["added"] = await lose_and_relock(harness, "added", ExtraPulse(harness, start))
    save("fb_edges", harness.checks, figures)


@cocotb.test()
async def mode_order(dut):
    """Bypass in and out, power-down from lock, wake, bypass in and power-down from bypass, each breaking the
    clock mux before it makes."""
    harness, figures, _ = await locked_at(harnesses(dut))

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




# the shared mode cases
@cocotb.test()
async def mode_ratio(dut):
    """From lock at N = 20, a ratio change to 16, to 18 and to 20, each locking again."""
    save("mode_ratio", *await modes.mode_ratio(harnesses(dut)))


@cocotb.test()
async def mode_ratio_write(dut):
    """From lock at N = 20, a ratio write alone to N = 16, taken as recalibrate."""
    save("mode_ratio_write", *await modes.mode_ratio_write(harnesses(dut)))


@cocotb.test()
async def mode_band_override(dut):
    """From lock at N = 20, a band override refused with bad_write."""
    save("mode_band_override", *await modes.mode_band_override(harnesses(dut)))


@cocotb.test()
async def mode_bypass(dut):
    """Bypass in and out while locked, with lock held throughout."""
    save("mode_bypass", *await modes.mode_bypass(harnesses(dut)))


@cocotb.test()
async def mode_powerdown(dut):
    """Power-down from lock at N = 18, a wake that checks the kept code, and a wake that searches."""
    save("mode_powerdown", *await modes.mode_powerdown(harnesses(dut)))


@cocotb.test()
async def mode_random_writes(dut):
    """Legal and illegal writes at random times, with the spine, locked and the selects judged throughout."""
    save("mode_random_writes", *await modes.mode_random_writes(harnesses(dut)))


# model.control in lockstep with the RTL
LOCKSTEP_MIN_CYCLES = 4000
DENSE_CYCLES = 1000
SPARSE_CYCLES = 2000
FLAG_HOLD_CYCLES = 24
RANDOM_FLAG_CYCLES = 200
FAST_FB_SHARE = 1.4
SLOW_FB_SEARCH_SHARE = 0.7
JITTER_S = 1e-9


class LockstepHarness(RtlHarness):
    """The harness on the RTL, with model.control clocked beside it on the same pins and compared output by
    output after every rising edge."""

    def __init__(self, dut, fit, ratio=20, temp_c=None):
        super().__init__(dut, fit, ratio=ratio, temp_c=temp_c)
        self.control = GyrexControl()
        self.differences = {name: [] for name in OUTPUTS}
        self.compared = 0
        self.states = set()
        self.status_seen = 0
        self.addresses = set()
        self.fb_halves = set()
        self.flag_edit = None

    async def start(self):
        self.control.reset()
        await super().start()

    async def edge(self):
        now, values = await super().edge()
        inputs = self.inputs()
        expected = self.control.clock(inputs)._asdict()
        for name in OUTPUTS:
            if values[name] != expected[name]:
                self.differences[name].append((now, values[name], expected[name]))
        self.compared += 1

        # coverage
        self.states.add(self.control.sequencer.state)
        self.status_seen |= self.control.read(STATUS)
        self.addresses.add(inputs.bus_address)
        self.fb_halves.update(phase < 0.5 for phase in inputs.fb_rises)
        return now, values

    def apply(self, kind, value, time_ps):
        if kind == "flags" and self.flag_edit is not None:
            value = self.flag_edit(value)
        super().apply(kind, value, time_ps)

    def judge(self):
        for name, found in self.differences.items():
            self.check(f"lockstep_{name}", not found,
                       f"{len(found)} cycles differ, first (time in ps, RTL, model) {found[:3]}")
        self.check("lockstep_length", self.compared >= LOCKSTEP_MIN_CYCLES,
                   f"{self.compared} cycles compared, at least {LOCKSTEP_MIN_CYCLES}")
        missing = [state.name for state in State if state not in self.states]
        self.check("lockstep_states", not missing, f"sequencer states never reached: {missing}")
        missing = [name for name, index in STATUS_BITS.items() if not (self.status_seen >> index) & 1]
        self.check("lockstep_status_bits", not missing, f"status bits never set: {missing}")
        missing = sorted(set(range(8)) - self.addresses)
        self.check("lockstep_addresses", not missing, f"addresses never on the bus: {missing}")
        self.check("lockstep_fb_halves", self.fb_halves == {True, False},
                   f"fb rises only {'before' if True in self.fb_halves else 'after'} the falling edge")
        return {"cycles": self.compared, "differences": {name: len(found) for name, found in self.differences.items()},
                "states": sorted(state.name for state in self.states)}


class FlagScript:
    """Window flags in place of the model's: each named set held for its count of periods in turn, then random
    sets held for 1 to FLAG_HOLD_CYCLES periods."""

    def __init__(self, generator, segments):
        self.generator = generator
        self.segments = list(segments)
        self.left = 0
        self.flags = None

    def __call__(self, flags):
        if not self.left:
            if self.segments:
                self.left, names = self.segments.pop(0)
            else:
                self.left = self.generator.randint(1, FLAG_HOLD_CYCLES)
                names = [name for name in WINDOW_FLAGS if self.generator.random() < 0.5]
            self.flags = {name: name in names for name in WINDOW_FLAGS}
        self.left -= 1
        return self.flags


def random_control(generator):
    value = (ENABLE * (generator.random() < 0.85) | POWERDOWN * (generator.random() < 0.15)
             | BYPASS * (generator.random() < 0.3) | RECALIBRATE * (generator.random() < 0.2))
    if generator.random() < 0.2:
        value |= generator.getrandbits(16) & ~0xf
    return value


def random_write(generator, control_share):
    """A bus write drawn at random, to any address with random data, or None for a cycle with no write."""
    draw = generator.random()
    if draw < control_share:
        return CONTROL, random_control(generator)
    draw -= control_share
    if draw < 0.01:
        return RATIO, generator.choice((0, 1, 2, 0, 1, 2, 3, generator.getrandbits(16)))
    if draw < 0.02:
        return BAND, generator.getrandbits(4) if generator.random() < 0.8 else generator.getrandbits(16)
    if draw < 0.04:
        return STATUS, generator.getrandbits(16)
    if draw < 0.045:
        return generator.randrange(BAND_USED, 8), generator.getrandbits(16)
    return None


async def random_traffic(harness, generator, cycles, control_share):
    """Random bus writes, and random addresses put on the bus in a tenth of the cycles with no write."""
    for _ in range(cycles):
        write = random_write(generator, control_share)
        if write is not None:
            harness.write(*write)
        elif generator.random() < 0.1:
            harness.address(generator.randrange(8))
        await harness.cycle()


@cocotb.test()
async def lockstep(dut):
    """model.control beside the RTL on the same pins: start, bypass, window flags, fb edits, power-down with a
    ratio write, power-down and a checked wake, failed searches, then random bus traffic."""
    fit = load_fit()
    generator = random.Random(SEED)
    harness = LockstepHarness(dut, fit, ratio=20)
    await harness.start()
    period_s = harness.period_ps * 1e-12

    # start and bypass
    harness.write(CONTROL, ENABLE)
    await harness.run(9e-6)
    for control in (ENABLE | BYPASS, ENABLE):
        harness.write(CONTROL, control)
        await harness.run(1e-6)

    # window flags while locked: inner past 16 samples, one outer sample, then random
    segments = [(20, ("inner_low",)), (1, ("outer_high",)), (4, ())]
    harness.flag_edit = FlagScript(generator, segments)
    await harness.run((sum(count for count, _ in segments) + RANDOM_FLAG_CYCLES) * period_s)
    harness.flag_edit = None
    harness.write(STATUS, 0xffff)
    await harness.run(4e-6)

    # fb jitter, a dropped edge and an added pulse
    harness.jitter = lambda: generator.uniform(0.0, JITTER_S)
    await harness.run(2e-6)
    harness.jitter = None
    for edit in (DropEdge, lambda start: ExtraPulse(harness, start)):
        harness.fb_edit = edit(harness.records[-1].time_ps + harness.period_ps)
        await harness.run(2 * WINDOW_CYCLES * period_s)
        harness.fb_edit = None
        await harness.run(4e-6)

    # power-down, a ratio written while down, and a wake that searches
    harness.write(CONTROL, ENABLE | POWERDOWN)
    await harness.run(1e-6)
    harness.write(RATIO, RATIO_CODES[18])
    harness.write(CONTROL, ENABLE)
    await harness.run(9e-6)

    # power-down and a wake that checks the kept code
    harness.write(CONTROL, ENABLE | POWERDOWN)
    await harness.run(1e-6)
    harness.write(CONTROL, ENABLE)
    await harness.run(9e-6)

    # searches on a free-running fb, too fast for every code and too slow for every code
    for share in (FAST_FB_SHARE, SLOW_FB_SEARCH_SHARE):
        harness.fb_edit = FreeRunningFb(harness.fb_rises[-1], harness.period_ps, share)
        harness.write(CONTROL, ENABLE | RECALIBRATE)
        await harness.run(200 * period_s)
        harness.fb_edit = None
        harness.write(STATUS, 1 << STATUS_BITS["calibration_failed"])
    harness.write(CONTROL, ENABLE | RECALIBRATE)
    await harness.run(9e-6)

    # random bus traffic, dense and then sparse enough for searches to finish
    harness.jitter = lambda: generator.uniform(0.0, JITTER_S)
    await random_traffic(harness, generator, DENSE_CYCLES, control_share=0.03)
    await random_traffic(harness, generator, SPARSE_CYCLES, control_share=0.002)
    harness.jitter = None

    figures = harness.judge()
    save("lockstep", harness.checks, figures)
