import pytest

from model import control
from model.control import (BAND, BAND_USED, BYPASS, CONTROL, ENABLE, OVERRIDE, POWERDOWN, RATIO, RECALIBRATE,
                           STATUS, STATUS_BITS, ControlInputs, FbCounter, GyrexControl, State)


class Bench:
    """model.control with an fb of a steady rate in rises per reference period, which may follow the band."""

    def __init__(self, rate=0.0):
        self.control = GyrexControl()
        self.rate = rate
        self.time = 0.0
        self.next_rise = 0.25
        self.fb_rises = ()
        self.flags = {}
        self.drop = 0
        self.history = []
        self.locked = []

    def clock(self, cycles=1, **pins):
        for _ in range(cycles):
            outputs = self.control.clock(ControlInputs(fb_rises=self.fb_rises, **self.flags, **pins))
            self.history.append(outputs)
            self.locked.append(self.control.lock_detector.locked)
            pins = {}

            # fb over the coming period, low while the divider is held
            rate = self.rate(outputs.band) if callable(self.rate) else self.rate
            rises = []
            if rate and outputs.analog_enable and not outputs.divider_reset:
                while self.next_rise < self.time + 1:
                    if self.drop:
                        self.drop -= 1
                    else:
                        rises.append(self.next_rise - self.time)
                    self.next_rise += 1 / rate
            else:
                self.next_rise = self.time + 1.25
            self.fb_rises = tuple(rises)
            self.time += 1
        return self.history[-1]

    def write(self, address, data):
        return self.clock(bus_write=1, bus_address=address, bus_write_data=data)

    def status(self, name):
        return bool((self.control.read(STATUS) >> STATUS_BITS[name]) & 1)

    def until(self, condition, limit=2000):
        for cycles in range(1, limit + 1):
            if condition(self.clock()):
                return cycles
        raise AssertionError(f"not reached in {limit} cycles")


def registers(model):
    return [model.read(address) for address in range(8)]


def test_reset_values():
    model = GyrexControl()
    assert model.outputs(STATUS) == (0, 1, 1, 4, 10, 0, 0, 0)
    assert registers(model) == [0, 2, 0x4, 0, 4, 0, 0, 0]
    assert model.clock(ControlInputs()) == (0, 1, 1, 4, 10, 0, 0, 0)
    assert model.sequencer.state == State.OFF


def test_gray_code_round_trip_moves_one_bit_a_step():
    codes = [control.gray(value) for value in range(16)]
    assert [control.binary(code) for code in codes] == list(range(16))
    assert all(bin(codes[index] ^ codes[(index + 1) % 16]).count("1") == 1 for index in range(16))


@pytest.mark.parametrize("phase, lag", [(0.2, 2), (0.7, 3)])
def test_fb_rise_reaches_the_edge_difference_two_or_three_edges_later(phase, lag):
    counter = FbCounter()
    seen = []
    for rises in [(phase,)] + [()] * 4:
        counter.period(rises)
        counter.clock()
        seen.append(counter.fb_edges)
    assert seen == [1 if index == lag - 1 else 0 for index in range(5)]


@pytest.mark.parametrize("rises", [(-0.01,), (1.0,), (0.2, 1.3)])
def test_fb_rises_outside_the_period_are_refused(rises):
    with pytest.raises(ValueError):
        FbCounter().period(rises)


@pytest.mark.parametrize("code", [3, 4, 7, 0x8001, 0xffff])
def test_refused_ratio_write_sets_bad_write_and_changes_nothing_else(code):
    bench = Bench()
    bench.write(BAND, 5)
    bench.write(CONTROL, BYPASS)
    before = registers(bench.control)
    outputs = bench.write(RATIO, code)
    after = registers(bench.control)
    assert after[STATUS] == before[STATUS] | 1 << STATUS_BITS["bad_write"]
    assert [value for address, value in enumerate(after) if address != STATUS] == \
        [value for address, value in enumerate(before) if address != STATUS]
    assert outputs.m == 10

    bench.write(STATUS, 1 << STATUS_BITS["bad_write"])
    assert registers(bench.control) == before
    outputs = bench.write(RATIO, 0)
    assert outputs.m == 8 and not bench.status("bad_write")


