from pathlib import Path

import numpy as np
import pytest

from benches import mux_sync
from benches.mux_sync import (Run, bisect, check_frequency, fit_time_constant, read_run, resolved_points,
                              shortest_pulse, tap_frequency)
from benches.spice import SimulationError

CASES = Path(__file__).parent / "cases"
VDD = 1.2
DISTANCES = [10 ** (-12 - k / 2) for k in range(9)]


def square(t, period, high_share=0.5, start=0.0, ramp=20e-12):
    """A rail-to-rail clock rising at start + k period, with short ramps."""
    phase = np.mod(t - start, period)
    rise = np.clip(phase / ramp, 0, 1)
    fall = np.clip((phase - high_share * period) / ramp, 0, 1)
    return VDD * (rise - fall)


# time constant fit

@pytest.mark.parametrize("tau", [25e-12, 50e-12])
def test_known_time_constant(tau):
    delays = [300e-12 - tau * np.log(distance / 1e-12) for distance in DISTANCES]
    found, intercept, residual = fit_time_constant(DISTANCES, delays)
    assert found == pytest.approx(tau, rel=1e-6)
    assert intercept == pytest.approx(300e-12 + tau * np.log(1e-12), rel=1e-6)
    assert residual < 1e-15


def test_fit_reads_the_order_of_the_points_from_the_distances():
    delays = [300e-12 - 40e-12 * np.log(distance / 1e-12) for distance in DISTANCES]
    found, _, _ = fit_time_constant(DISTANCES[::-1], delays[::-1])
    assert found == pytest.approx(40e-12, rel=1e-6)


def test_delay_falling_towards_balance_fails():
    delays = [300e-12 + 40e-12 * np.log(distance / 1e-12) for distance in DISTANCES]
    with pytest.raises(ValueError, match="does not grow"):
        fit_time_constant(DISTANCES, delays)


@pytest.mark.parametrize("distances, delays", [
    ([1e-12, 1e-13], [300e-12, 350e-12]),
    ([1e-12, 1e-13, 1e-14], [300e-12, 350e-12]),
    ([1e-12, -1e-13, 1e-14], [300e-12, 350e-12, 400e-12]),
    ([1e-12, 1e-13, 1e-13], [300e-12, 350e-12, 400e-12]),
    ([1e-12, 1e-13, 1e-14], [300e-12, float("nan"), 400e-12]),
])
def test_bad_fit_input_fails(distances, delays):
    with pytest.raises(ValueError):
        fit_time_constant(distances, delays)


def test_resolved_points_stop_at_the_first_forced_delay():
    delays = [300e-12, 400e-12, 500e-12, 850e-12, 700e-12]
    distances, kept = resolved_points(DISTANCES, delays, 800e-12, 3)
    assert distances == DISTANCES[:3]
    assert kept == delays[:3]


def test_too_few_resolved_points_fail():
    with pytest.raises(SimulationError, match="2 delays"):
        resolved_points(DISTANCES, [300e-12, 400e-12, 900e-12], 800e-12, 4)


# bisection

def balanced_at(balance, log):
    def run(drop):
        log.append(drop)
        return Run(drop, drop < balance, {})
    return run


@pytest.mark.parametrize("balance", [-106.7e-12, 151.3e-12])
def test_bisection_closes_on_the_balance_point(balance):
    log = []
    early, late = bisect(balanced_at(balance, log), -250e-12, 200e-12, 20)
    assert early.early and not late.early
    assert early.drop < balance < late.drop
    assert late.drop - early.drop == pytest.approx(450e-12 / 2 ** 20, rel=1e-9)
    assert log[:2] == [-250e-12, 200e-12]
    assert len(log) == 22


@pytest.mark.parametrize("balance", [-300e-12, 250e-12])
def test_bracket_without_the_balance_point_fails(balance):
    with pytest.raises(SimulationError, match="no balance point"):
        bisect(balanced_at(balance, []), -250e-12, 200e-12, 20)


