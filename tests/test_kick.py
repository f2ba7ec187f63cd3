import numpy as np
import pytest

from model.kick import (crossings, cycle_errors, edge_times, fit_decay, kick_response, orbit_deviation,
                        period, period_amplitude_slope, phase_shift, read_run)

PERIOD = 1e-9
KICK = 5.3e-9
STOP = 14e-9
RADIUS = 0.5
MIDDLE = 0.6


def grid(stop, seed=1, marks=()):
    """Steps of T/500 to T/100 drawn at random, with breakpoints added, as ngspice takes them at 200 a period."""
    steps = PERIOD / 200 * np.random.default_rng(seed).uniform(0.4, 2.0, int(stop / PERIOD * 200) + 50)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = np.union1d(t[t <= stop], np.array(marks, dtype=float))
    return t


def decay(t, lifetime, start=KICK):
    return np.where(t >= start, np.exp(-(t - start) / lifetime), 0.0)


def ring(t, amplitude=0.0, lifetime=0.2 * PERIOD, direct=0.0, slope=0.0):
    """Three-node oscillation on a circle about MIDDLE, kicked at KICK.

    The kick moves the state off the circle by amplitude (in volts, positive outwards), which decays
    with lifetime, and steps the phase by direct; while the error lasts the period grows by slope
    times it, so the delay gains slope * amplitude * lifetime / PERIOD in all.
    """
    error = amplitude * decay(t, lifetime)
    delay = np.where(t >= KICK, direct, 0.0)
    delay = delay + slope * amplitude * lifetime / PERIOD * (1 - decay(t, lifetime)) * (t >= KICK)
    phase = 2 * np.pi * (t - delay) / PERIOD
    u = np.array([2, -1, -1]) / np.sqrt(6)
    v = np.array([0, 1, -1]) / np.sqrt(2)
    radius = (RADIUS + error)[:, None]
    return MIDDLE + radius * (np.cos(phase)[:, None] * u + np.sin(phase)[:, None] * v)


# lifetime

@pytest.mark.parametrize("fraction", [0.2, 0.6])
def test_lifetime_from_the_distance_to_the_cycle(fraction):
    t = grid(STOP, marks=[KICK])
    reference = ring(t)
    kicked = ring(t, amplitude=0.03, lifetime=fraction * PERIOD, direct=2e-12, slope=1e-9)
    deviation = orbit_deviation(t, reference, kicked, KICK, KICK + 3 * PERIOD, PERIOD / 4)
    after = deviation.times >= KICK
    fit = fit_decay(deviation.times[after], deviation.distance[after])
    assert fit.lifetime / (fraction * PERIOD) == pytest.approx(1, abs=0.05)
    assert fit.amplitude == pytest.approx(0.03, rel=0.05)


@pytest.mark.parametrize("fraction", [0.2, 0.6])
def test_lifetime_from_per_cycle_peaks(fraction):
    t = grid(STOP, seed=3, marks=[KICK])
    reference = ring(t)[:, 0]
    kicked = ring(t, amplitude=0.02, lifetime=fraction * PERIOD, direct=3e-12)[:, 0]
    times, errors = cycle_errors(t, reference, kicked, after=KICK)
    fit = fit_decay(times, errors)
    assert fit.lifetime / (fraction * PERIOD) == pytest.approx(1, abs=0.05)


def test_lifetime_tells_apart_a_factor_of_two():
    t = grid(STOP, seed=4, marks=[KICK])
    reference = ring(t)
    fits = []
    for fraction in (0.2, 0.4):
        kicked = ring(t, amplitude=0.03, lifetime=fraction * PERIOD)
        deviation = orbit_deviation(t, reference, kicked, KICK, KICK + 3 * PERIOD, PERIOD / 4)
        fits.append(fit_decay(deviation.times, deviation.distance).lifetime)
    assert fits[1] / fits[0] == pytest.approx(2, abs=0.1)


def test_inward_kick_reads_negative_amplitude():
    t = grid(STOP, seed=5, marks=[KICK])
    deviation = orbit_deviation(t, ring(t), ring(t, amplitude=-0.03), KICK, KICK + PERIOD, PERIOD / 4)
    fit = fit_decay(deviation.times, deviation.distance)
    assert fit.amplitude == pytest.approx(-0.03, rel=0.05)


# phase

