import asyncio
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from model import modes
from model.device import (BAND_USED, BYPASS, CONTROL, ENABLE, POWERDOWN, RATIO, RATIO_CODES, STATUS, STATUS_BITS,
                          Gyrex)
from model.modes import LogicError
from model.parameters import load_corner
from tests.synthetic import typical_fit

ROOT = Path(__file__).resolve().parent.parent


# measurements on the traces
def test_settle_time_known_answer_either_sign():
    times = [index * 20e-9 for index in range(200)]
    for sign in (1, -1):
        errors = [sign * (400e-12 if index < 60 else 10e-12) for index in range(200)]
        errors[70] = sign * 60e-12
        assert modes.settle_time(times, errors, hold_s=1e-6) == pytest.approx(71 * 20e-9)


def test_settle_time_missing_pair_counts_as_outside():
    times = [index * 20e-9 for index in range(200)]
    errors = [0.0] * 200
    errors[100] = None
    assert modes.settle_time(times, errors, hold_s=1e-6) == pytest.approx(101 * 20e-9)


def test_settle_time_needs_a_long_enough_tail():
    times = [index * 20e-9 for index in range(200)]
    errors = [1e-9] * 180 + [0.0] * 20
    assert modes.settle_time(times, errors, hold_s=1e-6) is None
    assert modes.settle_time(times, [1e-9] * 200) is None


@pytest.mark.parametrize("times, errors", [([], []), ([0.0, 1e-9], [0.0])])
def test_settle_time_refuses_empty_or_unequal_traces(times, errors):
    with pytest.raises(LogicError):
        modes.settle_time(times, errors)


def test_period_ps():
    assert modes.period_ps(typical_fit()) == 20000
    fit = typical_fit()
    fit.reference_hz = 30e6
    with pytest.raises(LogicError):
        modes.period_ps(fit)


# band check count
def test_check_count_known_answer():
    released = 1_000_000
    once = [released + index * 20000 + 3000 for index in range(40)]
    twice = [released + index * 10000 + 3000 for index in range(80)]
    assert modes.check_count(once, released, 20000) == 32
    assert modes.check_count(reversed(once), released, 20000) == 32
    assert modes.check_count(twice, released, 20000) == 64


def test_check_count_runs_from_one_and_a_half_to_thirty_three_and_a_half_periods():
    released = 1_000_000
    rises = [released + offset for offset in (25000, 29999, 30000, 32000, 669999, 670000, 675000)]
    assert modes.check_count(rises, released, 20000) == 3


@pytest.mark.parametrize("rises, period", [([], 20000), ([1_000_000 + 669999], 20000),
                                           ([1_000_000 + 700000], 0), ([1_000_000 + 700000], 20001)])
def test_check_count_refuses_a_short_record_or_a_bad_period(rises, period):
    with pytest.raises(LogicError):
        modes.check_count(rises, 1_000_000, period)


def test_check_keeps_code_within_two_of_32_either_side():
    assert [count for count in range(28, 37) if modes.check_keeps_code(count)] == [30, 31, 32, 33, 34]


# clock mux order
def samples(vco, ref, enable, period=20000):
    return [(period * index, int(v), int(r), int(e)) for index, (v, r, e) in enumerate(zip(vco, ref, enable))]


def faults(vco, ref, enable, **options):
    return {rule: len(found) for rule, found in modes.mode_order_faults(samples(vco, ref, enable), 20000,
                                                                         **options).items() if found}


def test_mode_order_passes_a_two_cycle_break_either_way():
    assert faults("1100000", "0000111", "1111111") == {}
    assert faults("0000111", "1100000", "1111111") == {}
    assert faults("1100000", "0000000", "1111000") == {}
    assert faults("0000000", "0011000", "1111111") == {}


def test_mode_order_catches_a_short_break_or_a_swap_either_way():
    assert faults("1110000", "0000111", "1111111") == {"break_before_make": 1}
    assert faults("0000111", "1110000", "1111111") == {"break_before_make": 1}
    assert faults("1110000", "0001111", "1111111") == {"break_before_make": 1}
    assert faults("0001111", "1110000", "1111111") == {"break_before_make": 1}
    assert faults("1111000", "0001111", "1111111") == {"selects_apart": 1, "break_before_make": 1}


