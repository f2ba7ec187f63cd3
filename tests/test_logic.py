import json
import shutil
import subprocess
from pathlib import Path

import pytest

from benches import logic
from model import modes
from model.control import OUTPUTS
from model.modes import LogicError
from tests.synthetic import typical_fit


# reset test
def test_parse_reset_log_names_the_unknown_outputs():
    text = "unknown band\nunknown select_ref\nreset_test cycles=605 unknown_outputs=2\n"
    assert logic.parse_reset_log(text) == ["band", "select_ref"]
    assert logic.parse_reset_log("reset_test cycles=605 unknown_outputs=0\n") == []


@pytest.mark.parametrize("text", ["", "unknown band\n",
                                  "reset_test cycles=605 unknown_outputs=1\n",
                                  "unknown band\nreset_test cycles=605 unknown_outputs=2\n",
                                  "unknown clock\nreset_test cycles=605 unknown_outputs=1\n",
                                  "reset_test cycles=605 unknown_outputs=x\n",
                                  "reset_test cycles=12 unknown_outputs=0\n"])
def test_parse_reset_log_refuses_garbled_or_short_runs(text):
    with pytest.raises(LogicError):
        logic.parse_reset_log(text)


def test_reset_bench_passes_the_logic_and_catches_a_missing_reset(tmp_path):
    assert logic.run_reset(tmp_path) == []

    broken = tmp_path / "broken"
    broken.mkdir()
    for source in logic.RTL:
        shutil.copy(source, broken / source.name)
    sequencer = broken / "gyrex_sequencer.sv"
    text = sequencer.read_text()
    reset = "            select_vco <= 1'b0;\n            select_ref <= 1'b0;\n"
    assert text.count(reset) == 1
    sequencer.write_text(text.replace(reset, "            select_vco <= 1'b0;\n"))
    assert logic.run_reset(broken, sorted(broken.glob("*.sv"))) == ["select_ref"]


def test_reset_bench_fails_without_sources(tmp_path):
    with pytest.raises(LogicError):
        logic.run_reset(tmp_path, [])


# figures from the fit
def test_lock_vctrl_known_answer():
    fit = typical_fit()
    # code 4 runs 998.5 MHz at vdd/2 with 0.82 per volt
    assert logic.lock_vctrl(fit, 4, 20, 25.0) == pytest.approx(0.6 + (1e9 / 998.5e6 - 1) / 0.82, abs=1e-4)
    assert logic.lock_vctrl(fit, 0, 16, 25.0) is None


def test_slow_reference_fit_is_out_of_reach_of_every_band():
    fit = typical_fit()
    slow = logic.slow_reference_fit(fit)
    assert slow.reference_hz < fit.reference_hz
    assert modes.period_ps(slow) % 1000 == 0
    slowest = min(min(min(row) for row in table) for table in slow.ring_hz)
    # the search counts 32 reference cycles, so every band counts far above 32 + 4
    assert 32 * slowest / (20 * slow.reference_hz) > 36
    assert fit.reference_hz == 50e6


def test_ramp_setup_crosses_an_inner_threshold_in_either_temperature_order():
    fit = typical_fit(drift_ppm_per_k=-440)
    window = fit.window_v
    setups = [logic.ramp_setup(fit, temps=temps) for temps in ((-40.0, 125.0), (125.0, -40.0))]
    assert setups[0] == setups[1]
    setup = setups[0]
    assert setup is not None
    assert window["inner_low"] < setup["vctrl_start"] < window["inner_high"]
    crossed_high = window["inner_high"] < setup["vctrl_end"] < window["outer_high"]
    crossed_low = window["outer_low"] < setup["vctrl_end"] < window["inner_low"]
    assert crossed_high or crossed_low
    assert setup["margin_v"] >= logic.RAMP_MARGIN_V
    assert setup["vctrl_start"] == pytest.approx(logic.lock_vctrl(fit, setup["code"], setup["ratio"],
                                                                 setup["start_c"]), abs=1e-4)


def test_ramp_setup_none_when_the_drift_is_too_small():
    assert logic.ramp_setup(typical_fit(drift_ppm_per_k=-50)) is None