def test_band_valid_set_by_override_and_cleared_by_a_ratio_write_only():
    # The register block passes a write on to the sequencer one edge later.
    bench = Bench()
    bench.write(BAND, OVERRIDE | 6)
    outputs = bench.clock()
    assert outputs.band == 6 and bench.status("band_valid")
    bench.write(RATIO, 3)
    bench.clock()
    assert bench.status("band_valid")
    outputs = bench.write(RATIO, 1)
    assert bench.status("band_valid") and outputs.m == 9
    outputs = bench.clock()
    assert not bench.status("band_valid") and outputs.band == 6


def counts_rate(counts):
    """fb rate for a table of counts over 32 cycles by code."""
    return lambda band: counts[band] / 32


@pytest.mark.parametrize("code_4, chosen", [(31, 4), (29, 3)])
def test_search_keeps_the_nearer_of_the_last_two_codes(code_4, chosen):
    counts = {0: 48, 1: 44, 2: 40, 3: 34, 4: code_4, 5: 27, 6: 25, 7: 23}
    bench = Bench(counts_rate(counts))
    bench.write(CONTROL, ENABLE)
    bench.until(lambda outputs: not outputs.preset)

    # from the edge after the write: bias, preset, then three counts of 36 cycles
    start = 1 + control.BIAS_CYCLES + control.PRESET_CYCLES
    assert len(bench.history) == start + 3 * 36 + 1
    assert [bench.history[start + 36 * step].band for step in range(3)] == [4, 2, 3]
    assert bench.history[-1].band == chosen and bench.status("band_valid")


def test_search_fails_with_no_code_near_32():
    bench = Bench(counts_rate(dict.fromkeys(range(8), 20)))
    bench.write(CONTROL, ENABLE)
    bench.clock(control.BIAS_CYCLES + control.PRESET_CYCLES + 4 * 36 + 4)
    assert bench.control.sequencer.state == State.FAILED
    assert bench.status("calibration_failed") and not bench.status("band_valid")
    assert bench.history[-1].preset and bench.history[-1].band == 0
    assert not bench.history[-1].select_vco


def changes(bench, since):
    """Edges of select_vco, select_ref and analog_enable, in cycles from the edge at index since."""
    found = []
    for index in range(since + 1, len(bench.history)):
        for name in ("select_vco", "select_ref", "analog_enable"):
            before, after = getattr(bench.history[index - 1], name), getattr(bench.history[index], name)
            if before != after:
                found.append(f"{name} {'rose' if after else 'fell'} {index - since}")
    return found


def running(rate=1.0):
    bench = Bench(rate)
    bench.write(BAND, OVERRIDE | 5)
    bench.write(CONTROL, ENABLE)
    bench.until(lambda outputs: outputs.select_vco)
    return bench


@pytest.mark.parametrize("control_value, edges", [
    (ENABLE | BYPASS, ["select_vco fell 1", "select_ref rose 3"]),
    (ENABLE | POWERDOWN, ["select_vco fell 1", "analog_enable fell 3"])])
def test_break_before_make_from_run(control_value, edges):
    bench = running()
    bench.write(CONTROL, control_value)
    bench.clock(10)
    assert changes(bench, len(bench.history) - 11) == edges


def test_break_before_make_back_from_bypass_and_wake():
    bench = running()
    bench.write(CONTROL, ENABLE | BYPASS)
    bench.clock(10)
    bench.write(CONTROL, ENABLE)
    bench.clock(10)
    assert changes(bench, len(bench.history) - 11) == ["select_ref fell 1", "select_vco rose 3"]
    bench.write(CONTROL, ENABLE | BYPASS | POWERDOWN)
    bench.clock(10)
    assert changes(bench, len(bench.history) - 11) == ["select_vco fell 1", "analog_enable fell 3"]
    bench.write(CONTROL, ENABLE)
    bench.clock(3)
    assert changes(bench, len(bench.history) - 4) == ["analog_enable rose 1"]
    assert bench.history[-1].band == 5


