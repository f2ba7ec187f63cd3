"""Ring phase noise as phase diffusion on the simulated limit cycle, after "Phase Noise of Distributed Oscillators".

A charge q into node k moves the state by q / C_k along that node's axis. Its projection on the cycle's velocity
in the energy metric diag(C) gives the direct timing error (section III), and its projection on the outward normal
an amplitude error that decays with the lifetime tau and adds delay as it goes (section IV). Timing errors are
delays in seconds, positive when the ring runs late, and a diffusion rate c makes their variance grow as c t.
"""

import math
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np
from scipy.interpolate import CubicSpline

from model.kick import crossings, kick_response, period_amplitude_slope

BOLTZMANN = 1.380649e-23
NODES = ("out", "a", "b")
GRID = 2048
MIN_CYCLES = 2
# a folded cycle whose ends differ by more than this share of the swing has not settled
CLOSURE = 0.02
JITTER_BAND_HZ = (10e3, 25e6)


class NoiseError(ValueError):
    pass


@dataclass(frozen=True)
class Cycle:
    """One period of the ring's limit cycle on a uniform grid, with what the projections need.

    capacitance holds each node's capacitance (F), one a node or one a node and grid point, lifetime the amplitude
    error's lifetime (s) and period_slope dT/dA (s per volt of amplitude error). A rate that needs one of them
    raises while it is None.
    """

    nodes: tuple
    period: float
    voltage: np.ndarray
    velocity: np.ndarray
    capacitance: np.ndarray = None
    lifetime: float = None
    period_slope: float = None

    @property
    def frequency(self):
        return 1 / self.period

    @property
    def points(self):
        return self.voltage.shape[0]

    @property
    def phase(self):
        return np.arange(self.points) / self.points

    def index(self, node):
        if node not in self.nodes:
            raise NoiseError(f"node {node!r} is not one of {self.nodes}")
        return self.nodes.index(node)

    def at(self, phase):
        """Node voltages at fractions of the period, from the cycle's periodic spline."""
        grid = np.append(self.phase, 1.0)
        values = np.vstack([self.voltage, self.voltage[:1]])
        return CubicSpline(grid, values, axis=0, bc_type="periodic")(np.mod(phase, 1.0))

    def with_amplitude(self, lifetime, period_slope):
        lifetime = _positive(lifetime, "lifetime")
        period_slope = _finite(period_slope, "period_slope")
        return Cycle(self.nodes, self.period, self.voltage, self.velocity, self.capacitance, lifetime,
                     period_slope)

    def with_capacitance(self, capacitance):
        return Cycle(self.nodes, self.period, self.voltage, self.velocity,
                     _capacitances(capacitance, self.nodes, self.points), self.lifetime, self.period_slope)


class Source(NamedTuple):
    """One noise current into a ring node at bias points spread over the cycle.

    psd[i, j] is the one-sided PSD (A^2/Hz) at phase[i] and frequency[j]. The white part is the PSD at the
    highest frequency, and what lies above it at low frequency is flicker.
    """

    name: str
    node: str
    phase: np.ndarray
    frequency: np.ndarray
    psd: np.ndarray

    @property
    def white(self):
        return self.psd[:, -1]

    def flicker(self, offset_hz):
        """Flicker PSD at each bias point and offset, log-log interpolated over the swept frequencies."""
        excess = np.clip(self.psd - self.white[:, None], 1e-60, None)
        offsets = np.atleast_1d(np.asarray(offset_hz, dtype=float))
        logs = np.log(self.frequency)
        result = np.empty((self.phase.size, offsets.size))
        for i in range(self.phase.size):
            result[i] = np.exp(np.interp(np.log(offsets), logs, np.log(excess[i])))
        return np.where(result > 1e-59, result, 0.0)


# input checks

def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise NoiseError(f"{name} is not a number") from None
    if not math.isfinite(value):
        raise NoiseError(f"{name} is not finite")
    return value


def _positive(value, name):
    value = _finite(value, name)
    if value <= 0:
        raise NoiseError(f"{name} must be positive, not {value}")
    return value


def _psd(value, name, points=None):
    array = np.asarray(value, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)) or np.any(array < 0):
        raise NoiseError(f"{name} must be finite and not negative")
    if array.ndim == 0:
        return float(array)
    if points is not None and array.shape != (points,):
        raise NoiseError(f"{name} has shape {array.shape}, expected ({points},) over the cycle")
    return array


