import dataclasses
import math

import numpy as np
import pytest

from model import metrics
from model.sampled import LoopGain
from tests.synthetic import typical_fit

PERIOD = 20e-9


# lock time

@pytest.mark.parametrize("sign", [1, -1])
def test_lock_time_of_a_known_decay(sign):
    times = PERIOD * np.arange(200)
    errors = sign * 1e-9 * np.exp(-times / 200e-9)
    # 1 ns e^(-t / 200 ns) reaches 50 ps at 599 ns, so the first sample inside is at 600 ns
    assert metrics.lock_time(times, errors) == pytest.approx(600e-9)
    assert metrics.lock_time(times, errors, limit_s=100e-12) == pytest.approx(480e-9)


def test_lock_time_of_a_ringing_decay_counts_the_last_excursion():
    times = PERIOD * np.arange(300)
    errors = 1e-9 * np.exp(-times / 400e-9) * np.cos(2 * math.pi * times / 1e-6)
    inside = np.abs(errors) <= 50e-12
    last_outside = np.flatnonzero(~inside)[-1]
    assert metrics.lock_time(times, errors) == pytest.approx(times[last_outside + 1])
    assert times[last_outside + 1] > 1e-6


def test_lock_time_raises_on_an_unsettled_trace():
    times = PERIOD * np.arange(100)
    with pytest.raises(ValueError, match="outside"):
        metrics.lock_time(times, 1e-9 * np.exp(-times / 1e-6))
    settling = 1e-9 * np.exp(-times / 100e-9)
    settling[-19:] = 0.0
    settling[-20] = 1e-10
    with pytest.raises(ValueError, match="19 periods"):
        metrics.lock_time(times, settling)
    settling[-20] = 0.0
    assert metrics.lock_time(times, settling) == pytest.approx(300e-9)


def test_lock_time_counts_a_missing_pair_as_outside():
    times = PERIOD * np.arange(60)
    errors = [0.0] * 60
    errors[45] = None
    with pytest.raises(ValueError):
        metrics.lock_time(times, errors)
    errors[45] = 0.0
    errors[30] = None
    assert metrics.lock_time(times, errors) == pytest.approx(times[31])


@pytest.mark.parametrize("times, errors", [
    ([0.0, 1.0, 2.0], [0.0, 0.0]),
    ([0.0, 2.0, 1.0], [0.0, 0.0, 0.0]),
    ([0.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0]),
    ([0.0, 1.0, 2.0], [0.0, "x", 0.0]),
    ([0.0, float("inf"), 2.0], [0.0, 0.0, 0.0]),
])
def test_lock_time_refuses_garbled_input(times, errors):
    with pytest.raises(ValueError):
        metrics.lock_time(times, errors)


# slips

def test_slips_on_a_trace_with_known_slips():
    errors = list(np.linspace(-8e-9, 9e-9, 30)) + list(np.linspace(-10e-9, 9.5e-9, 30)) + [-9e-9, -8e-9]
    assert metrics.slips(errors, PERIOD) == 2
    assert metrics.slips(-np.array(errors), PERIOD) == 2
    assert metrics.slips(np.linspace(-9e-9, 9e-9, 50), PERIOD) == 0


def test_slips_refuses_garbled_input():
    with pytest.raises(ValueError):
        metrics.slips([0.0, None, 0.0], PERIOD)
    with pytest.raises(ValueError):
        metrics.slips([0.0], PERIOD)
    with pytest.raises(ValueError):
        metrics.slips([0.0, 1e-9], 0.0)


# model agreement

def step_response(gain_scale=1.0, periods=75, step=0.5e-9):
    fit = typical_fit()
    gain = LoopGain.from_fit(fit, 4, 20, 0.6)
    gain = dataclasses.replace(gain, detector_gain=gain_scale * gain.detector_gain)
    return PERIOD * np.arange(periods), step * gain.step_response(periods)


def test_model_error_of_equal_traces_is_zero():
    times, errors = step_response()
    assert metrics.model_error_pct(times, errors, times, errors, 0.0, 1.5e-6) == 0.0


def test_model_error_of_known_scalings():
    times, errors = step_response()
    assert metrics.model_error_pct(times, 2 * errors, times, errors, 0.0, 1.5e-6) == pytest.approx(100)
    assert metrics.model_error_pct(times, errors / 2, times, errors, 0.0, 1.5e-6) == pytest.approx(50)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_a_model_with_a_wrong_loop_gain_fails_the_limit(scale):
    times, transistors = step_response()
    _, model = step_response(scale)
    assert metrics.model_error_pct(times, model, times, transistors, 0.0, 1.5e-6) > 20


def test_model_error_interpolates_the_model_onto_the_transistor_samples():
    times, errors = step_response()
    fine = np.linspace(0.0, times[-1], 4 * times.size - 3)
    assert metrics.model_error_pct(fine, np.interp(fine, times, errors), times, errors, 0.0, 1.4e-6) < 1e-9


def test_model_error_refuses_missing_or_garbled_input():
    times, errors = step_response()
    with pytest.raises(ValueError):
        metrics.model_error_pct(times, errors[:-1], times, errors, 0.0, 1.5e-6)
    with pytest.raises(ValueError):
        metrics.model_error_pct(times, [None] + list(errors[1:]), times, errors, 0.0, 1.5e-6)
    with pytest.raises(ValueError):
        metrics.model_error_pct(times, errors, times, np.where(times > 1e-6, np.nan, errors), 0.0, 1.5e-6)
    with pytest.raises(ValueError):
        metrics.model_error_pct(times[10:], errors[10:], times, errors, 0.0, 1.5e-6)
    with pytest.raises(ValueError):
        metrics.model_error_pct(times, errors, times, errors, 1.5e-6, 0.0)
    with pytest.raises(ValueError):
        metrics.model_error_pct(times, errors, times, errors, 0.0, 50e-9)
    with pytest.raises(ValueError):
        metrics.model_error_pct(times, errors, times, np.zeros_like(errors), 0.0, 1.5e-6)
    with pytest.raises(ValueError):
        metrics.model_error_pct([], [], times, errors, 0.0, 1.5e-6)


# temperature ramp

def lock_voltage(fit, temp_c):
    centre = fit.ring_frequency(4, 0.6, temp_c)
    return 0.6 + (20 * fit.reference_hz / centre - 1) / 0.82


@pytest.mark.parametrize("drift, end_c, inside", [
    (-200.0, 125.0, True), (-200.0, -40.0, True), (-3000.0, 125.0, False), (-8000.0, -40.0, False),
])
def test_ramp_with_a_known_drift(drift, end_c, inside):
    fit = typical_fit(drift_ppm_per_k=drift)
    ramp = metrics.temperature_ramp(fit, 4, end_c, rate_c_per_s=5e5)
    end = lock_voltage(fit, end_c)
    window = fit.window_v
    assert (window["outer_low"] < end < window["outer_high"]) == inside
    assert ramp.slips == 0
    assert ramp.periods == math.ceil(abs(end_c - 25.0) / 5e5 / PERIOD)

    # vctrl at the end of a period trails its mean by a part of the ramp's pump current times R
    assert ramp.end_vctrl == pytest.approx(end, abs=1e-3)
    margin = min(end - window["outer_low"], window["outer_high"] - end)
    assert ramp.margin_mv == pytest.approx(1e3 * margin, abs=1)
    assert (ramp.margin_mv > 0) == inside


def test_ramp_refuses_a_band_that_cannot_lock():
    with pytest.raises(ValueError):
        metrics.temperature_ramp(typical_fit(gain_per_v=0.3), 7, 125.0, rate_c_per_s=2e6)
