"""The control logic of rtl/ as a register-level model, one rising reference edge a call."""

from enum import IntEnum
from typing import NamedTuple

# register map
CONTROL, RATIO, BAND, STATUS, BAND_USED = range(5)
ENABLE, POWERDOWN, BYPASS, RECALIBRATE = 1, 2, 4, 8
OVERRIDE = 8
STATUS_BITS = {"locked": 0, "lock_lost": 1, "reband_needed": 2, "calibration_failed": 3, "bad_write": 4,
               "band_valid": 5, "outer_low": 6, "inner_low": 7, "inner_high": 8, "outer_high": 9}
RATIO_CODES = {16: 0, 18: 1, 20: 2}

WINDOW_FLAGS = ("outer_high", "inner_high", "inner_low", "outer_low")
OUTPUTS = ("analog_enable", "preset", "divider_reset", "band", "m", "select_vco", "select_ref", "bus_read_data")

# sequencer
BIAS_CYCLES = 50
PRESET_CYCLES = 15
SETTLE_CYCLES = 4
COUNT_CYCLES = 32
CHECK_TOLERANCE = 2
SEARCH_TOLERANCE = 4
SEARCH_FIRST_CODE = 4

# lock detector and drift monitor
WINDOW_CYCLES = 32
LOCK_WINDOWS = 4
HOLD_SAMPLES = 16


class State(IntEnum):
    OFF = 0
    BIAS = 1
    PRESET = 2
    CHECK = 3
    SEARCH = 4
    RUN = 5
    FAILED = 6
    STOP = 7


class ControlInputs(NamedTuple):
    """The pins as the rising edge takes them. fb_rises are the times of the fb rises in the period that the edge
    ends, in periods after the rising edge before it, so that those before 0.5 meet that period's falling edge."""

    bus_write: int = 0
    bus_address: int = STATUS
    bus_write_data: int = 0
    fb_rises: tuple = ()
    outer_high: int = 0
    inner_high: int = 0
    inner_low: int = 0
    outer_low: int = 0


class ControlOutputs(NamedTuple):
    analog_enable: int
    preset: int
    divider_reset: int
    band: int
    m: int
    select_vco: int
    select_ref: int
    bus_read_data: int


def bit(value, index):
    return (value >> index) & 1


def gray(value):
    return value ^ (value >> 1)


def binary(code):
    value = 0
    while code:
        value ^= code
        code >>= 1
    return value


class FbCounter:
    def __init__(self):
        self.reset()

    def reset(self):
        self.fb_binary = 0
        self.fb_gray = 0
        self.gray_meta = 0
        self.gray_sync = 0
        self.count_previous = 0
        self.fb_edges = 0

    def rise(self):
        self.fb_binary = (self.fb_binary + 1) % 16
        self.fb_gray = gray(self.fb_binary)

    def fall(self):
        self.gray_sync = self.gray_meta
        self.gray_meta = self.fb_gray

    def period(self, fb_rises):
        """The fb rises and the falling reference edge of one period, in their order."""
        if any(not 0 <= phase < 1 for phase in fb_rises):
            raise ValueError(f"fb rises {fb_rises} do not all lie within one period")
        early = sum(phase < 0.5 for phase in fb_rises)
        for _ in range(early):
            self.rise()
        self.fall()
        for _ in range(len(fb_rises) - early):
            self.rise()

    def clock(self):
        count = binary(self.gray_sync)
        self.fb_edges = (count - self.count_previous) % 16
        self.count_previous = count


