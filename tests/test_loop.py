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
                                  "time v(a)\n0 1\n",
                                  "time v(a)\n0 1\nnan 2\n2e-9 3\n"])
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


PERIOD = 1 / loop.REFERENCE_HZ


class Run:
    """A transistor run as the bench reads it, made by the time-step model on a synthetic fit.

    The loop starts released at vcap_v with fb first_error late, the period from edge step_edge is phase_step
    longer, and the run ends after_step periods after it. vctrl and vcap are sampled on each reference edge.
    """

    def __init__(self, fit, vcap_v=None, first_error=5e-12, step_edge=loop.STEP_EDGE,
                 after_step=loop.AFTER_STEP, phase_step=loop.PHASE_STEP, code=4):
        from model.timestep import TimeStepLoop
        model = TimeStepLoop(fit, ratio=loop.RATIO, band=code)
        lock_v = loop.lock_voltage(fit, code)
        start = lock_v if vcap_v is None else vcap_v
        model.place(lock_v, start, first_error)
        times, errors, vctrl, vcap = [], [], [], []
        for edge in range(step_edge + 1 + after_step + 1):
            vctrl.append(model.vctrl)
            vcap.append(model.vcap)
            model.period_s = PERIOD + (phase_step if edge == step_edge else 0.0)
            cycle = model.step()
            times.append(cycle.start_s)
            errors.append(cycle.phase_error_s)
        self.references = np.array(times) + 137e-9
        self.edges = self.references.copy()
        self.errors = np.array(errors)
        self.time = self.references
        self.vctrl, self.vcap = np.array(vctrl), np.array(vcap)

    def agreement(self, fit, code=4, shift_v=0.0):
        return loop.model_error(fit, code, self.edges, self.errors, self.references, self.time, self.vctrl,
                                self.vcap, shift_v)


def test_placed_model_follows_the_run_and_a_doubled_gain_model_does_not():
    from synthetic import typical_fit
    run = Run(typical_fit())
    assert run.agreement(typical_fit()) < 0.5
    assert run.agreement(typical_fit(pump_a=50e-6)) > 20
    assert run.agreement(typical_fit(pump_a=12.5e-6)) > 20


def test_agreement_takes_the_model_to_its_own_lock_voltage():
    """A model whose ring is 0.04% slow scores several percent when placed on the transistors' voltages, and
    under one percent when shifted by its lock voltage less theirs."""
    import dataclasses
    from synthetic import typical_fit
    fit = typical_fit()
    slow = dataclasses.replace(fit, ring_hz=(np.asarray(fit.ring_hz) * (1 - 4e-4)).tolist())
    run = Run(fit)
    shift = loop.lock_voltage(slow, 4) - loop.lock_voltage(fit, 4)
    assert shift > 0
    assert run.agreement(slow) > 5
    assert run.agreement(slow, shift_v=shift) < 1
    assert run.agreement(slow, shift_v=-shift) > 2 * run.agreement(slow)


def test_agreement_does_not_move_with_the_start():
    """The transistors' start, here vcap 1.6 mV off and fb 0.3 ns late, changes the state at the step but not how
    a model with 20% more pump gain scores on the step's response."""
    from synthetic import typical_fit
    fit = typical_fit()
    lock_v = loop.lock_voltage(fit, 4)
    wrong = typical_fit(pump_a=30e-6)
    planned = Run(fit).agreement(wrong)
    moved = Run(fit, vcap_v=lock_v + 1.6e-3, first_error=0.3e-9).agreement(wrong)
    assert planned > 3
    assert moved == pytest.approx(planned, rel=0.05)


def test_agreement_reads_the_step_alone():
    """Edge errors before the stretched period are never read, and a late tail is."""
    from synthetic import typical_fit
    fit = typical_fit()
    run = Run(fit)
    early = run.references < run.references[loop.STEP_EDGE]
    run.errors = np.where(early, 2 * run.errors + 30e-12, run.errors)
    assert run.agreement(fit) < 0.5
    run.errors[-5:] += 50e-12
    assert run.agreement(fit) > 3


def test_agreement_needs_ten_periods_after_the_step_and_the_step_edge_paired():
    from synthetic import typical_fit
    fit = typical_fit()
    with pytest.raises(SimulationError):
        Run(fit, after_step=8).agreement(fit)
    run = Run(fit)
    keep = np.arange(run.edges.size) != loop.STEP_EDGE
    run.edges, run.errors = run.edges[keep], run.errors[keep]
    with pytest.raises(SimulationError):
        run.agreement(fit)


