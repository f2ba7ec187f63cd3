"""Saved closed-loop run split into the model's ring half and its detector and filter half."""

import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from benches.spice import SimulationError, read_columns
from model import measure
from model.parameters import FitError, LoopFit
from model.timestep import PUMP_PIECE_S, RingTable

RATIO = 20
NAMES = ["time", "v(ref)", "v(fb)", "v(vctrl)", "v(vcap)"]

# windows
START_END_S = 0.7e-6
STRETCH_TOLERANCE_S = 5e-12


class Run(NamedTuple):
    time: np.ndarray
    vctrl: np.ndarray
    vcap: np.ndarray
    references: np.ndarray
    feedback: np.ndarray


class RingHalf(NamedTuple):
    edge: np.ndarray             # reference edge nearest each predicted fb edge
    recorded_s: np.ndarray       # fb period, edge to edge
    predicted_s: np.ndarray


class FilterHalf(NamedTuple):
    edge: np.ndarray             # reference edge of each pair
    delay_s: np.ndarray
    vctrl_v: np.ndarray          # recorded less predicted, half a period after the pair's reference edge
    vcap_v: np.ndarray
    shift_s: np.ndarray          # fb edge shift that the difference makes over the next period
    recorded_c: np.ndarray       # charge taken up by the filter over the cycle
    predicted_c: np.ndarray


class Window(NamedTuple):
    name: str
    start_s: float
    stop_s: float


def load_run(folder):
    folder = Path(folder)
    waves = read_columns(folder / "loop.dat", NAMES)
    fit = LoopFit.load(folder / "fit" / "fit.json")
    for name, values in waves.items():
        if not np.all(np.isfinite(values)):
            raise SimulationError(f"{name} in {folder / 'loop.dat'} is not finite")
    time = waves["time"]
    references = measure.crossings(time, waves["v(ref)"], fit.vdd / 2)
    feedback = measure.crossings(time, waves["v(fb)"], fit.vdd / 2)
    if references.size < 3 or feedback.size < 3:
        raise SimulationError(f"{references.size} reference and {feedback.size} fb rising edges, three of each "
                              "needed")
    return Run(time, waves["v(vctrl)"], waves["v(vcap)"], references, feedback), fit


def lock_code(fit):
    if "lock_code" in fit.source:
        return int(fit.source["lock_code"])
    if len(fit.ring_codes) != 1:
        raise FitError(f"the fit names no lock code and measured codes {list(fit.ring_codes)}")
    return int(fit.ring_codes[0])


# ring and divider
def ring_cycles(fit, code, time, vctrl):
    """Ring cycles from the start of the trace, the fitted frequency integrated along vctrl."""
    ring = RingTable(fit)
    ring.select(code, fit.temp_c)
    hz = np.array([ring(value) for value in vctrl])
    return np.concatenate(([0.0], np.cumsum(np.diff(time) * (hz[1:] + hz[:-1]) / 2)))


def ring_half(run, fit, code, ratio=RATIO):
    """Each fb period predicted from the fb edge before it, with the ring counted from the edge that set it."""
    cycles = ring_cycles(fit, code, run.time, run.vctrl)
    delay = fit.divider_delay_s
    counted = np.interp(run.feedback[:-1] - delay, run.time, cycles) + ratio
    if counted[-1] > cycles[-1]:
        raise SimulationError("the trace ends before the ring completes the last fb period")
    predicted = np.interp(counted, cycles, run.time) + delay - run.feedback[:-1]
    edge = np.abs(run.references[None, :] - run.feedback[1:, None]).argmin(axis=1)
    return RingHalf(edge, np.diff(run.feedback), predicted)


# detector, pump and filter
def filter_piece(fit, vctrl, vcap, current, span):
    """vctrl and vcap after span with the pump's current into vctrl, as TimeStepLoop solves a piece."""
    c1, c2 = fit.c1_f, fit.c2_f
    total = c1 + c2
    settle = fit.resistor_ohm * c1 / total
    rate = 1 / (settle * c2)
    settled = current * settle
    difference = vctrl - vcap - settled
    charge = c2 * vctrl + c1 * vcap
    decay = math.exp(-rate * span)
    ramp = current / total * span
    return ((charge + c1 * settled) / total + ramp + c1 * difference / total * decay,
            (charge - c2 * settled) / total + ramp - c2 * difference / total * decay)


