import dataclasses
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import split
from benches.spice import SimulationError
from model.parameters import FitError
from model.timestep import TimeStepLoop
from tests.synthetic import typical_fit

CODE = 4
PERIOD = 20e-9
SAMPLE = 100e-12
STRETCHED_EDGE = 35
COLUMNS = "time v(ref) v(fb) v(xtop.prescaled) v(vctrl) v(vcap) i(vsupply)"


def ramps(time, edges, width):
    """Sum of unit ramps centred on each edge."""
    edges = np.asarray(edges, dtype=float)
    return np.clip((time[:, None] - edges[None, :]) / width + 0.5, 0, 1).sum(axis=1)


def write_model_run(folder, fit, periods=50, start_v=0.63, first_error=0.3e-9, phase_step=0.4e-9):
    """A loop run of the time-step model, written as the loop bench leaves a transistor run.

    The model is stepped a sample at a time, with a reference edge on the first sample of each period, so that
    vctrl and vcap are recorded along the whole run. Each edge ramps over two samples, which puts the linear
    crossing exactly on the edge.
    """
    loop = TimeStepLoop(fit, ratio=split.RATIO, band=CODE)
    loop.enable = True
    loop.vctrl = loop.vcap = start_v
    loop.period_s = SAMPLE
    first = split.RATIO / fit.ring_frequency(CODE, start_v) + fit.divider_delay_s - first_error
    lengths = [round(first / SAMPLE) * SAMPLE]
    lengths += [PERIOD + (phase_step if edge == STRETCHED_EDGE else 0.0) for edge in range(periods)]

    times, vctrl, vcap = [0.0], [loop.vctrl], [loop.vcap]
    references, rises, falls = [], [], []
    for index, length in enumerate(lengths):
        for sample in range(round(length / SAMPLE)):
            loop.reference = index > 0 and sample == 0
            if loop.reference:
                references.append(loop.time_s)
            cycle = loop.step()
            times.append(loop.time_s)
            vctrl.append(cycle.vctrl)
            vcap.append(cycle.vcap)
            rises += cycle.fb_rise_s
            falls += cycle.fb_fall_s

    time = np.array(times)
    ref = fit.vdd * (ramps(time, references, 2 * SAMPLE) - ramps(time, np.add(references, PERIOD / 2), 2 * SAMPLE))
    fb = fit.vdd * (ramps(time, rises, 2 * SAMPLE) - ramps(time, falls, 2 * SAMPLE))
    zeros = np.zeros_like(time)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "loop.dat", "w") as handle:
        handle.write(COLUMNS + "\n")
        np.savetxt(handle, np.column_stack((time, ref, fb, zeros, vctrl, vcap, zeros)), fmt="%.15e")
    saved = dataclasses.replace(fit, source={"lock_code": CODE})
    (folder / "fit").mkdir(exist_ok=True)
    saved.save(folder / "fit" / "fit.json")
    return np.array(references), np.array(rises)


@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_run")
    references, rises = write_model_run(folder, typical_fit())
    run, fit = split.load_run(folder)
    return folder, run, fit, references, rises


def test_load_run_finds_the_model_edges(model_run):
    _, run, fit, references, rises = model_run
    assert run.references == pytest.approx(references, abs=1e-15)
    assert run.feedback == pytest.approx(rises, abs=1e-15)
    assert split.lock_code(fit) == CODE


def test_model_run_reads_zero_on_both_halves(model_run):
    _, run, fit, _, _ = model_run
    ring, filtered, summaries = split.split(run, fit)
    assert ring.edge[0] == 1 and filtered.edge[0] == 1
    assert np.max(np.abs(ring.recorded_s - ring.predicted_s)) < 0.1e-12
    assert np.max(np.abs(filtered.shift_s)) < 0.01e-12
    assert np.max(np.abs(filtered.vcap_v)) < 1e-6
    for summary in summaries.values():
        assert summary.ring_scale == pytest.approx(1, abs=0.01)
        assert summary.charge_scale == pytest.approx(1, abs=0.001)


@pytest.mark.parametrize("factor", [1.01, 0.99])
def test_ring_off_shows_in_the_ring_half_alone(model_run, factor):
    """A fitted ring 1% fast predicts each fb period 200 ps short, so the recorded periods read 200 ps long."""
    _, run, fit, _, _ = model_run
    spoiled = dataclasses.replace(fit, ring_hz=(np.array(fit.ring_hz) * factor).tolist())
    ring, filtered, summaries = split.split(run, spoiled)
    expected = (1 - 1 / factor) * PERIOD
    assert ring.recorded_s - ring.predicted_s == pytest.approx(np.full(ring.edge.size, expected), rel=0.05)
    assert np.max(np.abs(filtered.shift_s)) < 0.01e-12
    assert summaries["start"].ring_ps == pytest.approx(abs(expected) * 1e12, rel=0.05)


