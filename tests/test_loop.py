import numpy as np
import pytest

from model import loop
from model.spice import SimulationError, read_columns, tagged_values


def write(path, text):
    path.write_text(text)
    return path


def test_read_columns_drops_repeated_breakpoint(tmp_path):
    data = write(tmp_path / "a.dat", "time v(a) v(b)\n0 1 2\n1e-9 3 4\n1e-9 3 4\n2e-9 5 6\n")
    columns = read_columns(data, ["time", "v(b)"])
    assert list(columns["time"]) == [0, 1e-9, 2e-9]
    assert list(columns["v(b)"]) == [2, 4, 6]


@pytest.mark.parametrize("text", ["time v(a)\n0 1\n2e-9 3\n1e-9 4\n",
                                  "time v(a)\n0 1 7\n1e-9 2 8\n",
                                  "time v(a)\n0 1\n"])
def test_read_columns_refuses_garbled_files(tmp_path, text):
    with pytest.raises((SimulationError, ValueError)):
        read_columns(write(tmp_path / "a.dat", text), ["time", "v(a)"])


def test_read_columns_missing_file_or_column(tmp_path):
    with pytest.raises(SimulationError):
        read_columns(tmp_path / "none.dat", ["time"])
    data = write(tmp_path / "a.dat", "time v(a)\n0 1\n1e-9 2\n")
    with pytest.raises(SimulationError):
        read_columns(data, ["time", "v(b)"])


def test_tagged_values():
    log = "noise\ngyrex_ring code=3 hz=1.0e9\ngyrex_ring code=4 hz=9.5E+08\n"
    assert tagged_values(log, "gyrex_ring") == [{"code": 3, "hz": 1e9}, {"code": 4, "hz": 9.5e8}]
    with pytest.raises(SimulationError):
        tagged_values("gyrex_ring code=3 hz=$&frequency_3\n", "gyrex_ring")


def test_supply_power_averages_after_start():
    time = np.linspace(0, 2e-6, 2001)
    current = np.where(time < 1e-6, -5e-3, -2e-3)
    assert loop.supply_power(time, current, 1.2, 1e-6) == pytest.approx(2.4e-3, rel=1e-3)
    with pytest.raises(SimulationError):
        loop.supply_power(time, current, 1.2, 3e-6)


def test_model_trajectory_starts_at_the_planned_error_and_settles():
    from synthetic import typical_fit
    times, errors = loop.model_trajectory(typical_fit(), 4, 70)
    assert times[0] == 0 and times[1] == pytest.approx(20e-9)
    assert errors[0] == pytest.approx(loop.PHASE_ERROR, abs=2e-12)
    assert abs(errors[-1]) < 2e-12


def test_model_error_scores_its_own_trace_zero_and_a_doubled_gain_loop_high():
    from synthetic import typical_fit
    times, errors = loop.model_trajectory(typical_fit(), 4, 70)
    edges = times + 137e-9
    assert loop.model_error(typical_fit(), 4, edges, np.array(errors)) < 0.5
    doubled = typical_fit(pump_a=50e-6)
    assert loop.model_error(doubled, 4, edges, np.array(errors)) > 20
    with pytest.raises(SimulationError):
        loop.model_error(typical_fit(), 4, edges, np.array(errors) + 5.5e-9)


@pytest.mark.parametrize("first", [1.2e-9, -0.42e-9])
def test_model_trajectory_takes_the_measured_first_error(first):
    from synthetic import typical_fit
    times, errors = loop.model_trajectory(typical_fit(), 4, 70, first)
    assert errors[0] == pytest.approx(first, abs=2e-12)
    edges = times + 137e-9
    assert loop.model_error(typical_fit(), 4, edges, np.array(errors)) < 0.5


def test_model_trajectory_lets_preset_go_two_nanoseconds_after_the_first_edge():
    """vctrl starts on the preset voltage and vcap on the lock voltage. Let go PRESET_DELAY after the first edge,
    vctrl falls onto the joint level of the two capacitors with the filter's pole, and fb gains on the reference
    by the ring's excess over that, about 1.27 ns here; held a whole period it would gain about 1.9 ns."""
    from synthetic import typical_fit
    fit = typical_fit()
    code = 3
    lock_v = loop.lock_voltage(fit, code)
    _, errors = loop.model_trajectory(fit, code, 3, loop.PHASE_ERROR, lock_v)
    period = 1 / fit.reference_hz
    c1, c2 = fit.c1_f, fit.c2_f
    tau = fit.resistor_ohm * c1 * c2 / (c1 + c2)
    joint = (c2 * fit.preset_v + c1 * lock_v) / (c1 + c2)
    relative_gain = fit.ring_gain(code, lock_v) / fit.ring_frequency(code, lock_v)
    free = period - loop.PRESET_DELAY
    excess = ((fit.preset_v - lock_v) * loop.PRESET_DELAY + (fit.preset_v - joint) * tau * (1 - np.exp(-free / tau))
              + (joint - lock_v) * free)
    assert errors[1] - errors[0] == pytest.approx(-relative_gain * excess, rel=0.1)


def test_lock_voltage_and_start_voltage_on_the_synthetic_fit():
    from synthetic import typical_fit
    fit = typical_fit()
    lock_v = loop.lock_voltage(fit, 3)
    assert fit.ring_frequency(3, lock_v) == pytest.approx(loop.TARGET_HZ, rel=1e-5)
    assert lock_v < fit.preset_v
    start = loop.start_voltage(fit, lock_v, 120e-9)
    settled = fit.preset_v + (start - fit.preset_v) * np.exp(-120e-9 / fit.preset_tau_s)
    assert settled == pytest.approx(lock_v, abs=1e-6)
    assert start < lock_v
    with pytest.raises(SimulationError):
        loop.lock_voltage(typical_fit(gain_per_v=0.01), 0)


def test_loop_deck_shunts_every_node_and_starts_vctrl_and_vcap():
    corner = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.2}
    deck = loop.loop_deck(corner, 4, 1.7e-9, 0.55)
    assert deck.count(".options rshunt=1e12\n") == 1
    assert ".ic v(vctrl)=0.550000 v(vcap)=0.550000\n" in deck