def _capacitances(capacitance, nodes, points=None):
    """Node capacitances as one value a node, or with points, one a node and point of the cycle's grid."""
    if capacitance is None:
        return None
    if isinstance(capacitance, dict):
        missing = [node for node in nodes if node not in capacitance]
        if missing:
            raise NoiseError(f"no capacitance for {', '.join(missing)}")
        capacitance = [capacitance[node] for node in nodes]
        columns = [np.asarray(value, dtype=float) for value in capacitance]
        if points is not None and any(column.ndim == 1 for column in columns):
            capacitance = np.column_stack([np.broadcast_to(column, (points,)) for column in columns])
    values = np.asarray(capacitance, dtype=float)
    if values.ndim == 2:
        if points is None or values.shape != (points, len(nodes)):
            raise NoiseError(f"capacitance has shape {values.shape}, expected ({points}, {len(nodes)})")
    else:
        try:
            values = np.broadcast_to(values, (len(nodes),)).copy()
        except ValueError:
            raise NoiseError(f"capacitance has shape {values.shape}, expected ({len(nodes)},)") from None
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise NoiseError("node capacitances must be positive")
    return values


# limit cycle

def limit_cycle(time, voltages, nodes=NODES, capacitance=None, lifetime=None, period_slope=None, cycles=None,
                points=GRID):
    """The cycle object from a transient: the last whole cycles of the ring folded onto one period.

    voltages is an array with one column per node, or a dict of arrays by node name. Cycles run between rising
    mid-swing crossings of the first node. At least two whole cycles are needed, the swing must last to the end,
    and the folded cycle must close on itself, so a truncated waveform or one still settling raises.
    """
    if time is None or voltages is None:
        raise NoiseError("a waveform is missing")
    nodes = tuple(nodes)
    if isinstance(voltages, dict):
        missing = [node for node in nodes if node not in voltages]
        if missing:
            raise NoiseError(f"no waveform for {', '.join(missing)}")
        voltages = np.column_stack([np.asarray(voltages[node], dtype=float) for node in nodes])
    t = np.asarray(time, dtype=float)
    v = np.asarray(voltages, dtype=float)
    if t.ndim != 1 or v.ndim != 2 or v.shape != (t.size, len(nodes)):
        raise NoiseError(f"voltages have shape {v.shape}, expected ({t.size}, {len(nodes)})")
    if t.size < 16 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise NoiseError("the waveform is too short or not finite")
    if np.any(np.diff(t) <= 0):
        raise NoiseError("time does not increase")

    low, high = v[:, 0].min(), v[:, 0].max()
    if not high > low:
        raise NoiseError("the first node does not swing")
    starts = crossings(t, v[:, 0], 0.5 * (low + high), "rise")
    whole = starts.size - 1
    if whole < MIN_CYCLES:
        raise NoiseError(f"{max(whole, 0)} whole cycles in the waveform, at least {MIN_CYCLES} needed")
    used = whole if cycles is None else int(cycles)
    if not MIN_CYCLES <= used <= whole:
        raise NoiseError(f"{used} cycles asked for, {whole} whole cycles in the waveform")
    if t[-1] - starts[-1] > 1.1 * np.median(np.diff(starts)):
        raise NoiseError("the waveform stops swinging before its end")
    starts = starts[-used - 1:]
    lengths = np.diff(starts)
    if np.ptp(lengths) > 0.01 * np.mean(lengths):
        raise NoiseError("cycle lengths differ by more than 1%, so the ring has not settled")
    period = float(np.mean(lengths))

    # fold and average
    spline = CubicSpline(t, v, axis=0)
    phase = np.arange(points) / points
    folded = np.mean([spline(start + phase * length) for start, length in zip(starts[:-1], lengths)], axis=0)
    closing = np.max(np.abs(spline(starts[-1]) - spline(starts[0])))
    if closing > CLOSURE * (high - low):
        raise NoiseError("the cycle does not close on itself, so the waveform is cut or still settling")

    periodic = CubicSpline(np.append(phase, 1.0) * period, np.vstack([folded, folded[:1]]), axis=0,
                           bc_type="periodic")
    velocity = periodic(phase * period, 1)
    cycle = Cycle(nodes, period, folded, velocity, _capacitances(capacitance, nodes, points))
    if lifetime is not None or period_slope is not None:
        cycle = cycle.with_amplitude(lifetime, period_slope)
    return cycle


# projections, per unit charge into each node

def _needs_capacitance(cycle):
    if cycle.capacitance is None:
        raise NoiseError("the cycle has no node capacitances")
    return cycle.capacitance


def direct_delay(cycle):
    """Delay per coulomb into each node, -v'_k / sum_j C_j v'_j^2, on the cycle's grid."""
    capacitance = _needs_capacitance(cycle)
    speed = np.sum(capacitance * cycle.velocity ** 2, axis=1)
    if np.any(speed <= 0):
        raise NoiseError("the cycle stands still somewhere")
    return -cycle.velocity / speed[:, None]