def test_ring_gain_reads_as_the_ring_scale(model_run):
    _, run, fit, _, _ = model_run
    steeper = dataclasses.replace(typical_fit(gain_per_v=0.82 * 1.25), source={"lock_code": CODE})
    _, _, summaries = split.split(run, steeper)
    for summary in summaries.values():
        assert summary.ring_scale == pytest.approx(0.8, abs=0.01)
        assert summary.filter_ps < 0.01
        assert summary.charge_scale == pytest.approx(1, abs=0.001)


def test_doubled_charge_shows_in_the_filter_half_alone(model_run):
    """Early fb edges pump down, and a doubled table predicts vcap too low, so the recorded vcap reads high."""
    _, run, fit, _, _ = model_run
    doubled = dataclasses.replace(fit, charge_c=(2 * np.array(fit.charge_c)).tolist())
    ring, filtered, summaries = split.split(run, doubled)
    assert np.max(np.abs(ring.recorded_s - ring.predicted_s)) < 0.1e-12
    pulses = np.abs(filtered.delay_s) > 50e-12
    assert np.all(np.sign(filtered.vcap_v[pulses]) == -np.sign(filtered.delay_s[pulses]))
    assert np.all(np.sign(filtered.shift_s[pulses]) == np.sign(filtered.delay_s[pulses]))

    # inside the table the predicted charge is exactly twice the recorded
    inside = np.abs(filtered.delay_s) < 0.4e-9
    assert filtered.recorded_c[inside] == pytest.approx(filtered.predicted_c[inside] / 2, rel=1e-3, abs=1e-19)
    assert summaries["stretched"].filter_ps > 10


def test_pump_current_reads_as_the_charge_scale(model_run):
    _, run, _, _, _ = model_run
    stronger = dataclasses.replace(typical_fit(pump_a=30e-6), source={"lock_code": CODE})
    _, _, summaries = split.split(run, stronger)
    for summary in summaries.values():
        assert summary.charge_scale == pytest.approx(25 / 30, rel=0.005)
        assert summary.ring_ps < 0.1


def test_resistor_moves_vctrl_but_not_the_charge(model_run):
    _, run, fit, _, _ = model_run
    larger = dataclasses.replace(fit, resistor_ohm=1.15 * fit.resistor_ohm)
    _, filtered, summaries = split.split(run, larger)
    assert summaries["start"].vctrl_mv > 10 * summaries["start"].vcap_mv
    assert summaries["start"].charge_scale == pytest.approx(1, abs=0.001)


def test_windows_split_at_the_stretched_edge(model_run):
    _, run, fit, references, _ = model_run
    start, stretched = split.windows(run, fit)
    assert start.start_s == pytest.approx(references[0], abs=1e-15) and start.stop_s == split.START_END_S
    assert stretched.start_s == pytest.approx(references[STRETCHED_EDGE + 1], abs=1e-15)
    _, filtered, summaries = split.split(run, fit)
    assert summaries["stretched"].cycles == filtered.edge.size - STRETCHED_EDGE
    start, _ = split.windows(run, fit, start_end=references[STRETCHED_EDGE + 2])
    assert start.stop_s == stretched.start_s


def test_report_lists_every_pair_and_both_windows(model_run):
    _, run, fit, _, _ = model_run
    ring, filtered, summaries = split.split(run, fit)
    lines = split.report(run, ring, filtered, summaries, split.windows(run, fit)).splitlines()
    assert lines[0].split()[:3] == ["edge", "ref_ns", "delay_ps"]
    assert [int(line.split()[0]) for line in lines[1:filtered.edge.size + 1]] == list(range(1, 50))
    assert [line.split()[0] for line in lines[-2:]] == ["start", "stretched"]


