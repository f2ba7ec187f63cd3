"""Kick response of a running ring, in the state-space view of "Phase Noise of Distributed Oscillators", sections III and IV."""

import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.interpolate import CubicSpline

# fewest whole cycles that any measurement accepts
MIN_CYCLES = 4


class EdgeTimes(NamedTuple):
    rise: float
    fall: float


class Extremes(NamedTuple):
    peak_times: np.ndarray
    peaks: np.ndarray
    trough_times: np.ndarray
    troughs: np.ndarray


class Decay(NamedTuple):
    lifetime: float
    amplitude: float
    start: float
    points: int


class Shift(NamedTuple):
    shift: float
    baseline: float
    times: np.ndarray
    delays: np.ndarray


class Deviation(NamedTuple):
    times: np.ndarray
    distance: np.ndarray
    delay: np.ndarray


class Kick(NamedTuple):
    decay: Decay
    direct: float
    total: float


# input checks

def _number(value, name, positive=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number") from None
    if not np.isfinite(value) or (positive and value <= 0):
        raise ValueError(f"{name} must be {'positive' if positive else 'finite'}, not {value}")
    return value


def _trace(time, *signals):
    if time is None or any(signal is None for signal in signals):
        raise ValueError("a waveform is missing")
    t = np.asarray(time, dtype=float)
    if t.ndim != 1 or t.size < 3:
        raise ValueError("time needs at least three samples")
    if not np.all(np.isfinite(t)):
        raise ValueError("time is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    arrays = [t]
    for signal in signals:
        v = np.asarray(signal, dtype=float)
        if v.ndim not in (1, 2) or v.shape[0] != t.size:
            raise ValueError(f"signal has shape {v.shape}, time {t.shape}")
        if not np.all(np.isfinite(v)):
            raise ValueError("signal is not finite")
        arrays.append(v)
    return arrays


def _midlevel(v):
    low, high = float(np.min(v)), float(np.max(v))
    if not high > low:
        raise ValueError("signal does not swing")
    return 0.5 * (low + high)


# crossings and cycles

def _cubic_root(t, v, i, level):
    """Crossing between samples i and i + 1, from the cubic through the four nearest samples."""
    lo, hi = max(i - 1, 0), min(i + 3, t.size)
    if hi - lo < 4:
        lo, hi = max(hi - 4, 0), min(lo + 4, t.size)
    x = (t[lo:hi] - t[i]) / (t[i + 1] - t[i])
    linear = (level - v[i]) / (v[i + 1] - v[i])
    if hi - lo == 4:
        roots = np.roots(np.polyfit(x, v[lo:hi] - level, 3))
        roots = roots[np.abs(roots.imag) < 1e-9].real
        roots = roots[(roots >= 0) & (roots <= 1)]
        if roots.size:
            linear = roots[np.argmin(np.abs(roots - linear))]
    return t[i] + linear * (t[i + 1] - t[i])


def crossings(time, voltage, level, edge="rise"):
    """Times at which voltage crosses level on the given edge ("rise" or "fall")."""
    t, v = _trace(time, voltage)
    if v.ndim != 1:
        raise ValueError("crossings need one signal")
    level = _number(level, "level")
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    return np.array([_cubic_root(t, v, i, level) for i in index])


def _cycle_starts(t, v, level):
    starts = crossings(t, v, level, "rise")
    if starts.size < MIN_CYCLES + 1:
        raise ValueError(f"{max(starts.size - 1, 0)} whole cycles, at least {MIN_CYCLES} needed")
    lengths = np.diff(starts)
    typical = np.median(lengths)
    if np.any(np.abs(lengths - typical) > 0.25 * typical):
        raise ValueError("cycle lengths are irregular, so the period is undecidable")
    return starts


def period(time, voltage, level=None):
    """Mean period from the rising crossings of level (by default the middle of the swing)."""
    t, v = _trace(time, voltage)
    level = _midlevel(v) if level is None else level
    starts = _cycle_starts(t, v, level)
    return (starts[-1] - starts[0]) / (starts.size - 1)


def _vertex(t, v, i):
    """Extremum near sample i from the parabola through its neighbours."""
    if i == 0 or i == t.size - 1:
        return t[i], v[i]
    x = t[i - 1:i + 2] - t[i]
    a, b, c = np.polyfit(x, v[i - 1:i + 2], 2)
    if a == 0:
        return t[i], v[i]
    offset = -b / (2 * a)
    if not x[0] <= offset <= x[2]:
        return t[i], v[i]
    return t[i] + offset, c - b * b / (4 * a)


def cycle_extremes(time, voltage, level=None):
    """Peak and trough of every whole cycle, cycles running from one rising crossing to the next."""
    t, v = _trace(time, voltage)
    level = _midlevel(v) if level is None else level
    starts = _cycle_starts(t, v, level)
    rows = []
    for begin, end in zip(starts[:-1], starts[1:]):
        inside = np.flatnonzero((t >= begin) & (t < end))
        if inside.size < 3:
            raise ValueError("a cycle has fewer than three samples")
        peak = _vertex(t, v, inside[np.argmax(v[inside])])
        trough = _vertex(t, v, inside[np.argmin(v[inside])])
        rows.append((*peak, *trough))
    rows = np.array(rows)
    return Extremes(rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3])


def cycle_errors(time, reference, kicked, after, measure="peak", level=None):
    """Per-cycle peak or swing of kicked minus reference, for the cycles that begin after a time."""
    t, reference, kicked = _trace(time, reference, kicked)
    if measure not in ("peak", "swing"):
        raise ValueError(f"measure must be peak or swing, not {measure!r}")
    level = _midlevel(reference) if level is None else level
    ours = cycle_extremes(t, reference, level)
    theirs = cycle_extremes(t, kicked, level)
    cycle = period(t, reference, level)
    times, errors = [], []
    for index, when in enumerate(theirs.peak_times):
        if when <= after:
            continue
        match = np.argmin(np.abs(ours.peak_times - when))
        if abs(ours.peak_times[match] - when) > cycle / 4:
            raise ValueError("kicked and reference cycles do not pair up")
        error = theirs.peaks[index] - ours.peaks[match]
        if measure == "swing":
            error -= theirs.troughs[index] - ours.troughs[match]
        times.append(when)
        errors.append(error)
    if len(errors) < 2:
        raise ValueError("fewer than two cycles after the kick")
    return np.array(times), np.array(errors)


def edge_times(time, voltage, low=0.2, high=0.8):
    """Mean rise and fall times between fractions low and high of the per-cycle swing."""
    t, v = _trace(time, voltage)
    if not 0 < low < high < 1:
        raise ValueError("edge fractions must satisfy 0 < low < high < 1")
    levels = cycle_extremes(t, v)
    bottom, top = np.mean(levels.troughs), np.mean(levels.peaks)
    lower = bottom + low * (top - bottom)
    upper = bottom + high * (top - bottom)

    def spans(first, second):
        # each first-level crossing pairs with the next second-level one, if no other comes between
        result = []
        for start, following in zip(first, np.append(first[1:], np.inf)):
            later = second[second > start]
            if later.size and later[0] < following:
                result.append(later[0] - start)
        return np.array(result)

    rise = spans(crossings(t, v, lower, "rise"), crossings(t, v, upper, "rise"))
    fall = spans(crossings(t, v, upper, "fall"), crossings(t, v, lower, "fall"))
    if rise.size < MIN_CYCLES or fall.size < MIN_CYCLES:
        raise ValueError("too few whole edges")
    return EdgeTimes(float(np.mean(rise)), float(np.mean(fall)))


# phase

def phase_shift(time, reference, kicked, level=None, after=None, settled=None):
    """Delay of the kicked signal's crossings behind the reference's, positive when it runs late.

    Crossings before after give the baseline, which is taken off; the shift is the mean delay of
    the crossings past settled (by default the second half of those after the kick), and they
    must agree with one another.
    """
    t, reference, kicked = _trace(time, reference, kicked)
    level = _midlevel(reference) if level is None else level
    cycle = period(t, reference, level)
    period(t, kicked, level)
    after = t[0] if after is None else _number(after, "after")
    times, delays = [], []
    for edge in ("rise", "fall"):
        ours = crossings(t, reference, level, edge)
        theirs = crossings(t, kicked, level, edge)
        if theirs.size == 0:
            raise ValueError("the kicked signal has no crossings")
        for when in ours:
            match = theirs[np.argmin(np.abs(theirs - when))]
            if abs(match - when) > cycle / 4:
                raise ValueError("a crossing moved by more than a quarter period, so the shift is undecidable")
            times.append(when)
            delays.append(match - when)
    order = np.argsort(times)
    times, delays = np.array(times)[order], np.array(delays)[order]
    before = times < after
    baseline = float(np.mean(delays[before])) if np.any(before) else 0.0
    later = times >= after
    if np.count_nonzero(later) < 2 * MIN_CYCLES:
        raise ValueError("fewer than four cycles after the kick")
    if settled is None:
        settled = 0.5 * (after + times[-1])
    tail = delays[times >= settled] - baseline
    if tail.size < MIN_CYCLES:
        raise ValueError("too few crossings after settling")
    shift = float(np.mean(tail))
    if np.ptp(tail) > max(0.1 * abs(shift), 2e-4 * cycle):
        raise ValueError("the delay has not settled")
    return Shift(shift, baseline, times[later], delays[later] - baseline)


# state space

def orbit_deviation(time, reference, kicked, start, stop, window):
    """Signed distance of the kicked state from the reference limit cycle, and its delay.

    reference and kicked hold one column per ring node. For each kicked sample between start and
    stop, the nearest point of the reference cycle is sought within window of the same time on a
    cubic through the reference samples. The distance is positive outside the cycle (larger swing),
    and the delay is positive when the kicked state lags that point.
    """
    t, reference, kicked = _trace(time, reference, kicked)
    if reference.ndim != 2 or reference.shape != kicked.shape:
        raise ValueError("reference and kicked need the same node columns")
    start, stop = _number(start, "start"), _number(stop, "stop")
    window = _number(window, "window", positive=True)
    if not t[0] + window <= start < stop <= t[-1] - window:
        raise ValueError("the deviation window runs off the record")
    orbit = CubicSpline(t, reference, axis=0)
    inside = (t[0] + window <= t) & (t <= t[-1] - window)
    centre = np.trapezoid(reference[inside], t[inside], axis=0) / (t[inside][-1] - t[inside][0])
    step = np.median(np.diff(t)) / 4
    offsets = np.arange(-window, window + step, step)
    chosen = np.flatnonzero((t >= start) & (t <= stop))
    distance = np.empty(chosen.size)
    delay = np.empty(chosen.size)
    for n, i in enumerate(chosen):
        when = t[i] + offsets
        gap = np.sum((orbit(when) - kicked[i]) ** 2, axis=1)
        j = int(np.argmin(gap))
        if j == 0 or j == offsets.size - 1:
            raise ValueError("the nearest point of the cycle lies outside the window")
        a, b, c = np.polyfit(offsets[j - 1:j + 2] - offsets[j], gap[j - 1:j + 2], 2)
        best = when[j] - b / (2 * a) if a > 0 else when[j]
        point = orbit(best)
        away = kicked[i] - point
        sign = 1.0 if np.dot(away, point - centre) >= 0 else -1.0
        distance[n] = sign * np.linalg.norm(away)
        delay[n] = t[i] - best
    return Deviation(t[chosen], distance, delay)


def fit_decay(times, errors, floor=None):
    """Exponential fit to an amplitude error from its largest sample down to the floor.

    Samples are used from the largest onwards while they keep its sign and stay above floor (by
    default a thousandth of it). Dense samples are weighted by the time that each one covers.
    """
    t, e = _trace(times, errors)
    if e.ndim != 1:
        raise ValueError("errors need one column")
    first = int(np.argmax(np.abs(e)))
    peak = e[first]
    if peak == 0:
        raise ValueError("no amplitude error")
    floor = 1e-3 * abs(peak) if floor is None else _number(floor, "floor")
    kept = np.sign(peak) * e[first:] > floor
    count = int(np.argmin(kept)) if not np.all(kept) else kept.size
    if count < 2:
        raise ValueError("fewer than two samples above the floor, so the decay is undecidable")
    x = t[first:first + count] - t[first]
    y = np.log(np.abs(e[first:first + count]))
    if y[0] - y[-1] < 1:
        raise ValueError("the error falls by less than one e-fold, so the decay is undecidable")
    weight = np.sqrt(np.gradient(x)) if count > 2 else np.ones(count)
    design = np.column_stack([np.ones(count), x]) * weight[:, None]
    (intercept, slope), *_ = np.linalg.lstsq(design, y * weight, rcond=None)
    if not slope < 0:
        raise ValueError("the error does not decay")
    return Decay(float(-1 / slope), float(np.sign(peak) * np.exp(intercept)), float(t[first]), count)


def kick_response(time, reference, kicked, kick_start, kick_end, level=None):
    """Lifetime, direct delay and settled delay of one kick.

    Column 0 of reference and kicked is the kicked node. The fit floor is four times the rms
    distance over the record's last period, and never below a hundredth of the peak, so that the
    fit spans the same two decades whatever the simulator's floor.
    """
    t, reference, kicked = _trace(time, reference, kicked)
    kick_start, kick_end = _number(kick_start, "kick_start"), _number(kick_end, "kick_end")
    cycle = period(t, reference[:, 0], level)
    if t[-1] - kick_end < (MIN_CYCLES + 1) * cycle:
        raise ValueError("fewer than five periods after the kick")
    window = cycle / 4
    near = orbit_deviation(t, reference, kicked, kick_start, kick_start + 2 * cycle, window)
    late = orbit_deviation(t, reference, kicked, t[-1] - window - cycle, t[-1] - window, window)
    after = near.times >= kick_end
    peak = np.max(np.abs(near.distance[after]))
    floor = max(4 * np.sqrt(np.mean(late.distance ** 2)), 0.01 * peak)
    decay = fit_decay(near.times[after], near.distance[after], floor)
    direct = float(np.interp(decay.start, near.times, near.delay))
    total = phase_shift(t, reference[:, 0], kicked[:, 0], level, after=kick_start).shift
    return Kick(decay, direct, total)


def added_delay(raised, lowered):
    """Delay added after the direct part per volt of starting amplitude, from kicks of both signs.

    Taking the difference of the two kicks removes even-order terms.
    """
    if not raised.decay.amplitude > 0 > lowered.decay.amplitude:
        raise ValueError("the kicks did not move the amplitude both ways")
    added = (raised.total - raised.direct) - (lowered.total - lowered.direct)
    return added / (raised.decay.amplitude - lowered.decay.amplitude)


def period_amplitude_slope(raised, lowered, cycle):
    """dT/dA from kicks of both signs.

    An amplitude error A0 that decays with lifetime tau adds (dT/dA) A0 tau / T of delay in all,
    so dT/dA is the added delay per volt times T / tau.
    """
    cycle = _number(cycle, "cycle", positive=True)
    lifetime = 0.5 * (raised.decay.lifetime + lowered.decay.lifetime)
    return added_delay(raised, lowered) * cycle / lifetime


# bench post-processing

COPIES = ("ref", "pos", "neg")


def read_run(folder):
    """Waveforms and kick settings that benches/ring.sp left in its run folder."""
    folder = Path(folder)
    data = folder / "kick.dat"
    if not data.is_file() or not (folder / "kick.txt").is_file():
        raise ValueError(f"{folder} holds no kick.dat and kick.txt")
    names = data.read_text().split("\n", 1)[0].split()
    if not names:
        raise ValueError("kick.dat is empty")
    table = np.loadtxt(data, skiprows=1, ndmin=2)
    if names[0] != "time" or table.shape[1] != len(names) or len(names) != 1 + 3 * len(COPIES):
        raise ValueError("kick.dat does not have the bench's columns")
    settings = {}
    for line in (folder / "kick.txt").read_text().splitlines():
        key, _, value = line.partition(" ")
        settings[key] = _number(value, key)
    for key in ("band_code", "kick_start", "kick_end", "kick_charge", "supply"):
        if key not in settings:
            raise ValueError(f"kick.txt lacks {key}")
    copies = {}
    for n, copy in enumerate(COPIES):
        columns = names[1 + 3 * n:4 + 3 * n]
        if copy not in columns[0]:
            raise ValueError(f"kick.dat column {columns[0]} is not the {copy} copy")
        copies[copy] = table[:, 1 + 3 * n:4 + 3 * n]
    return table[:, 0], copies, settings


def report(folder):
    time, copies, settings = read_run(folder)
    reference = copies["ref"]
    level = settings["supply"] / 2
    cycle = period(time, reference[:, 0], level)
    edges = edge_times(time, reference[:, 0])
    raised = kick_response(time, reference, copies["pos"], settings["kick_start"], settings["kick_end"], level)
    lowered = kick_response(time, reference, copies["neg"], settings["kick_start"], settings["kick_end"], level)
    added = added_delay(raised, lowered)
    lifetime = 0.5 * (raised.decay.lifetime + lowered.decay.lifetime)
    return {
        "band_code": int(settings["band_code"]),
        "freq_mhz": 1e-6 / cycle,
        "period_ps": 1e12 * cycle,
        "rise_ps": 1e12 * edges.rise,
        "fall_ps": 1e12 * edges.fall,
        "edge_fraction": 0.5 * (edges.rise + edges.fall) / cycle,
        "lifetime_ps": 1e12 * lifetime,
        "lifetime_fraction": lifetime / cycle,
        "kick_charge_fc": 1e15 * settings["kick_charge"],
        "kick_amplitude_mv": 1e3 * 0.5 * (raised.decay.amplitude - lowered.decay.amplitude),
        "direct_shift_ps": 1e12 * 0.5 * (raised.direct - lowered.direct),
        "total_shift_ps": 1e12 * 0.5 * (raised.total - lowered.total),
        "added_shift_ps_per_mv": 1e9 * added,
        "period_amp_slope_ps_per_mv": 1e9 * added * cycle / lifetime,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = report(folder)
    except ValueError as error:
        print(f"kick: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