@pytest.mark.parametrize("step", [0.4e-9, -0.3e-9])
def test_step_error_reads_the_jump_with_its_sign(step):
    from synthetic import typical_fit
    run = Run(typical_fit(), phase_step=step)
    jump = loop.step_error(typical_fit(), run.edges, run.errors, run.references)
    assert jump == pytest.approx(-step, rel=0.05)


def test_settled_start_takes_the_ten_edges_up_to_the_step():
    references = 100e-9 + PERIOD * np.arange(40)
    errors = np.zeros(40)
    errors[loop.STEP_EDGE - 9:loop.STEP_EDGE + 1] = np.linspace(3e-12, -6e-12, 10)
    before = loop.settled_start(references, errors, references)
    assert before.size == 10 and np.ptp(before) == pytest.approx(9e-12)

    # 11 ps over the ten, either way round, or an edge without its fb, fails
    for first, last in ((3e-12, -8e-12), (-8e-12, 3e-12)):
        errors[loop.STEP_EDGE - 9:loop.STEP_EDGE + 1] = np.linspace(first, last, 10)
        with pytest.raises(SimulationError):
            loop.settled_start(references, errors, references)
    errors[:] = 0
    keep = np.arange(40) != loop.STEP_EDGE - 3
    with pytest.raises(SimulationError):
        loop.settled_start(references[keep], errors[keep], references)
    with pytest.raises(SimulationError):
        loop.settled_start(references, errors, references, step_edge=5)


def test_step_tail_is_the_largest_distance_from_the_settled_error():
    references = 100e-9 + PERIOD * np.arange(60)
    before = np.full(10, 4e-12)
    for worst in (-5e-12, 13e-12):
        errors = np.full(60, 4e-12)
        errors[-8] = 4e-12 + worst
        errors[-4] = 4e-12 - worst / 2
        tail, mean = loop.step_tail(references, errors, references, before)
        assert tail == pytest.approx(abs(worst) / loop.PHASE_STEP)
        assert mean == pytest.approx(4e-12 + worst / 20)

    # the last reference edge is outside the window, the one before it inside
    errors = np.full(60, 4e-12)
    errors[-1] = 1e-9
    assert loop.step_tail(references, errors, references, before)[0] == 0
    errors[-2] = 12e-12
    assert loop.step_tail(references, errors, references, before)[0] == pytest.approx(8e-12 / loop.PHASE_STEP)


def test_a_decaying_tail_scores_its_share_of_the_step():
    """The synthetic loop 24 periods after the step still carries 14% of it, and 60 periods after it under 1%."""
    from synthetic import typical_fit
    fit = typical_fit()
    for after, decayed in ((24, False), (60, True)):
        run = Run(fit, after_step=after)
        before = loop.settled_start(run.edges, run.errors, run.references)
        tail, _ = loop.step_tail(run.edges, run.errors, run.references, before)
        assert (tail < loop.SETTLED_SHARE) == decayed


def clock_trace(frequency, stop, start=0.0, step=5e-12, vdd=1.2):
    time = np.arange(0, stop, step)
    wave = np.where(((time - start) * frequency) % 1 < 0.5, vdd, 0.0)
    wave[time < start] = 0.0
    return time, wave


def test_first_run_reads_the_ring_fb_vctrl_and_the_reference_delay():
    time, tap = clock_trace(0.97e9, loop.FIRST_RUN)
    fb = np.where(time > 24.3e-9, 1.2, 0.0)
    ref = np.where(time > loop.FIRST_RUN_EDGE + 87e-12, 1.2, 0.0)
    vctrl = 0.5 + 1e6 * time
    start = loop.first_run(time, tap, fb, vctrl, ref, 1.2)
    assert start.ring_hz == pytest.approx(0.97e9, rel=1e-3)
    assert start.fb_s == pytest.approx(24.3e-9, abs=10e-12)
    assert start.vctrl == pytest.approx(0.5 + 1e6 * 24.3e-9, abs=1e-5)
    assert start.reference_delay_s == pytest.approx(87e-12, abs=6e-12)

    # no fb, fb only after the reference, no ring, or no reference edge
    late = np.where(time > loop.FIRST_RUN_EDGE - 0.5e-9, 1.2, 0.0)
    for wrong in ((tap, np.zeros_like(time), ref), (tap, late, ref), (np.zeros_like(time), fb, ref),
                  (tap, fb, np.zeros_like(time))):
        with pytest.raises(SimulationError):
            loop.first_run(time, wrong[0], wrong[1], vctrl, wrong[2], 1.2)