def test_predict_cycle_conserves_the_pair_charge():
    """Long after a 200 ps up pulse both nodes sit the table's charge over C1 + C2 higher."""
    fit = typical_fit()
    vctrl, vcap, charge = split.predict_cycle(fit, 0.6, 0.6, 0.0, 10e-9, 200e-12, 2e-6)
    assert charge == pytest.approx(25e-6 * 200e-12)
    assert vctrl == pytest.approx(0.6 + charge / (fit.c1_f + fit.c2_f), rel=1e-9)
    assert vcap == pytest.approx(vctrl, abs=1e-9)
    up, _, _ = split.predict_cycle(fit, 0.6, 0.6, 0.0, 10e-9, 200e-12, 20e-9)
    down, _, _ = split.predict_cycle(fit, 0.6, 0.6, 0.0, 10.2e-9, -200e-12, 20e-9)
    assert up - 0.6 == pytest.approx(0.6 - down, rel=1e-6) and up > 0.6
    with pytest.raises(SimulationError):
        split.predict_cycle(fit, 0.6, 0.6, 0.0, 10e-9, 11e-9, 20e-9)


def test_edge_shift_of_a_settled_error():
    """1 mV on both nodes raises the ring by Kvco times 1 mV, so fb comes N df / f^2 early."""
    fit = typical_fit()
    shift = split.edge_shift(fit, CODE, 0.6, 1e-3, 1e-3)
    expected = -20 * fit.ring_gain(CODE, 0.6) * 1e-3 / fit.ring_frequency(CODE, 0.6) ** 2
    assert shift == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(-16.4e-12, rel=0.01)
    assert split.edge_shift(fit, CODE, 0.6, -1e-3, -1e-3) == pytest.approx(-shift, rel=1e-6)


def test_edge_shift_of_a_vctrl_error_that_decays_onto_vcap():
    """With vcap right, 1 mV on vctrl decays with the filter's 16 ns pole onto C2/(C1 + C2) of itself, which
    averages 0.591 mV over the next period."""
    fit = typical_fit()
    settled = split.edge_shift(fit, CODE, 0.6, 1e-3, 1e-3)
    assert split.edge_shift(fit, CODE, 0.6, 1e-3, 0.0) / settled == pytest.approx(0.591, abs=0.002)


def test_pump_current_takes_each_direction_and_stops_at_the_rails():
    fit = dataclasses.replace(typical_fit(), icp_up_a=[30e-6] * 7, icp_down_a=[20e-6] * 7)
    assert split.pump_current(fit, 0.6, 1) == pytest.approx(30e-6)
    assert split.pump_current(fit, 0.6, -1) == pytest.approx(-20e-6)
    assert split.pump_current(fit, fit.vdd, 1) == 0 and split.pump_current(fit, 0.0, -1) == 0


def copy_run(source, folder):
    folder.mkdir()
    (folder / "fit").mkdir()
    (folder / "loop.dat").write_text((source / "loop.dat").read_text())
    (folder / "fit" / "fit.json").write_text((source / "fit" / "fit.json").read_text())
    return folder


@pytest.mark.parametrize("fault", ["no_waves", "no_fit", "garbled_row", "no_vcap", "not_finite",
                                   "garbled_fit", "no_step"])
def test_missing_or_garbled_run_fails(model_run, tmp_path, fault):
    folder = copy_run(model_run[0], tmp_path / "run")
    waves = folder / "loop.dat"
    lines = waves.read_text().splitlines()
    if fault == "no_waves":
        waves.unlink()
    elif fault == "no_fit":
        (folder / "fit" / "fit.json").unlink()
    elif fault == "garbled_row":
        lines[200] = lines[200].replace("e-", "x-", 1)
        waves.write_text("\n".join(lines) + "\n")
    elif fault == "no_vcap":
        lines[0] = lines[0].replace("v(vcap)", "v(vbias)")
        waves.write_text("\n".join(lines) + "\n")
    elif fault == "not_finite":
        words = lines[300].split()
        words[4] = "nan"
        lines[300] = " ".join(words)
        waves.write_text("\n".join(lines) + "\n")
    elif fault == "garbled_fit":
        path = folder / "fit" / "fit.json"
        path.write_text(path.read_text()[:-40])
    else:
        # the stretched period cut out of the trace
        end = next(index for index, line in enumerate(lines[1:], 1)
                   if float(line.split()[0]) > 0.73e-6)
        waves.write_text("\n".join(lines[:end]) + "\n")
    with pytest.raises((SimulationError, FitError)):
        split.main([str(folder)])


def test_command_exits_nonzero_on_a_missing_run(tmp_path):
    root = Path(__file__).resolve().parent.parent
    result = subprocess.run([sys.executable, "-m", "benches.split", str(tmp_path / "none")], cwd=root,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "split failed" in result.stderr and "missing" in result.stderr