# first period with no fb rise
def test_first_empty_period_known_answer():
    starts = [1000 + 20000 * index for index in range(6)]
    rises = [1003, 21500, 41000, 81999, 101000]
    assert logic.first_empty_period(starts, 20000, rises) == 61000
    assert logic.first_empty_period(starts, 20000, reversed(rises)) == 61000

    # a rise on a period's first picosecond belongs to that period
    assert logic.first_empty_period(starts[:2], 20000, [1000, 41000]) == 21000
    assert logic.first_empty_period(starts[:3], 20000, [1000, 21000, 41000]) is None


@pytest.mark.parametrize("starts, period", [([], 20000), ([0, 20000, 50000], 20000), ([0, 20000], 0)])
def test_first_empty_period_refuses_missing_or_uneven_periods(starts, period):
    with pytest.raises(LogicError):
        logic.first_empty_period(starts, period, [0])


# first count with no fb rise
def test_first_missed_count_known_answer_before_the_first_empty_period():
    # a slowly slipping fb, whose rise passes the falling edge after the edge at 80000
    starts = [20000 * index for index in range(1, 8)]
    rises = [20003, 45000, 69000, 91000, 113000, 136000]
    assert logic.first_missed_count(starts, 20000, rises) == 80000
    assert logic.first_missed_count(starts, 20000, reversed(rises)) == 80000
    assert logic.first_empty_period(starts, 20000, rises) == 140000


def test_first_missed_count_takes_a_rise_on_a_falling_edge_into_the_next_count():
    assert logic.first_missed_count([20000, 40000], 20000, [30000, 45000]) == 20000
    assert logic.first_missed_count([20000, 40000], 20000, [10000, 30000]) is None


@pytest.mark.parametrize("starts, period", [([], 20000), ([0, 20000], 0), ([0, 20001], 20001),
                                            ([0, 30000], 20000)])
def test_first_missed_count_refuses_missing_odd_or_uneven_periods(starts, period):
    with pytest.raises(LogicError):
        logic.first_missed_count(starts, period, [0])


# cocotb cases on the hand-made fit
NEW_CASES = ("slip_slow", "fb_edges", "fb_offset", "mode_order")
CASES_FOLDER = Path(__file__).resolve().parent / "cases"


def patched_rtl(folder, *patches):
    """A copy of rtl/ with the patches applied, as its sources."""
    shutil.copytree(logic.ROOT / "rtl", folder / "rtl")
    for patch in patches:
        subprocess.run(["patch", "-p1", "--quiet", "-d", str(folder), "-i", str(patch)], check=True)
    return sorted((folder / "rtl").glob("*.sv"))


def failed_names(results):
    return {f"{case}/{check['name']}" for case, check in modes.failed_checks(results)}


def test_new_cases_pass_on_the_rtl(tmp_path):
    results = logic.run_cases(typical_fit(), tmp_path, cases=NEW_CASES)
    assert failed_names(results) == set()
    assert len(results["mode_order"]["checks"]) >= 40

    # The slow fb misses a period about 65 periods in and a count half as far in, where its rise crosses the
    # falling edge. lock_lost comes within two windows of the period, and within a window of the count.
    slip = results["slip_slow"]["figures"]
    assert 60 <= slip["empty_after_cycles"] <= 66
    assert 30 <= slip["missed_after_cycles"] <= 34
    assert slip["lost_after_cycles"] <= slip["empty_after_cycles"] + 2 * 32 + 4
    assert 4 <= slip["lost_after_missed_cycles"] <= 32 + 3
    edges = results["fb_edges"]["figures"]
    assert all(4 <= edges[edit]["lost_cycles"] <= 36 for edit in ("dropped", "added"))
    figures = results["mode_order"]["figures"]
    assert figures["bypass_in"] == ["select_vco fell 1", "select_ref rose 3"]
    assert figures["bypass_out"] == ["select_ref fell 1", "select_vco rose 3"]
    assert figures["powerdown"] == ["select_vco fell 1", "analog_enable fell 3"]
    assert figures["powerdown_bypass"] == ["select_ref fell 1", "analog_enable fell 3"]


def test_early_loss_fails_the_slip_lower_bound(tmp_path):
    sources = patched_rtl(tmp_path, CASES_FOLDER / "early_loss.patch")
    results = logic.run_cases(typical_fit(), tmp_path / "bench", cases=("slip_slow",), sources=sources)
    assert failed_names(results) == {"slip_slow/start_no_lock_lost", "slip_slow/lock_lost_after_missed_count"}