def pump_current(fit, vctrl, sign):
    """Signed pump current, cut off at the rails as in TimeStepLoop."""
    if sign > 0:
        return 0.0 if vctrl >= fit.vdd else fit.pump_current(vctrl, "up")
    return 0.0 if vctrl <= 0.0 else -fit.pump_current(vctrl, "down")


def pair_charge(fit, delay, delivered):
    """Net charge of an edge pair: the table's, with the pump's own charge beyond the table's ends."""
    phase = np.asarray(fit.phase_s, dtype=float)
    clipped = min(max(delay, phase[0]), phase[-1])
    share = clipped / delay if delay else 0.0
    return float(np.interp(clipped, phase, fit.charge_c)) + delivered * (1 - share)


def predict_cycle(fit, vctrl, vcap, start, reference, delay, stop):
    """vctrl and vcap at stop from start, across one edge pair, and the pair's net charge.

    The pump runs between the two edges at its fitted current, in pieces as in TimeStepLoop, and the rest of
    the table's charge is added on vctrl as the pair completes.
    """
    first, last = sorted((reference, reference + delay))
    if not start <= first <= last <= stop:
        raise SimulationError(f"the edge pair at {reference * 1e9:.2f} ns lies outside its cycle")
    vctrl, vcap = filter_piece(fit, vctrl, vcap, 0.0, first - start)

    sign = 1 if delay > 0 else -1
    delivered = 0.0
    time = first
    while time < last:
        span = min(PUMP_PIECE_S, last - time)
        current = pump_current(fit, vctrl, sign)
        vctrl, vcap = filter_piece(fit, vctrl, vcap, current, span)
        delivered += current * span
        time += span

    charge = pair_charge(fit, delay, delivered)
    vctrl += (charge - delivered) / fit.c2_f
    vctrl, vcap = filter_piece(fit, vctrl, vcap, 0.0, stop - last)
    return vctrl, vcap, charge


def edge_shift(fit, code, vctrl, vctrl_error, vcap_error, ratio=RATIO):
    """fb edge shift over the next reference period from a filter error, the pump idle."""
    c1, c2 = fit.c1_f, fit.c2_f
    total = c1 + c2
    rate = total / (fit.resistor_ohm * c1 * c2)
    period = 1 / fit.reference_hz
    joint = (c2 * vctrl_error + c1 * vcap_error) / total
    mean = joint + (vctrl_error - joint) * -math.expm1(-rate * period) / (rate * period)
    return -ratio * fit.ring_gain(code, vctrl) * mean / fit.ring_frequency(code, vctrl) ** 2


def filter_half(run, fit, code, ratio=RATIO):
    """Each pair's filter state predicted from the recorded one half a period before its reference edge.

    The samples are taken half a period after each reference edge, where no pump pulse is on, so each cycle
    holds exactly one whole edge pair. Preset holds the pump through the first pair, which is left out.
    """
    references = run.references
    nearest = np.abs(run.feedback[None, :] - references[:, None]).argmin(axis=1)
    delays = run.feedback[nearest] - references
    periods = np.append(np.diff(references), 1 / fit.reference_hz)
    samples = references + periods / 2
    count = int(np.count_nonzero(samples <= run.time[-1]))
    vctrl = np.interp(samples[:count], run.time, run.vctrl)
    vcap = np.interp(samples[:count], run.time, run.vcap)

    rows = []
    for edge in range(1, count):
        ctrl, cap, charge = predict_cycle(fit, vctrl[edge - 1], vcap[edge - 1], samples[edge - 1],
                                          references[edge], delays[edge], samples[edge])
        ctrl_error, cap_error = vctrl[edge] - ctrl, vcap[edge] - cap
        taken = fit.c2_f * (vctrl[edge] - vctrl[edge - 1]) + fit.c1_f * (vcap[edge] - vcap[edge - 1])
        shift = edge_shift(fit, code, vctrl[edge], ctrl_error, cap_error, ratio)
        rows.append((edge, delays[edge], ctrl_error, cap_error, shift, taken, charge))
    if not rows:
        raise SimulationError("the run holds no edge pair after the first")
    edges, *columns = zip(*rows)
    return FilterHalf(np.array(edges, dtype=int), *(np.array(column) for column in columns))


# windows and report
def windows(run, fit, start_end=START_END_S, tolerance=STRETCH_TOLERANCE_S):
    """The start from preset up to start_end or the stretched edge, and the response from that edge on."""
    periods = np.diff(run.references)
    off = np.flatnonzero(np.abs(periods - 1 / fit.reference_hz) > tolerance)
    if off.size != 1 or periods[off[0]] < 1 / fit.reference_hz:
        raise SimulationError(f"the reference has {off.size} periods off its own, one stretched period needed")
    stretched = run.references[off[0] + 1]
    return [Window("start", run.references[0], min(start_end, stretched)),
            Window("stretched", stretched, run.time[-1])]