def test_mode_order_catches_analog_enable_stopping_early():
    # the select still high, dropping on the same edge, and one period after it
    assert faults("1111000", "0000000", "1110000") == {"enable_after_selects": 1}
    assert faults("0000000", "1110000", "1110000") == {"enable_after_selects": 1}
    assert faults("1100000", "0000000", "1110000") == {"enable_after_selects": 1}
    assert faults("0000000", "1100000", "1110000") == {"enable_after_selects": 1}


def test_mode_order_catches_select_vco_without_analog_enable():
    assert faults("0011", "0000", "0011") == {"vco_with_enable": 1}
    assert faults("0011", "0000", "0111") == {}
    assert faults("0011", "0000", "1001") == {"vco_with_enable": 1}


def test_mode_order_judges_only_from_since_but_remembers_earlier_falls():
    assert faults("1110000", "0001111", "1111111", since_ps=4 * 20000) == {}
    assert faults("1100000", "0001111", "1111111", since_ps=3 * 20000) == {"break_before_make": 1}


@pytest.mark.parametrize("rows", [[], [(0, 1, 0, 1)], [(0, 1, 0, 1), (30000, 1, 0, 1)],
                                  [(0, 1, 0, 1), (20000, 1, 0)], [(0, 1, 0, 1), (20000, 2, 0, 1)],
                                  [(0, 1, 0, 1), (20000, None, 0, 1)]])
def test_mode_order_refuses_short_uneven_or_garbled_samples(rows):
    with pytest.raises(LogicError):
        modes.mode_order_faults(rows, 20000)


# the spine and locked against the VCO
def fb(count, half_ps, start=0, level=1):
    """count fb edges half_ps apart from start, the first at level."""
    return [(start + round(index * half_ps), (level + index) % 2) for index in range(count)]


def spine_rows(vco, ref="", held="", n=20, period=20000):
    ref = ref or "0" * len(vco)
    held = held or "0" * len(vco)
    return [(period * index, int(v), int(r), int(h), n) for index, (v, r, h) in enumerate(zip(vco, ref, held))]


def shortest(rows, edges):
    halves = modes.spine_half_periods(rows, edges, 20000)
    return min(half / target for _, half, target, _ in halves), {source for *_, source in halves}


def test_spine_of_a_vco_at_n_times_the_reference_is_half_the_target():
    assert shortest(spine_rows("0011111100"), fb(21, 10000)) == (pytest.approx(0.5), {"vco"})
    halves = modes.spine_half_periods(spine_rows("0011111100"), fb(21, 10000), 20000)
    assert all(half == pytest.approx(500) and target == pytest.approx(1000) for _, half, target, _ in halves)
    # the six selected periods and the half-periods that straddle their ends
    assert len(halves) == 12


def test_spine_catches_a_fast_vco_or_a_halved_n():
    # In lock fb toggles every half reference period whatever N is, and 1 GHz under N = 16 is 25% fast.
    assert shortest(spine_rows("1111"), fb(9, 10000 / 1.18))[0] == pytest.approx(0.5 / 1.18, rel=1e-3)
    assert shortest(spine_rows("1111", n=16), fb(9, 10000))[0] == pytest.approx(0.5)
    assert shortest(spine_rows("1111", n=16), fb(11, 8000))[0] == pytest.approx(0.4)
    assert shortest(spine_rows("1111", n=20), fb(17, 5000))[0] == pytest.approx(0.25)


def test_spine_takes_the_shortest_in_either_order():
    slow_then_fast = fb(5, 10000) + fb(5, 8000, start=50000, level=0)
    fast_then_slow = fb(5, 8000) + fb(5, 10000, start=40000, level=0)
    assert shortest(spine_rows("11111"), slow_then_fast)[0] == pytest.approx(0.4)
    assert shortest(spine_rows("11111"), fast_then_slow)[0] == pytest.approx(0.4)


def test_spine_judges_the_vco_only_while_select_vco_is_high():
    fast = fb(17, 5000)
    assert shortest(spine_rows("0000", ref="0110"), fast) == (pytest.approx(10.0), {"ref"})
    assert shortest(spine_rows("0110", ref="0000"), fast) == (pytest.approx(0.25), {"vco"})
    assert modes.spine_half_periods(spine_rows("0000"), fast, 20000) == []