class Registers:
    def __init__(self):
        self.reset()

    def reset(self):
        self.enable = 0
        self.powerdown = 0
        self.bypass = 0
        self.recalibrate = 0
        self.ratio = 2
        self.ratio_write = 0
        self.m = 10
        self.override = 0
        self.override_code = 4
        self.override_write = 0
        self.lock_lost = 0
        self.reband_needed = 0
        self.calibration_failed = 0
        self.bad_write = 0

    def clock(self, bus_write, bus_address, bus_write_data, lock_lost_event, reband_event,
              calibration_failed_event, running, ratio_hold):
        write_control = bus_write and bus_address == CONTROL
        write_ratio = bus_write and bus_address == RATIO
        write_band = bus_write and bus_address == BAND
        write_status = bus_write and bus_address == STATUS
        ratio_allowed = bus_write_data <= 2
        data = bus_write_data
        ratio_next = data & 3 if write_ratio and ratio_allowed else self.ratio
        band_refused = write_band and bit(data, 3) and running

        # control, ratio and band
        self.recalibrate = int(write_control and bit(data, 3))
        self.ratio_write = int(write_ratio and ratio_allowed)
        self.override_write = int(write_band and bit(data, 3) and not running)
        if write_control:
            self.enable = bit(data, 0)
            self.powerdown = bit(data, 1)
            self.bypass = bit(data, 2)
        self.ratio = ratio_next
        if not ratio_hold:
            self.m = 8 + ratio_next
        if write_band and not band_refused:
            self.override = bit(data, 3)
            self.override_code = data & 7

        # sticky status, the event winning over a clear
        clear = data if write_status else 0
        self.lock_lost = int(lock_lost_event or (self.lock_lost and not bit(clear, 1)))
        self.reband_needed = int(reband_event or (self.reband_needed and not bit(clear, 2)))
        self.calibration_failed = int(calibration_failed_event or (self.calibration_failed and not bit(clear, 3)))
        self.bad_write = int((write_ratio and not ratio_allowed) or band_refused
                             or (self.bad_write and not bit(clear, 4)))

    def read(self, bus_address, locked, band_valid, band_used, flags):
        if bus_address == CONTROL:
            return self.bypass << 2 | self.powerdown << 1 | self.enable
        if bus_address == RATIO:
            return self.ratio
        if bus_address == BAND:
            return self.override << 3 | self.override_code
        if bus_address == STATUS:
            return (flags << 6 | band_valid << 5 | self.bad_write << 4 | self.calibration_failed << 3
                    | self.reband_needed << 2 | self.lock_lost << 1 | locked)
        if bus_address == BAND_USED:
            return band_used
        return 0


