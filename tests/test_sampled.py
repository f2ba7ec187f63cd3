import dataclasses
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from model import sampled
from model.parameters import CODES
from model.sampled import LoopError, LoopGain, Place
from tests.synthetic import typical_fit

KD = 25e-6
R = 14e3
C1 = 24e-12
C2 = 1.2e-12
KV = 800e6
DELAY = 1.7e-9
FREF = 50e6


def loop(c2=C2, resistor=R, c1=C1, ratio=20, detector=KD):
    return LoopGain(detector, resistor, c1, c2, KV, ratio, DELAY, FREF)


# continuous loop

def test_second_order_closed_form():
    gain = KD * KV / (20 * C1)
    zero = R * C1
    omega = math.sqrt((gain ** 2 * zero ** 2 + math.sqrt(gain ** 4 * zero ** 4 + 4 * gain ** 2)) / 2)
    margin = math.degrees(math.atan(omega * zero) - omega * DELAY)

    result = loop(c2=0.0).margins(sampled=False)
    assert result.bandwidth_hz == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert result.phase_margin_deg == pytest.approx(margin, abs=1e-4)


def test_third_order_against_hand_impedance():
    def open_loop(f):
        s = 2j * math.pi * f
        z = 1 / (s * C2 + 1 / (R + 1 / (s * C1)))
        return KD / (2 * math.pi) * z * 2 * math.pi * KV / (20 * s) * np.exp(-s * DELAY)

    frequency = brentq(lambda f: abs(open_loop(f)) - 1, 1e5, 1e8)
    margin = 180 + math.degrees(np.angle(open_loop(frequency)))

    result = loop().margins(sampled=False)
    assert result.bandwidth_hz == pytest.approx(frequency, rel=1e-6)
    assert result.phase_margin_deg == pytest.approx(margin, abs=1e-4)
    assert 2.0e6 < result.bandwidth_hz < 2.4e6


# sampled loop

@pytest.mark.parametrize("c2", [C2, 0.0])
def test_sampled_transform_against_summed_impulse_response(c2):
    """Sum the fb edge shifts after a unit charge, Kd Kv / (N fref) times the integral of vctrl, at |z| > 1."""
    gain = loop(c2=c2)
    period = 1 / FREF
    total = C1 + c2
    pole = R * C1 * c2 / total

    def shift(t):
        area = t / total
        if c2:
            area += C1 * pole / (c2 * total) * (1 - math.exp(-t / pole))
        else:
            area += R
        return KD * KV / (20 * FREF) * area

    radius = math.log(1.02) / (2 * math.pi * period)
    for frequency in (3e5, 2e6, 9e6):
        complex_frequency = frequency - 1j * radius
        z = np.exp(2j * math.pi * complex_frequency * period)
        summed = sum(shift(k * period - DELAY) * z ** -k for k in range(1, 4000))
        assert gain.sampled(complex_frequency) == pytest.approx(summed, rel=1e-9)


@pytest.mark.parametrize("c2", [C2, 0.0])
def test_rational_form_matches(c2):
    gain = loop(c2=c2)
    numerator, denominator = gain.sampled_rational()
    for frequency in (1e5, 2e6, 2e7):
        inverse = np.exp(-2j * math.pi * frequency / FREF)
        rational = np.polyval(numerator[::-1], inverse) / np.polyval(denominator[::-1], inverse)
        assert rational == pytest.approx(gain.sampled(frequency), rel=1e-9)


def test_sampled_approaches_continuous_for_a_slow_loop():
    slow = loop(c1=C1 * 100, c2=C2 * 100, detector=KD / 100)
    continuous, discrete = slow.margins(sampled=False), slow.margins()
    assert continuous.bandwidth_hz == pytest.approx(22e3, rel=0.1)
    assert discrete.bandwidth_hz == pytest.approx(continuous.bandwidth_hz, rel=1e-3)
    assert discrete.phase_margin_deg == pytest.approx(continuous.phase_margin_deg, abs=0.1)

    # at the real bandwidth the sampling costs most of a degree
    fast = loop()
    assert fast.margins(sampled=False).phase_margin_deg - fast.margins().phase_margin_deg > 0.5


def test_step_response_decays_from_the_step():
    response = loop().step_response(200, 1e-9)
    assert response[0] == 1e-9
    assert abs(response[-1]) < 1e-12
    assert response.min() < 0


def test_crossover_refuses_a_loop_without_one():
    with pytest.raises(LoopError):
        loop(detector=1e-12).margins()
    with pytest.raises(LoopError):
        loop(detector=1.0).margins()
    with pytest.raises(LoopError):
        LoopGain(KD, R, C1, C2, KV, 20, 25e-9, FREF)
    with pytest.raises(LoopError):
        LoopGain(-KD, R, C1, C2, KV, 20, DELAY, FREF)


# worst picks

A, B, C = Place(16, 6, 0.24), Place(18, 5, 0.6), Place(20, 4, 0.96)


