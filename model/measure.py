"""Measurements on sampled transient waveforms."""

from typing import NamedTuple

import numpy as np


class LockError(NamedTuple):
    error_ps: float
    count: int


class EdgeTimes(NamedTuple):
    rise: float
    fall: float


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


def edge_errors(time, ref, fb, vdd):
    """Each reference rising edge with fb's nearest rising edge within half a period: times and fb minus ref."""
    t, ref, fb = _trace(time, ref, fb)
    level = _number(vdd, "vdd") / 2
    references = crossings(t, ref, level)
    feedback = crossings(t, fb, level)
    if references.size < 2 or feedback.size == 0:
        raise ValueError(f"{references.size} reference and {feedback.size} fb rising edges, too few to pair")
    half = np.median(np.diff(references)) / 2
    nearest = feedback[np.abs(feedback[None, :] - references[:, None]).argmin(axis=1)]
    paired = np.abs(nearest - references) < half
    return references[paired], nearest[paired] - references[paired]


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