def test_lock_after_four_windows_and_loss_on_one_missing_rise():
    bench = Bench(1.0)
    bench.write(BAND, OVERRIDE | 5)
    bench.write(CONTROL, ENABLE)
    bench.until(lambda outputs: not outputs.preset)
    cycles = bench.until(lambda outputs: bench.control.lock_detector.locked)
    assert 4 * 32 <= cycles <= 5 * 32 + 4

    bench.drop = 1
    lost = bench.until(lambda outputs: bench.status("lock_lost"))
    assert 4 <= lost <= 32 + 5
    assert not bench.status("locked")
    bench.write(STATUS, 1 << STATUS_BITS["lock_lost"])
    assert not bench.status("lock_lost")


@pytest.mark.parametrize("samples, lost", [(1, False), (2, True)])
def test_outer_flag_drops_lock_on_two_samples_in_a_row(samples, lost):
    bench = running()
    bench.until(lambda outputs: bench.control.lock_detector.locked)
    bench.flags = {"outer_low": 1}
    bench.clock(samples)
    bench.flags = {}
    bench.clock(3)
    assert bench.status("lock_lost") == lost and bench.status("locked") != lost


@pytest.mark.parametrize("samples, raised", [(15, False), (16, True)])
def test_reband_needed_after_sixteen_inner_samples(samples, raised):
    bench = running()
    bench.until(lambda outputs: bench.control.lock_detector.locked)
    bench.flags = {"inner_high": 1}
    bench.clock(samples)
    bench.flags = {}
    bench.clock(3)
    assert bench.status("reband_needed") == raised and bench.status("locked")


# the spine and the divider around lock
def test_select_vco_rises_on_the_edge_after_locked():
    bench = Bench(1.0)
    bench.write(BAND, OVERRIDE | 5)
    bench.write(CONTROL, ENABLE)
    bench.until(lambda outputs: not outputs.preset)
    released = len(bench.history) - 1
    bench.until(lambda outputs: outputs.select_vco)
    rose = len(bench.history) - 1
    assert rose - released >= 4 * 32
    assert bench.locked[rose - 1] and not bench.locked[rose - 2]
    assert not any(outputs.select_vco for outputs in bench.history[:rose])


def test_select_vco_stays_low_when_the_loop_never_locks():
    bench = Bench(1.1)
    bench.write(BAND, OVERRIDE | 5)
    bench.write(CONTROL, ENABLE)
    bench.clock(1000)
    assert not bench.control.lock_detector.locked
    assert not any(outputs.select_vco for outputs in bench.history)


def test_divider_held_for_the_last_cycle_of_each_count_and_released_with_preset():
    counts = {0: 48, 1: 44, 2: 40, 3: 34, 4: 31, 5: 27, 6: 25, 7: 23}
    bench = Bench(counts_rate(counts))
    bench.write(CONTROL, ENABLE)
    bench.until(lambda outputs: not outputs.preset)
    history = bench.history
    first = next(index for index, outputs in enumerate(history) if index and history[index - 1].divider_reset
                 and not outputs.divider_reset)
    held = [index - first for index in range(first, len(history)) if history[index].divider_reset]
    assert held == [35, 71, 107]
    assert history[-2].divider_reset and history[-2].preset
    assert not history[-1].divider_reset and not history[-1].preset


def edges(bench, since, cycles=6):
    """Changes of select_vco, locked, preset, divider_reset and m over the cycles after the edge at index since."""
    found = []
    for index in range(since + 1, min(since + cycles + 1, len(bench.history))):
        before, after = bench.history[index - 1], bench.history[index]
        pairs = [("select_vco", before.select_vco, after.select_vco),
                 ("locked", bench.locked[index - 1], bench.locked[index]),
                 ("preset", before.preset, after.preset), ("divider_reset", before.divider_reset, after.divider_reset),
                 ("m", before.m, after.m)]
        for name, old, new in pairs:
            if old != new:
                found.append(f"{name} {'changed' if name == 'm' else 'rose' if new else 'fell'} {index - since}")
    return found


