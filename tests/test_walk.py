import numpy as np
import pytest
from scipy.signal import welch

from benches import walk
from model import noise
from benches.walk import WalkError

PERIOD = 1e-9
RATE = 1e-13


def walk_edges(count, rate=RATE, white=0.0, late=0.0, seed=3):
    """Rising edges of a ring at PERIOD whose delay walks at rate, with white timing noise of rms white.

    A share late of each step shows only one edge later, as a step that relaxes within a cycle would.
    """
    rng = np.random.default_rng(seed)
    steps = rng.normal(0.0, np.sqrt(rate * PERIOD), count)
    delay = np.cumsum(steps) - late * steps
    return np.arange(count) * PERIOD + delay + rng.normal(0.0, white, count) + 2e-9


def cases_edges(name):
    return np.loadtxt(f"tests/cases/{name}")


# structure function and slope

def test_known_walk_recovered():
    fitted = walk.fit_walk(walk_edges(20000))
    assert fitted.rate == pytest.approx(RATE, rel=0.05)
    assert fitted.exponent == pytest.approx(1.0, abs=0.05)
    assert fitted.period == pytest.approx(PERIOD, rel=1e-4)


def test_doubled_walk_reads_double():
    single = walk.fit_walk(walk_edges(20000, seed=5)).rate
    double = walk.fit_walk(walk_edges(20000, rate=2 * RATE, seed=5)).rate
    assert double / single == pytest.approx(2.0, rel=0.01)
    assert double == pytest.approx(2 * RATE, rel=0.05)


def test_white_timing_noise_goes_to_the_intercept():
    # 10 fs of white error per edge adds 2 x (10 fs)^2 to every lag and leaves the slope
    fitted = walk.fit_walk(walk_edges(20000, white=10e-15))
    assert fitted.rate == pytest.approx(RATE, rel=0.05)
    assert fitted.intercept == pytest.approx(2 * 10e-15 ** 2, rel=0.3)


def test_late_share_goes_to_the_intercept():
    # half of each step a cycle late takes half a step off every lag
    fitted = walk.fit_walk(walk_edges(20000, late=0.5))
    assert fitted.rate == pytest.approx(RATE, rel=0.05)
    assert fitted.intercept == pytest.approx(-0.5 * RATE * PERIOD, rel=0.2)
    assert fitted.exponent == pytest.approx(1.0, abs=0.1)


def test_spread_at_bench_length():
    # 300 edges leave a spread near 16% on the slope, and the slopes centre on the rate
    spread = walk.slope_spread(300)
    assert 0.1 < spread < 0.25
    rates = []
    for seed in range(100):
        errors, period = walk.timing_errors(walk_edges(300, seed=seed))
        rates.append(walk.line_fit(errors, period, walk.SLOPE_LAGS)[1])
    assert np.mean(rates) == pytest.approx(RATE, rel=0.06)
    assert np.std(rates) / RATE == pytest.approx(spread, rel=0.3)


def test_drift_only_is_not_a_walk():
    # the frequency settles by 100 ppm over the record, with no noise at all
    k = np.arange(400)
    edges = k * PERIOD + 1e-4 * PERIOD * k ** 2 / 800
    with pytest.raises(WalkError, match="not as a random walk"):
        walk.fit_walk(edges)


def test_white_only_is_not_a_walk():
    edges = np.arange(400) * PERIOD + np.random.default_rng(7).normal(0.0, 50e-15, 400)
    with pytest.raises(WalkError, match="not as a random walk"):
        walk.fit_walk(edges)


def test_timing_errors_against_mean_period():
    edges = 1e-9 + 1.01 * PERIOD * np.arange(120)
    edges[20] += 3e-12
    errors, period = walk.timing_errors(edges)
    assert period == pytest.approx(1.01 * PERIOD, rel=1e-9)
    assert errors[20] == pytest.approx(3e-12, rel=1e-6)
    assert abs(errors[19]) < 1e-18


def test_truncated_record_fails():
    with pytest.raises(WalkError, match="crossings"):
        walk.fit_walk(walk_edges(60))
    errors, _ = walk.timing_errors(walk_edges(120))
    with pytest.raises(WalkError, match="lags"):
        walk.structure_function(errors, np.arange(1, 41))


def test_missing_edge_fails():
    edges = np.delete(walk_edges(400), 200)
    with pytest.raises(WalkError, match="missing"):
        walk.fit_walk(edges)


def test_garbled_record_fails():
    edges = cases_edges("walk_garbled.txt")
    with pytest.raises(WalkError, match="not finite"):
        walk.fit_walk(edges)
    with pytest.raises(WalkError):
        walk.fit_walk(np.zeros((10, 2)))


# noise source sizing

def held(samples, hold, points):
    return np.repeat(samples, points), hold / points


def ramped(samples, hold, points):
    fine = np.arange((samples.size - 1) * points) / points
    return np.interp(fine, np.arange(samples.size), samples), hold / points


@pytest.mark.parametrize("shape", [held, ramped])
@pytest.mark.parametrize("psd", [1e-20, 4e-19])
def test_source_psd_from_its_samples(shape, psd):
    hold = 20e-12
    sigma = walk.hold_sigma(psd, hold)
    samples = np.random.default_rng(11).normal(0.0, sigma, 200000)
    assert np.var(samples) == pytest.approx(psd / (2 * hold), rel=0.02)

    # one-sided PSD well below the hold's own rate
    wave, step = shape(samples, hold, 8)
    frequency, density = welch(wave, fs=1 / step, nperseg=2 ** 14)
    low = (frequency > 0) & (frequency < 0.05 / hold)
    assert np.mean(density[low]) == pytest.approx(psd, rel=0.05)