def amplitude_error(cycle):
    """Amplitude error per coulomb into each node, u_k / C_k, with u the outward normal of the cycle."""
    capacitance = _needs_capacitance(cycle)
    centre = np.mean(cycle.voltage, axis=0)
    outward = cycle.voltage - centre
    along = np.sum(outward * cycle.velocity, axis=1) / np.sum(cycle.velocity ** 2, axis=1)
    outward = outward - along[:, None] * cycle.velocity
    length = np.linalg.norm(outward, axis=1)
    if np.any(length <= 0):
        raise NoiseError("the cycle passes through its own centre")
    return outward / length[:, None] / capacitance


def added_delay(cycle):
    """Delay per volt of amplitude error, (dT/dA) tau / T."""
    if cycle.lifetime is None or cycle.period_slope is None:
        raise NoiseError("the cycle has no amplitude-error lifetime and period slope")
    return cycle.period_slope * cycle.lifetime / cycle.period


def total_delay(cycle):
    """Delay per coulomb into each node, direct and through the amplitude error, as a kick would show it."""
    return direct_delay(cycle) + added_delay(cycle) * amplitude_error(cycle)


# diffusion rates

def on_grid(cycle, phase, values):
    """Values at bias points spread over the cycle, interpolated onto the cycle's grid."""
    phase = np.asarray(phase, dtype=float)
    values = np.asarray(values, dtype=float)
    order = np.argsort(np.mod(phase, 1.0))
    phase, values = np.mod(phase, 1.0)[order], values[order]
    grid = np.concatenate((phase[-1:] - 1, phase, phase[:1] + 1))
    return np.interp(cycle.phase, grid, np.concatenate((values[-1:], values, values[:1])))


def injected_rate(cycle, node, current_psd):
    """Diffusion rate (s^2/s) for white current noise of one-sided PSD current_psd (A^2/Hz) into node.

    Direct and amplitude-to-phase terms add, as in section IV-C. current_psd may be one value or one per point
    of the cycle's grid.
    """
    return direct_rate(cycle, node, current_psd) + amplitude_rate(cycle, node, current_psd)


def direct_rate(cycle, node, current_psd):
    k = cycle.index(node)
    psd = _psd(current_psd, "current_psd", cycle.points)
    return float(0.5 * np.mean(psd * direct_delay(cycle)[:, k] ** 2))


def amplitude_rate(cycle, node, current_psd):
    k = cycle.index(node)
    psd = _psd(current_psd, "current_psd", cycle.points)
    return float(0.5 * np.mean(psd * (added_delay(cycle) * amplitude_error(cycle)[:, k]) ** 2))


def source_rates(cycle, source):
    """Direct and amplitude-to-phase rates of a source's white part."""
    psd = on_grid(cycle, source.phase, source.white)
    return direct_rate(cycle, source.node, psd), amplitude_rate(cycle, source.node, psd)


def bias_rate(sensitivity_hz_per_v, voltage_psd, frequency_hz):
    """Diffusion rate (s^2/s) for white voltage noise of one-sided PSD voltage_psd (V^2/Hz) on a bias node.

    The frequency moves by K v, so the delay grows at -K v / f0 and its rate is K^2 S_v / (2 f0^2).
    """
    sensitivity = _finite(sensitivity_hz_per_v, "sensitivity_hz_per_v")
    psd = _psd(voltage_psd, "voltage_psd")
    frequency = _positive(frequency_hz, "frequency_hz")
    rate = sensitivity ** 2 * np.asarray(psd) / (2 * frequency ** 2)
    return float(rate) if rate.ndim == 0 else rate


def flicker_delay_rate_psd(cycle, source, offset_hz):
    """One-sided PSD (1/Hz) of the delay's rate of change from a source's flicker, at each offset.

    Flicker is slow beside the cycle, so the delay follows the cycle's mean of total delay per coulomb times
    the noise's envelope, and one device's envelope is coherent over the cycle.
    """
    k = cycle.index(source.node)
    envelope = np.sqrt(source.flicker(offset_hz))
    weight = total_delay(cycle)[:, k]
    coupling = np.array([np.mean(weight * on_grid(cycle, source.phase, column)) for column in envelope.T])
    return coupling ** 2


# phase noise and jitter

def phase_noise_dbc(frequency_hz, offset_hz, delay_rate_psd):
    """L(f) = f0^2 S(f) / (2 f^2), S the one-sided PSD of the delay's rate of change, in dBc/Hz."""
    offsets = np.asarray(offset_hz, dtype=float)
    psd = np.asarray(delay_rate_psd, dtype=float)
    if np.any(offsets <= 0) or np.any(psd <= 0) or not np.all(np.isfinite(psd)):
        raise NoiseError("offsets and spectra must be positive and finite")
    return 10 * np.log10(frequency_hz ** 2 * psd / (2 * offsets ** 2))


