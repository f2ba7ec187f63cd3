"""Benches of the control logic in Icarus: the reset test and the cocotb cases around the time-step model."""

import argparse
import bisect
import json
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

from scipy.optimize import brentq

from model.modes import LogicError, failed_checks
from model.parameters import CODES, RATIOS

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "gyrex_control"
RESET_BENCH = ROOT / "benches" / "gyrex_reset_tb.sv"
CASES = ("lock", "ratio_change", "slow_reference", "fb_offset", "wake_ratio", "wake_hot", "wake_mid_search",
         "drift_ramp", "refused_writes", "slip_slow", "fb_edges", "mode_order", "mode_ratio", "mode_ratio_write",
         "mode_band_override", "mode_bypass", "mode_powerdown", "mode_random_writes", "lockstep")
RESET_OUTPUTS = ("bus_read_data", "analog_enable", "preset", "divider_reset", "band", "m", "select_vco",
                 "select_ref")

# ramp test margins, volts
RAMP_MARGIN_V = 0.02
RAMP_TEMPS_C = (-40.0, 125.0)


# figures from the fit
def lock_vctrl(fit, code, ratio, temp_c):
    """vctrl at which the ring runs at ratio times the reference, or None outside the outer window."""
    target = ratio * fit.reference_hz

    def error(vctrl):
        return fit.ring_frequency(code, vctrl, temp_c) - target

    low, high = fit.window_v["outer_low"], fit.window_v["outer_high"]
    if error(low) * error(high) > 0:
        return None
    return brentq(error, low, high, xtol=1e-5)


def ramp_setup(fit, margin=RAMP_MARGIN_V, temps=RAMP_TEMPS_C):
    """Ratio, override code and temperature ramp that carry a locked vctrl across an inner threshold.

    The start must sit inside the inner window and the end past its edge but inside the outer window, each by
    margin. Of the candidates the one with the largest smallest margin is returned as a dict, or None.
    """
    window = fit.window_v
    best = None
    for ratio in RATIOS:
        for code in CODES:
            for start, end in (temps, temps[::-1]):
                v_start = lock_vctrl(fit, code, ratio, start)
                v_end = lock_vctrl(fit, code, ratio, end)
                if v_start is None or v_end is None:
                    continue
                if v_end > v_start:
                    margins = (window["inner_high"] - v_start, v_end - window["inner_high"],
                               window["outer_high"] - v_end, v_start - window["inner_low"])
                else:
                    margins = (v_start - window["inner_low"], window["inner_low"] - v_end,
                               v_end - window["outer_low"], window["inner_high"] - v_start)
                worst = min(margins)
                if worst >= margin and (best is None or worst > best["margin_v"]):
                    best = {"ratio": ratio, "code": code, "start_c": start, "end_c": end, "vctrl_start": v_start,
                            "vctrl_end": v_end, "margin_v": worst}
    return best


def slow_reference_fit(fit, share=0.8):
    """A copy of the fit whose reference asks for share of the slowest frequency that any band reaches at
    N = 20, with the period rounded up to a whole nanosecond."""
    slowest = min(min(min(row) for row in table) for table in fit.ring_hz)
    period_ns = math.ceil(1e9 * max(RATIOS) / (share * slowest))
    return replace(fit, reference_hz=1e9 / period_ns)


def first_empty_period(starts_ps, period_ps, rises_ps):
    """Start of the first reference period, of those starting at starts_ps, that holds no fb rise, or None."""
    starts = list(starts_ps)
    rises = sorted(rises_ps)
    if not starts or period_ps <= 0:
        raise LogicError("no reference periods to search")
    if any(later - earlier != period_ps for earlier, later in zip(starts, starts[1:])):
        raise LogicError("the reference periods are not one period apart")
    for start in starts:
        index = bisect.bisect_left(rises, start)
        if index == len(rises) or rises[index] >= start + period_ps:
            return start
    return None


def first_missed_count(starts_ps, period_ps, rises_ps):
    """The first reference edge, of those at starts_ps, whose fb count takes no fb rise, or None.

    The fb counter is sampled on the falling reference edge, so the count of the edge at t takes the rises from
    half a period before t up to half a period after it.
    """
    if period_ps <= 0 or period_ps % 2:
        raise LogicError(f"reference period {period_ps} ps is not a positive even number")
    half = period_ps // 2
    start = first_empty_period([start - half for start in starts_ps], period_ps, rises_ps)
    return None if start is None else start + half


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed")
    return path


def work_folder(name):
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# reset test
def parse_reset_log(text):
    """Names of the outputs that the reset bench saw unknown."""
    unknown = []
    summary = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "unknown" and len(words) == 2:
            if words[1] not in RESET_OUTPUTS:
                raise LogicError(f"reset bench names an unknown output '{words[1]}'")
            unknown.append(words[1])
        elif words[0] == "reset_test":
            match = re.fullmatch(r"reset_test cycles=(\d+) unknown_outputs=(\d+)", line.strip())
            if not match:
                raise LogicError(f"unparsed reset summary '{line.strip()}'")
            summary = (int(match.group(1)), int(match.group(2)))
    if summary is None:
        raise LogicError("the reset bench did not finish")
    cycles, count = summary
    if cycles < 100:
        raise LogicError(f"the reset bench ran only {cycles} cycles")
    if count != len(unknown):
        raise LogicError(f"the reset bench counts {count} unknown outputs but names {len(unknown)}")
    return unknown