def test_two_window_loss_rule_lets_slips_and_single_edges_through(tmp_path):
    sources = patched_rtl(tmp_path, CASES_FOLDER / "two_window_loss.patch")
    results = logic.run_cases(typical_fit(), tmp_path / "bench", cases=("slip_slow", "fb_edges"), sources=sources)
    failed = failed_names(results)
    assert {"slip_slow/lock_lost_within_two_windows", "slip_slow/locked_stays_low", "fb_edges/dropped_lock_lost",
            "fb_edges/added_lock_lost"} <= failed
    assert not any(name.split("/")[1].startswith("start_") for name in failed)


def test_select_order_without_a_break_fails_every_mode_change(tmp_path):
    sources = patched_rtl(tmp_path, CASES_FOLDER / "select_order.patch")
    results = logic.run_cases(typical_fit(), tmp_path / "bench", cases=("mode_order",), sources=sources)
    assert failed_names(results) == {"mode_order/bypass_in_break_before_make",
                                     "mode_order/bypass_out_break_before_make",
                                     "mode_order/powerdown_enable_after_selects",
                                     "mode_order/bypass_again_break_before_make",
                                     "mode_order/powerdown_bypass_enable_after_selects"}


# mode cases
MODE_CASES = tuple(modes.MODE_CASES)


def test_mode_cases_pass_on_the_rtl_and_the_model_alike(tmp_path):
    results = logic.run_cases(typical_fit(), tmp_path, cases=MODE_CASES)
    assert failed_names(results) == set()
    assert [len(results[case]["checks"]) for case in MODE_CASES] == [49, 23, 20, 32, 55, 8]

    # The same cases on model.control give the same checks and figures. The details are left out, since they
    # name times from the start of the simulation, which the cases share on the RTL.
    model = json.loads(json.dumps(modes.run_on_model(typical_fit())))
    for case, result in results.items():
        assert [(check["name"], check["passed"]) for check in model[case]["checks"]] == \
            [(check["name"], check["passed"]) for check in result["checks"]]
        assert model[case]["figures"] == result["figures"]

    # Preset from the third edge after the ratio write, for 15 cycles and three search counts of 36.
    ratio = results["mode_ratio"]["figures"]
    for n, band in ((16, 6), (18, 5), (20, 4)):
        assert ratio[f"ratio_{n}"]["band"] == band
        assert ratio[f"ratio_{n}"]["released_s"] == pytest.approx((3 + 15 + 3 * 36) * 20e-9)
        assert 3e-6 < ratio[f"ratio_{n}"]["locked_s"] <= 10e-6

    # A ratio write alone drops select_vco and locked on the first edge, then presets and changes N two edges on.
    bare = results["mode_ratio_write"]["figures"]
    assert bare["edges"] == modes.RATIO_WRITE_EDGES
    assert bare["ratio_16"]["band"] == 6 and 3e-6 < bare["ratio_16"]["locked_s"] <= 10e-6

    # The VCO is on the spine only in lock, where its half-periods are half the target.
    for case in MODE_CASES:
        for name, figures in results[case]["figures"].items():
            if name.endswith("spine"):
                assert figures["shortest_share"] == pytest.approx(0.5, abs=1e-3), (case, name)
    random_writes = results["mode_random_writes"]["figures"]
    assert random_writes["writes"] == modes.RANDOM_WRITES + 1 and random_writes["vco_windows"] >= 10

    bypass = results["mode_bypass"]["figures"]
    assert bypass["bypass_in"] == ["select_vco fell 1", "select_ref rose 3"]
    assert bypass["bypass_out"] == ["select_ref fell 1", "select_vco rose 3"]

    # Code 5 counts 32.45 at N = 18 and the restored code 7 counts 27.1, which the search replaces by 5.
    powerdown = results["mode_powerdown"]["figures"]
    assert powerdown["first_powerdown"] == powerdown["second_powerdown"] == ["select_vco fell 1",
                                                                             "analog_enable fell 3"]
    assert powerdown["lock"]["band"] == 5 and powerdown["restored_code"] == 7
    assert powerdown["first_wake"] == {"count": 32, "kept": True, "search_codes": [], "released_periods": 36}
    assert powerdown["second_wake"] == {"count": 27, "kept": False, "search_codes": [4, 6, 5],
                                        "released_periods": 4 * 36}
    assert powerdown["second_wake_lock"]["band"] == 5