def delay_psd(offset_hz, delay_rate_psd):
    """One-sided PSD of the delay (s^2/Hz) from that of its rate of change."""
    return np.asarray(delay_rate_psd, dtype=float) / (2 * np.pi * np.asarray(offset_hz, dtype=float)) ** 2


def closed_loop(offset_hz, open_loop, ring=None, reference=None):
    """Output delay PSD: the ring's through 1 / (1 + G), the reference side's through G / (1 + G)."""
    f = np.asarray(offset_hz, dtype=float)
    gain = np.asarray(open_loop(f), dtype=complex)
    if gain.shape != f.shape or not np.all(np.isfinite(gain)):
        raise NoiseError("the open loop is not finite over the offsets")
    total = np.zeros(f.size)
    if ring is not None:
        total += np.abs(1 / (1 + gain)) ** 2 * np.asarray(ring, dtype=float)
    if reference is not None:
        total += np.abs(gain / (1 + gain)) ** 2 * np.asarray(reference, dtype=float)
    return total


def integrated_jitter(offset_hz, delay_psd_s2_per_hz, band=JITTER_BAND_HZ):
    """RMS delay (s) from a one-sided delay PSD integrated over band, trapezoidal in log frequency."""
    f = np.asarray(offset_hz, dtype=float)
    psd = np.asarray(delay_psd_s2_per_hz, dtype=float)
    if f.ndim != 1 or psd.shape != f.shape or f.size < 2:
        raise NoiseError("offsets and spectrum do not match")
    if not (np.all(np.isfinite(psd)) and np.all(psd >= 0)) or np.any(np.diff(f) <= 0):
        raise NoiseError("the spectrum is not finite or offsets do not rise")
    low, high = band
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise NoiseError(f"offsets cover {f[0]:.3g} to {f[-1]:.3g} Hz, not the band {low:.3g} to {high:.3g} Hz")
    inside = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    return float(math.sqrt(np.trapezoid(psd[inside] * f[inside], np.log(f[inside]))))


# kicks

def amplitude_from_kicks(time, reference, raised, lowered, kick_start, kick_end, level=None):
    """Lifetime and dT/dA from a ring kicked outward and inward beside an unkicked copy."""
    up = kick_response(time, reference, raised, kick_start, kick_end, level)
    down = kick_response(time, reference, lowered, kick_start, kick_end, level)
    cycle_length = float(np.mean(np.diff(crossings(time, reference[:, 0], _middle(reference[:, 0]), "rise"))))
    lifetime = 0.5 * (up.decay.lifetime + down.decay.lifetime)
    return lifetime, period_amplitude_slope(up, down, cycle_length)


def _middle(v):
    return 0.5 * (float(np.min(v)) + float(np.max(v)))


def kick_delays(time, reference, kicked, kick_times, level=None):
    """Delay that each kick added, from the kicked copy's crossings against the reference's.

    Kicks come a cycle and a half or more apart; each step is the mean delay over the crossings in the last
    half of the gap after a kick, less that before it.
    """
    t = np.asarray(time, dtype=float)
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    if reference.shape != t.shape or kicked.shape != t.shape:
        raise NoiseError("kick waveforms do not match time")
    kicks = np.asarray(kick_times, dtype=float)
    if kicks.size < 2 or np.any(np.diff(kicks) <= 0):
        raise NoiseError("kick times must rise, two at least")
    level = _middle(reference) if level is None else level
    ours = np.sort(np.concatenate([crossings(t, reference, level, edge) for edge in ("rise", "fall")]))
    theirs = np.sort(np.concatenate([crossings(t, kicked, level, edge) for edge in ("rise", "fall")]))
    if ours.size < 4 or theirs.size < 4:
        raise NoiseError("too few crossings")
    cycle_length = 2 * float(np.median(np.diff(ours)))
    paired = np.array([theirs[np.argmin(np.abs(theirs - when))] for when in ours])
    delays = paired - ours
    if np.any(np.abs(delays) > cycle_length / 4):
        raise NoiseError("a crossing moved by more than a quarter period")
    bounds = np.concatenate((kicks, [t[-1]]))
    if bounds[1] - bounds[0] < 1.5 * cycle_length * 0.99 or kicks[0] - t[0] < cycle_length:
        raise NoiseError("kicks must come a cycle and a half apart, after a whole cycle")
    levels = []
    for start, stop in zip(np.concatenate(([t[0]], bounds[:-1])), bounds):
        settled = (ours > 0.5 * (start + stop)) & (ours < stop)
        if np.count_nonzero(settled) < 1:
            raise NoiseError("no crossing settles between two kicks")
        levels.append(float(np.mean(delays[settled])))
    return np.diff(levels)