def test_source_sizing_catches_two_sided_psd():
    assert walk.hold_sigma(2e-20, 10e-12) ** 2 == pytest.approx(2 * walk.hold_sigma(1e-20, 10e-12) ** 2)
    assert walk.hold_sigma(1e-20, 10e-12) == pytest.approx(np.sqrt(1e-20 / 20e-12))


@pytest.mark.parametrize("psd, hold", [(0.0, 1e-12), (-1e-20, 1e-12), (1e-20, 0.0), (float("nan"), 1e-12)])
def test_source_sizing_rejects_bad_input(psd, hold):
    with pytest.raises(WalkError):
        walk.hold_sigma(psd, hold)


def test_held_weight_of_one_harmonic():
    phase = np.arange(512) / 512
    assert walk.held_weight(np.cos(2 * np.pi * phase), 0.1 * PERIOD, PERIOD) == pytest.approx(
        np.sinc(0.1) ** 2, rel=1e-9)
    assert walk.held_weight(np.cos(2 * np.pi * 3 * phase), 0.1 * PERIOD, PERIOD, order=4) == pytest.approx(
        np.sinc(0.3) ** 4, rel=1e-9)
    mixed = np.cos(2 * np.pi * phase) + np.cos(2 * np.pi * 5 * phase)
    assert walk.held_weight(mixed, 0.02 * PERIOD, PERIOD) == pytest.approx(
        (np.sinc(0.02) ** 2 + np.sinc(0.1) ** 2) / 2, rel=1e-9)


def test_held_weight_rejects_flat_delay():
    with pytest.raises(WalkError):
        walk.held_weight(np.zeros(64), 0.1 * PERIOD, PERIOD)


# band pick and kick capacitance

@pytest.mark.parametrize("periods, code", [({2: 1.10e-9, 3: 0.98e-9, 4: 0.90e-9}, 3),
                                           ({2: 0.90e-9, 3: 0.98e-9, 4: 1.10e-9}, 3),
                                           ({5: 1.03e-9, 6: 0.985e-9}, 6),
                                           ({5: 0.985e-9, 6: 1.03e-9}, 5)])
def test_nearest_code_in_both_orders(periods, code):
    assert walk.nearest_code(periods, 1e9) == code


def test_nearest_code_needs_a_ring():
    with pytest.raises(WalkError):
        walk.nearest_code({}, 1e9)


def three_phase(t, amplitude=0.5, middle=0.6):
    return np.column_stack([middle + amplitude * np.cos(2 * np.pi * (t / PERIOD - k / 3)) for k in range(3)])


class Decay:
    def __init__(self, amplitude):
        self.amplitude = amplitude


class Kick:
    def __init__(self, amplitude):
        self.decay = Decay(amplitude)


@pytest.mark.parametrize("capacitance", [50e-15, 120e-15])
def test_capacitance_from_a_kick_at_the_peak(capacitance):
    t = np.linspace(0, 6 * PERIOD, 6001)
    cycle = noise.limit_cycle(t, three_phase(t))
    charge = 4e-15
    # the first node peaks a quarter period after its rising crossing, where the normal is (2, -1, -1) / sqrt 6
    unit = 2 / np.sqrt(6)
    found = walk.capacitance_from_kick(cycle, Kick(charge * unit / capacitance), charge, 0.25)
    assert found == pytest.approx(capacitance, rel=1e-6)


def test_kick_off_the_normal_fails():
    t = np.linspace(0, 6 * PERIOD, 6001)
    cycle = noise.limit_cycle(t, three_phase(t))
    with pytest.raises(WalkError, match="normal"):
        walk.capacitance_from_kick(cycle, Kick(0.01), 4e-15, 0.0)


# sizing log

def test_sizing_values():
    log = "walk_sizing node=out input=8.1E-12\nnoise\nwalk_sizing node=bias input=6.6e-12\n"
    sizes = walk.sizing_values(log)
    assert sizes["out"] == pytest.approx(8.1e-12 ** 2)
    assert sizes["bias"] == pytest.approx(6.6e-12 ** 2)


@pytest.mark.parametrize("log", ["walk_sizing node=out input=8.1E-12\n",
                                 "walk_sizing node=out input=\nwalk_sizing node=bias input=6.6e-12\n",
                                 "walk_sizing node=out input=0\nwalk_sizing node=bias input=6.6e-12\n",
                                 "walk_sizing out 8.1E-12\nwalk_sizing node=bias input=6.6e-12\n",
                                 ""])
def test_sizing_values_reject_missing_or_garbled(log):
    with pytest.raises(WalkError):
        walk.sizing_values(log)


# decks

def test_walk_deck_sources():
    corner = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.2}
    seeded = walk.walk_deck(corner, 3, "node", 1e-19, 20e-12, 100e-9, 5e-12)
    assert f"inoise 0 out_noisy trrandom(2 2e-11 0 {walk.hold_sigma(1e-19, 20e-12)} 0)" in seeded
    free = walk.walk_deck(corner, 3, "bias", 1e-19, 20e-12, 100e-9, 5e-12, source="trnoise")
    assert "inoise 0 nbias_noisy dc 0 trnoise(" in free
    with pytest.raises(WalkError):
        walk.walk_deck(corner, 3, "node", 1e-19, 20e-12, 100e-9, 5e-12, source="pwl")
    with pytest.raises(KeyError):
        walk.walk_deck(corner, 3, "vctrl", 1e-19, 20e-12, 100e-9, 5e-12)