@pytest.mark.parametrize("rows, edges", [
    ([], fb(5, 10000)),
    (spine_rows("11"), []),
    (spine_rows("0110"), fb(9, 10000, start=45000)),
    (spine_rows("0111", held="0100"), fb(9, 10000)),
    (spine_rows("11"), [(0, 1), (10000, 0), (5000, 1)]),
    (spine_rows("11"), [(0, 1), (10000, 2)]),
    (spine_rows("11")[:1] + [(30000, 1, 0, 0, 20)], fb(5, 10000)),
    ([(0, 1, 0, 0, 21), (20000, 1, 0, 0, 21)], fb(5, 10000)),
    ([(0, 2, 0, 0, 20), (20000, 1, 0, 0, 20)], fb(5, 10000))])
def test_spine_refuses_garbled_records_or_a_selected_vco_with_no_count(rows, edges):
    with pytest.raises(LogicError):
        modes.spine_half_periods(rows, edges, 20000)


def locked_rows(locked, held="", n=20, period=20000):
    held = held or "0" * len(locked)
    return [(period * index, int(lock), int(hold), n) for index, (lock, hold) in enumerate(zip(locked, held))]


def test_locked_off_frequency_known_answer_either_sign():
    assert modes.locked_off_frequency(locked_rows("1111"), fb(9, 10000), 20000) == ([], 0.0)
    for share in (1.02, 1 / 1.02):
        faults, largest = modes.locked_off_frequency(locked_rows("0111"), fb(9, 10000 / share), 20000)
        assert [time for time, _ in faults] == [20000, 40000, 60000]
        assert all(error == pytest.approx(share - 1, rel=1e-2) for _, error in faults)
        assert largest == pytest.approx(abs(share - 1), rel=1e-2)
    faults, largest = modes.locked_off_frequency(locked_rows("1111"), fb(9, 10000 / 1.005), 20000)
    assert faults == [] and largest == pytest.approx(0.005, rel=1e-2)
    assert modes.locked_off_frequency(locked_rows("0000"), fb(9, 5000), 20000) == ([], 0.0)


def test_locked_off_frequency_takes_the_worst_half_period_in_either_order():
    for edges in (fb(3, 10000) + fb(3, 9000, start=29000, level=0), fb(3, 9000) + fb(3, 10000, start=27000, level=0)):
        faults, largest = modes.locked_off_frequency(locked_rows("111"), edges, 20000)
        assert largest == pytest.approx(10 / 9 - 1)


def test_locked_off_frequency_flags_a_stopped_vco_or_a_held_divider():
    faults, _ = modes.locked_off_frequency(locked_rows("1111"), fb(3, 10000), 20000)
    assert faults == [(20000, None), (40000, None), (60000, None)]
    faults, _ = modes.locked_off_frequency(locked_rows("1111", held="0100"), fb(9, 10000), 20000)
    assert faults == [(20000, None)]

    # a fall lost to the divider's reset: two rises bound no half-period
    lost_fall = [(0, 0), (10000, 1), (50000, 1), (60000, 0), (70000, 1)]
    assert modes.locked_off_frequency(locked_rows("1111"), lost_fall, 20000)[0] == [(20000, None)]


@pytest.mark.parametrize("rows, edges", [([], fb(3, 10000)), (locked_rows("11"), [(10000, 1), (0, 0)]),
                                         ([(0, 1, 0, 20), (30000, 1, 0, 20)], fb(5, 10000)),
                                         ([(0, 1, 0, 17), (20000, 1, 0, 17)], fb(5, 10000))])
def test_locked_off_frequency_refuses_garbled_records(rows, edges):
    with pytest.raises(LogicError):
        modes.locked_off_frequency(rows, edges, 20000)


def test_unlocked_vco_rises():
    assert modes.unlocked_vco_rises([(0, 0, 0), (1, 0, 1), (2, 1, 1), (3, 0, 0), (4, 1, 0)]) == [4]
    assert modes.unlocked_vco_rises([(0, 0, 1), (1, 1, 0), (2, 1, 0)]) == []
    with pytest.raises(LogicError):
        modes.unlocked_vco_rises([(0, 0, 0), (1, 2, 0)])