def test_swapped_outcome_fails():
    def run(drop):
        return Run(drop, drop > 0, {})
    with pytest.raises(SimulationError, match="no balance point"):
        bisect(run, -250e-12, 200e-12, 20)


def test_bisection_stops_when_the_bracket_cannot_be_split():
    log = []
    early, late = bisect(balanced_at(5.0e-9 + 1e-13, log), 4.9e-9, 5.1e-9, 500)
    assert len(log) < 100
    assert late.drop - early.drop < 1e-23


def test_empty_bracket_fails():
    with pytest.raises(ValueError):
        bisect(balanced_at(0.0, []), 1e-12, -1e-12, 10)


# pulses and frequency

@pytest.mark.parametrize("widths, width, high", [
    ([0.5e-9, 0.5e-9, 0.11e-9, 0.5e-9, 0.3e-9, 0.5e-9], 0.11e-9, 1),
    ([0.5e-9, 0.5e-9, 0.3e-9, 0.5e-9, 0.11e-9, 0.5e-9], 0.11e-9, 1),
    ([0.5e-9, 0.2e-9, 0.5e-9, 0.3e-9, 0.5e-9, 0.5e-9], 0.2e-9, 0),
    ([0.5e-9, 0.3e-9, 0.5e-9, 0.2e-9, 0.5e-9, 0.5e-9], 0.2e-9, 0),
])
def test_shortest_pulse(widths, width, high):
    t = np.arange(0, 5e-9, 1e-12)
    edges = 0.5e-9 + np.concatenate(([0.0], np.cumsum(widths)))
    level = np.zeros_like(t)
    for index, edge in enumerate(edges):
        level += (1 if index % 2 == 0 else -1) * VDD * np.clip((t - edge) / 20e-12 + 0.5, 0, 1)
    found, found_high = shortest_pulse(t, level, VDD / 2, 0.0)
    assert found == pytest.approx(width, abs=1e-13)
    assert found_high == high


def test_pulses_before_the_start_are_left_out():
    t = np.arange(0, 4e-9, 1e-12)
    level = square(t, 1e-9, high_share=0.2, start=0.1e-9)
    level[t > 2.0e-9] = square(t[t > 2.0e-9], 1e-9, start=0.1e-9)
    found, _ = shortest_pulse(t, level, VDD / 2, 1.95e-9)
    assert found == pytest.approx(0.5e-9, abs=1e-12)


@pytest.mark.parametrize("period", [1e-9, 1.25e-9])
def test_tap_frequency(period):
    t = np.arange(0, 12e-9, 1e-12)
    waves = {"time": t, "v(tap)": square(t, period, start=0.05e-9)}
    assert tap_frequency(waves, VDD, 1e-9, 11e-9) == pytest.approx(1 / period, rel=1e-4)


def test_frequency_check():
    check_frequency(1.009e9, "ring")
    with pytest.raises(SimulationError, match="1%"):
        check_frequency(0.989e9, "ring")
    with pytest.raises(SimulationError):
        check_frequency(1.011e9, "ring")


def test_too_few_tap_edges_fail():
    t = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(SimulationError, match="at least 6"):
        tap_frequency({"time": t, "v(tap)": square(t, 1e-9)}, VDD, 0, 3e-9)


# runs read back

def test_missing_run_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        read_run(tmp_path / "chain.dat")


def test_garbled_run_fails():
    with pytest.raises(SimulationError, match="garbled"):
        read_run(CASES / "mux_sync_garbled.dat")


def test_run_with_a_nan_fails(tmp_path):
    path = tmp_path / "chain.dat"
    header = " time " + " ".join(mux_sync.SAVED)
    rows = np.zeros((3, len(mux_sync.SAVED) + 1))
    rows[:, 0] = [0, 1e-12, 2e-12]
    rows[1, 2] = np.nan
    np.savetxt(path, rows, header=header, comments="")
    with pytest.raises(SimulationError, match="not numbers"):
        read_run(path)


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SimulationError, match="not run by signoff"):
        mux_sync.main([])