def inside(run, edges, window):
    times = run.references[edges]
    return (times >= window.start_s) & (times < window.stop_s)


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


def slope(x, y):
    """Least-squares slope of y on x, with an intercept."""
    if x.size < 3 or np.ptp(x) == 0:
        raise SimulationError("too few cycles or no spread to read a slope")
    return float(np.polyfit(x, y, 1)[0])


class Summary(NamedTuple):
    cycles: int
    ring_ps: float
    filter_ps: float
    vctrl_mv: float
    vcap_mv: float
    ring_scale: float
    charge_scale: float


def summarise(run, ring, filtered, window, period):
    """RMS of each half over a window, and the scale of the transistors' response against the model's.

    ring_scale is the slope of the recorded fb period's departure from the reference period against the
    predicted one, and charge_scale that of the charge taken up by the filter against the pair's charge.
    """
    ring_in = inside(run, ring.edge, window)
    filter_in = inside(run, filtered.edge, window)
    if ring_in.sum() < 3 or filter_in.sum() < 3:
        raise SimulationError(f"the {window.name} window holds fewer than three cycles")
    error = ring.recorded_s - ring.predicted_s
    return Summary(int(filter_in.sum()), rms(error[ring_in]) * 1e12, rms(filtered.shift_s[filter_in]) * 1e12,
                   rms(filtered.vctrl_v[filter_in]) * 1e3, rms(filtered.vcap_v[filter_in]) * 1e3,
                   slope(ring.predicted_s[ring_in] - period, ring.recorded_s[ring_in] - period),
                   slope(filtered.predicted_c[filter_in], filtered.recorded_c[filter_in]))


def split(run, fit, ratio=RATIO, start_end=START_END_S):
    code = lock_code(fit)
    ring = ring_half(run, fit, code, ratio)
    filtered = filter_half(run, fit, code, ratio)
    period = 1 / fit.reference_hz
    return ring, filtered, {window.name: summarise(run, ring, filtered, window, period)
                            for window in windows(run, fit, start_end)}


def report(run, ring, filtered, summaries, windows):
    ring_error = dict(zip(ring.edge.tolist(), ring.recorded_s - ring.predicted_s))
    lines = ["edge  ref_ns  delay_ps  ring_ps  vctrl_mv  vcap_mv  filter_ps  charge_fc  table_fc"]
    for edge, delay, ctrl, cap, shift, taken, charge in zip(*filtered):
        period_error = ring_error.get(int(edge), math.nan)
        lines.append(f"{edge:4d}  {run.references[edge] * 1e9:6.1f}  {delay * 1e12:8.1f}  "
                     f"{period_error * 1e12:7.2f}  {ctrl * 1e3:8.3f}  {cap * 1e3:7.3f}  {shift * 1e12:9.2f}  "
                     f"{taken * 1e15:9.3f}  {charge * 1e15:8.3f}")
    lines += ["", "window     from_ns  to_ns  cycles  ring_rms_ps  filter_rms_ps  vctrl_rms_mv  vcap_rms_mv  "
              "ring_scale  charge_scale"]
    for window in windows:
        summary = summaries[window.name]
        lines.append(f"{window.name:9s}  {window.start_s * 1e9:7.1f}  {window.stop_s * 1e9:5.0f}  "
                     f"{summary.cycles:6d}  {summary.ring_ps:11.2f}  {summary.filter_ps:13.2f}  "
                     f"{summary.vctrl_mv:12.3f}  {summary.vcap_mv:11.3f}  {summary.ring_scale:10.3f}  "
                     f"{summary.charge_scale:12.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Split a saved loop run into the model's two halves.")
    parser.add_argument("folder", help="the loop bench's folder, holding loop.dat and fit/fit.json")
    parser.add_argument("--start-end-us", type=float, default=START_END_S * 1e6,
                        help="end of the start window from the run's time zero, at the stretched edge at the latest")
    arguments = parser.parse_args(argv)
    run, fit = load_run(arguments.folder)
    start_end = arguments.start_end_us * 1e-6
    ring, filtered, summaries = split(run, fit, start_end=start_end)
    print(report(run, ring, filtered, summaries, windows(run, fit, start_end)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, FitError, ValueError) as error:
        print(f"split failed: {error}", file=sys.stderr)
        sys.exit(1)
