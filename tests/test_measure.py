import numpy as np
import pytest

from model.measure import (crossings, duty_pct, edge_errors, edge_time, lock_error_ps, settled_offset_ps,
                           spur_dbc, worst)

VDD = 1.2
TREF = 20e-9
FIRST = 5e-9


def grid(stop, step, seed=1):
    """Uneven steps between 0.2 and 1.8 times step, as a simulator takes them."""
    steps = step * np.random.default_rng(seed).uniform(0.2, 1.8, int(stop / step * 1.1) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def crowded(stop, period, seed=2):
    """Fine steps for the first nanosecond of each period and coarse ones after, like a pump pulse."""
    fine = grid(stop, 5e-12, seed)
    return np.union1d(grid(stop, 200e-12, seed + 1), fine[np.mod(fine, period) < 1e-9])


def pulse(t, start, width, rise=30e-12, fall=50e-12):
    return VDD * np.minimum(np.clip((t - start) / rise + 0.5, 0, 1),
                            np.clip((start + width - t) / fall + 0.5, 0, 1))


def clock(t, period, high, delay=0.0, rise=30e-12, fall=50e-12):
    phase = np.mod(t - delay + rise, period) - rise
    return pulse(phase, 0.0, high, rise, fall)


# lock error

@pytest.fixture(scope="module")
def t():
    return grid(FIRST + 12 * TREF + 2e-9, 3e-12)


def ref_edges(count=13):
    return FIRST + TREF * np.arange(count)


def shifted(t, offsets):
    return np.max([pulse(t, edge + offset, TREF / 2) for edge, offset in zip(ref_edges(), offsets)], axis=0)


@pytest.mark.parametrize("delay", [30e-12, -30e-12])
@pytest.mark.parametrize("prescaler_delay", [0.0, 0.35e-9, 1e-9])
def test_lock_error_either_sign(t, delay, prescaler_delay):
    ref = clock(t, TREF, TREF / 2, FIRST)
    fb = clock(t, TREF, TREF / 2, FIRST + delay)
    prescaled = clock(t, 2e-9, 1e-9, FIRST + prescaler_delay)
    error, count = lock_error_ps(t, ref, fb, prescaled, ratio=20, vdd=VDD)
    assert error == pytest.approx(30, abs=1)
    assert count == 100


def test_lock_error_wrong_ratio_with_aligned_edges(t):
    ref = clock(t, TREF, TREF / 2, FIRST)
    prescaled = clock(t, TREF / 11, TREF / 22, FIRST)
    assert lock_error_ps(t, ref, ref, prescaled, ratio=20, vdd=VDD) == (pytest.approx(20000, rel=1e-6), 110)
    assert lock_error_ps(t, ref, ref, prescaled, ratio=22, vdd=VDD) == (pytest.approx(0, abs=1), 110)


def test_lock_error_one_prescaler_edge_more_or_less(t):
    ref = clock(t, TREF, TREF / 2, FIRST)
    prescaled = clock(t, 2e-9, 1e-9, FIRST)
    extra = np.maximum(prescaled, pulse(t, 102.3e-9, 0.4e-9))
    missing = np.where((t > 100.5e-9) & (t < 102.5e-9), 0.0, prescaled)
    assert lock_error_ps(t, ref, ref, extra, 20, VDD) == (pytest.approx(20000, rel=1e-6), 101)
    assert lock_error_ps(t, ref, ref, missing, 20, VDD) == (pytest.approx(20000, rel=1e-6), 99)


@pytest.mark.parametrize("sign", [1, -1])
def test_lock_count_with_prescaler_edges_on_the_window_ends(t, sign):
    # A window opened and closed on the reference edges would count 99 or 101 here.
    offsets = np.zeros(13)
    offsets[2], offsets[12] = sign * 2e-12, -sign * 2e-12
    ref = shifted(t, offsets)
    prescaled = clock(t, 2e-9, 1e-9, FIRST)
    error, count = lock_error_ps(t, ref, ref, prescaled, 20, VDD)
    assert error == pytest.approx(0, abs=1)
    assert count == 100


@pytest.mark.parametrize("large", [2, 11])
def test_lock_error_takes_largest_in_either_order(t, large):
    # Edges 2 to 11 open the last ten periods; the 500 ps at edge 1 lies before them.
    offsets = np.full(13, 10e-12)
    offsets[1] = 500e-12
    offsets[large] = -50e-12
    ref = clock(t, TREF, TREF / 2, FIRST)
    prescaled = clock(t, 2e-9, 1e-9, FIRST)
    error, count = lock_error_ps(t, ref, shifted(t, offsets), prescaled, 20, VDD)
    assert error == pytest.approx(50, abs=1)
    assert count == 100


def test_lock_error_garbled_input_raises(t):
    ref = clock(t, TREF, TREF / 2, FIRST)
    prescaled = clock(t, 2e-9, 1e-9, FIRST)
    bad = ref.copy()
    bad[len(t) // 2] = np.nan
    backwards = t.copy()
    backwards[[100, 101]] = backwards[[101, 100]]
    short = t < FIRST + 8.5 * TREF
    for args in [(t, bad, ref, prescaled), (backwards, ref, ref, prescaled),
                 (t[short], ref[short], ref[short], prescaled[short]), ([], [], [], []),
                 (t, ref, ref, prescaled[:-1]), (t, ref, np.zeros_like(t), prescaled),
                 (t, ref, ref, np.zeros_like(t))]:
        with pytest.raises(ValueError):
            lock_error_ps(*args, ratio=20, vdd=VDD)
    with pytest.raises(ValueError):
        lock_error_ps(t, ref, ref, prescaled, ratio=None, vdd=VDD)


# edge errors and settled offset

def test_edge_errors_sign_and_times(t):
    offsets = np.linspace(-60e-12, 60e-12, 13)
    ref = clock(t, TREF, TREF / 2, FIRST)
    times, errors = edge_errors(t, ref, shifted(t, offsets), VDD)
    assert times == pytest.approx(ref_edges()[:times.size], abs=1e-12)
    assert errors == pytest.approx(offsets[:errors.size], abs=0.5e-12)
    assert errors.size >= 12


def test_edge_errors_skip_fb_edges_far_from_the_reference(t):
    # fb runs two periods before the reference starts, as in the loop bench
    ref = np.where(t > FIRST + 2 * TREF - 1e-9, clock(t, TREF, TREF / 2, FIRST), 0.0)
    times, errors = edge_errors(t, ref, clock(t, TREF, TREF / 2, FIRST + 30e-12), VDD)
    assert times[0] == pytest.approx(FIRST + 2 * TREF, abs=1e-12)
    assert errors == pytest.approx(np.full(errors.size, 30e-12), abs=0.5e-12)


def test_edge_errors_garbled_input_raises(t):
    ref = clock(t, TREF, TREF / 2, FIRST)
    for args in [(t, ref, np.zeros_like(t)), (t, np.zeros_like(t), ref), (t, ref, ref[:-1]),
                 (t, np.where(t > 50e-9, np.nan, ref), ref), ([], [], [])]:
        with pytest.raises(ValueError):
            edge_errors(*args, VDD)


def settling(asymptote, amplitude, tau=0.4e-6, ripple=0.2e-12, cycles=75):
    """Edge errors decaying toward an asymptote, with an alternating ripple like time-step jitter."""
    times = 0.1e-6 + TREF * np.arange(cycles)
    errors = asymptote + amplitude * np.exp(-(times - times[0]) / tau) + ripple * (-1.0) ** np.arange(cycles)
    return times, errors


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_offset_recovers_a_decay_in_either_sign(sign):
    times, errors = settling(sign * -40e-12, sign * 80e-12)
    # the window still moves, so its mean and its last value both miss
    assert abs(np.mean(errors[-40:]) * 1e12 - sign * -40) > 5
    assert abs(errors[-1] * 1e12 - sign * -40) > 1.5
    assert settled_offset_ps(times, errors) == pytest.approx(sign * -40, abs=1)


def test_settled_offset_decay_from_the_other_side():
    times, errors = settling(-40e-12, -300e-12, tau=0.2e-6)
    assert np.mean(errors[-40:]) * 1e12 < -42
    assert settled_offset_ps(times, errors) == pytest.approx(-40, abs=1)
    assert settled_offset_ps(times, errors, cycles=20) == pytest.approx(-40, abs=1)


def test_settled_offset_of_a_settled_trace():
    times, errors = settling(-25e-12, 0.0, ripple=0.3e-12)
    assert settled_offset_ps(times, errors) == pytest.approx(-25, abs=0.3)
    times, errors = settling(12e-12, 0.0, ripple=0.0)
    assert settled_offset_ps(times, errors) == pytest.approx(12, abs=1e-6)
    # a tail too small to fit against the ripple
    times, errors = settling(-25e-12, 15e-12, tau=0.2e-6, ripple=0.3e-12)
    assert settled_offset_ps(times, errors) == pytest.approx(-25, abs=0.5)


@pytest.mark.parametrize("shape", ["ramp", "growth", "oscillation"])
def test_settled_offset_refuses_a_trace_that_does_not_decay(shape):
    times = 0.1e-6 + TREF * np.arange(75)
    n = np.arange(75)
    errors = {"ramp": -40e-12 + 0.5e-12 * n,
              "growth": -40e-12 - 1e-12 * np.exp(n / 15),
              "oscillation": -40e-12 + 10e-12 * np.sin(2 * np.pi * n / 8)}[shape]
    with pytest.raises(ValueError):
        settled_offset_ps(times, errors)
    with pytest.raises(ValueError):
        settled_offset_ps(times, -errors)


def test_settled_offset_garbled_input_raises():
    times, errors = settling(-40e-12, 30e-12)
    gap = np.delete(np.arange(75), 60)
    backwards = times.copy()
    backwards[[70, 71]] = backwards[[71, 70]]
    for args in [(times, np.where(np.arange(75) == 70, np.nan, errors)), (times[:-1], errors),
                 (times[-30:], errors[-30:]), (times[gap], errors[gap]), (backwards, errors), ([], []),
                 (None, errors)]:
        with pytest.raises(ValueError):
            settled_offset_ps(*args)
    for cycles in [4, 2.5, None]:
        with pytest.raises(ValueError):
            settled_offset_ps(times, errors, cycles=cycles)
    with pytest.raises(ValueError):
        settled_offset_ps(times, errors, flat_ps=-1)


# reference spur

def ripple(amplitude, harmonic=1, drift=0.0, periods=12.4):
    t = crowded(periods * TREF, TREF) + 3e-9
    return t, 0.6 + drift * t / TREF + amplitude * np.sin(2 * np.pi * harmonic * t / TREF + 0.7)


def spur(t, v):
    return spur_dbc(t, v, gain_hz_per_v=800e6, fref=50e6, fout=1e9)


def test_spur_known_amplitude():
    assert spur(*ripple(1e-3)) == pytest.approx(20 * np.log10(800e6 * 1e-3 / 100e6), abs=0.01)
    assert spur(*ripple(1e-3)) == pytest.approx(-41.94, abs=0.01)
    assert spur(*ripple(2e-3)) - spur(*ripple(1e-3)) == pytest.approx(6.02, abs=0.01)


def test_spur_rejects_second_harmonic_and_drift():
    assert spur(*ripple(1e-3, harmonic=2)) < -80
    assert spur(*ripple(1e-3, drift=5e-3)) == pytest.approx(spur(*ripple(1e-3)), abs=0.1)
    assert spur(*ripple(1e-3, drift=5e-3, periods=4.2)) == pytest.approx(spur(*ripple(1e-3)), abs=0.1)


def test_spur_bad_input_raises():
    t, v = ripple(1e-3, periods=3.9)
    with pytest.raises(ValueError):
        spur(t, v)
    t, v = ripple(0.2)
    with pytest.raises(ValueError):
        spur(t, v)
    with pytest.raises(ValueError):
        spur(t, np.full_like(t, 0.6))
    with pytest.raises(ValueError):
        spur(t, np.where(t > 100e-9, np.nan, v))
    with pytest.raises(ValueError):
        spur_dbc(t, v, gain_hz_per_v=800e6, fref=50e6, fout=1e9, periods=13)


# duty and edges

@pytest.fixture(scope="module")
def fast():
    return grid(5.3e-9, 2e-12, seed=3)


@pytest.mark.parametrize("duty", [40, 60])
def test_duty(fast, duty):
    v = clock(fast, 1e-9, duty * 1e-11, 0.1e-9)
    assert duty_pct(fast, v, VDD) == pytest.approx(duty, abs=0.1)
    assert duty_pct(fast, v, VDD, cycles=3) == pytest.approx(duty, abs=0.1)


def test_duty_garbled_input_raises(fast):
    v = clock(fast, 1e-9, 0.4e-9, 0.1e-9)
    for args in [(fast, np.where(fast > 2e-9, np.nan, v)), (fast[::-1], v), (fast, np.zeros_like(fast)),
                 (fast[fast < 1e-9], v[fast < 1e-9]), (None, v)]:
        with pytest.raises(ValueError):
            duty_pct(*args, VDD)
    with pytest.raises(ValueError):
        duty_pct(fast, v, VDD, cycles=6)


def test_edge_time(fast):
    rise, fall = edge_time(fast, clock(fast, 1e-9, 0.5e-9, 0.1e-9, rise=30e-12, fall=50e-12), VDD)
    assert rise == pytest.approx(0.6 * 30e-12, rel=0.01)
    assert fall == pytest.approx(0.6 * 50e-12, rel=0.01)
    with pytest.raises(ValueError):
        edge_time(fast, np.full_like(fast, VDD), VDD)


def test_crossings_interpolate_and_split_edges():
    t = np.array([0.0, 1.0, 3.0, 4.0, 7.0])
    v = np.array([0.0, 1.2, 1.2, 0.0, 0.8])
    assert crossings(t, v, 0.6) == pytest.approx([0.5, 6.25])
    assert crossings(t, v, 0.6, "fall") == pytest.approx([3.5])
    with pytest.raises(ValueError):
        crossings(t, v, 0.6, "both")


@pytest.mark.parametrize("values", [[47.0, 52.5], [52.5, 47.0]])
def test_worst_in_either_order(values):
    assert worst(values, 50) == 47.0
    assert worst([value + 6 for value in values], 50) == 58.5
    with pytest.raises(ValueError):
        worst([], 50)
    with pytest.raises(ValueError):
        worst([47.0, np.nan], 50)

