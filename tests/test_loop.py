import numpy as np
import pytest

from benches import loop
from benches.spice import SimulationError, read_columns, tagged_values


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
    times, errors = loop.model_trajectory(typical_fit(), 4, 70, step_edge=80)
    assert times[0] == 0 and times[1] == pytest.approx(20e-9)
    assert errors[0] == pytest.approx(loop.PHASE_ERROR, abs=2e-12)
    assert abs(errors[-1]) < 2e-12


@pytest.mark.parametrize("step", [0.4e-9, -0.25e-9])
def test_model_trajectory_stretches_one_period_and_decays(step):
    """The stretched period moves the edge error by minus the step at the next edge, and the loop pulls it back."""
    from synthetic import typical_fit
    edge = loop.STEP_EDGE
    times, errors = loop.model_trajectory(typical_fit(), 4, edge + 40, phase_step=step)
    periods = np.diff(times)
    assert periods[edge] == pytest.approx(20e-9 + step, abs=1e-15)
    assert np.delete(periods, edge) == pytest.approx(20e-9, abs=1e-15)
    assert errors[edge + 1] - errors[edge] == pytest.approx(-step, rel=0.05)
    assert abs(errors[-1]) < 0.05 * abs(step)
    with pytest.raises(ValueError):
        loop.model_trajectory(typical_fit(), 4, 10, step_edge=0)


def stepped_run(fit, cycles=loop.STEP_EDGE + 40, **keywords):
    times, errors = loop.model_trajectory(fit, 4, cycles, **keywords)
    return times + 137e-9, np.array(errors)


def test_model_error_scores_its_own_trace_zero_and_a_doubled_gain_loop_high():
    from synthetic import typical_fit
    edges, errors = stepped_run(typical_fit())
    assert loop.model_error(typical_fit(), 4, edges, errors) < 0.5
    doubled = typical_fit(pump_a=50e-6)
    assert loop.model_error(doubled, 4, edges, errors) > 20
    with pytest.raises(SimulationError):
        loop.model_error(typical_fit(), 4, edges, errors + 5.5e-9)


def test_model_error_reads_the_step_alone():
    """A start that the model misses by a factor of two changes nothing once the step's window begins."""
    from synthetic import typical_fit
    fit = typical_fit()
    edges, errors = stepped_run(fit)
    start = edges - edges[0] < (loop.STEP_EDGE + 1) / fit.reference_hz
    spoiled = np.where(start, 2 * errors, errors)
    spoiled[0] = errors[0]
    assert loop.model_error(fit, 4, edges, spoiled) < 0.5
    late = errors.copy()
    late[-5:] += 50e-12
    assert loop.model_error(fit, 4, edges, late) > 3


def test_model_error_needs_ten_periods_after_the_step():
    from synthetic import typical_fit
    edges, errors = stepped_run(typical_fit(), cycles=loop.STEP_EDGE + 8)
    with pytest.raises(SimulationError):
        loop.model_error(typical_fit(), 4, edges, errors)


@pytest.mark.parametrize("first", [1.2e-9, -0.42e-9])
def test_model_trajectory_takes_the_measured_first_error(first):
    from synthetic import typical_fit
    times, errors = loop.model_trajectory(typical_fit(), 4, loop.STEP_EDGE + 40, first)
    assert errors[0] == pytest.approx(first, abs=2e-12)
    edges = times + 137e-9
    assert loop.model_error(typical_fit(), 4, edges, np.array(errors)) < 0.5


def test_step_error_reads_the_jump_with_its_sign():
    from synthetic import typical_fit
    fit = typical_fit()
    for step in (0.4e-9, -0.3e-9):
        edges, errors = stepped_run(fit, phase_step=step)
        assert loop.step_error(fit, edges, errors, phase_step=step) == pytest.approx(-step, rel=0.05)
    edges, errors = stepped_run(fit)
    with pytest.raises(SimulationError):
        loop.step_error(fit, edges[:loop.STEP_EDGE], errors[:loop.STEP_EDGE])


def test_reference_edges_stretch_one_period():
    edges = loop.reference_edges(104e-9)
    periods = np.diff(edges)
    assert edges[0] == 104e-9 and edges[-1] < loop.STOP
    assert periods[loop.STEP_EDGE] == pytest.approx(20e-9 + loop.PHASE_STEP, abs=1e-15)
    assert np.delete(periods, loop.STEP_EDGE) == pytest.approx(20e-9, abs=1e-15)
    loop.stretched_period(edges)


@pytest.mark.parametrize("change", ["none", "early", "late", "short"])
def test_stretched_period_refuses_a_run_without_the_planned_step(change):
    edges = loop.reference_edges(104e-9)
    if change == "none":
        edges = loop.reference_edges(104e-9, phase_step=0.0)
    elif change == "early":
        edges = loop.reference_edges(104e-9, step_edge=loop.STEP_EDGE - 1)
    elif change == "late":
        edges = loop.reference_edges(104e-9, phase_step=-loop.PHASE_STEP)
    else:
        edges = edges[:loop.STEP_EDGE]
    with pytest.raises(SimulationError):
        loop.stretched_period(edges)


def test_reference_source_rises_and_falls_at_each_edge():
    text = loop.reference_source([100e-9, 120.4e-9], 1.2)
    values = [float(word) for line in text.splitlines()[1:] for word in line.strip("+ )").split()]
    assert values == pytest.approx([0, 0, 100e-9, 0, 100.05e-9, 1.2, 110e-9, 1.2, 110.05e-9, 0,
                                    120.4e-9, 0, 120.45e-9, 1.2, 130.4e-9, 1.2, 130.45e-9, 0], rel=1e-9, abs=0)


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
