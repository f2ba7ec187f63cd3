"""Mode cases of the control logic around the time-step loop model, on the RTL or on the Python model."""

import asyncio
import bisect
import heapq
import math
import random
from typing import NamedTuple, Optional

from model import metrics
from model.control import (BAND, BAND_USED, BYPASS, CONTROL, ENABLE, OVERRIDE, POWERDOWN, RATIO, RATIO_CODES,
                           RECALIBRATE, STATUS, STATUS_BITS, WINDOW_FLAGS, ControlInputs, GyrexControl)
from model.parameters import CODES, RATIOS
from model.timestep import TimeStepLoop

RESET_RATIO = 20
RESET_CYCLES = 5

# limits of the checks
LOCK_LIMIT_S = 10e-6
AFTER_LOCK_S = 2e-6
EDGE_LIMIT_S = 50e-12
SETTLED_HOLD_S = 1e-6
SELECT_GAP_CYCLES = 2
MODE_CHANGE_S = 1e-6

# The clock mux holds its own pulses to 0.465 of the VCO's period (mux_pulse), and the spine carries no shorter
# half-period, as a share of the target period 1/(N x 50 MHz). locked must stay low while the VCO is more than 1%
# off N times the reference.
SPINE_SHARE = 0.465
LOCKED_TOLERANCE = 0.01

# The checks keep their own copy of the sequencer's band check, so that a model with another number fails them.
CHECK_SETTLE_CYCLES = 4
CHECK_COUNT_CYCLES = 32
CHECK_TOLERANCE = 2
SEARCH_FIRST_CODE = 4

# An fb rise sampled on the falling edge after reference edge k is in the edge difference from edge k + 2.
FB_COUNT_LAG_CYCLES = 2

# break-before-make edges, in periods from the edge that takes the control write
BYPASS_IN_EDGES = ["select_vco fell 1", "select_ref rose 3"]
BYPASS_OUT_EDGES = ["select_ref fell 1", "select_vco rose 3"]
POWERDOWN_EDGES = ["select_vco fell 1", "analog_enable fell 3"]

# N = 18 keeps the typical fit's code 5, away from the reset and first search code 4.
POWERDOWN_RATIO = 18

# Two code steps from the kept code count far beyond the check's tolerance.
RESTORED_CODE_STEP = 2

# A ratio write alone while locked, in periods from the edge that takes it.
RATIO_WRITE_RATIO = 16
RATIO_WRITE_EDGES = ["select_vco fell 1", "locked fell 1", "preset rose 3", "divider_reset rose 3", "m changed 3"]
RATIO_WRITE_SIGNALS = ("select_vco", "locked", "preset", "divider_reset", "m")
RATIO_WRITE_SPAN_CYCLES = 6

# the fastest code, far from the code that N = 20 locks on
OVERRIDE_CODE = 0

# random writes, with the idle periods before each drawn from (share, fewest, most): bursts, writes into the
# search and the pull-in, and waits long enough to lock
RANDOM_SEED = 20261221
RANDOM_WRITES = 250
RANDOM_GAPS = ((0.3, 1, 8), (0.3, 10, 250), (0.4, 400, 900))
RANDOM_TAIL_S = 2e-6
RANDOM_FEWEST_WINDOWS = 5
RANDOM_FEWEST_RUNNING_WRITES = 2

# The PHY's bus flops and the comparators switch this long after the falling reference edge.
BUS_DELAY_PS = 1000
FLAG_DELAY_PS = 100


class LogicError(RuntimeError):
    pass


def period_ps(fit):
    period = 1e12 / fit.reference_hz
    if abs(period - round(period)) > 1e-6 or round(period) % 2:
        raise LogicError(f"reference period {period} ps is not an even number of picoseconds")
    return int(round(period))


# measurements on the traces
def settle_time(times_s, errors_s, limit_s=EDGE_LIMIT_S, hold_s=SETTLED_HOLD_S):
    """metrics.lock_time, or None when the trace never settles or its settled tail is shorter than hold_s."""
    if len(times_s) != len(errors_s) or not len(times_s):
        raise LogicError("edge error trace is empty or its times do not match")
    try:
        settled = metrics.lock_time(times_s, errors_s, limit_s)
    except ValueError:
        return None
    if times_s[-1] - settled < hold_s:
        return None
    return settled


