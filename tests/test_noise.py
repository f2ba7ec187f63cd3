import math
from pathlib import Path

import numpy as np
import pytest

from benches import noise_runs
from model import noise
from model.noise import NoiseError, Source
from model.parameters import FitError
from model.sampled import LoopGain
from benches.spice import SimulationError
from tests.test_kick import KICK, PERIOD, grid, ring

KT = noise.BOLTZMANN * 300.0
CAPACITANCE = 50e-15


def sampled(stop, step, seed=1):
    steps = step * np.random.default_rng(seed).uniform(0.5, 1.5, int(stop / step * 2) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def tank(t, amplitude, inductance, capacitance):
    """Voltage and inductor current of an LC tank ringing at 1/sqrt(LC)."""
    omega = 1 / math.sqrt(inductance * capacitance)
    return np.column_stack([amplitude * np.cos(omega * t),
                            amplitude * math.sqrt(capacitance / inductance) * np.sin(omega * t)])


def triangle(t, amplitude, period, stages=3):
    """Triangle waves of peak amplitude about zero, each stage a period / stages behind the one before."""
    columns = []
    for k in range(stages):
        phase = np.mod(t / period - k / stages, 1.0)
        columns.append(amplitude * (4 * np.abs(phase - 0.5) - 1))
    return np.column_stack(columns)


def three_phase(t, amplitude, period):
    return np.column_stack([amplitude * np.cos(2 * np.pi * (t / period - k / 3)) for k in range(3)])


# closed forms of section III-A

@pytest.mark.parametrize("quality", [5.0, 20.0])
def test_sinusoidal_tank_diffusion(quality):
    # Lax's tank as in (11) and (12): phase diffusion w0 kT / (2 Q E), so timing diffusion kT / (2 w0 Q E).
    inductance, capacitance, amplitude = 1e-9, 1e-12, 0.4
    omega = 1 / math.sqrt(inductance * capacitance)
    conductance = omega * capacitance / quality
    energy = 0.5 * capacitance * amplitude ** 2
    t = sampled(6 * 2 * np.pi / omega, 2 * np.pi / omega / 300)
    cycle = noise.limit_cycle(t, tank(t, amplitude, inductance, capacitance), nodes=("v", "i"),
                              capacitance=[capacitance, inductance])
    rate = noise.direct_rate(cycle, "v", 4 * KT * conductance)
    assert rate == pytest.approx(KT / (2 * omega * quality * energy), rel=0.01)
    assert cycle.period == pytest.approx(2 * np.pi / omega, rel=1e-5)


@pytest.mark.parametrize("amplitude", [0.3, 0.6])
def test_triangle_ring_diffusion(amplitude):
    # A waveform of constant speed s on every node, the sharp-edged case of (14): c = S / (2 n^2 C^2 s^2).
    psd = 1e-23
    t = sampled(6 * PERIOD, PERIOD / 400, seed=2)
    cycle = noise.limit_cycle(t, triangle(t, amplitude, PERIOD), capacitance=CAPACITANCE)
    speed = 4 * amplitude / PERIOD
    expected = psd / (2 * 9 * CAPACITANCE ** 2 * speed ** 2)
    assert noise.direct_rate(cycle, "a", psd) == pytest.approx(expected, rel=0.02)


def test_sharper_waveform_diffuses_less():
    t = sampled(6 * PERIOD, PERIOD / 400, seed=3)
    sine = noise.limit_cycle(t, three_phase(t, 0.5, PERIOD), capacitance=CAPACITANCE)
    sharp = noise.limit_cycle(t, triangle(t, 0.5, PERIOD), capacitance=CAPACITANCE)
    omega = 2 * np.pi / PERIOD
    expected = 1e-23 / (9 * CAPACITANCE ** 2 * 0.5 ** 2 * omega ** 2)
    assert noise.direct_rate(sine, "out", 1e-23) == pytest.approx(expected, rel=0.01)
    # S / (9 C^2 A^2 w^2) against S / (18 C^2 (4A/T)^2)
    ratio = noise.direct_rate(sine, "out", 1e-23) / noise.direct_rate(sharp, "out", 1e-23)
    assert ratio == pytest.approx(8 / np.pi ** 2, rel=0.02)


def test_amplitude_term_on_a_circle():
    t = sampled(6 * PERIOD, PERIOD / 300, seed=4)
    lifetime, slope = 0.2 * PERIOD, 2e-9
    cycle = noise.limit_cycle(t, three_phase(t, 0.5, PERIOD), capacitance=CAPACITANCE, lifetime=lifetime,
                              period_slope=slope)
    added = slope * lifetime / PERIOD
    expected = 0.5 * 1e-23 * added ** 2 / (3 * CAPACITANCE ** 2)
    assert noise.amplitude_rate(cycle, "b", 1e-23) == pytest.approx(expected, rel=0.01)
    assert noise.injected_rate(cycle, "b", 1e-23) == pytest.approx(
        expected + noise.direct_rate(cycle, "b", 1e-23), rel=1e-9)


def test_capacitance_over_the_cycle():
    t = sampled(6 * PERIOD, PERIOD / 300, seed=15)
    cycle = noise.limit_cycle(t, three_phase(t, 0.5, PERIOD), lifetime=1e-10, period_slope=1e-9)
    fixed = cycle.with_capacitance(CAPACITANCE)
    spread = cycle.with_capacitance({node: np.full(cycle.points, CAPACITANCE) for node in noise.NODES})
    assert noise.injected_rate(spread, "a", 1e-23) == pytest.approx(noise.injected_rate(fixed, "a", 1e-23), rel=1e-12)
    doubled = cycle.with_capacitance({"out": 2 * CAPACITANCE, "a": 2 * CAPACITANCE, "b": 2 * CAPACITANCE})
    assert noise.injected_rate(fixed, "a", 1e-23) / noise.injected_rate(doubled, "a", 1e-23) == pytest.approx(4)
    with pytest.raises(NoiseError):
        cycle.with_capacitance(np.full((7, 3), CAPACITANCE))


def test_outward_kick_at_a_peak_adds_delay():
    t = sampled(6 * PERIOD, PERIOD / 300, seed=5)
    cycle = noise.limit_cycle(t, three_phase(t, 0.5, PERIOD), capacitance=CAPACITANCE, lifetime=1e-10,
                              period_slope=1e-9)
    # phase 0 is the first node's rising crossing, so its peak comes a quarter period later
    peak = np.argmin(np.abs(cycle.phase - 0.25))
    assert noise.amplitude_error(cycle)[peak, 0] == pytest.approx(1 / (CAPACITANCE * math.sqrt(1.5)), rel=0.01)
    assert noise.total_delay(cycle)[peak, 0] > 0
    assert noise.direct_delay(cycle)[0, 0] < 0
    assert abs(noise.direct_delay(cycle)[peak, 0]) < 0.01 * abs(noise.direct_delay(cycle)[0, 0])


def test_cyclostationary_source_weights_the_projection():
    t = sampled(6 * PERIOD, PERIOD / 300, seed=6)
    cycle = noise.limit_cycle(t, three_phase(t, 0.5, PERIOD), capacitance=CAPACITANCE)
    phase = np.arange(48) / 48
    on = np.where(np.abs(np.mod(phase + 0.5, 1) - 0.5) < 0.1, 2e-23, 0.0)
    source = Source("x", "out", phase, np.array([1e3, 1e9]), np.column_stack([on, on]))
    cycle = cycle.with_amplitude(1e-10, 0.0)
    direct, amplitude = noise.source_rates(cycle, source)
    assert amplitude == 0
    # noise only around the rising edge, where the projection peaks, beats the same mean intensity spread out
    assert direct > noise.direct_rate(cycle, "out", np.mean(on)) * 1.5


# bias term

def test_bias_rate_closed_form():
    assert noise.bias_rate(1e9, 1e-16, 1e9) == pytest.approx(5e-17, rel=1e-12)
    assert noise.bias_rate(-2e9, 1e-16, 1e9) == pytest.approx(4 * 5e-17, rel=1e-12)


def test_bias_rate_against_a_random_walk():
    sensitivity, psd, frequency = 8e8, 4e-16, 1e9
    step, samples, runs = 1e-9, 4000, 400
    rng = np.random.default_rng(7)
    # white noise of one-sided PSD S has variance S / (2 dt) per sample of length dt
    voltage = rng.normal(0, math.sqrt(psd / (2 * step)), (runs, samples))
    delay = -np.cumsum(sensitivity * voltage / frequency, axis=1) * step
    times = step * np.arange(1, samples + 1)
    slope = np.polyfit(times, np.var(delay, axis=0), 1)[0]
    assert slope == pytest.approx(noise.bias_rate(sensitivity, psd, frequency), rel=0.1)


# flicker

def test_flicker_gives_thirty_db_a_decade():
    t = sampled(6 * PERIOD, PERIOD / 300, seed=8)
    cycle = noise.limit_cycle(t, three_phase(t, 0.5, PERIOD), capacitance=CAPACITANCE, lifetime=1e-10,
                              period_slope=1e-9)
    phase = np.arange(32) / 32
    frequency = np.geomspace(1e3, 1e10, 29)
    weight = 1 + 0.5 * np.cos(2 * np.pi * phase)
    psd = np.outer(weight, 1e-24 * (1 + 1e7 / frequency))
    source = Source("m", "out", phase, frequency, psd)
    offsets = np.array([1e4, 1e5])
    level = noise.phase_noise_dbc(1e9, offsets, noise.flicker_delay_rate_psd(cycle, source, offsets))
    assert level[0] - level[1] == pytest.approx(30, abs=0.2)
    assert np.allclose(source.flicker(offsets)[:, 0], weight * 1e-24 * 1e7 / 1e4, rtol=1e-3)


# phase noise and jitter integration

def test_white_phase_noise_level():
    # c = 1e-17 s^2/s at 1 GHz gives L = f0^2 c / f^2 = -110 dBc/Hz at 1 MHz
    level = noise.phase_noise_dbc(1e9, 1e6, 2e-17)
    assert level == pytest.approx(-110, abs=1e-9)
    assert noise.phase_noise_dbc(1e9, 1e7, 2e-17) == pytest.approx(-130, abs=1e-9)


def test_flat_spectrum_jitter():
    f = np.geomspace(1e3, 1e8, 501)
    jitter = noise.integrated_jitter(f, np.full(f.size, 1e-30))
    assert jitter == pytest.approx(math.sqrt(1e-30 * (25e6 - 10e3)), rel=1e-3)


def test_falling_spectrum_through_a_first_order_loop():
    f = np.geomspace(1e3, 1e8, 2001)
    corner = 2e6
    free = 1e-27 * (1e6 / f) ** 2
    shaped = noise.closed_loop(f, lambda x: corner / (1j * x), ring=free)
    assert noise.integrated_jitter(f, free) == pytest.approx(math.sqrt(1e-15 * (1 / 10e3 - 1 / 25e6)), rel=1e-3)
    expected = 1e-15 / corner * (math.atan(25e6 / corner) - math.atan(10e3 / corner))
    assert noise.integrated_jitter(f, shaped) == pytest.approx(math.sqrt(expected), rel=2e-3)
    # a flat reference-side spectrum passes below the corner only
    passed = noise.closed_loop(f, lambda x: corner / (1j * x), reference=np.full(f.size, 1e-30))
    expected = 1e-30 * corner * (math.atan(25e6 / corner) - math.atan(10e3 / corner))
    assert noise.integrated_jitter(f, passed) == pytest.approx(math.sqrt(expected), rel=2e-3)


def test_jitter_band_must_be_covered():
    f = np.geomspace(1e5, 1e8, 100)
    with pytest.raises(NoiseError):
        noise.integrated_jitter(f, np.ones(f.size) * 1e-30)


# amplitude error from kicks

def test_lifetime_and_slope_from_kicks():
    t = grid(14e-9, seed=9, marks=[KICK, KICK + 25e-12])
    reference = ring(t)
    raised = ring(t, 0.03, 0.2 * PERIOD, 1e-12, 1.2e-9)
    lowered = ring(t, -0.03, 0.2 * PERIOD, -1e-12, 1.2e-9)
    lifetime, slope = noise.amplitude_from_kicks(t, reference, raised, lowered, KICK, KICK + 25e-12)
    assert lifetime == pytest.approx(0.2 * PERIOD, rel=0.05)
    assert slope == pytest.approx(1.2e-9, rel=0.05)


def test_kick_delays_in_both_orders():
    t = sampled(40 * PERIOD, PERIOD / 200, seed=10)
    kicks = np.array([3.1, 5.2, 7.3, 9.4]) * PERIOD
    steps = np.array([2e-12, -1e-12, 3e-12, 0.5e-12])
    for order in (steps, steps[::-1]):
        delay = np.sum(order[None, :] * (t[:, None] >= kicks[None, :]), axis=1)
        found = noise.kick_delays(t, ring(t)[:, 0], ring(t - delay)[:, 0], kicks)
        assert np.allclose(found, order, atol=1e-14)


# truncated, garbled and missing input

def test_truncated_waveform_raises():
    t = sampled(0.9 * PERIOD, PERIOD / 300, seed=11)
    with pytest.raises(NoiseError, match="whole cycles"):
        noise.limit_cycle(t, three_phase(t, 0.5, PERIOD))
    t = sampled(1.6 * PERIOD, PERIOD / 300, seed=11)
    with pytest.raises(NoiseError, match="whole cycles"):
        noise.limit_cycle(t, three_phase(t, 0.5, PERIOD))
    # the last cycle cut short by a flat end, as a run that stops oscillating
    t = sampled(6 * PERIOD, PERIOD / 300, seed=12)
    wave = three_phase(t, 0.5, PERIOD)
    wave[t > 5.6 * PERIOD] = wave[np.argmax(t > 5.6 * PERIOD)]
    with pytest.raises(NoiseError):
        noise.limit_cycle(t, wave)


def test_settling_waveform_raises():
    t = sampled(6 * PERIOD, PERIOD / 300, seed=13)
    growing = three_phase(t, 0.5, PERIOD) * (0.5 + 0.5 * t / t[-1])[:, None]
    with pytest.raises(NoiseError, match="close"):
        noise.limit_cycle(t, growing)


def test_garbled_input_raises():
    t = sampled(6 * PERIOD, PERIOD / 300, seed=14)
    wave = three_phase(t, 0.5, PERIOD)
    with pytest.raises(NoiseError):
        noise.limit_cycle(None, wave)
    with pytest.raises(NoiseError):
        noise.limit_cycle(t, wave[:, :2])
    with pytest.raises(NoiseError):
        noise.limit_cycle(t, {"out": wave[:, 0], "a": wave[:, 1]})
    broken = wave.copy()
    broken[50, 1] = np.nan
    with pytest.raises(NoiseError):
        noise.limit_cycle(t, broken)
    with pytest.raises(NoiseError):
        noise.limit_cycle(t[::-1], wave)
    with pytest.raises(NoiseError):
        noise.limit_cycle(t, wave, capacitance=[50e-15, -1e-15, 50e-15])

    cycle = noise.limit_cycle(t, {"out": wave[:, 0], "a": wave[:, 1], "b": wave[:, 2]})
    with pytest.raises(NoiseError, match="capacitance"):
        noise.injected_rate(cycle, "out", 1e-23)
    cycle = cycle.with_capacitance(CAPACITANCE)
    with pytest.raises(NoiseError, match="lifetime"):
        noise.injected_rate(cycle, "out", 1e-23)
    cycle = cycle.with_amplitude(1e-10, 1e-9)
    with pytest.raises(NoiseError):
        noise.injected_rate(cycle, "c", 1e-23)
    with pytest.raises(NoiseError):
        noise.injected_rate(cycle, "out", -1e-23)
    with pytest.raises(NoiseError):
        noise.injected_rate(cycle, "out", np.ones(7))
    with pytest.raises(NoiseError):
        noise.bias_rate("fast", 1e-16, 1e9)
    with pytest.raises(NoiseError):
        noise.bias_rate(1e9, 1e-16, 0.0)
    with pytest.raises(NoiseError):
        noise.phase_noise_dbc(1e9, 1e6, 0.0)


# run parts

CASES = Path(__file__).parent / "cases"


def test_noise_table_squares_densities():
    frequency, table = noise_runs.read_noise_table(CASES / "noise_table.dat")
    assert frequency.tolist() == [1e3, 1e6]
    assert table["onoise_spectrum"][1] == pytest.approx(25e-24)
    totals = noise_runs.device_totals(table)
    assert sorted(totals) == ["n.xcore.xs1_p.nsg13_lv_pmos", "n.xcore.xs1_ps.nsg13_lv_pmos",
                              "n.xcore.xw0_out.nsg13_lv_nmos"]
    assert sum(totals.values()) == pytest.approx(table["onoise_spectrum"], rel=1e-9)


def test_noise_table_garbled_or_missing_raises(tmp_path):
    with pytest.raises(SimulationError):
        noise_runs.read_noise_table(CASES / "noise_table_ragged.dat")
    with pytest.raises(SimulationError):
        noise_runs.read_noise_table(tmp_path / "absent.dat")
    (tmp_path / "nan.dat").write_text("frequency onoise_spectrum\n1e3 nan\n1e6 1e-12\n")
    with pytest.raises(SimulationError):
        noise_runs.read_noise_table(tmp_path / "nan.dat")


def test_device_roles_from_their_nets():
    terminals = noise_runs.ring_terminals(CASES / "ring_core_extracted.spice")
    assert "x7" not in terminals
    assert noise_runs.role("n.xcore.x0.nsg13_lv_pmos", terminals) == "starving devices"
    assert noise_runs.role("n.xcore.x4.nsg13_lv_nmos", terminals) == "starving devices"
    assert noise_runs.role("n.xcore.x5.nsg13_lv_nmos", terminals) == "switching devices"
    assert noise_runs.role("n.xcore.x19.nsg13_lv_pmos", terminals) == "switching devices"
    assert noise_runs.role("n.xcore.x12.nsg13_lv_nmos", terminals) == "other ring devices"
    assert noise_runs.role("n.xcore.x2.nsg13_lv_nmos", terminals) == "other ring devices"
    with pytest.raises(SimulationError):
        noise_runs.role("n.xcore.x99.nsg13_lv_nmos", terminals)


def test_ring_terminals_need_a_ring_core(tmp_path):
    (tmp_path / "empty.spice").write_text(".subckt other a\n.ends other\n")
    with pytest.raises(FitError):
        noise_runs.ring_terminals(tmp_path / "empty.spice")


def test_ring_core_brings_out_inner_nodes(tmp_path):
    text = noise_runs.ring_core_with_nodes(CASES / "ring_core_cells.spice")
    assert text.splitlines()[0] == ".subckt ring_core_held vdd vss enable pbias nbias band2 band1 band0 out a b"
    assert text.splitlines()[-1] == ".ends ring_core_held"
    assert "xa a vss" not in text
    broken = tmp_path / "cells.spice"
    broken.write_text(".subckt ring_core vdd vss enable pbias nbias band2 band1 band0 out\n"
                      "xs1_p a out s1p vdd sg13_lv_pmos w=18u l=0.13u\nxs2_p bb a s2p vdd sg13_lv_pmos w=18u l=0.13u\n"
                      ".ends ring_core\n")
    with pytest.raises(FitError, match="no net b"):
        noise_runs.ring_core_with_nodes(broken)
    broken.write_text(".subckt ring_core vdd vss out\nx1 out vss vdd vdd sg13_lv_pmos\n")
    with pytest.raises(FitError):
        noise_runs.ring_core_with_nodes(broken)


def test_reset_duty():
    t = np.linspace(0, 5e-9, 5001)
    up = np.where((t > 2e-9) & (t < 2.3e-9), 1.2, 0.0)
    dn = np.where((t > 2.1e-9) & (t < 2.3e-9), 1.2, 0.0)
    assert noise_runs.reset_duty(t, up, dn, 1.2, 50e6) == pytest.approx(0.2e-9 * 50e6, rel=0.01)
    assert noise_runs.reset_duty(t, dn, up, 1.2, 50e6) == pytest.approx(0.2e-9 * 50e6, rel=0.01)
    with pytest.raises(NoiseError):
        noise_runs.reset_duty(t, up, np.zeros(t.size), 1.2, 50e6)
    twice = up + np.where((t > 4e-9) & (t < 4.2e-9), 1.2, 0.0)
    with pytest.raises(NoiseError):
        noise_runs.reset_duty(t, twice, twice, 1.2, 50e6)


def test_resistor_noise_referred_to_the_detector():
    loop = LoopGain(32e-6, 14e3, 24e-12, 1.2e-12, 800e6, 20, 1.7e-9, 50e6)
    kelvin = 300.0
    high = noise_runs.resistor_delay_psd(np.array([300e6]), loop, kelvin)[0]
    # above the zero the resistor's noise reaches the pump's output as a current 4kT / R
    assert high == pytest.approx(4 * noise.BOLTZMANN * kelvin / (14e3 * (32e-6 * 50e6) ** 2), rel=0.01)
    low = noise_runs.resistor_delay_psd(np.array([1e3]), loop, kelvin)[0]
    expected = 4 * noise.BOLTZMANN * kelvin * 14e3 * (2 * np.pi * 1e3 * 24e-12) ** 2 / (32e-6 * 50e6) ** 2
    assert low == pytest.approx(expected, rel=0.01)


def test_edge_jitter_from_wire_loads():
    loads = noise_runs.wire_loads(CASES / "edge_loads.spice")
    assert loads == pytest.approx({"ref": 10e-15, "fb": 10e-15, "prescaled": 5e-15, "up": 4e-15, "dn": 4e-15})
    with pytest.raises(FitError):
        noise_runs.wire_loads(CASES / "top_level.spice")


def test_report_says_estimate():
    offsets = noise_runs.OFFSETS
    result = noise_runs.Estimate(1e9, 3, 0.6, {"out": np.full(8, 1e-13)}, 1.2e-10, 1.8e-9, 0.9, 1e-17, 2e-17,
                                 {"pbias": -1.5e9, "nbias": 2.6e9})
    result.ring_spectra = {"starving devices on out": np.full(offsets.size, 2e-17),
                           "bias and ring_control": np.full(offsets.size, 2e-15)}
    result.loop_spectra = {"ring": np.full(offsets.size, 1e-30)}
    result.jitter_s, result.edge_jitter_s, result.pump_duty, result.seconds = 5e-12, 4e-13, 0.01, 100.0
    lines = noise_runs.report_lines(result)
    assert lines[0] == "phase_noise_dbc = -89.96"
    assert lines[1] == "jitter_ps = 5.000"
    assert all(line.startswith("#") for line in lines[2:])
    assert all("estimate from simulated sensitivities and device noise" in line for line in lines[2:-1])
    assert lines[-1] == "# noise runs took 100 s"
    order = [line for line in lines if "by source" in line and "dBc" in line]
    assert "bias and ring_control" in order[0]