# the mode cases on the committed typical fit
@pytest.fixture(scope="module")
def typical():
    return load_corner("typical")


@pytest.fixture(scope="module")
def results(typical):
    return modes.run_on_model(typical)


def test_mode_cases_pass_on_the_packaged_model(results):
    for case, result in results.items():
        print(f"{case}: {len(result['checks'])} checks")
    assert modes.failed_checks(results) == []
    assert [len(results[case]["checks"]) for case in modes.MODE_CASES] == [49, 23, 20, 32, 55, 8]


def spines(figures):
    return {name: value for name, value in figures.items() if name.endswith("spine")}


def test_spine_holds_at_start_after_each_ratio_change_and_at_wake(results):
    judged = {"mode_ratio": spines(results["mode_ratio"]["figures"])}
    judged["mode_ratio"].update({name: figures["spine"] for name, figures in results["mode_ratio"]["figures"].items()
                                 if name.startswith("ratio_")})
    for case in modes.MODE_CASES:
        if case != "mode_ratio":
            judged[case] = spines(results[case]["figures"])
    assert set(judged["mode_ratio"]) == {"start_spine", "ratio_16", "ratio_18", "ratio_20"}
    assert set(judged["mode_powerdown"]) == {"start_spine", "first_wake_spine", "second_wake_spine"}
    for case, segments in judged.items():
        for name, figures in segments.items():
            print(f"{case} {name}: shortest half-period {figures['shortest_ps']} ps, {figures['shortest_share']} of "
                  f"the target, largest error with locked high {figures['locked_error']:.2%}")
            assert figures["fb_half_periods"] > 100
            assert modes.SPINE_SHARE <= figures["shortest_share"] and figures["locked_error"] <= 0.01


def test_ratio_write_alone_acts_as_recalibrate(results):
    figures = results["mode_ratio_write"]["figures"]
    assert figures["edges"] == modes.RATIO_WRITE_EDGES
    change = figures["ratio_16"]
    print(f"bare ratio write to N = 16: locked again after {change['locked_s'] * 1e6:.2f} us")
    assert change["m_edge"] == 3 and change["released_s"] == pytest.approx((3 + 15 + 3 * 36) * 20e-9)
    assert 3e-6 < change["lock_time_s"] < change["locked_s"] <= 10e-6


def test_band_override_while_locked_is_refused(results):
    figures = results["mode_band_override"]["figures"]
    assert figures["override"]["status"] & 1 << STATUS_BITS["bad_write"]
    assert figures["override"]["status"] & 1 << STATUS_BITS["locked"]
    assert figures["override"]["band"] == figures["lock"]["band"]


def test_random_writes_reach_the_running_loop(results):
    figures = results["mode_random_writes"]["figures"]
    print(f"{figures['writes']} writes over {figures['cycles']} periods, {figures['vco_windows']} select_vco windows")
    assert figures["writes"] == modes.RANDOM_WRITES + 1
    assert figures["vco_windows"] >= 10 and figures["ratio_writes_on_vco"] >= 5 and figures["overrides_on_vco"] >= 5


def test_ratio_changes_relock_within_10_us(results):
    figures = results["mode_ratio"]["figures"]
    for ratio in (16, 18, 20):
        change = figures[f"ratio_{ratio}"]
        print(f"N = {ratio}: band {change['band']}, edge error within 50 ps after "
              f"{change['lock_time_s'] * 1e6:.2f} us, locked after {change['locked_s'] * 1e6:.2f} us")
        assert change["released_s"] == pytest.approx((3 + 15 + 3 * 36) * 20e-9) and change["m_edge"] == 3
        assert 3e-6 < change["lock_time_s"] < change["locked_s"] <= 10e-6


def test_bypass_keeps_the_mode_order(results):
    figures = results["mode_bypass"]["figures"]
    assert figures["bypass_in"] == modes.BYPASS_IN_EDGES
    assert figures["bypass_out"] == modes.BYPASS_OUT_EDGES