def check_count(rises_ps, released_ps, period_ps):
    """fb rises in the sequencer's band count after the divider's release on the reference edge at released_ps.

    The count sums the fb edges of 32 reference cycles after 4 settling cycles, which are the rises from 1.5 to
    33.5 periods after the release. Fails when no rise comes after the count, as the record may end before it.
    """
    if period_ps <= 0 or period_ps % 2:
        raise LogicError(f"reference period {period_ps} ps is not a positive even number")
    rises = sorted(rises_ps)
    first = released_ps + (CHECK_SETTLE_CYCLES - FB_COUNT_LAG_CYCLES) * period_ps - period_ps // 2
    end = first + CHECK_COUNT_CYCLES * period_ps
    if not rises or rises[-1] < end:
        raise LogicError(f"no fb rise at or after the end of the count at {end} ps")
    return bisect.bisect_left(rises, end) - bisect.bisect_left(rises, first)


def check_keeps_code(count):
    return abs(count - CHECK_COUNT_CYCLES) <= CHECK_TOLERANCE


def mode_order_faults(samples, period_ps, since_ps=None, gap_cycles=SELECT_GAP_CYCLES):
    """Break-before-make faults of the clock mux selects and analog_enable, by rule.

    samples are (time_ps, select_vco, select_ref, analog_enable) just after each rising reference edge, one a
    period. Changes before since_ps are not judged but still count as the last fall of a select. Returns
    {"selects_apart", "break_before_make", "enable_after_selects", "vco_with_enable"}, each a list of faults.
    """
    samples = [tuple(sample) for sample in samples]
    if len(samples) < 2:
        raise LogicError("fewer than two samples of the selects")
    for earlier, later in zip(samples, samples[1:]):
        if later[0] - earlier[0] != period_ps:
            raise LogicError(f"samples at {earlier[0]} and {later[0]} ps are not one period apart")
    if any(len(sample) != 4 or any(value not in (0, 1) for value in sample[1:]) for sample in samples):
        raise LogicError("a sample is not a time and three logic levels")

    faults = {"selects_apart": [], "break_before_make": [], "enable_after_selects": [], "vco_with_enable": []}
    gap = gap_cycles * period_ps
    names = ("select_vco", "select_ref")
    fell = {name: None for name in names}
    for (_, *before), (time, *after) in zip(samples, samples[1:]):
        for index, name in enumerate(names):
            if before[index] and not after[index]:
                fell[name] = time
        if since_ps is not None and time < since_ps:
            continue

        vco, ref, enable = after
        if vco and ref:
            faults["selects_apart"].append(f"both selects high at {time} ps")
        for index, name in enumerate(names):
            other = names[1 - index]
            if not after[index] or before[index]:
                continue
            if before[1 - index]:
                faults["break_before_make"].append(f"{name} rose at {time} ps with {other} high")
            elif fell[other] is not None and time - fell[other] < gap:
                faults["break_before_make"].append(f"{name} rose at {time} ps, {time - fell[other]} ps after "
                                                   f"{other} fell")
        if before[2] and not enable:
            last = max((fall for fall in fell.values() if fall is not None), default=None)
            if vco or ref:
                faults["enable_after_selects"].append(f"analog_enable fell at {time} ps with a select high")
            elif last is not None and time - last < gap:
                faults["enable_after_selects"].append(f"analog_enable fell at {time} ps, {time - last} ps after "
                                                      f"a select fell")
        if vco and not before[0] and not (before[2] and enable):
            faults["vco_with_enable"].append(f"select_vco rose at {time} ps with analog_enable low")
    return faults


# the clock spine and the VCO, from the loop model's fb edges
def checked_samples(samples, period_ps, levels):
    """samples as tuples of a time, levels logic levels and N, one reference period apart."""
    samples = [tuple(sample) for sample in samples]
    if not samples:
        raise LogicError("no samples")
    for earlier, later in zip(samples, samples[1:]):
        if later[0] - earlier[0] != period_ps:
            raise LogicError(f"samples at {earlier[0]} and {later[0]} ps are not one period apart")
    for sample in samples:
        if (len(sample) != levels + 2 or any(value not in (0, 1) for value in sample[1:-1])
                or sample[-1] not in RATIOS):
            raise LogicError(f"sample {sample} is not a time, {levels} logic levels and a ratio")
    return samples