@pytest.mark.parametrize("delay", [4e-12, -4e-12])
def test_phase_shift_sign(delay):
    t = grid(10 * PERIOD, seed=6)
    reference = ring(t)[:, 0]
    shifted = ring(t - delay)[:, 0]
    assert phase_shift(t, reference, shifted).shift == pytest.approx(delay, rel=0.02)


def test_kick_splits_direct_and_added_delay():
    t = grid(STOP, seed=7, marks=[KICK, KICK + 25e-12])
    reference = ring(t)
    response = kick_response(t, reference, ring(t, 0.03, 0.2 * PERIOD, 2e-12, 1e-9), KICK, KICK + 25e-12)
    assert response.direct == pytest.approx(2e-12 + 0.03 * 1e-9 * 0.2 * (1 - np.exp(-0.125)), rel=0.05)
    assert response.total == pytest.approx(2e-12 + 0.03 * 1e-9 * 0.2, rel=0.02)


@pytest.mark.parametrize("slope", [1.5e-9, -0.8e-9])
def test_period_amplitude_slope(slope):
    t = grid(STOP, seed=8, marks=[KICK, KICK + 25e-12])
    reference = ring(t)
    raised = kick_response(t, reference, ring(t, 0.03, 0.15 * PERIOD, -1e-12, slope), KICK, KICK + 25e-12)
    lowered = kick_response(t, reference, ring(t, -0.025, 0.15 * PERIOD, 1e-12, slope), KICK, KICK + 25e-12)
    assert period_amplitude_slope(raised, lowered, PERIOD) == pytest.approx(slope, rel=0.05)
    with pytest.raises(ValueError):
        period_amplitude_slope(raised, raised, PERIOD)


# period and edges

def trapezoid(t, rise, fall):
    """Swing 0.1 to 1.1 V with linear edges: rise, high, fall, low, in a PERIOD."""
    high = PERIOD / 2 - rise
    phase = np.mod(t, PERIOD)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - rise - high) / fall, 0, 1)
    return 0.1 + (up - down)


def test_edge_times_keep_rise_and_fall_apart():
    t = grid(10 * PERIOD, seed=9)
    edges = edge_times(t, trapezoid(t, 100e-12, 250e-12))
    assert edges.rise == pytest.approx(60e-12, rel=0.03)
    assert edges.fall == pytest.approx(150e-12, rel=0.03)


def test_period():
    t = grid(10 * PERIOD, seed=10)
    assert period(t, ring(t)[:, 1]) == pytest.approx(PERIOD, rel=1e-4)
    rises = crossings(t, ring(t)[:, 0], MIDDLE, "rise")
    assert np.allclose(np.diff(rises), PERIOD, rtol=1e-4)


# bad input

def test_truncated_waveform_raises():
    t = grid(2.5 * PERIOD, seed=11)
    with pytest.raises(ValueError):
        period(t, ring(t)[:, 0])
    with pytest.raises(ValueError):
        edge_times(t, ring(t)[:, 0])
    t = grid(KICK + 2 * PERIOD, seed=11, marks=[KICK])
    with pytest.raises(ValueError):
        kick_response(t, ring(t), ring(t, 0.03), KICK, KICK + 25e-12)
    with pytest.raises(ValueError):
        fit_decay([1e-9, 2e-9], [0.03, 0.029])


def test_garbled_input_raises():
    t = grid(10 * PERIOD, seed=12)
    wave = ring(t)
    with pytest.raises(ValueError):
        period(t[::-1], wave[:, 0])
    broken = wave[:, 0].copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        phase_shift(t, wave[:, 0], broken)
    with pytest.raises(ValueError):
        period(t, np.random.default_rng(13).uniform(0, 1.2, t.size))
    with pytest.raises(ValueError):
        phase_shift(t, wave[:, 0], wave[:-1, 0])
    with pytest.raises(ValueError):
        orbit_deviation(t, wave, wave[:, :2], 3e-9, 5e-9, PERIOD / 4)
    with pytest.raises(ValueError):
        period(t, None)
    with pytest.raises(ValueError):
        fit_decay(t[:50], np.zeros(50))


def test_garbled_run_folder_raises(tmp_path):
    with pytest.raises(ValueError):
        read_run(tmp_path)
    (tmp_path / "kick.dat").write_text("time v(out_ref)\n1e-12 0.5\n2e-12 nonsense\n")
    (tmp_path / "kick.txt").write_text("band_code 3\n")
    with pytest.raises(ValueError):
        read_run(tmp_path)