def searched():
    """A bench locked with select_vco high on code 4, found by the search."""
    bench = Bench(counts_rate({0: 48, 1: 44, 2: 40, 3: 36, 4: 32, 5: 28, 6: 25, 7: 23}))
    bench.write(CONTROL, ENABLE)
    bench.until(lambda outputs: outputs.select_vco)
    assert bench.history[-1].band == 4 and bench.status("band_valid")
    return bench


@pytest.mark.parametrize("address, data, m", [(RATIO, 0, 8), (CONTROL, ENABLE | RECALIBRATE, 10)])
def test_ratio_write_or_recalibrate_while_locked_drops_the_spine_first(address, data, m):
    bench = searched()
    bench.write(address, data)
    written = len(bench.history) - 1
    bench.clock(8)
    wanted = ["select_vco fell 1", "locked fell 1", "preset rose 3", "divider_reset rose 3"]
    assert edges(bench, written) == wanted + (["m changed 3"] if m != 10 else [])
    assert bench.history[-1].m == m and not bench.status("band_valid") and not bench.status("lock_lost")

    # the search from code 4 at the new ratio, with the spine back only after lock
    bench.clock(control.PRESET_CYCLES)
    assert bench.control.sequencer.state == State.SEARCH and bench.history[-1].band == 4
    bench.until(lambda outputs: outputs.select_vco)
    assert bench.locked[-2]


def test_ratio_write_in_bypass_changes_n_after_locked_clears():
    bench = searched()
    bench.write(CONTROL, ENABLE | BYPASS)
    bench.clock(4)
    bench.write(RATIO, 1)
    written = len(bench.history) - 1
    bench.clock(6)
    assert edges(bench, written) == ["locked fell 1", "preset rose 1", "divider_reset rose 1", "m changed 2"]
    assert all(outputs.select_ref and not outputs.select_vco for outputs in bench.history[written:])


def test_override_refused_while_running_and_taken_otherwise():
    bench = running()
    before = [bench.control.read(address) for address in (CONTROL, RATIO, BAND, BAND_USED)]
    bench.write(BAND, OVERRIDE | 0)
    bench.clock(40)
    assert [bench.control.read(address) for address in (CONTROL, RATIO, BAND, BAND_USED)] == before
    assert bench.status("bad_write") and bench.status("locked")
    assert all(outputs.band == 5 and outputs.select_vco for outputs in bench.history[-40:])

    # a band write with override clear is taken, and the band in use stays
    bench.write(STATUS, 1 << STATUS_BITS["bad_write"])
    outputs = bench.write(BAND, 6)
    assert bench.control.read(BAND) == 6 and outputs.band == 5 and not bench.status("bad_write")

    # powered down, the override is taken
    bench.write(CONTROL, ENABLE | POWERDOWN)
    bench.clock(5)
    bench.write(BAND, OVERRIDE | 2)
    outputs = bench.clock()
    assert outputs.band == 2 and bench.control.read(BAND) == OVERRIDE | 2 and not bench.status("bad_write")


def test_override_during_the_search_starts_the_loop_from_preset():
    bench = Bench(counts_rate(dict.fromkeys(range(8), 32)))
    bench.write(CONTROL, ENABLE)
    bench.until(lambda outputs: not outputs.divider_reset)
    bench.clock(50)
    assert bench.control.sequencer.state == State.SEARCH
    bench.write(BAND, OVERRIDE | 6)
    taken = len(bench.history)
    bench.until(lambda outputs: not outputs.preset)
    released = len(bench.history) - 1
    assert released - taken == control.PRESET_CYCLES
    assert all(outputs.preset and outputs.divider_reset for outputs in bench.history[taken + 1:released])
    assert bench.history[-1].band == 6 and not bench.history[-1].divider_reset