def fb_half_periods(edges, held_ps, period_ps):
    """(start_ps, end_ps) of each fb half-period that holds N/2 VCO cycles.

    edges are the loop model's fb edges (time_ps, level) in time order, and held_ps the starts of the reference
    periods in which divider_reset held the divider. Two edges of one level, or two edges with a held period
    between them, bound no half-period, since the divider's count was lost there.
    """
    edges = [tuple(edge) for edge in edges]
    if any(len(edge) != 2 or edge[1] not in (0, 1) for edge in edges):
        raise LogicError("an fb edge is not a time and a level")
    held = sorted(held_ps)
    halves = []
    for (start, before), (end, after) in zip(edges, edges[1:]):
        if end <= start:
            raise LogicError(f"fb edges at {start} and {end} ps are not in time order")
        index = bisect.bisect_left(held, start - period_ps + 1)
        if before != after and not (index < len(held) and held[index] < end):
            halves.append((start, end))
    return halves


def overlapping(halves, first_ps, period_ps, count):
    """For each of count periods from first_ps, the indices of the half-periods that overlap it."""
    found = [[] for _ in range(count)]
    for number, (start, end) in enumerate(halves):
        for index in range(max((start - first_ps) // period_ps, 0), min((end - 1 - first_ps) // period_ps + 1, count)):
            found[index].append(number)
    return found


def spine_half_periods(samples, edges, period_ps):
    """The clock spine's half-periods as (time_ps, half_period_ps, target_ps, source), in time order.

    samples are (time_ps, select_vco, select_ref, divider_reset, N) just after each rising reference edge, one a
    period, and edges the loop model's fb edges (time_ps, level) from the first sample on. The clock mux passes the
    VCO while select_vco is high and the reference while select_ref is high; the pulses of its own switching are
    the mux bench's. The model resolves the VCO's phase only at the divider's edges, so each fb half-period that
    overlaps a select_vco period stands for N VCO half-periods of its mean length, timed at its end, and a pump
    pulse inside it is averaged. Each select_ref period gives two half-periods of the reference. The target is the
    reference period over N. Fails where select_vco is high and no fb half-period counts the VCO, except in the
    last period, whose half-period may end after the record.
    """
    rows = checked_samples(samples, period_ps, 3)
    first = rows[0][0]
    halves = fb_half_periods(edges, [row[0] for row in rows if row[3]], period_ps)
    found = []
    selected = set()
    for index, numbers in enumerate(overlapping(halves, first, period_ps, len(rows))):
        time_ps, vco, ref, _, n = rows[index]
        if vco and not numbers and index < len(rows) - 1:
            raise LogicError(f"select_vco high at {time_ps} ps with no fb half-period to count the VCO")
        if vco:
            selected.update(numbers)
        if ref:
            found += [(time_ps + period_ps // 2, period_ps / 2, period_ps / n, "ref"),
                      (time_ps + period_ps, period_ps / 2, period_ps / n, "ref")]
    for start, end in (halves[number] for number in selected):
        n = rows[min((end - 1 - first) // period_ps, len(rows) - 1)][4]
        found.append((end, (end - start) / n, period_ps / n, "vco"))
    return sorted(found)


def locked_off_frequency(samples, edges, period_ps, tolerance=LOCKED_TOLERANCE):
    """Periods in which locked is high while the VCO runs more than tolerance off N times the reference.

    samples are (time_ps, locked, divider_reset, N) just after each rising reference edge, one a period, and edges
    the loop model's fb edges (time_ps, level) from the first sample on. The VCO's frequency over an fb half-period
    is N/2 cycles over its length. Returns (time_ps, error) for each such period, with the largest relative error
    of the fb half-periods that overlap it, or None where none does, because the VCO or its divider stood still;
    and the largest error seen with locked high.
    """
    rows = checked_samples(samples, period_ps, 2)
    first = rows[0][0]
    halves = fb_half_periods(edges, [row[0] for row in rows if row[2]], period_ps)
    faults, largest = [], 0.0
    for index, numbers in enumerate(overlapping(halves, first, period_ps, len(rows))):
        time_ps, locked, _, n = rows[index]
        if not locked:
            continue
        if not numbers:
            faults.append((time_ps, None))
            continue
        errors = []
        for number in numbers:
            start, end = halves[number]
            cycles = rows[min((end - 1 - first) // period_ps, len(rows) - 1)][3] / 2
            errors.append(cycles / (end - start) / (n / period_ps) - 1)
        worst = max(errors, key=abs)
        largest = max(largest, abs(worst))
        if abs(worst) > tolerance:
            faults.append((time_ps, worst))
    return faults, largest


def unlocked_vco_rises(samples):
    """Times at which select_vco rose with locked low on the edge before. samples are (time_ps, select_vco,
    locked) just after each rising reference edge."""
    samples = [tuple(sample) for sample in samples]
    if any(len(sample) != 3 or any(value not in (0, 1) for value in sample[1:]) for sample in samples):
        raise LogicError("a sample is not a time and two logic levels")
    return [time for (_, vco_before, locked), (time, vco, _) in zip(samples, samples[1:])
            if vco and not vco_before and not locked]


class Record(NamedTuple):
    time_ps: int
    status: Optional[int]
    locked: int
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
    """The control logic and the loop model, one reference period at a time.

    At each rising reference edge the logic's new outputs set the model's controls, and the model's step over
    the coming period gives the fb edges and window flags that are then replayed into the logic. A subclass
    holds the logic: it starts it, waits for an edge and reads the outputs, waits between events and drives the
    pins.
    """

    def __init__(self, fit, ratio=20, temp_c=None):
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
        self.fb_edit = None
        self.fb_level = 0
        self.fb_rises = []
        self.loop_edges = []
        self.pins = ControlInputs()._asdict()
        self.period_start_ps = None
        self.period_rises = []

    # the logic
    async def start(self):
        raise NotImplementedError

    async def edge(self):
        """Wait for the next rising reference edge and return its time and the outputs just after it, with the
        lock detector's locked, which is the status register's bit 0 whatever the address."""
        raise NotImplementedError

    async def wait(self, delay_ps):
        raise NotImplementedError

    def drive(self, kind, value):
        raise NotImplementedError

    def inputs(self):
        """The pins that the coming rising edge takes, with the fb rises of the period that it ends."""
        return ControlInputs(**{**self.pins, "fb_rises": tuple(self.period_rises)})

    def check(self, name, passed, detail=""):
        self.checks.append({"name": name, "passed": bool(passed), "detail": detail})
        return passed

    # bus
    def write(self, address, data):
        self.bus_queue.append(("write", address, data))

    def address(self, address):
        """Puts an address on the bus for one cycle, with no wait for its data."""
        self.bus_queue.append(("read", address, None))

    async def read(self, address):
        pending = (self.read_address is not None) + sum(action == "read" for action, _, _ in self.bus_queue)
        wanted = len(self.reads) + pending + 1
        self.address(address)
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

    def sample(self, values):
        status = None
        if self.read_address is not None:
            self.reads.append((self.read_address, values["bus_read_data"]))
            self.read_address = None
        elif self.pins["bus_address"] == STATUS:
            status = values["bus_read_data"]
        return status

    async def cycle(self):
        loop = self.loop
        period = self.period_ps
        now, values = await self.edge()
        status = self.sample(values)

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
        self.loop_edges += sorted([(round(edge * 1e12) + self.origin_ps, 1) for edge in step.fb_rise_s]
                                  + [(round(edge * 1e12) + self.origin_ps, 0) for edge in step.fb_fall_s])
        edges = []
        for times in (step.fb_rise_s, step.fb_fall_s):
            edges.append([])
            for edge in times:
                if not step.start_s <= edge < step.start_s + loop.period_s:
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

        self.records.append(Record(now, status, values["locked"], values["analog_enable"], values["preset"],
                                   values["divider_reset"], values["band"], values["m"], values["select_vco"],
                                   values["select_ref"], start, step.phase_error_s, step.vctrl, step.vcap,
                                   step.slipped))

        # replay up to the next rising edge
        self.period_start_ps = now
        self.period_rises = []
        time = now
        while self.events and self.events[0][0] < now + period:
            time_ps, _, kind, value = heapq.heappop(self.events)
            if time_ps <= now:
                raise LogicError(f"{kind} event at {time_ps} ps is already past at {now} ps")
            if time_ps > time:
                await self.wait(time_ps - time)
                time = time_ps
            self.apply(kind, value, time_ps)

    def apply(self, kind, value, time_ps):
        pins = self.pins
        if kind == "fb":
            if value and not self.fb_level:
                self.fb_rises.append(time_ps)
                self.period_rises.append((time_ps - self.period_start_ps) / self.period_ps)
            self.fb_level = value
        elif kind == "flags":
            if value is None:
                raise LogicError("the model gave no window flags")
            pins.update({name: int(bool(value[name])) for name in WINDOW_FLAGS})
        elif self.bus_queue:
            action, address, data = self.bus_queue.pop(0)
            pins["bus_address"] = address
            if action == "write":
                pins["bus_write"] = 1
                pins["bus_write_data"] = data
                self.writes.append((address, data, value))
            else:
                pins["bus_write"] = 0
                self.read_address = address
        else:
            pins["bus_write"] = 0
            pins["bus_address"] = STATUS
        self.drive(kind, value)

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


class ModelHarness(Harness):
    """The harness on model.control in place of the RTL, with the same edge times as the cocotb bench."""

    def __init__(self, fit, ratio=20, temp_c=None):
        super().__init__(fit, ratio=ratio, temp_c=temp_c)
        self.control = GyrexControl()
        self.time_ps = None

    async def start(self):
        self.control.reset()
        self.time_ps = RESET_CYCLES * self.period_ps - self.period_ps // 2

    async def edge(self):
        if self.time_ps is None:
            raise LogicError("the model harness was not started")
        self.time_ps += self.period_ps
        values = self.control.clock(self.inputs())._asdict()
        values["locked"] = self.control.lock_detector.locked
        return self.time_ps, values

    async def wait(self, delay_ps):
        pass

    def drive(self, kind, value):
        pass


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


async def locked_at(make_harness, ratio=RESET_RATIO):
    """A harness from make_harness(ratio), enabled at ratio and run until locked has held, its lock figures, and
    whether locked rose."""
    harness = make_harness(ratio)
    await harness.start()
    if ratio != RESET_RATIO:
        harness.write(RATIO, RATIO_CODES[ratio])
    harness.write(CONTROL, ENABLE)
    await harness.run(3 * harness.period_ps * 1e-12)
    enabled = harness.last_write_time(CONTROL, ENABLE)
    figures = {"lock": await lock_from(harness, "start", enabled, ratio)}
    return harness, figures, harness.rise("locked", enabled) is not None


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
    figures["m_edge"] = judge_ratio_change(harness, name, written, ratio)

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
    figures["spine"] = judge_spine(harness, name, written)
    return figures


def judge_ratio_change(harness, name, written, ratio):
    """Checks that N changed to ratio on the edge that raised preset, after select_vco had been low on the two
    edges before, and kept it. Returns the edge of the change in periods from the write."""
    after = [record for record in harness.records if record.time_ps >= written]
    index = next((index for index, record in enumerate(after) if 2 * record.m == ratio), None)
    if index is None:
        harness.check(f"{name}_m", False, f"m never {ratio // 2} after the write at {written} ps")
        return None
    wrong = [(record.time_ps, record.m) for record in after[index:] if 2 * record.m != ratio]
    before = after[index - SELECT_GAP_CYCLES:index] if index >= SELECT_GAP_CYCLES else []
    harness.check(f"{name}_m", not wrong and after[index].preset and before
                  and not any(record.select_vco for record in before),
                  f"m {ratio // 2} from {after[index].time_ps} ps with preset {after[index].preset}, select_vco "
                  f"{[record.select_vco for record in before]} on the edges before, then (time in ps, m) "
                  f"{wrong[:3]}")
    return index


def judge_spine(harness, name, since_ps):
    """The spine and locked from since_ps to the end of the record: every spine half-period at least SPINE_SHARE
    of its target with the VCO on the spine at some time, select_vco rising only with locked high, locked never high
    with the VCO more than LOCKED_TOLERANCE off N times the reference, and the selects never both high. Returns
    the shortest half-period in ps, the least share of its target that any half-period reached, and the largest
    frequency error with locked high."""
    records = [record for record in harness.records if record.time_ps >= since_ps]
    edges = [edge for edge in harness.loop_edges if edge[0] >= since_ps]
    period = harness.period_ps
    try:
        halves = spine_half_periods([(record.time_ps, record.select_vco, record.select_ref, record.divider_reset,
                                      2 * record.m) for record in records], edges, period)
        off, largest = locked_off_frequency([(record.time_ps, record.locked, record.divider_reset, 2 * record.m)
                                             for record in records], edges, period)
        early = unlocked_vco_rises([(record.time_ps, record.select_vco, record.locked) for record in records])
    except LogicError as error:
        harness.check(f"{name}_spine", False, str(error))
        return {}

    vco = [half for half in halves if half[3] == "vco"]
    short = [half for half in halves if half[1] < SPINE_SHARE * half[2]]
    shortest = min(halves, key=lambda half: half[1] / half[2], default=None)
    harness.check(f"{name}_spine", vco and not short,
                  f"half-periods under {SPINE_SHARE} of the target, (time in ps, ps, target in ps, source) "
                  f"{[(time, round(half, 1), round(target, 1), source) for time, half, target, source in short[:3]]}"
                  if vco else f"the VCO was never on the spine from {since_ps} ps")
    harness.check(f"{name}_select_vco_after_lock", not early, f"select_vco rose with locked low at {early[:3]} ps")
    reference_mhz = harness.fit.reference_hz / 1e6
    harness.check(f"{name}_locked_on_frequency", not off,
                  f"locked high with the VCO more than {LOCKED_TOLERANCE:.0%} off N x {reference_mhz:g} MHz, or not "
                  f"running, at (time in ps, error) {off[:3]}")
    both = [record.time_ps for record in records if record.select_vco and record.select_ref]
    harness.check(f"{name}_selects_apart", not both, f"both selects high at {both[:3]} ps")
    return {"fb_half_periods": len(vco),
            "shortest_ps": None if shortest is None else round(min(half[1] for half in halves), 1),
            "shortest_share": None if shortest is None else round(shortest[1] / shortest[2], 4),
            "locked_error": round(largest, 5)}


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


def change_edges(harness, since, signals, cycles):
    """Changes of signals over the cycles after since, in periods from since, in the order of signals."""
    records = [record for record in harness.records if since <= record.time_ps <= since + cycles * harness.period_ps]
    changes = []
    for before, after in zip(records, records[1:]):
        for signal in signals:
            old, new = getattr(before, signal), getattr(after, signal)
            if old != new:
                verb = "changed" if signal == "m" else "rose" if new else "fell"
                changes.append(f"{signal} {verb} {(after.time_ps - since) // harness.period_ps}")
    return changes


# the mode cases, each returning its checks and figures
async def started(make_harness, ratio=RESET_RATIO):
    """locked_at, with the spine judged from the enable."""
    harness, figures, locked = await locked_at(make_harness, ratio)
    figures["start_spine"] = judge_spine(harness, "start", harness.last_write_time(CONTROL, ENABLE))
    return harness, figures, locked


async def mode_ratio(make_harness):
    """From lock at N = 20, a ratio change to 16, to 18 and to 20, each locking again."""
    harness, figures, locked = await started(make_harness)
    if locked:
        for ratio in (16, 18, 20):
            figures[f"ratio_{ratio}"] = await ratio_mode(harness, ratio)
    return harness.checks, figures


async def mode_ratio_write(make_harness):
    """From lock at N = 20, a ratio write alone to N = 16. select_vco drops and locked clears on the first edge,
    preset and N follow two edges later, and the loop searches and locks at N = 16."""
    harness, figures, locked = await started(make_harness)
    if not locked:
        return harness.checks, figures

    ratio = RATIO_WRITE_RATIO
    name = f"ratio_{ratio}"
    harness.write(RATIO, RATIO_CODES[ratio])
    await harness.run(3 * harness.period_ps * 1e-12)
    written = harness.last_write_time(RATIO)
    figures[name] = await lock_from(harness, name, written, ratio)
    figures[name]["m_edge"] = judge_ratio_change(harness, name, written, ratio)

    changes = change_edges(harness, written, RATIO_WRITE_SIGNALS, RATIO_WRITE_SPAN_CYCLES)
    harness.check(f"{name}_edges", changes == RATIO_WRITE_EDGES, f"{changes}, wanted {RATIO_WRITE_EDGES}")
    figures["edges"] = changes

    released = next((record.time_ps for record in harness.records
                     if record.time_ps > written and record.preset), None)
    released = next((record.time_ps for record in harness.records
                     if released is not None and record.time_ps > released and not record.preset), None)
    wrong = [time_ps for time_ps, status in harness.statuses(written)
             if bit(status, "band_valid") != (released is not None and time_ps >= released)]
    harness.check(f"{name}_band_valid_search", released is not None and not wrong,
                  f"band_valid wrong at {wrong[:3]} ps, search passed at {released} ps" if released is not None
                  else "the preset was never released")
    figures[name]["released_s"] = None if released is None else (released - written) * 1e-12
    figures[f"{name}_spine"] = judge_spine(harness, name, written)
    return harness.checks, figures


async def mode_band_override(make_harness):
    """From lock at N = 20, a band override to code 0, refused with bad_write while the band in use and the band
    register are kept and lock holds."""
    harness, figures, locked = await started(make_harness)
    if not locked:
        return harness.checks, figures

    before = await harness.read_all()
    since = harness.records[-1].time_ps
    harness.write(BAND, OVERRIDE | OVERRIDE_CODE)
    await harness.run(AFTER_LOCK_S)
    after = await harness.read_all()
    harness.check("override_bad_write", not bit(before[STATUS], "bad_write") and bit(after[STATUS], "bad_write"),
                  f"status {before[STATUS]:#x} before the write, {after[STATUS]:#x} after")
    bands = {record.band for record in harness.records if record.time_ps >= since}
    harness.check("override_band_kept", bands == {before[BAND_USED]} and after[BAND_USED] == before[BAND_USED]
                  and after[BAND] == before[BAND],
                  f"bands {sorted(bands)}, band_used {before[BAND_USED]} to {after[BAND_USED]}, band register "
                  f"{before[BAND]:#x} to {after[BAND]:#x}")
    records = [record for record in harness.records if record.time_ps >= since]
    dropped = [record.time_ps for record in records if not record.locked]
    harness.check("override_locked_held", not dropped, f"locked low at {dropped[:3]} ps")
    dropped = [record.time_ps for record in records if not record.select_vco]
    harness.check("override_select_vco_held", not dropped, f"select_vco low at {dropped[:3]} ps")
    lost = harness.first_status("lock_lost", since)
    harness.check("override_no_lock_lost", lost is None, f"lock_lost at {lost} ps")
    harness.check("override_no_slip", harness.slips(since) == 0, f"the model slipped {harness.slips(since)} cycles")
    figures["override"] = {"band": before[BAND_USED], "status": after[STATUS]}
    figures["override_spine"] = judge_spine(harness, "override", since)
    return harness.checks, figures


async def mode_bypass(make_harness):
    """Bypass in and out while locked, with lock held throughout."""
    harness, figures, locked = await started(make_harness)
    if locked:
        since = harness.records[-1].time_ps
        figures["bypass_in"] = await bypass_change(harness, "bypass_in", ENABLE | BYPASS, (0, 1, 1),
                                                   BYPASS_IN_EDGES)
        figures["bypass_out"] = await bypass_change(harness, "bypass_out", ENABLE, (1, 0, 1), BYPASS_OUT_EDGES)
        figures["bypass_spine"] = judge_spine(harness, "bypass", since)
    return harness.checks, figures


async def mode_powerdown(make_harness):
    """Power-down from lock at N = 18, a wake that checks the kept code, and a second power-down whose wake meets
    a restored code far from the kept one and runs the full search."""
    harness, figures, locked = await started(make_harness, POWERDOWN_RATIO)
    if not locked:
        return harness.checks, figures

    band = harness.records[-1].band
    since = harness.records[-1].time_ps
    figures["first_powerdown"] = await power_down_kept(harness, "first_powerdown")
    woke, figures["first_wake_lock"] = await wake(harness, "first_wake", POWERDOWN_RATIO)
    figures["first_wake"] = judge_check(harness, "first_wake", woke, band, keeps=True)
    figures["first_wake_spine"] = judge_spine(harness, "first_wake", since)

    # A PHY restores a code with override set and then clears override, which leaves the code valid for the check.
    since = harness.records[-1].time_ps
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
    figures["second_wake_spine"] = judge_spine(harness, "second_wake", since)
    figures["restored_code"] = restored
    return harness.checks, figures


def random_bus_write(generator):
    """A legal or illegal bus write drawn at random, as (address, data)."""
    draw = generator.random()
    if draw < 0.3:
        return CONTROL, generator.choice((ENABLE, ENABLE, ENABLE | BYPASS, ENABLE | RECALIBRATE, ENABLE | POWERDOWN,
                                          ENABLE | BYPASS | RECALIBRATE, 0, generator.getrandbits(16)))
    if draw < 0.55:
        return RATIO, generator.choice((0, 1, 2, 0, 1, 2, 3, generator.getrandbits(16)))
    if draw < 0.8:
        kind = generator.random()
        if kind < 0.5:
            return BAND, generator.randrange(8)
        return BAND, OVERRIDE | generator.randrange(8) if kind < 0.8 else generator.getrandbits(16)
    if draw < 0.9:
        return STATUS, generator.getrandbits(16)
    return generator.randrange(BAND_USED + 1, 8), generator.getrandbits(16)


def random_gap(generator):
    draw = generator.random()
    for share, fewest, most in RANDOM_GAPS:
        if draw < share:
            return generator.randint(fewest, most)
        draw -= share
    return RANDOM_GAPS[-1][2]


async def mode_random_writes(make_harness):
    """Legal and illegal writes at random times from enable at N = 20, with the spine, locked and the selects
    judged over the whole run."""
    generator = random.Random(RANDOM_SEED)
    harness = make_harness(RESET_RATIO)
    await harness.start()
    period = harness.period_ps
    harness.write(CONTROL, ENABLE)
    for _ in range(RANDOM_WRITES):
        await harness.run(random_gap(generator) * period * 1e-12)
        harness.write(*random_bus_write(generator))
    await harness.run(RANDOM_TAIL_S)

    # break before make, beside the spine's own checks
    since = harness.records[0].time_ps
    samples = [(record.time_ps, record.select_vco, record.select_ref, record.analog_enable)
               for record in harness.records]
    for rule, found in mode_order_faults(samples, period).items():
        if rule != "selects_apart":
            harness.check(f"random_{rule}", not found, "; ".join(found[:3]))
    figures = {"spine": judge_spine(harness, "random", since)}

    # The writes must reach the loop while it runs, so that a ratio write and an override meet the VCO on the spine.
    selected = {record.time_ps: record.select_vco for record in harness.records}
    running = [(address, data) for address, data, time_ps in harness.writes if selected.get(time_ps)]
    ratio_writes = sum(address == RATIO and data <= 2 for address, data in running)
    overrides = sum(address == BAND and bool(data & OVERRIDE) for address, data in running)
    windows = sum(after.select_vco and not before.select_vco
                  for before, after in zip(harness.records, harness.records[1:]))
    harness.check("random_coverage", windows >= RANDOM_FEWEST_WINDOWS
                  and min(ratio_writes, overrides) >= RANDOM_FEWEST_RUNNING_WRITES,
                  f"{windows} select_vco windows, {ratio_writes} ratio writes and {overrides} overrides with "
                  f"select_vco high, at least {RANDOM_FEWEST_WINDOWS}, {RANDOM_FEWEST_RUNNING_WRITES} and "
                  f"{RANDOM_FEWEST_RUNNING_WRITES}")
    figures.update({"writes": len(harness.writes), "cycles": len(harness.records), "vco_windows": windows,
                    "ratio_writes_on_vco": ratio_writes, "overrides_on_vco": overrides})
    return harness.checks, figures


MODE_CASES = {"mode_ratio": mode_ratio, "mode_ratio_write": mode_ratio_write, "mode_band_override": mode_band_override,
              "mode_bypass": mode_bypass, "mode_powerdown": mode_powerdown, "mode_random_writes": mode_random_writes}


def run_on_model(fit, cases=tuple(MODE_CASES), temp_c=None):
    """The mode cases on model.control, as {case: {"checks", "figures"}}."""
    unknown = [case for case in cases if case not in MODE_CASES]
    if unknown:
        raise LogicError(f"no such mode cases: {unknown}")

    def make_harness(ratio):
        return ModelHarness(fit, ratio=ratio, temp_c=temp_c)

    results = {}
    for case in cases:
        checks, figures = asyncio.run(MODE_CASES[case](make_harness))
        results[case] = {"checks": checks, "figures": figures}
    return results


def failed_checks(results):
    return [(case, check) for case, result in results.items() for check in result["checks"] if not check["passed"]]