def run_reset(folder, sources=None, limit_seconds=120):
    """Compile and run the reset bench in Icarus, return the unknown outputs."""
    folder = Path(folder)
    sources = list(RTL if sources is None else sources)
    if not sources:
        raise LogicError("no RTL sources")
    commands = folder / "reset.f"
    commands.write_text("+timescale+1ns/1ps\n")
    binary = folder / "reset.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-c", str(commands), "-o", str(binary),
                               *map(str, sources), str(RESET_BENCH)],
                              capture_output=True, text=True, timeout=limit_seconds)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed:\n{compiled.stderr}")
    result = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True,
                            timeout=limit_seconds, cwd=folder)
    (folder / "reset.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"vvp failed (exit {result.returncode}), see {folder / 'reset.log'}")
    return parse_reset_log(result.stdout)


# cocotb cases
def run_cases(fit, folder, cases=CASES, environment=None, sources=None):
    """Run cocotb cases on Icarus, return their saved results by case name. sources replaces the RTL."""
    from cocotb_tools.runner import get_results, get_runner

    tool("iverilog")
    tool("vvp")
    sources = list(RTL if sources is None else sources)
    if not sources:
        raise LogicError("no RTL sources")
    unknown = [case for case in cases if case not in CASES]
    if unknown:
        raise LogicError(f"no such cases: {unknown}")
    folder = Path(folder).resolve()
    results = folder / "results"
    shutil.rmtree(results, ignore_errors=True)
    results.mkdir(parents=True)
    fit_path = folder / "fit.json"
    fit.save(fit_path)

    runner = get_runner("icarus")
    build = folder / "sim_build"
    runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build, timescale=("1ns", "1ps"), always=True,
                 log_file=folder / "build.log")
    env = {"GYREX_LOGIC_FIT": str(fit_path), "GYREX_LOGIC_RESULTS": str(results),
           "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))}
    env.update(environment or {})
    xml = runner.test(test_module="benches.logic_cases", hdl_toplevel=TOP, testcase=list(cases), build_dir=build,
                      test_dir=folder, extra_env=env, seed=20261220, results_xml=str(folder / "results.xml"),
                      log_file=folder / "cases.log")
    tests, failed = get_results(Path(xml))
    if failed:
        raise LogicError(f"{failed} of {tests} cocotb cases stopped with an error, see {folder / 'cases.log'}")

    found = {}
    for case in cases:
        path = results / f"{case}.json"
        if not path.exists():
            raise LogicError(f"case {case} saved no results, see {folder / 'cases.log'}")
        found[case] = json.loads(path.read_text())
    return found


def lock_runs(fit, folder, ratios=(16, 18, 20), temp_c=None):
    """Lock from enable at each ratio with the RTL's own search.

    Returns {ratio: {"band", "lock_time_s", "locked_s", "calibration_failed", "vctrl"}}. lock_time_s runs from
    enable to the moment after which the model's edge error stays within 50 ps (None if it never settles),
    locked_s from enable to the rise of locked (None if it never rises).
    """
    environment = {"GYREX_LOGIC_RATIOS": ",".join(str(int(ratio)) for ratio in ratios),
                   "GYREX_LOGIC_TEMP": "" if temp_c is None else repr(float(temp_c))}
    figures = run_cases(fit, folder, cases=("lock",), environment=environment)["lock"]["figures"]
    return {int(ratio): figures[str(ratio)] for ratio in ratios}


def print_figures(results):
    for ratio, figures in results["lock"]["figures"].items():
        for name, key in (("lock_time", "lock_time_s"), ("locked", "locked_s")):
            value = figures[key]
            print(f"{name}_{ratio}_us = {value * 1e6:.3f}" if value is not None else f"# {name}_{ratio}: never")
        print(f"band_{ratio} = {figures['band']}")
    ramp = results["drift_ramp"]["figures"]
    if ramp.get("reband_s") is not None:
        print(f"reband_after_ramp_start_us = {ramp['reband_s'] * 1e6:.3f}")

    # loss of lock, in reference periods
    slip = results["slip_slow"]["figures"]
    for name, key in (("slip_first_missed_count_period", "missed_after_cycles"),
                      ("slip_first_empty_period", "empty_after_cycles"),
                      ("slip_lock_lost_period", "lost_after_cycles")):
        if slip.get(key) is not None:
            print(f"{name} = {slip[key]}")
    for edit in ("dropped", "added"):
        figures = results["fb_edges"]["figures"].get(edit) or {}
        if figures.get("lost_cycles") is not None:
            print(f"edge_{edit}_lock_lost_periods = {figures['lost_cycles']}")
        if figures.get("relocked_s") is not None:
            print(f"edge_{edit}_relocked_us = {figures['relocked_s'] * 1e6:.3f}")

    # mode changes, in reference periods from the control write
    for change, changes in results["mode_order"]["figures"].items():
        if isinstance(changes, list):
            print(f"# {change}: {', '.join(changes)}")
    for case in ("mode_bypass", "mode_powerdown"):
        for change, changes in results[case]["figures"].items():
            if isinstance(changes, list):
                print(f"# {case} {change}: {', '.join(changes)}")

    # ratio changes, from the ratio write
    for ratio in RATIOS:
        figures = results["mode_ratio"]["figures"].get(f"ratio_{ratio}") or {}
        for name, key in (("lock_time", "lock_time_s"), ("locked", "locked_s")):
            if figures.get(key) is not None:
                print(f"mode_ratio_{ratio}_{name}_us = {figures[key] * 1e6:.3f}")

    bare = results["mode_ratio_write"]["figures"]
    if (bare.get("ratio_16") or {}).get("locked_s") is not None:
        print(f"mode_ratio_write_16_locked_us = {bare['ratio_16']['locked_s'] * 1e6:.3f}")
    if bare.get("edges"):
        print(f"# mode_ratio_write edges: {', '.join(bare['edges'])}")

    # the spine from the first select_vco rise, shortest half-period against the target period 1/(N x 50 MHz)
    for label, figures in spine_figures(results):
        if figures.get("shortest_share") is not None:
            print(f"spine_{label}_shortest_share = {figures['shortest_share']:.4f}")
            print(f"# spine {label}: shortest half-period {figures['shortest_ps']} ps over "
                  f"{figures['fb_half_periods']} fb half-periods, largest frequency error with locked high "
                  f"{figures['locked_error']:.2%}")
    random_writes = results["mode_random_writes"]["figures"]
    print(f"# mode_random_writes: {random_writes.get('writes')} writes over {random_writes.get('cycles')} periods, "
          f"{random_writes.get('vco_windows')} select_vco windows")

    # wakes, with the check count in fb rises
    powerdown = results["mode_powerdown"]["figures"]
    for wake in ("first_wake", "second_wake"):
        check = powerdown.get(wake) or {}
        if check.get("count") is not None:
            print(f"{wake}_check_count = {check['count']}")
        if check.get("search_codes"):
            print(f"# {wake} searched codes {', '.join(str(code) for code in check['search_codes'])}")
        locked = (powerdown.get(f"{wake}_lock") or {}).get("locked_s")
        if locked is not None:
            print(f"{wake}_locked_us = {locked * 1e6:.3f}")

    # model.control against the RTL, in cycles
    lockstep = results["lockstep"]["figures"]
    print(f"# lockstep states reached: {', '.join(lockstep['states'])}")
    print(f"lockstep_cycles = {lockstep['cycles']}")
    print(f"lockstep_differences = {sum(lockstep['differences'].values())}")


def spine_figures(results):
    """(label, figures) of each spine judged in the mode cases."""
    found = []
    for case in ("mode_ratio", "mode_ratio_write", "mode_band_override", "mode_bypass", "mode_powerdown",
                 "mode_random_writes"):
        for name, figures in results[case]["figures"].items():
            if name.endswith("spine"):
                found.append((f"{case}_{name[:-len('_spine')] if name != 'spine' else 'whole'}", figures))
            elif isinstance(figures, dict) and isinstance(figures.get("spine"), dict):
                found.append((f"{case}_{name}", figures["spine"]))
    return found


# entry points
def cpu_seconds():
    """CPU time of this process and of the simulators that it has waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def reset_command():
    folder = work_folder("logic_reset")
    unknown = run_reset(folder)
    for name in unknown:
        print(f"# unknown after reset: {name}")
    print(f"unknown_outputs = {len(unknown)}")


def bench_command():
    from benches.fit import fit_corner
    from benches.spice import corner_from_env

    folder = work_folder("logic")
    start = cpu_seconds()
    fit = fit_corner(corner_from_env(), folder / "fit")
    fitted = cpu_seconds()
    results = run_cases(fit, folder)
    failures = failed_checks(results)
    for case, check in failures:
        print(f"# failed {case}/{check['name']}: {check['detail']}")
    checks = sum(len(result["checks"]) for result in results.values())
    print(f"# {checks} checks in {len(results)} cases; CPU {fitted - start:.0f} s for the fit, "
          f"{cpu_seconds() - fitted:.0f} s for the cases")
    print_figures(results)
    print(f"failures = {len(failures)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.logic")
    parser.add_argument("command", choices=("reset", "bench"))
    arguments = parser.parse_args(argv)
    try:
        reset_command() if arguments.command == "reset" else bench_command()
    except (LogicError, subprocess.TimeoutExpired) as error:
        print(f"logic {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