@pytest.mark.parametrize("patch, case, checks", [
    ("ratio_keeps_band_valid.patch", "mode_ratio",
     ("ratio_16_band_valid_cleared", "ratio_18_band_valid_cleared", "ratio_20_band_valid_cleared")),
    ("bypass_stops_running.patch", "mode_bypass",
     ("bypass_in_locked_held", "bypass_out_locked_held", "bypass_out_reached", "bypass_out_edges")),
    ("powerdown_clears_band_valid.patch", "mode_powerdown",
     ("first_powerdown_band_valid_kept", "first_wake_check_count", "first_wake_check_band_held",
      "first_wake_no_search", "second_powerdown_band_valid_kept")),
    # With the divider let go with preset the pull-in overshoots little, so the spine checks catch the bug only
    # at the ratio change to 16 (0.455 of the target); at start and at 18 and 20 it stays above 0.465.
    ("spine_before_lock.patch", "mode_ratio",
     ("start_select_vco_after_lock", "ratio_16_spine", "ratio_16_select_vco_after_lock",
      "ratio_18_select_vco_after_lock", "ratio_20_select_vco_after_lock")),
    ("ratio_write_while_running.patch", "mode_ratio_write",
     ("ratio_16_locked", "ratio_16_m", "ratio_16_edges", "ratio_16_band_valid_search", "ratio_16_spine",
      "ratio_16_locked_on_frequency")),
    ("override_while_running.patch", "mode_band_override",
     ("override_bad_write", "override_band_kept", "override_locked_held", "override_no_lock_lost", "override_no_slip",
      "override_spine", "override_locked_on_frequency"))])
def test_mode_case_bugs_fail_their_own_checks(tmp_path, patch, case, checks):
    sources = patched_rtl(tmp_path, CASES_FOLDER / patch)
    results = logic.run_cases(typical_fit(), tmp_path / "bench", cases=(case,), sources=sources)
    assert failed_names(results) == {f"{case}/{name}" for name in checks}


@pytest.mark.parametrize("patch, checks", [
    ("spine_before_lock.patch", {"random_spine", "random_select_vco_after_lock"}),
    ("ratio_write_while_running.patch", {"random_spine", "random_locked_on_frequency"}),
    ("override_while_running.patch", {"random_spine", "random_locked_on_frequency"})])
def test_random_writes_catch_each_spine_bug(tmp_path, patch, checks):
    sources = patched_rtl(tmp_path, CASES_FOLDER / patch)
    results = logic.run_cases(typical_fit(), tmp_path / "bench", cases=("mode_random_writes",), sources=sources)
    assert failed_names(results) == {f"mode_random_writes/{name}" for name in checks}


# model.control in lockstep with the RTL
def test_lockstep_finds_no_difference_on_the_rtl(tmp_path):
    results = logic.run_cases(typical_fit(), tmp_path, cases=("lockstep",))
    assert failed_names(results) == set()
    figures = results["lockstep"]["figures"]
    assert figures["cycles"] >= 4000 and sum(figures["differences"].values()) == 0


@pytest.mark.parametrize("patch", sorted(CASES_FOLDER.glob("*.patch")) + [logic.ROOT / "tests" / "faults" /
                                                                          "sync_rising_edge.patch"],
                         ids=lambda path: path.stem)
def test_lockstep_fails_on_every_deliberate_bug(tmp_path, patch):
    sources = patched_rtl(tmp_path, patch)
    results = logic.run_cases(typical_fit(), tmp_path / "bench", cases=("lockstep",), sources=sources)
    assert failed_names(results) & {f"lockstep/lockstep_{name}" for name in OUTPUTS}
    assert sum(results["lockstep"]["figures"]["differences"].values()) > 0


def test_rising_edge_synchroniser_fault_fails_the_offset_case(tmp_path):
    sources = patched_rtl(tmp_path, logic.ROOT / "tests" / "faults" / "sync_rising_edge.patch")
    results = logic.run_cases(typical_fit(), tmp_path / "bench", cases=("fb_offset",), sources=sources)
    assert "fb_offset/offset_no_lock_lost" in failed_names(results)


def test_run_cases_refuses_unknown_cases_and_missing_sources(tmp_path):
    with pytest.raises(LogicError):
        logic.run_cases(typical_fit(), tmp_path, cases=("slip_fast",))
    with pytest.raises(LogicError):
        logic.run_cases(typical_fit(), tmp_path, cases=("slip_slow",), sources=[])
