"""Measurements on sampled transient waveforms."""

from typing import NamedTuple

import numpy as np


class LockError(NamedTuple):
    error_ps: float
    count: int


class EdgeTimes(NamedTuple):
    rise: float
    fall: float


class EdgeErrors(NamedTuple):
    times: np.ndarray
    errors: np.ndarray


def _number(value, name, positive=True):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number") from None
    if not np.isfinite(value) or (positive and value <= 0):
        raise ValueError(f"{name} must be {'positive' if positive else 'finite'}, not {value}")
    return value


def _whole(value, name):
    number = _number(value, name)
    if number != int(number):
        raise ValueError(f"{name} must be a whole number, not {number}")
    return int(number)


def _trace(time, *signals):
    t = np.asarray(time, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError("time needs at least two samples")
    if not np.all(np.isfinite(t)):
        raise ValueError("time is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    arrays = [t]
    for signal in signals:
        v = np.asarray(signal, dtype=float)
        if v.shape != t.shape:
            raise ValueError(f"signal has shape {v.shape}, time {t.shape}")
        if not np.all(np.isfinite(v)):
            raise ValueError("signal is not finite")
        arrays.append(v)
    return arrays


def crossings(time, voltage, level, edge="rise"):
    t, v = _trace(time, voltage)
    level = _number(level, "level", positive=False)
    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    elif edge == "fall":
        index = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    before, after = v[index], v[index + 1]
    return t[index] + (level - before) * (t[index + 1] - t[index]) / (after - before)


def lock_error_ps(time, ref, fb, prescaled, ratio, vdd, cycles=10):
    t, ref, fb, prescaled = _trace(time, ref, fb, prescaled)
    level = _number(vdd, "vdd") / 2
    cycles, ratio = _whole(cycles, "cycles"), _whole(ratio, "ratio")
    if cycles * ratio % 2:
        raise ValueError(f"{cycles} cycles at ratio {ratio} hold no whole prescaler count")
    expected = cycles * ratio // 2

    # last cycles reference periods, edge to edge
    edges = crossings(t, ref, level)
    if edges.size < cycles + 1:
        raise ValueError(f"reference has {edges.size} rising edges, {cycles + 1} needed")
    edges = edges[-cycles - 1:]
    period = (edges[-1] - edges[0]) / cycles
    starts = edges[:-1]

    # fb edge nearest each reference edge
    feedback = crossings(t, fb, level)
    if feedback.size == 0:
        raise ValueError("fb has no rising edge")
    nearest = feedback[np.abs(feedback[None, :] - starts[:, None]).argmin(axis=1)]
    error = np.max(np.abs(nearest - starts))

    # Start the count midway between two prescaler edges, not on the reference edge: in lock a
    # prescaler edge sits on every reference edge, and a boundary on an edge counts it 0, 1 or 2 times.
    pulses = crossings(t, prescaled, level)
    index = np.searchsorted(pulses, edges[0])
    if 0 < index < pulses.size and pulses[index] - edges[0] < edges[0] - pulses[index - 1]:
        index += 1
    if index < 2:
        raise ValueError("prescaler has no two rising edges before the window")
    start = (pulses[index - 2] + pulses[index - 1]) / 2
    count = int(np.count_nonzero((pulses >= start) & (pulses < start + cycles * period)))

    if count != expected:
        return LockError(float(period * 1e12), count)
    return LockError(float(error * 1e12), count)


def edge_errors(time, ref, fb, vdd):
    """fb's rising edges less the nearest reference edge, at the reference edge's time."""
    t, ref, fb = _trace(time, ref, fb)
    level = _number(vdd, "vdd") / 2
    references = crossings(t, ref, level)
    feedback = crossings(t, fb, level)
    if references.size < 2 or feedback.size == 0:
        raise ValueError(f"{references.size} reference and {feedback.size} fb rising edges, 2 and 1 needed")
    period = np.median(np.diff(references))

    # An fb edge with no reference edge within half a period lies outside the reference's run.
    nearest = references[np.abs(references[None, :] - feedback[:, None]).argmin(axis=1)]
    errors = feedback - nearest
    keep = np.abs(errors) <= period / 2
    if not keep.any():
        raise ValueError("no fb edge lies within half a period of a reference edge")
    return EdgeErrors(nearest[keep], errors[keep])


def _decay_fit(x, y, tau):
    basis = np.column_stack((np.ones_like(x), np.exp(-x / tau)))
    coefficients = np.linalg.lstsq(basis, y, rcond=None)[0]
    return coefficients, float(np.sqrt(np.mean((basis @ coefficients - y) ** 2)))


def _golden_minimum(function, low, high, iterations=50):
    ratio = (np.sqrt(5) - 1) / 2
    a, b = low + (1 - ratio) * (high - low), low + ratio * (high - low)
    fa, fb = function(a), function(b)
    for _ in range(iterations):
        if fa < fb:
            high, b, fb = b, a, fa
            a = low + (1 - ratio) * (high - low)
            fa = function(a)
        else:
            low, a, fa = a, b, fb
            b = low + ratio * (high - low)
            fb = function(b)
    return (low + high) / 2


def settled_offset_ps(edge_times_s, errors_s, cycles=40, flat_ps=1.0):
    """Asymptote of the edge error over the last cycles, fitted as a + b exp(-t / tau).

    A trace that shows no decay is taken as settled when its RMS spread is within flat_ps.
    """
    t = np.asarray(edge_times_s, dtype=float)
    e = np.asarray(errors_s, dtype=float)
    cycles = _whole(cycles, "cycles")
    flat = _number(flat_ps, "flat_ps") * 1e-12
    if t.ndim != 1 or t.shape != e.shape:
        raise ValueError(f"edge times {t.shape} and errors {e.shape} differ")
    if cycles < 8 or t.size < cycles:
        raise ValueError(f"{t.size} edge errors, at least {max(cycles, 8)} needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(e))):
        raise ValueError("edge times or errors are not finite")
    t, e = t[-cycles:], e[-cycles:]
    steps = np.diff(t)
    if np.any(steps <= 0) or np.ptp(steps) > 0.2 * np.median(steps):
        raise ValueError("edge times are not one reference period apart")

    # fit on a window scaled to 0..1, tau from a grid refined on its log
    # The loop bench runs under the system Python, so this stays with numpy alone.
    x = (t - t[0]) / (t[-1] - t[0])
    shortest, longest = 0.01, 2.0
    grid = np.geomspace(shortest, longest, 60)
    best = grid[np.argmin([_decay_fit(x, e, tau)[1] for tau in grid])]
    tau = float(np.exp(_golden_minimum(lambda log_tau: _decay_fit(x, e, np.exp(log_tau))[1],
                                       np.log(max(best / 1.2, shortest)), np.log(min(best * 1.2, longest)))))
    (asymptote, amplitude), residual = _decay_fit(x, e, tau)

    # decay, if it explains the trace far better than a constant
    spread = float(np.std(e))
    if spread == 0:
        return float(e[0] * 1e12)
    improvement = (spread ** 2 - residual ** 2) / max(residual ** 2, 1e-60) * (cycles - 3) / 2
    if improvement > 10:
        if tau > 0.99 * longest:
            raise ValueError("the edge error does not decay within the window")
        if residual <= 0.25 * abs(amplitude) * (1 - np.exp(-1 / tau)):
            return float(asymptote * 1e12)

    if spread > flat:
        raise ValueError(f"the edge error neither settles nor follows a decay (spread {spread * 1e12:.2f} ps, "
                         f"residual {residual * 1e12:.2f} ps)")
    return float(np.mean(e) * 1e12)


def spur_dbc(time, vctrl, gain_hz_per_v, fref, fout, periods=None):
    t, v = _trace(time, vctrl)
    gain = _number(gain_hz_per_v, "gain_hz_per_v")
    fref, fout = _number(fref, "fref"), _number(fout, "fout")
    available = int(np.floor((t[-1] - t[0]) * fref + 1e-6))
    periods = available if periods is None else _whole(periods, "periods")
    if periods < 4 or periods > available:
        raise ValueError(f"{periods} reference periods asked, {available} in the trace, at least 4 needed")

    # last whole periods
    start = t[-1] - periods / fref
    keep = t > start
    v = np.concatenate(([np.interp(start, t, v)], v[keep]))
    t = np.concatenate(([start], t[keep]))
    if np.ptp(v) == 0:
        raise ValueError("vctrl is flat")

    # Fit mean, slope and the fref pair together: over a few periods a slope removed first takes
    # part of the sine with it. Trapezoid weights undo the simulator's crowding of steps at edges.
    weight = np.zeros_like(t)
    weight[:-1] += np.diff(t) / 2
    weight[1:] += np.diff(t) / 2
    phase = 2 * np.pi * fref * (t - start)
    basis = np.column_stack((np.ones_like(t), phase / (2 * np.pi * periods) - 0.5, np.cos(phase), np.sin(phase)))
    root = np.sqrt(weight)
    fit = np.linalg.lstsq(basis * root[:, None], v * root, rcond=None)[0]
    deviation = gain * np.hypot(fit[2], fit[3])
    if deviation > fout / 10:
        raise ValueError(f"deviation {deviation:.3g} Hz is not far below fout {fout:.3g} Hz")
    return float(20 * np.log10(deviation / (2 * fref)))


def duty_pct(time, voltage, vdd, cycles=None):
    t, v = _trace(time, voltage)
    level = _number(vdd, "vdd") / 2
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    cycles = rises.size - 1 if cycles is None else _whole(cycles, "cycles")
    if cycles < 1 or rises.size < cycles + 1:
        raise ValueError(f"{rises.size - 1} whole cycles, {max(cycles, 1)} needed")
    rises = rises[-cycles - 1:]
    index = np.searchsorted(falls, rises)
    if np.any(np.diff(index) != 1):
        raise ValueError("a cycle has no single falling edge")
    return float(100 * np.mean((falls[index[:-1]] - rises[:-1]) / np.diff(rises)))


def _transition(t, v, first, last, middle, edge):
    middles = crossings(t, v, middle, edge)
    starts = crossings(t, v, first, edge)
    ends = crossings(t, v, last, edge)
    before = np.searchsorted(starts, middles) - 1
    after = np.searchsorted(ends, middles)
    whole = (before >= 0) & (after < ends.size)
    if not whole.any():
        raise ValueError(f"no complete {edge} edge")
    return float(np.mean(ends[after[whole]] - starts[before[whole]]))


def edge_time(time, voltage, vdd, low=0.2, high=0.8):
    t, v = _trace(time, voltage)
    vdd = _number(vdd, "vdd")
    low, high = _number(low, "low"), _number(high, "high")
    if not low < 0.5 < high < 1:
        raise ValueError(f"levels {low} and {high} must bracket half of vdd")
    return EdgeTimes(_transition(t, v, low * vdd, high * vdd, vdd / 2, "rise"),
                     _transition(t, v, high * vdd, low * vdd, vdd / 2, "fall"))


def worst(values, target):
    values = np.asarray(values, dtype=float)
    target = _number(target, "target", positive=False)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("values must be a non-empty list of finite numbers")
    return float(values[np.argmax(np.abs(values - target))])