def test_aimed_start_moves_the_ring_onto_the_target():
    from synthetic import typical_fit
    fit = typical_fit()
    lock_v = loop.lock_voltage(fit, 4)
    gain = fit.ring_gain(4, lock_v)
    start = loop.Start(0.99e9, loop.DIVIDER_RELEASE + 4e-9, lock_v, 90e-12)
    start_v, fb = loop.aimed_start(fit, 4, lock_v, start)
    assert start_v == pytest.approx(lock_v + 0.01e9 / gain)
    counting = 4e-9 - fit.divider_delay_s
    assert fb == pytest.approx(loop.DIVIDER_RELEASE + counting * 0.99 + fit.divider_delay_s)
    with pytest.raises(SimulationError):
        loop.aimed_start(fit, 4, lock_v, loop.Start(0.5e9, loop.DIVIDER_RELEASE + 4e-9, lock_v, 90e-12))
    with pytest.raises(SimulationError):
        loop.aimed_start(fit, 4, lock_v, loop.Start(1e9, loop.DIVIDER_RELEASE + 1e-9, lock_v, 90e-12))


def test_reference_edges_stretch_one_period():
    stop = loop.run_stop(24e-9)
    edges = loop.reference_edges(24e-9, stop)
    periods = np.diff(edges)
    assert edges[0] == 24e-9 and edges.size == loop.STEP_EDGE + loop.AFTER_STEP + 2
    assert stop - edges[-1] == pytest.approx(1e-9)
    assert periods[loop.STEP_EDGE] == pytest.approx(20e-9 + loop.PHASE_STEP, abs=1e-15)
    assert np.delete(periods, loop.STEP_EDGE) == pytest.approx(20e-9, abs=1e-15)
    loop.stretched_period(edges)


@pytest.mark.parametrize("change", ["none", "early", "late", "short"])
def test_stretched_period_refuses_a_run_without_the_planned_step(change):
    stop = loop.run_stop(24e-9)
    edges = loop.reference_edges(24e-9, stop)
    if change == "none":
        edges = loop.reference_edges(24e-9, stop, phase_step=0.0)
    elif change == "early":
        edges = loop.reference_edges(24e-9, stop, step_edge=loop.STEP_EDGE - 1)
    elif change == "late":
        edges = loop.reference_edges(24e-9, stop, phase_step=-loop.PHASE_STEP)
    else:
        edges = edges[:loop.STEP_EDGE]
    with pytest.raises(SimulationError):
        loop.stretched_period(edges)


def test_reference_source_rises_and_falls_at_each_edge():
    text = loop.reference_source([100e-9, 120.4e-9], 1.2)
    values = [float(word) for line in text.splitlines()[1:] for word in line.strip("+ )").split()]
    assert values == pytest.approx([0, 0, 100e-9, 0, 100.05e-9, 1.2, 110e-9, 1.2, 110.05e-9, 0,
                                    120.4e-9, 0, 120.45e-9, 1.2, 130.4e-9, 1.2, 130.45e-9, 0], rel=1e-9, abs=0)


def test_lock_voltage_on_the_synthetic_fit():
    from synthetic import typical_fit
    fit = typical_fit()
    lock_v = loop.lock_voltage(fit, 3)
    assert fit.ring_frequency(3, lock_v) == pytest.approx(loop.TARGET_HZ, rel=1e-5)
    with pytest.raises(SimulationError):
        loop.lock_voltage(typical_fit(gain_per_v=0.01), 0)


def test_loop_deck_shunts_every_node_and_starts_vctrl_vcap_and_the_ring():
    corner = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.2}
    saved = ("v(ref)", "v(fb)")
    deck = loop.loop_deck(corner, 4, 0.55, [30e-9, 50e-9], 60e-9, saved)
    assert deck.count(".options rshunt=1e12\n") == 1
    assert ".ic v(vctrl)=0.550000 v(vcap)=0.550000 v(xtop.ring_out)=0\n" in deck
    assert ".ic v(xtop.xpfd.qbup)=1.2 v(xtop.xpfd.qbdn)=1.2\n" in deck
    assert "wrdata loop.dat v(ref) v(fb)\n" in deck and "pwl(" in deck