def test_wakes_check_the_kept_code_then_search_a_restored_one(results):
    figures = results["mode_powerdown"]["figures"]
    first, second = figures["first_wake"], figures["second_wake"]
    print(f"first wake: check count {first['count']}, "
          f"locked after {figures['first_wake_lock']['locked_s'] * 1e6:.2f} us")
    print(f"second wake: check count {second['count']}, codes {second['search_codes']}, "
          f"locked after {figures['second_wake_lock']['locked_s'] * 1e6:.2f} us")
    assert first["kept"] and abs(first["count"] - 32) <= 2 and first["released_periods"] == 36
    assert not second["kept"] and abs(second["count"] - 32) > 2
    assert second["search_codes"][0] == 4 and second["released_periods"] == (1 + len(second["search_codes"])) * 36
    assert abs(figures["restored_code"] - figures["lock"]["band"]) == 2
    assert figures["second_wake_lock"]["band"] == figures["lock"]["band"]


def test_model_harness_must_be_started(typical):
    harness = modes.ModelHarness(typical)
    with pytest.raises(LogicError):
        asyncio.run(harness.cycle())


def test_run_on_model_refuses_unknown_cases(typical):
    with pytest.raises(LogicError):
        modes.run_on_model(typical, cases=("mode_slip",))


# the device
def test_device_locks_as_the_mode_cases_do(typical, results):
    chip = Gyrex(typical)
    chip.write(CONTROL, ENABLE)
    trace = chip.run(10e-6)
    locked = trace.time_s[np.argmax(trace.locked)]
    start = results["mode_ratio"]["figures"]["lock"]
    assert locked == pytest.approx(start["locked_s"], abs=1e-12)
    assert chip.read(BAND_USED) == start["band"]

    # in lock the ring runs at N times the reference, with the loop's ripple
    assert trace.ratio[-1] == 20 and trace.select_vco[-1] and not trace.select_ref[-1]
    assert trace.frequency_hz[-1] == pytest.approx(20 * typical.reference_hz, rel=1e-3)
    assert not trace.lock_lost.any() and not trace.calibration_failed.any()


def test_device_output_in_bypass_and_power_down(typical):
    chip = Gyrex(typical)
    chip.write(RATIO, RATIO_CODES[16])
    chip.write(CONTROL, ENABLE)
    chip.run(8e-6)
    chip.write(CONTROL, ENABLE | BYPASS)
    bypass = chip.run(1e-6)
    assert len(bypass.time_s) == 50
    assert bypass.frequency_hz[-1] == typical.reference_hz and bypass.locked.all()
    chip.write(CONTROL, ENABLE | POWERDOWN)
    down = chip.run(1e-6)
    assert (down.frequency_hz == 0).all() and not down.analog_enable[-1]
    assert chip.read(STATUS) & 1 << STATUS_BITS["band_valid"]

    chip.write(CONTROL, ENABLE)
    woke = chip.run(8e-6)
    assert woke.locked[-1] and woke.frequency_hz[-1] == pytest.approx(16 * typical.reference_hz, rel=1e-3)

    # every bus operation takes one reference period
    assert chip.time_s == pytest.approx((2 + 400 + 1 + 50 + 1 + 50 + 1 + 1 + 400) * 20e-9)
    assert len(chip.trace().time_s) == 906


@pytest.mark.parametrize("temp_c", [-40.0, 125.0])
def test_device_locks_where_the_ring_runs_at_n_times_the_reference_at_its_temperature(typical, temp_c):
    chip = Gyrex(typical, temp_c=temp_c)
    chip.write(CONTROL, ENABLE)
    trace = chip.run(10e-6)
    assert trace.locked[-1]
    band = int(trace.band[-1])
    wanted = brentq(lambda vctrl: typical.ring_frequency(band, vctrl, temp_c) - 20 * typical.reference_hz, 0.0,
                    typical.vdd)
    assert trace.vctrl_v[-1] == pytest.approx(wanted, abs=2e-3)


def test_package_imports_with_no_bench_or_simulator_package():
    blocked = ("cocotb", "cocotb_tools", "benches", "matplotlib", "pytest")
    modules = sorted(path.stem for path in (ROOT / "model").glob("*.py") if path.stem != "__init__")
    script = (f"import sys\nfor name in {blocked!r}:\n    sys.modules[name] = None\n"
              + "".join(f"import model.{module}\n" for module in modules))
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
