import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from benches import fit
from model.parameters import FitError
from model.timestep import TimeStepLoop
from benches.spice import SimulationError
from tests.synthetic import typical_fit

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2


def grid(stop, step, seed=1, start=0.0):
    """Uneven steps between 0.5 and 1.5 times step, as a simulator takes them."""
    steps = step * np.random.default_rng(seed).uniform(0.5, 1.5, int((stop - start) / step * 2) + 10)
    t = start + np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def square(t, period, delay=0.0, edge=20e-12, duty=0.5):
    """A clock from 0 to VDD with linear edges, rising at delay plus whole periods."""
    phase = np.mod(t - delay + edge / 2, period) - edge / 2
    rise = np.clip(phase / edge + 0.5, 0, 1)
    fall = np.clip((duty * period - phase) / edge + 0.5, 0, 1)
    return VDD * np.minimum(rise, fall) * (t >= delay - edge / 2)


# ring frequency

@pytest.mark.parametrize("start", [0.15, 0.75])
def test_ring_frequency_after_the_skip_from_either_side(start):
    period = 1.1e-9
    t = grid(8e-9, period / 50)
    settled = 0.6 + 0.5 * np.sin(2 * np.pi * (t - 0.3e-9) / period)
    v = np.where(t < 0.3e-9, start, settled)
    hz, steps = fit.ring_frequency(t, v, 0.6)
    assert hz == pytest.approx(1 / period, rel=2e-4)
    assert 40 <= steps <= 60


def test_ring_frequency_skips_the_start():
    # periods 20% short for the first 2 ns must not count
    t = grid(10e-9, 20e-12)
    phase = np.where(t < 2e-9, 1.2 * t / 1e-9, 2.4 + (t - 2e-9) / 1e-9)
    v = 0.6 + 0.5 * np.sin(2 * np.pi * phase)
    hz, _ = fit.ring_frequency(t, v, 0.6, after=2.5e-9)
    assert hz == pytest.approx(1e9, rel=2e-4)


def ring_file(path, period, step):
    t = grid(8e-9, step)
    ring = 0.6 + 0.5 * np.sin(2 * np.pi * t / period)
    columns = [t, ring, ring, ring, np.zeros_like(t)]
    lines = ["time v(xchain.ring_out) v(xchain.tap) v(xchain.prescaled) v(fb)"]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def test_ring_periods_keep_the_run_order(tmp_path):
    # a slow ring on fine steps first, a fast one on coarse steps second
    ring_file(tmp_path / "ring_0.dat", 1.25e-9, 10e-12)
    ring_file(tmp_path / "ring_1.dat", 0.8e-9, 20e-12)
    frequencies, fewest = fit.ring_periods(tmp_path, "ring", 2, VDD)
    assert frequencies == pytest.approx([0.8e9, 1.25e9], rel=2e-4)
    # one period of uneven steps: about 125 and 40
    assert 100 <= fewest[0] <= 150 and 30 <= fewest[1] <= 50


def test_ring_periods_fail_on_a_missing_run(tmp_path):
    ring_file(tmp_path / "ring_0.dat", 1e-9, 20e-12)
    with pytest.raises(SimulationError):
        fit.ring_periods(tmp_path, "ring", 2, VDD)


def test_ring_frequency_needs_enough_crossings():
    t = grid(3.5e-9, 20e-12)
    v = 0.6 + 0.5 * np.sin(2 * np.pi * t / 1e-9)
    with pytest.raises(FitError):
        fit.ring_frequency(t, v, 0.6, after=2.5e-9)


def test_ring_frequency_refuses_garbled_waves():
    t = grid(8e-9, 20e-12)
    v = 0.6 + 0.5 * np.sin(2 * np.pi * t / 1e-9)
    broken = v.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        fit.ring_frequency(t, broken, 0.6)
    with pytest.raises(ValueError):
        fit.ring_frequency(t[:-1], v, 0.6)