class Sequencer:
    def __init__(self):
        self.reset()

    def reset(self):
        self.state = State.OFF
        self.timer = 0
        self.count = 0
        self.band = 4
        self.band_valid = 0
        self.mask = 4
        self.prefix = 0
        self.fast_count = 0
        self.slow_count = 0
        self.fast_measured = 0
        self.slow_measured = 0
        self.last_step = 0
        self.analog_enable = 0
        self.preset = 1
        self.divider_reset = 1
        self.running = 0
        self.calibration_failed = 0
        self.select_vco = 0
        self.select_ref = 0
        self.selects_were_low = 1
        self.vco_was_low = 1

    @property
    def vco_closed(self):
        """select_vco low over the last two reference cycles."""
        return int(not self.select_vco and self.vco_was_low)

    @property
    def ratio_hold(self):
        return int(self.running or not self.vco_closed)

    def clock(self, active, bypass, recalibrate, ratio_write, override_write, override, override_code, fb_edges,
              locked):
        state = self.state
        timer = self.timer

        # count with saturation
        measured = min(self.count + fb_edges, 0xff)
        measure_done = timer == SETTLE_CYCLES + COUNT_CYCLES - 1
        measured_distance = abs(measured - COUNT_CYCLES)

        # selects low over the last two reference cycles
        selects_low = not self.select_vco and not self.select_ref
        selects_closed = selects_low and self.selects_were_low
        vco_closed = self.vco_closed

        state_next = state
        timer_next = (timer + 1) % 128
        count_next = measured if timer >= SETTLE_CYCLES else 0
        band_next = self.band
        band_valid_next = self.band_valid
        mask_next = self.mask
        prefix_next = self.prefix
        fast_count_next = self.fast_count
        slow_count_next = self.slow_count
        fast_measured_next = self.fast_measured
        slow_measured_next = self.slow_measured
        last_step_next = self.last_step
        failed_next = 0
        decide = False

        if state == State.OFF:
            timer_next = 0
            if active:
                state_next = State.BIAS

        elif state == State.BIAS:
            if timer == BIAS_CYCLES - 1:
                state_next = State.PRESET
                timer_next = 0

        elif state == State.PRESET:
            # the preset count starts once preset is up
            if not self.preset:
                timer_next = 0
            elif timer == PRESET_CYCLES - 1:
                timer_next = 0
                count_next = 0
                if override:
                    state_next = State.RUN
                    band_next = override_code
                    band_valid_next = 1
                elif self.band_valid:
                    state_next = State.CHECK
                else:
                    state_next = State.SEARCH

        elif state == State.CHECK:
            if measure_done:
                timer_next = 0
                count_next = 0
                state_next = State.RUN if measured_distance <= CHECK_TOLERANCE else State.SEARCH

        elif state == State.SEARCH:
            if measure_done:
                timer_next = 0
                count_next = 0
                if self.last_step:
                    fast_count_next = measured
                    fast_measured_next = 1
                    decide = True
                else:
                    if measured >= COUNT_CYCLES:
                        prefix_next = self.band
                        fast_count_next = measured
                        fast_measured_next = 1
                    else:
                        slow_count_next = measured
                        slow_measured_next = 1
                    mask_next = self.mask >> 1
                    if mask_next:
                        band_next = prefix_next | mask_next
                    elif not fast_measured_next:
                        band_next = 0
                        last_step_next = 1
                    else:
                        decide = True

        elif state == State.STOP:
            timer_next = timer
            if selects_closed:
                state_next = State.OFF
                timer_next = 0

        else:
            timer_next = timer

        # nearest of the two codes around 32
        fast_distance = abs(fast_count_next - COUNT_CYCLES)
        slow_distance = abs(slow_count_next - COUNT_CYCLES)
        keep_slow = slow_measured_next and slow_distance < fast_distance
        if decide:
            band_next = (prefix_next + 1) % 8 if keep_slow else prefix_next
            if (slow_distance if keep_slow else fast_distance) > SEARCH_TOLERANCE:
                state_next = State.FAILED
                failed_next = 1
            else:
                state_next = State.RUN
                band_valid_next = 1

        # search set-up
        if state_next == State.SEARCH and state != State.SEARCH:
            band_next = SEARCH_FIRST_CODE
            band_valid_next = 0
            mask_next = 4
            prefix_next = 0
            fast_measured_next = 0
            slow_measured_next = 0
            last_step_next = 0

        # register writes, the override refused by the registers while running
        if ratio_write:
            band_valid_next = 0
        if override_write:
            band_next = override_code
            band_valid_next = 1
            if state_next in (State.CHECK, State.SEARCH, State.RUN):
                state_next = State.PRESET
                timer_next = 0
        if recalibrate:
            band_valid_next = 0
        if (recalibrate or ratio_write) and state not in (State.OFF, State.BIAS, State.STOP):
            state_next = State.PRESET
            timer_next = 0
        if not active:
            failed_next = 0
            if state == State.OFF or selects_closed:
                state_next = State.OFF
                timer_next = 0
            else:
                state_next = State.STOP
                timer_next = timer

        # clock mux selects, break before make
        select_vco_next = state_next == State.RUN and not bypass and (self.select_vco or (selects_closed and locked))
        select_ref_next = active and bypass and state != State.STOP and (self.select_ref or selects_closed)
        hold_outputs = state_next == State.STOP or (state_next == State.PRESET and not vco_closed)

        self.state = state_next
        self.timer = timer_next
        self.count = count_next
        self.band = band_next
        self.band_valid = band_valid_next
        self.mask = mask_next
        self.prefix = prefix_next
        self.fast_count = fast_count_next
        self.slow_count = slow_count_next
        self.fast_measured = fast_measured_next
        self.slow_measured = slow_measured_next
        self.last_step = last_step_next
        self.analog_enable = int(state_next != State.OFF)
        self.running = int(state_next == State.RUN)
        self.calibration_failed = failed_next
        self.vco_was_low = int(not self.select_vco)
        self.select_vco = int(bool(select_vco_next))
        self.select_ref = int(bool(select_ref_next))
        self.selects_were_low = int(selects_low)

        # held while the VCO leaves the spine or the selects close, the divider also through a count's last cycle
        if not hold_outputs:
            self.preset = int(state_next != State.RUN)
            self.divider_reset = int(state_next in (State.OFF, State.BIAS, State.PRESET)
                                     or (state_next in (State.CHECK, State.SEARCH)
                                         and timer_next == SETTLE_CYCLES + COUNT_CYCLES - 1))