@pytest.mark.parametrize("order", [1, -1])
def test_pick_worst_in_both_orders(order):
    entries = [(A, 2.0e6, 60.0), (B, 2.6e6, 55.0), (C, 1.5e6, 65.0)][::order]
    worst = sampled.pick_worst(entries)
    assert (worst.bandwidth_min_mhz, worst.bandwidth_min_at) == (1.5, C)
    assert (worst.bandwidth_max_mhz, worst.bandwidth_max_at) == (2.6, B)
    assert (worst.phase_margin_deg, worst.phase_margin_at) == (55.0, B)


def test_pick_worst_refuses_empty_or_nan():
    with pytest.raises(LoopError):
        sampled.pick_worst([])
    with pytest.raises(LoopError):
        sampled.pick_worst([(A, float("nan"), 60.0)])


def curved_fit(bend):
    """Typical fit whose ring gain rises with vctrl for bend > 0 and falls for bend < 0."""
    fit = typical_fit()
    vctrl = np.asarray(fit.ring_vctrl_v)
    ring = [[[f[3] * (1 + 0.82 * (v - 0.6) + bend * (v - 0.6) ** 2) for v in vctrl] for f in np.asarray(row)]
            for row in fit.ring_hz]
    return dataclasses.replace(fit, ring_hz=ring)


@pytest.mark.parametrize("bend, low_end", [(0.8, 0.24), (-0.8, 0.96)])
def test_worst_finds_the_window_end(bend, low_end):
    fit = curved_fit(bend)
    bands = {16: 6, 18: 5, 20: 4}
    worst = sampled.worst(fit, bands)
    high_end = 0.24 + 0.96 - low_end
    assert worst.bandwidth_min_at.vctrl == pytest.approx(low_end)
    assert worst.bandwidth_max_at.vctrl == pytest.approx(high_end)

    # every pick is the extreme of a direct sweep
    margins = {(ratio, round(v, 6)): LoopGain.from_fit(fit, bands[ratio], ratio, v).margins()
               for ratio in bands for v in np.linspace(0.24, 0.96, 9)}
    assert worst.bandwidth_min_mhz == pytest.approx(min(m.bandwidth_hz for m in margins.values()) / 1e6)
    assert worst.bandwidth_max_mhz == pytest.approx(max(m.bandwidth_hz for m in margins.values()) / 1e6)
    assert worst.phase_margin_deg == pytest.approx(min(m.phase_margin_deg for m in margins.values()))
    place = worst.phase_margin_at
    assert margins[place.ratio, round(place.vctrl, 6)].phase_margin_deg == worst.phase_margin_deg


def test_worst_refuses_missing_band_or_sparse_window():
    fit = typical_fit()
    with pytest.raises(LoopError):
        sampled.worst(fit, {16: 6, 18: 5})
    with pytest.raises(LoopError):
        sampled.worst(fit, {16: 6, 18: 5, 20: 9})
    with pytest.raises(LoopError):
        sampled.worst(fit, {16: 6, 18: 5, 20: 4}, points=5)


# band search

def test_search_on_the_typical_fit():
    fit = typical_fit()
    found = {ratio: sampled.search_band(fit, ratio, 25.0) for ratio in (16, 18, 20)}
    assert {ratio: result.code for ratio, result in found.items()} == {16: 6, 18: 5, 20: 4}
    assert [result.count for result in found.values()] == [33, 32, 31]
    assert not any(result.failed for result in found.values())


def flat_fit(counts, reference_hz=FREF):
    """Ring frequencies that give the listed counts at N = 20, flat in vctrl and temperature."""
    fit = typical_fit()
    hz = [(count + 0.5) * 20 * reference_hz / 32 for count in counts]
    ring = [[[value] * len(fit.ring_vctrl_v) for value in hz] for _ in fit.ring_temps_c]
    return dataclasses.replace(fit, ring_hz=ring, reference_hz=reference_hz)


@pytest.mark.parametrize("counts, code", [
    ([45, 41, 37, 33, 30, 27, 24, 21], 3),      # 33 nearer than 30
    ([47, 43, 39, 35, 31, 28, 25, 22], 4),      # 31 nearer than 35
    ([46, 42, 38, 34, 30, 27, 24, 21], 3),      # a tie keeps the faster code
])
def test_final_comparison_keeps_the_nearer_count(counts, code):
    result = sampled.search_band(flat_fit(counts), 20)
    assert result.code == code
    assert result.count == counts[code]
    assert not result.failed


def test_search_ends_on_code_zero_or_seven():
    assert sampled.search_band(flat_fit([30, 28, 26, 24, 22, 20, 18, 16]), 20) == (0, 30, False)
    assert sampled.search_band(flat_fit([60, 56, 52, 48, 44, 40, 37, 34]), 20) == (7, 34, False)


def test_reference_too_slow_for_any_band_fails_calibration():
    fit = dataclasses.replace(typical_fit(), reference_hz=25e6)
    result = sampled.search_band(fit, 20)
    assert result.code == max(CODES)
    assert result.count > 36
    assert result.failed


def test_reference_too_fast_for_any_band_fails_calibration():
    fit = dataclasses.replace(typical_fit(), reference_hz=90e6)
    result = sampled.search_band(fit, 20)
    assert result.code == 0
    assert result.failed


def test_search_refuses_a_wrong_ratio():
    with pytest.raises(ValueError):
        sampled.search_band(typical_fit(), 17)