# divider delay

def divider_waves(ratio, stages=(60e-12, 150e-12, 190e-12), period=1e-9, stop=45e-9):
    """Ring, tap, prescaler and fb rising edges each a stage after the edge of the one before."""
    t = grid(stop, period / 100, seed=4)
    ring = square(t, period, delay=0.5e-9)
    tap = square(t, period, delay=0.5e-9 + stages[0])
    prescaled = square(t, 2 * period, delay=0.5e-9 + stages[0] + stages[1])
    fb = square(t, ratio * period, delay=0.5e-9 + 4 * period + sum(stages), duty=0.4)
    return t, ring, tap, prescaled, fb


def test_divider_delay_adds_the_stages():
    t, ring, tap, prescaled, fb = divider_waves(20)
    assert fit.divider_delay(t, ring, tap, prescaled, fb, VDD / 2) == pytest.approx(400e-12, abs=2e-12)


def test_divider_delay_longer_than_a_ring_period():
    stages = (80e-12, 700e-12, 600e-12)
    t, ring, tap, prescaled, fb = divider_waves(20, stages, period=0.8e-9)
    delay = fit.divider_delay(t, ring, tap, prescaled, fb, VDD / 2)
    assert delay == pytest.approx(sum(stages), abs=2e-12)


def test_divider_delay_refuses_a_wrong_count():
    t, ring, tap, prescaled, fb = divider_waves(22)
    with pytest.raises(FitError):
        fit.divider_delay(t, ring, tap, prescaled, fb, VDD / 2)


def test_divider_delay_needs_every_edge():
    t, ring, tap, prescaled, fb = divider_waves(20)
    with pytest.raises(FitError):
        fit.divider_delay(t, ring, tap, prescaled, np.zeros_like(t), VDD / 2)
    late = square(t, 2e-9, delay=40e-9)
    with pytest.raises(FitError):
        fit.divider_delay(t, ring, tap, late, fb, VDD / 2)


# divider release

def release_waves(release, fall=50e-12):
    """Ring at 1 GHz rising at 0.5 ns plus whole periods, with tap, prescaler and fb behind it as in
    divider_waves, fb rising once behind the ring edge at 14.5 ns; divider_reset crosses mid-rail at release."""
    stages = (60e-12, 150e-12, 190e-12)
    t = grid(30e-9, 10e-12, seed=5)
    ring = square(t, 1e-9, delay=0.5e-9)
    tap = square(t, 1e-9, delay=0.5e-9 + stages[0])
    prescaled = square(t, 2e-9, delay=0.5e-9 + stages[0] + stages[1])
    fb = square(t, 20e-9, delay=14.5e-9 + sum(stages), duty=0.4)
    reset = VDD * np.clip((release - t) / fall + 0.5, 0, 1)
    return t, reset, ring, tap, prescaled, fb


@pytest.mark.parametrize("release, cycles", [(10.3e-9, 4.2), (12.9e-9, 1.6)])
def test_release_cycles_count_from_the_pin_to_the_edge_behind_fb(release, cycles):
    # the period that holds the release counts for its part after the release
    waves = release_waves(release)
    assert fit.release_cycles(*waves, VDD / 2) == pytest.approx(cycles, abs=2e-3)


def test_release_cycles_take_the_mid_rail_crossing_of_a_slow_reset():
    waves = release_waves(10.3e-9, fall=400e-12)
    assert fit.release_cycles(*waves, VDD / 2) == pytest.approx(4.2, abs=2e-3)


def test_release_cycles_refuse_a_reset_that_does_not_fall_once():
    t, reset, *stages = release_waves(10.3e-9)
    held = np.full_like(t, VDD)
    pulsed = np.where((t > 5e-9) & (t < 6e-9), 0.0, reset)
    low = VDD - reset
    for wrong in (held, pulsed, low, np.zeros_like(t)):
        with pytest.raises(FitError):
            fit.release_cycles(t, wrong, *stages, VDD / 2)