class LockDetector:
    def __init__(self):
        self.reset()

    def reset(self):
        self.cycle = 0
        self.count = 0
        self.outer_seen = 0
        self.outer_previous = 0
        self.good_windows = 0
        self.locked = 0
        self.lock_lost = 0

    def clock(self, running, fb_edges, outer):
        window_count = min(self.count + fb_edges, 0xff)
        window_end = self.cycle == WINDOW_CYCLES - 1
        window_good = window_count == WINDOW_CYCLES and not self.outer_seen and not outer
        lose = self.locked and ((outer and self.outer_previous) or (window_end and window_count != WINDOW_CYCLES))
        if not running:
            self.reset()
            return

        self.outer_previous = outer
        self.lock_lost = int(bool(lose))

        if window_end:
            self.cycle = 0
            self.count = 0
            self.outer_seen = 0
        else:
            self.cycle += 1
            self.count = window_count
            self.outer_seen = int(self.outer_seen or outer)

        if lose:
            self.locked = 0
            self.good_windows = 0
        elif not self.locked and window_end:
            if not window_good:
                self.good_windows = 0
            elif self.good_windows == LOCK_WINDOWS - 1:
                self.locked = 1
                self.good_windows = 0
            else:
                self.good_windows += 1


class DriftMonitor:
    def __init__(self):
        self.reset()

    def reset(self):
        self.held = 0
        self.reband_needed = 0

    def clock(self, locked, inner):
        if not locked or not inner:
            self.reset()
            return
        self.reband_needed = int(self.held == HOLD_SAMPLES - 1)
        if self.held != HOLD_SAMPLES:
            self.held += 1


class GyrexControl:
    """gyrex_control: the same registers and outputs, cycle for cycle, for the same pins."""

    def __init__(self):
        self.fb_counter = FbCounter()
        self.registers = Registers()
        self.sequencer = Sequencer()
        self.lock_detector = LockDetector()
        self.drift_monitor = DriftMonitor()
        self.reset()

    def reset(self):
        """reset_n held low."""
        self.flags = 0
        for block in (self.fb_counter, self.registers, self.sequencer, self.lock_detector, self.drift_monitor):
            block.reset()

    def clock(self, inputs):
        """One rising reference edge, after the fb rises and the falling edge of the period that it ends."""
        registers, sequencer = self.registers, self.sequencer
        lock_detector, drift_monitor = self.lock_detector, self.drift_monitor
        self.fb_counter.period(inputs.fb_rises)

        # every block takes the others' registers as they were before the edge
        flags = self.flags
        fb_edges = self.fb_counter.fb_edges
        active = registers.enable and not registers.powerdown
        events = (lock_detector.lock_lost, drift_monitor.reband_needed, sequencer.calibration_failed)
        controls = (active, registers.bypass, registers.recalibrate, registers.ratio_write, registers.override_write,
                    registers.override, registers.override_code)
        running = sequencer.running
        ratio_hold = sequencer.ratio_hold
        restart = registers.ratio_write or registers.recalibrate
        locked = lock_detector.locked

        self.flags = (bool(inputs.outer_high) << 3 | bool(inputs.inner_high) << 2 | bool(inputs.inner_low) << 1
                      | bool(inputs.outer_low))
        self.fb_counter.clock()
        registers.clock(int(bool(inputs.bus_write)), inputs.bus_address & 7, inputs.bus_write_data & 0xffff, *events,
                        running, ratio_hold)
        sequencer.clock(*controls, fb_edges, locked)
        # A ratio write or recalibrate clears locked on the edge that the sequencer takes it.
        lock_detector.clock(running and not restart, fb_edges, bit(flags, 3) or bit(flags, 0))
        drift_monitor.clock(locked, bit(flags, 2) or bit(flags, 1))
        return self.outputs(inputs.bus_address)

    def read(self, bus_address):
        """bus_read_data for an address, as the bus reads it between edges."""
        sequencer = self.sequencer
        return self.registers.read(bus_address & 7, self.lock_detector.locked, sequencer.band_valid, sequencer.band,
                                   self.flags)

    def outputs(self, bus_address):
        sequencer = self.sequencer
        return ControlOutputs(sequencer.analog_enable, sequencer.preset, sequencer.divider_reset, sequencer.band,
                              self.registers.m, sequencer.select_vco, sequencer.select_ref, self.read(bus_address))