@pytest.mark.parametrize("release", [14.6e-9, 15.5e-9])
def test_release_cycles_refuse_an_fb_rise_counted_before_the_release(release):
    # released after the ring edge behind fb's rise, and after the rise itself
    with pytest.raises(FitError):
        fit.release_cycles(*release_waves(release), VDD / 2)


def test_release_cycles_need_every_edge():
    t, reset, ring, tap, prescaled, fb = release_waves(10.3e-9)
    with pytest.raises(FitError):
        fit.release_cycles(t, reset, ring, tap, prescaled, np.zeros_like(t), VDD / 2)
    with pytest.raises(FitError):
        fit.release_cycles(t, reset, ring, tap, np.zeros_like(t), fb, VDD / 2)


def test_lock_run_keeps_the_divider_reset_pin(tmp_path):
    corner = {"vdd": VDD}
    point = [(4, 0.6, 25.0, "1e9", 1.0, 28)]
    lock = fit.ring_runs(corner, point, "ring_lock", probes=fit.LOCK_PROBES)
    assert ("wrdata ring_lock_0.dat v(xchain.ring_out) v(xchain.tap) v(xchain.prescaled) v(fb) "
            "v(divider_reset)\n") in lock
    assert "v(divider_reset)" not in fit.ring_runs(corner, point, "ring")

    # a run saved without the pin fails
    ring_file(tmp_path / "ring_lock_0.dat", 1e-9, 20e-12)
    assert set(fit.read_ring(tmp_path, "ring_lock", 0)) == {"time", *fit.RING_PROBES}
    with pytest.raises(SimulationError):
        fit.read_ring(tmp_path, "ring_lock", 0, fit.LOCK_PROBES)


# phase detector and pump

DELAYS = [-300e-12, -20e-12, 0.0, 15e-12, 250e-12]


def detector_waves(delays, period=20e-9, first=2e-9):
    t = grid(first + len(delays) * period, 10e-12, seed=5)
    ref = square(t, period, delay=first)
    fb = np.zeros_like(t)
    for cycle, delay in enumerate(delays):
        start = first + cycle * period
        window = (t >= start - period / 4) & (t < start + 3 * period / 4)
        fb[window] = square(t[window], period, delay=start + delay)
    return t, ref, fb


def test_edge_delays_with_sign():
    t, ref, fb = detector_waves(DELAYS)
    references, delays = fit.edge_delays(t, ref, fb, VDD / 2)
    assert references[0] == pytest.approx(2e-9, abs=1e-12)
    assert delays == pytest.approx(DELAYS, abs=1e-12)
    _, swapped = fit.edge_delays(t, fb, ref, VDD / 2)
    assert swapped == pytest.approx([-delay for delay in DELAYS], abs=1e-12)


def test_edge_delays_refuse_a_missing_edge():
    t, ref, fb = detector_waves(DELAYS)
    fb[(t > 40e-9) & (t < 60e-9)] = 0.0
    with pytest.raises(FitError):
        fit.edge_delays(t, ref, fb, VDD / 2)
    with pytest.raises(FitError):
        fit.edge_delays(t, ref, np.zeros_like(t), VDD / 2)


def pump_current(t, edges, widths, amplitude, leakage, ramp=10e-12):
    """Pulses of amplitude for each width after its edge, negative widths pulling down, over a steady leakage.

    Each pulse ramps linearly over ramp about its ends, so that its charge is amplitude times width.
    """
    current = np.full_like(t, leakage)
    for edge, width in zip(edges, widths):
        rise = np.clip((t - edge) / ramp + 0.5, 0, 1)
        fall = np.clip((edge + abs(width) - t) / ramp + 0.5, 0, 1)
        current += np.sign(width) * amplitude * np.minimum(rise, fall)
    return current


def test_cycle_charges_per_cycle():
    period, ramp = 20e-9, 10e-12
    edges = 7e-9 + period * np.arange(4)
    widths = np.array([0.3e-9, -0.4e-9, 0.3e-9, 0.0])
    ends = edges + np.abs(widths)
    kinks = np.concatenate([edges - ramp / 2, edges + ramp / 2, ends - ramp / 2, ends + ramp / 2])
    t = np.union1d(grid(90e-9, 20e-12, seed=6), kinks)
    current = pump_current(t, edges, widths, 25e-6, -1e-9, ramp)
    charge = fit.cycle_charges(t, current, edges - 5e-9)
    expected = 25e-6 * widths - 1e-9 * period
    assert charge == pytest.approx(expected, abs=1e-20)


def test_cycle_charges_refuse_windows_outside_or_bad_current():
    t = grid(50e-9, 20e-12)
    current = np.full_like(t, 1e-6)
    with pytest.raises(FitError):
        fit.cycle_charges(t, current, [40e-9])
    with pytest.raises(FitError):
        fit.cycle_charges(t, current, [-1e-9])
    current[5] = np.inf
    with pytest.raises(FitError):
        fit.cycle_charges(t, current, [10e-9])
    with pytest.raises(FitError):
        fit.cycle_charges(t[:-1], current, [10e-9])


# loop filter

def filter_response(resistance, c1, c2, frequency):
    s = 2j * np.pi * frequency
    transfer = 1 / (1 + s * resistance * c1)
    return s * c2 + s * c1 * transfer, transfer


def test_filter_parts_from_the_response():
    frequency = np.logspace(5, 7, 11)
    admittance, transfer = filter_response(14e3, 24e-12, 1.2e-12, frequency)
    resistance, c1, c2 = fit.filter_parts(frequency, admittance, transfer)
    assert resistance == pytest.approx(14e3, rel=1e-9)
    assert c1 == pytest.approx(24e-12, rel=1e-9)
    assert c2 == pytest.approx(1.2e-12, rel=1e-9)


def test_filter_parts_tell_c1_from_c2():
    frequency = np.logspace(5, 7, 11)
    admittance, transfer = filter_response(7e3, 1.2e-12, 24e-12, frequency)
    resistance, c1, c2 = fit.filter_parts(frequency, admittance, transfer)
    assert (resistance, c1, c2) == pytest.approx((7e3, 1.2e-12, 24e-12), rel=1e-9)


def test_filter_parts_refuse_garbled_responses():
    frequency = np.logspace(5, 7, 11)
    admittance, transfer = filter_response(14e3, 24e-12, 1.2e-12, frequency)
    with pytest.raises(FitError):
        fit.filter_parts(frequency[:-1], admittance, transfer)
    with pytest.raises(FitError):
        fit.filter_parts(frequency, admittance, np.conj(transfer))
    admittance[3] = np.nan
    with pytest.raises(FitError):
        fit.filter_parts(frequency, admittance, transfer)


# preset settling

@pytest.mark.parametrize("start", [0.24, 0.9])
def test_settling_from_either_side(start):
    t = 1e-9 + 20e-9 * np.arange(2, 8)
    v = 0.597 + (start - 0.597) * np.exp(-t / 420e-9)
    final, tau = fit.settling(t, v)
    assert final == pytest.approx(0.597, abs=1e-6)
    assert tau == pytest.approx(420e-9, rel=1e-4)


def test_settling_refuses_flat_short_or_other_shapes():
    t = 20e-9 * np.arange(6)
    with pytest.raises(FitError):
        fit.settling(t, np.full(6, 0.6))
    with pytest.raises(FitError):
        fit.settling(t[:3], [0.2, 0.3, 0.35])
    with pytest.raises(FitError):
        fit.settling(t, [0.2, 0.4, 0.5, 0.4, 0.2, 0.1])
    with pytest.raises(FitError):
        fit.settling(t, [0.2, 0.4, np.nan, 0.5, 0.52, 0.53])


# files and netlists

def test_read_nodes_keeps_circuit_nodes():
    nodes = fit.read_nodes(CASES / "operating_point.txt")
    assert nodes == {"band0": 0.0, "vdd": 1.2, "xchain.xbias.core_n": pytest.approx(0.2306063433),
                     "xchain.xring.xc0_a.1": pytest.approx(0.54719105977)}
    assert ".nodeset v(xchain.xbias.core_n)=0.2306063433\n" in fit.nodeset(nodes)


def test_read_nodes_refuses_missing_or_garbled_files(tmp_path):
    with pytest.raises(SimulationError):
        fit.read_nodes(tmp_path / "none.txt")
    (tmp_path / "empty.txt").write_text("No. of Data Rows : 1\n")
    with pytest.raises(SimulationError):
        fit.read_nodes(tmp_path / "empty.txt")
    (tmp_path / "bad.txt").write_text("vdd = 1.2\nvctrl = garbled\n")
    with pytest.raises(SimulationError):
        fit.read_nodes(tmp_path / "bad.txt")


def static_file(path, up, down, vdd=VDD):
    hold = np.linspace(0.2, 0.8, len(up)) * vdd
    rows = [[0.0, h, i] for h, i in zip(hold, up)] + [[vdd, h, -i] for h, i in zip(hold, down)]
    taps = [0.5 * vdd, 0.2 * vdd, 0.35 * vdd, 0.65 * vdd, 0.8 * vdd]
    names = ["v(select)", "v(hold)", "i(vhold)", "v(xstatic.vmid)"] + [
        f"v(xstatic.xwindow.tap{tap})" for tap in (20, 35, 65, 80)]
    lines = [" ".join(["v-sweep"] + names)]
    lines += [" ".join(f"{value:.10e}" for value in [row[1]] + row + taps) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return names


def test_read_static_splits_up_and_down(tmp_path):
    up, down = [25.1e-6, 25.0e-6, 24.6e-6], [25.2e-6, 25.3e-6, 24.8e-6]
    names = static_file(tmp_path / "static.dat", up, down)
    points, up_a, down_a, window, vmid = fit.read_static(tmp_path / "static.dat", names, VDD)
    assert points == pytest.approx([0.24, 0.6, 0.96])
    assert up_a == pytest.approx(up)
    assert down_a == pytest.approx(down)
    assert window == pytest.approx({"outer_low": 0.24, "inner_low": 0.42, "inner_high": 0.78,
                                    "outer_high": 0.96})
    assert vmid == pytest.approx(0.6)


def test_read_static_refuses_bad_sweeps(tmp_path):
    names = static_file(tmp_path / "static.dat", [25e-6] * 3, [25e-6] * 3)
    with pytest.raises(SimulationError):
        fit.read_static(tmp_path / "none.dat", names, VDD)
    with pytest.raises(SimulationError):
        fit.read_static(tmp_path / "static.dat", names + ["v(missing)"], VDD)
    lines = (tmp_path / "static.dat").read_text().splitlines()
    (tmp_path / "short.dat").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(SimulationError):
        fit.read_static(tmp_path / "short.dat", names, VDD)


def test_top_level_part_keeps_cells_loads_and_cuts():
    part = fit.top_level_part("bench_part", ("bias", "charge_pump"), ("vdd", "vss", "enable", "ref", "pump_out"),
                              rename={"xpump": {"vctrl": "pump_out"}}, path=CASES / "top_level.spice")
    lines = part.splitlines()
    assert lines[0] == ".subckt bench_part vdd vss enable ref pump_out"
    assert "xbias vdd vss enable ibias bias" in lines
    assert "xpump vdd vss ibias ref fb pump_out charge_pump" in lines
    assert "xw_ref ref vss cparasitic c=10f" in lines
    assert not any(line.startswith(("xring", "xw_vctrl", "xw_out")) for line in lines)
    assert lines[-1] == ".ends bench_part"


def test_top_level_part_refuses_missing_cells_ports_and_files(tmp_path):
    path = CASES / "top_level.spice"
    with pytest.raises(FitError):
        fit.top_level_part("part", ("bias", "divider"), ("vdd", "vss"), path=path)
    with pytest.raises(FitError):
        fit.top_level_part("part", ("bias",), ("vdd", "vss", "vctrl"), path=path)
    (tmp_path / "other.spice").write_text(".subckt other a b\nr1 a b 1k\n.ends other\n")
    with pytest.raises(FitError):
        fit.top_level_part("part", ("bias",), ("vdd", "vss"), path=tmp_path / "other.spice")
    (tmp_path / "odd.spice").write_text(".subckt gyrex_analog a b\nr1 a b 1k\n.ends gyrex_analog\n")
    with pytest.raises(FitError):
        fit.top_level_part("part", ("bias",), ("vdd", "vss"), path=tmp_path / "odd.spice")
    with pytest.raises(OSError):
        fit.top_level_part("part", ("bias",), ("vdd", "vss"), path=tmp_path / "none.spice")


def test_the_project_top_level_gives_every_bench_part():
    ring = fit.top_level_part("fit_ring", fit.RING_CELLS, fit.RING_PORTS, rename={"xring": {"enable": "ring_enable"}})
    assert "xring vdd vss ring_enable pbias nbias band2 band1 band0 ring_out ring_core" in ring
    assert "xw_ring ring_out vss cparasitic" in ring
    detector = fit.top_level_part("fit_detector", fit.DETECTOR_CELLS, fit.DETECTOR_PORTS,
                                  rename={"xpump": {"vctrl": "pump_vctrl"}, "xwindow": {"vcap": "window_vcap"}})
    assert " pump_vctrl charge_pump" in detector and " window_vcap vmid " in detector


def test_delayed_clock_places_each_fb_edge():
    delays = [0.0, -100e-12, 250e-12]
    text = fit.delayed_clock(VDD, delays, ramp=200e-12)
    values = [float(word) for word in text[4:-1].split()]
    times, levels = np.array(values[::2]), np.array(values[1::2])
    assert np.all(np.diff(times) >= 0)
    up = np.flatnonzero((levels[1:] > 0) & (levels[:-1] == 0))
    expected = fit.FIRST_EDGE + fit.PERIOD * np.arange(3) + delays
    assert (times[up] + times[up + 1]) / 2 == pytest.approx(expected, abs=1e-15)
    assert times[up + 1] - times[up] == pytest.approx([200e-12] * 3, abs=1e-15)


# report

def test_figures_of_a_known_fit():
    loop = typical_fit(pump_a=25e-6, offset_s=12e-12)
    loop.source.update({"lock_code": 4, "lock_v": 0.6})
    figures = fit.figures(loop)
    assert figures["ring_mhz_mid"] == pytest.approx(998.5)
    assert figures["kvco_mhz_per_v"] == pytest.approx(0.82 * 998.5, rel=1e-3)
    assert figures["detector_gain_ua"] == pytest.approx(25.0)
    assert figures["static_offset_ps"] == pytest.approx(12.0)
    assert figures["drift_hot_ppm_per_k"] == pytest.approx(-200.0, rel=0.01)
    assert figures["c1_pf"] == pytest.approx(24.0)
    assert figures["divider_release_cycles"] == pytest.approx(2.0)


def test_main_fails_outside_signoff():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "benches.fit"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "not run by signoff" in result.stderr


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_code_in_either_order(order):
    hz = [1.30e9, 1.17e9, 1.06e9, 0.98e9, 0.90e9, 0.83e9, 0.77e9, 0.72e9][::order]
    assert fit.nearest_code(hz, 1e9) == (3 if order == 1 else 4)


def test_nearest_code_refuses_a_short_or_garbled_column():
    with pytest.raises(FitError):
        fit.nearest_code([1.0e9] * 7, 1e9)
    with pytest.raises(FitError):
        fit.nearest_code([1.0e9] * 7 + [float("nan")], 1e9)


def lock_code_fit(code):
    """The synthetic fit cut down to one code, as the loop bench's fit keeps it."""
    whole = typical_fit()
    ring = [[table[code]] for table in whole.ring_hz]
    return whole, replace(whole, ring_hz=ring, ring_codes=[code])


def test_a_fit_of_one_code_reads_that_code_alone():
    whole, single = lock_code_fit(3)
    assert single.ring_frequency(3, 0.55) == pytest.approx(whole.ring_frequency(3, 0.55), rel=1e-12)
    assert single.ring_gain(3, 0.7, -40.0) == pytest.approx(whole.ring_gain(3, 0.7, -40.0), rel=1e-12)
    for other in (2, 4):
        with pytest.raises(FitError):
            single.ring_frequency(other, 0.6)


def test_the_time_step_loop_runs_on_a_fit_of_one_code():
    whole, single = lock_code_fit(3)
    runs = []
    for each in (whole, single):
        loop = TimeStepLoop(each, ratio=20, band=3)
        loop.enable = True
        runs.append([loop.step().start_s for _ in range(5)] + [loop.vctrl])
    assert runs[1] == pytest.approx(runs[0], rel=1e-12)
    loop = TimeStepLoop(single, ratio=20, band=4)
    loop.enable = True
    with pytest.raises(FitError):
        loop.step()


@pytest.mark.parametrize("codes", [[], [3, 2], [3, 3], [8], [0, 1]])
def test_a_fit_refuses_codes_that_do_not_match_its_table(codes):
    whole = typical_fit()
    ring = [[table[0]] for table in whole.ring_hz]
    with pytest.raises(FitError):
        replace(whole, ring_hz=ring, ring_codes=codes)


@pytest.mark.parametrize("cycles", [-0.1, 16.0, 40.0, float("nan"), float("inf")])
def test_a_fit_refuses_a_release_count_outside_zero_to_the_smallest_n(cycles):
    with pytest.raises(FitError, match="divider_release_cycles"):
        replace(typical_fit(), divider_release_cycles=cycles)


@pytest.mark.parametrize("cycles", [0.0, 15.99])
def test_a_fit_takes_a_release_count_from_zero_to_under_the_smallest_n(cycles):
    assert replace(typical_fit(), divider_release_cycles=cycles).divider_release_cycles == cycles


def sweep_file(path, temps):
    lines = ["temp-sweep vdd xchain.core n.xchain.xm1.nsg13_lv_nmos#gp vsupply#branch"]
    lines += [f"{temp:.8e} 1.14 {0.3 + 0.001 * temp:.8e} 0.2 -1e-3" for temp in temps]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("temp", [95, 110])
def test_read_sweep_takes_the_point_at_its_temperature(tmp_path, temp):
    sweep_file(tmp_path / "sweep.dat", [125, 110, 95])
    assert fit.read_sweep(tmp_path / "sweep.dat", temp) == pytest.approx({"vdd": 1.14,
                                                                          "xchain.core": 0.3 + 0.001 * temp})


@pytest.mark.parametrize("start, temps, ends", [(125.0, [-40.0, 25.0], [-40.0]), (-40.0, [25.0, 125.0], [125.0]),
                                                (25.0, [-40.0, 125.0], [-40.0, 125.0])])
def test_sweep_plan_shares_one_sweep_on_each_side(start, temps, ends):
    plan = fit.sweep_plan(start, temps, 2.5)
    assert [end for end, _, _ in plan] == ends
    assert sorted(temp for _, _, reached in plan for temp in reached) == sorted(temps)
    for end, step, reached in plan:
        assert 0 < abs(step) <= 2.5 and step * (end - start) > 0
        for temp in reached:
            assert (temp - start) / step == pytest.approx(round((temp - start) / step), abs=1e-9)


def test_sweep_plan_gives_an_awkward_temperature_its_own_sweep():
    plan = fit.sweep_plan(0.0, [10.0, 10.0 * 2 ** 0.5], 2.5)
    assert sorted(temp for _, _, reached in plan for temp in reached) == pytest.approx([10.0, 10.0 * 2 ** 0.5])
    assert len(plan) == 2


def test_sweep_plan_refuses_its_own_start_or_a_bad_step():
    with pytest.raises(ValueError):
        fit.sweep_plan(25.0, [25.0, 125.0], 2.5)
    with pytest.raises(ValueError):
        fit.sweep_plan(25.0, [125.0], 0)


def test_read_sweep_refuses_short_missing_or_garbled_sweeps(tmp_path):
    sweep_file(tmp_path / "sweep.dat", [125, 110, 95])
    with pytest.raises(SimulationError):
        fit.read_sweep(tmp_path / "sweep.dat", 80)
    with pytest.raises(SimulationError):
        fit.read_sweep(tmp_path / "none.dat", 95)
    (tmp_path / "bad.dat").write_text("temp-sweep vdd\n125 1.14 7\n")
    with pytest.raises(SimulationError):
        fit.read_sweep(tmp_path / "bad.dat", 125)
    (tmp_path / "other.dat").write_text("v-sweep vdd\n125 1.14\n")
    with pytest.raises(SimulationError):
        fit.read_sweep(tmp_path / "other.dat", 125)


def test_read_filter_from_the_ac_file(tmp_path):
    frequency = np.logspace(5, 7, 11)
    admittance, transfer = filter_response(14e3, 24e-12, 1.2e-12, frequency)
    columns = [frequency, admittance.real, admittance.imag, transfer.real, transfer.imag]
    lines = ["hertz admittance_re admittance_im transfer_re transfer_im"]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    (tmp_path / "filter.dat").write_text("\n".join(lines) + "\n")
    assert fit.read_filter(tmp_path / "filter.dat") == pytest.approx((14e3, 24e-12, 1.2e-12), rel=1e-9)
    with pytest.raises(SimulationError):
        fit.read_filter(tmp_path / "none.dat")
    (tmp_path / "short.dat").write_text("\n".join(lines[:3]).replace("transfer_im", "other") + "\n")
    with pytest.raises(SimulationError):
        fit.read_filter(tmp_path / "short.dat")
    (tmp_path / "bad.dat").write_text(lines[0] + "\n1 2 3\n4 5 6 7 8\n")
    with pytest.raises(SimulationError):
        fit.read_filter(tmp_path / "bad.dat")


def test_ring_deck_for_the_loop_bench_carries_the_top_level_loads():
    corner = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.2}
    deck = fit.ring_deck(corner, [(4, 0.6), (3, 0.6)])
    assert "xw_ring ring_out vss cparasitic c=5f" in deck
    assert "xw_tap tap vss cparasitic c=15f" in deck
    assert f"pwl(0 1.2 {fit.LATENCY_RELEASE} 1.2" in deck
    assert deck.count(fit.SHUNT) == 1
    assert deck.count("gyrex_ring code=") == 2
    assert "alter vband2 dc = 1.2\nalter vband1 dc = 0.0\nalter vband0 dc = 0.0\nalter vset dc = 0.6" in deck


@pytest.mark.parametrize("edge", [30e-12, 190e-12])
def test_rise_time_of_the_last_edge(edge):
    t = grid(6e-9, 5e-12, seed=7)
    v = square(t, 4e-9, delay=1e-9, edge=edge / 0.6, duty=0.3)
    assert fit.rise_time(t, v, VDD) == pytest.approx(edge, abs=1e-12)
    with pytest.raises(FitError):
        fit.rise_time(t, np.zeros_like(t), VDD)
    with pytest.raises(FitError):
        fit.rise_time(t, np.where(t < 1e-9, 0.5, 1.2), VDD)
