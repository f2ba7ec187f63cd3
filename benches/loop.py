"""Closed-loop transistor run of Gyrex at one corner.

signoff runs this as the command bench `loop`. It fits the loop model from its own block runs, presets the band
nearest the target at mid vctrl and the control voltage at the lock point, closes the loop at N = 20, stretches
one reference period by a fixed phase step once the start has settled, prints the lock figures from the last ten
reference cycles once the step has decayed, and compares the step's response with the time-step model started
from the transistors' own state at the step.
"""

import argparse
import sys
import time as clock
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import brentq

from model import measure, metrics
from benches.fit import SHUNT, bench_parts, cpu_seconds, fit_corner, top_level_instance
from model.parameters import FitError
from model.timestep import TimeStepLoop
from benches.spice import SimulationError, corner_from_env, read_columns, run_deck, tagged_values

REFERENCE_HZ = 50e6
RATIO = 20
TARGET_HZ = REFERENCE_HZ * RATIO

# loop run timing
# The run starts near lock: vctrl and vcap on the lock voltage and the band's ring kicked from its balanced point.
# A short first run of the same deck measures the ring at that voltage, the divider's first fb edge after its
# release, and the reference's delay from its source to the pfd on one edge after that fb edge. These set the main
# run's start voltage and its first reference edge, aimed at fb's first edge, so the phase error that the loop
# settles from is the stretched period's. The reference stays low until then, because reference edges against a
# stopped divider leave the PFD holding up and turn the start into a cycle slip.
TIME_STEP = 20e-12
DIVIDER_RELEASE = 20e-9
RING_SETTLE = 6e-9
FIRST_RUN_EDGE = DIVIDER_RELEASE + 8e-9
FIRST_RUN = FIRST_RUN_EDGE + 1e-9
LOCK_CYCLES = 10

# phase step
# The period that starts on reference edge STEP_EDGE is PHASE_STEP longer, so every later reference edge comes that
# much late. The ten edge errors up to it must agree within START_SPREAD, and the step's response over the last
# LOCK_CYCLES cycles must have decayed below SETTLED_SHARE of the step, so that the lock rows read a settled loop.
# At slow the response overshoots by 16% of the step and then decays with a time constant of 16 periods, and
# leaves the last ten cycles under 2% of it from 38 periods after it, so AFTER_STEP periods follow the step.
STEP_EDGE = 11
PHASE_STEP = 0.4e-9
AFTER_STEP = 52
START_SPREAD = 10e-12
SETTLED_SHARE = 0.02
EDGE_TOLERANCE = 5e-12


def lock_voltage(fit, code):
    """vctrl at which the fitted ring runs at the target on code, inside the outer window."""
    low, high = fit.window_v["outer_low"], fit.window_v["outer_high"]

    def error(vctrl):
        return fit.ring_frequency(code, vctrl) - TARGET_HZ

    if error(low) * error(high) > 0:
        raise SimulationError(f"code {code} does not reach {TARGET_HZ / 1e6:.0f} MHz inside the outer window")
    return brentq(error, low, high, xtol=1e-5)


def run_stop(first_edge, step_edge=STEP_EDGE, after_step=AFTER_STEP, phase_step=PHASE_STEP):
    """End of the run: after_step whole periods after the stretched one, and 1 ns for the last fb edge."""
    return first_edge + (step_edge + 1 + after_step) / REFERENCE_HZ + phase_step + 1e-9


def reference_edges(first_edge, stop, step_edge=STEP_EDGE, phase_step=PHASE_STEP):
    """Rising reference edges from first_edge to stop, with the period from edge step_edge stretched."""
    period = 1 / REFERENCE_HZ
    count = int(np.floor((stop - first_edge) / period)) + 1
    edges = first_edge + period * np.arange(count)
    edges[step_edge + 1:] += phase_step
    return edges[edges < stop]


def reference_source(edges, vdd, ramp=50e-12):
    """The reference's PWL source: a 50 ps ramp at each edge and the fall half a period after each rise."""
    half = 0.5 / REFERENCE_HZ
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.12g} 0", f"{edge + ramp:.12g} {vdd}", f"{edge + half:.12g} {vdd}",
                   f"{edge + half + ramp:.12g} 0"]
    lines = [" ".join(points[index:index + 4]) for index in range(0, len(points), 4)]
    return "vreference reference_source 0 pwl(\n+ " + "\n+ ".join(lines) + ")"


def stretched_period(edges, step_edge=STEP_EDGE, phase_step=PHASE_STEP, tolerance=EDGE_TOLERANCE):
    """Check that the reference edges of a run are one period apart except for the stretched one."""
    periods = np.diff(np.asarray(edges, dtype=float))
    if periods.size <= step_edge:
        raise SimulationError(f"the run has {periods.size + 1} reference edges, the step needs {step_edge + 2}")
    expected = np.full(periods.size, 1 / REFERENCE_HZ)
    expected[step_edge] += phase_step
    worst = int(np.argmax(np.abs(periods - expected)))
    if abs(periods[worst] - expected[worst]) > tolerance:
        raise SimulationError(f"reference period {worst} is {periods[worst] * 1e12:.1f} ps, expected "
                              f"{expected[worst] * 1e12:.1f} ps")


def loop_deck(corner, code, start_v, edges, stop, saved):
    """The closed loop from vctrl and vcap at start_v, the reference's source rising at edges."""
    vdd = corner["vdd"]
    reference = reference_source(edges, vdd)
    text = "* Gyrex closed loop\n" + bench_parts(corner)
    text += f"""
vsupply vdd 0 {{vdd}}
{reference}
xreference1 bench_vdd 0 reference_source reference_mid bench_inverter
xreference2 bench_vdd 0 reference_mid ref bench_inverter
vdivider_reset divider_reset_source 0 pwl(0 {vdd} {DIVIDER_RELEASE} {vdd} {DIVIDER_RELEASE + 50e-12} 0)
xdivider_reset bench_vdd 0 divider_reset_source divider_reset bench_pin
"""
    text += top_level_instance(vdd, {"enable": 1, "preset": 0, "select_vco": 1, "select_ref": 0}, code, RATIO // 2)
    vectors = " ".join(saved)
    text += f"""
* The ring node starts low, since a noiseless run can hold the ring at its balanced point for tens of ns, and the
* pfd's flops start cleared: the operating point can leave either one set, and a set flop with the reference held
* low pumps vctrl from the start (seen at fast, where the first run's ring fell from 1 GHz to about 620 MHz in 28 ns).
.ic v(vctrl)={start_v:.6f} v(vcap)={start_v:.6f} v(xtop.ring_out)=0
.ic v(xtop.xpfd.qbup)={vdd} v(xtop.xpfd.qbdn)={vdd}
* KLU took 300 ns of the loop in 293 s where the default solver took 373 s, at typical
.options method=trap klu
{SHUNT}.save {vectors}
.tran {TIME_STEP} {stop:.12g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.dat {vectors}
let steps = length(time)
echo "gyrex_steps count=$&steps"
.endc
.end
"""
    return text


def run_loop(corner, name, text, saved):
    log = run_deck(corner["folder"], name, text)
    steps = tagged_values(log, "gyrex_steps")
    if len(steps) != 1:
        raise SimulationError(f"{name} run printed no step count")
    data = Path(corner["folder"]) / f"{name}.dat"
    (Path(corner["folder"]) / "loop.dat").replace(data)
    return read_columns(data, ["time"] + list(saved)), int(steps[0]["count"])


class Start(NamedTuple):
    ring_hz: float
    fb_s: float
    vctrl: float
    reference_delay_s: float


def first_run(time, tap, fb, vctrl, ref, vdd):
    """Ring frequency over the tap's whole periods from RING_SETTLE to the divider's release, fb's first rising
    edge after the release, vctrl at that edge, and the reference's delay from its source's edge at FIRST_RUN_EDGE
    to the pfd, from the first run."""
    rises = measure.crossings(time, tap, vdd / 2)
    rises = rises[(rises >= RING_SETTLE) & (rises <= DIVIDER_RELEASE)]
    if rises.size < 5:
        raise SimulationError(f"the ring gave {rises.size} tap edges between {RING_SETTLE * 1e9:g} and "
                              f"{DIVIDER_RELEASE * 1e9:g} ns, at least 5 needed")
    feedback = measure.crossings(time, fb, vdd / 2)
    feedback = feedback[feedback > DIVIDER_RELEASE]
    if feedback.size == 0 or feedback[0] > FIRST_RUN_EDGE - 1e-9:
        raise SimulationError(f"fb did not rise within {(FIRST_RUN_EDGE - 1e-9 - DIVIDER_RELEASE) * 1e9:g} ns of "
                              "the divider's release")
    references = measure.crossings(time, ref, vdd / 2)
    if references.size != 1 or not 0 < references[0] - FIRST_RUN_EDGE < 0.5e-9:
        raise SimulationError(f"the reference rose {references.size} times, not once within 0.5 ns of its "
                              f"source's edge at {FIRST_RUN_EDGE * 1e9:g} ns")
    hz = (rises.size - 1) / (rises[-1] - rises[0])
    return Start(float(hz), float(feedback[0]), float(np.interp(feedback[0], time, vctrl)),
                 float(references[0] - FIRST_RUN_EDGE))


def aimed_start(fit, code, lock_v, start):
    """vctrl that puts the loop's ring on the target, and fb's first edge at that vctrl.

    The first run's ring, at the fitted lock voltage, is moved onto the target through the fit's gain there. The
    divider counts the same ring edges at the new frequency, so the count's time scales by their ratio while
    the divider's delay stays.
    """
    start_v = start.vctrl + (TARGET_HZ - start.ring_hz) / fit.ring_gain(code, lock_v)
    low, high = fit.window_v["outer_low"], fit.window_v["outer_high"]
    if not low < start_v < high:
        raise SimulationError(f"the ring reaches {TARGET_HZ / 1e6:.0f} MHz at {start_v:.4f} V, outside the "
                              "outer window")
    counting = start.fb_s - DIVIDER_RELEASE - fit.divider_delay_s
    if counting <= 0:
        raise SimulationError(f"fb rose {(start.fb_s - DIVIDER_RELEASE) * 1e9:.3f} ns after the release, within "
                              "the divider's delay")
    return start_v, DIVIDER_RELEASE + counting * start.ring_hz / TARGET_HZ + fit.divider_delay_s


def edge_index(edges, time, name):
    """Index of the paired reference edge at time, failing when no fb edge was paired with it."""
    found = np.flatnonzero(np.abs(np.asarray(edges) - time) < EDGE_TOLERANCE)
    if found.size != 1:
        raise SimulationError(f"the {name} reference edge at {time * 1e9:.3f} ns has no fb edge")
    return int(found[0])


def settled_start(edges, errors, references, step_edge=STEP_EDGE, cycles=LOCK_CYCLES, spread=START_SPREAD):
    """The edge errors of the cycles up to the stretched period's first edge, failing when they spread more than
    spread: the step must start from a settled loop."""
    if step_edge + 1 < cycles:
        raise SimulationError(f"the step comes on edge {step_edge}, after fewer than {cycles} edges")
    before = np.array([errors[edge_index(edges, time, "pre-step")]
                       for time in references[step_edge + 1 - cycles:step_edge + 1]])
    if np.ptp(before) > spread:
        raise SimulationError(f"the {cycles} edge errors before the step spread over {np.ptp(before) * 1e12:.1f} "
                              f"ps, more than {spread * 1e12:.0f} ps: the start has not settled")
    return before


def step_tail(edges, errors, references, before, cycles=LOCK_CYCLES, phase_step=PHASE_STEP):
    """Largest distance of the last cycles' edge errors from the settled error before the step, over the step."""
    last = np.array([errors[edge_index(edges, time, "last")] for time in references[-cycles - 1:-1]])
    return float(np.max(np.abs(last - np.mean(before))) / abs(phase_step)), float(np.mean(last))


def model_trajectory(fit, code, vctrl, vcap, first_error, cycles, phase_step=PHASE_STEP):
    """Edge errors of the time-step model placed on the stretched period's first edge, as the transistors stand
    there, times from that edge."""
    loop = TimeStepLoop(fit, ratio=RATIO, band=code)
    loop.place(vctrl, vcap, first_error)
    period = 1 / fit.reference_hz
    times, errors = [], []
    for edge in range(cycles):
        loop.period_s = period + (phase_step if edge == 0 else 0.0)
        cycle = loop.step()
        times.append(cycle.start_s)
        errors.append(cycle.phase_error_s)
    return np.array(times), errors


def model_error(fit, code, edges, errors, references, time, vctrl, vcap, shift_v=0.0, step_edge=STEP_EDGE,
                phase_step=PHASE_STEP):
    """model_error_pct over the response to the phase step, from the first stretched edge to the run's end.

    The model starts on the stretched period's first edge from the transistors' own vctrl, vcap and edge error
    there, so the figure reads the step's response alone. Both voltages enter shifted by shift_v, the fitted lock
    voltage less the transistors' own, so that the model's ring runs where the transistors' ran: at slow the fit's
    ring is 0.04% slow at its lock voltage, which alone drifts a model started on the transistors' voltages by
    about 8 ps a period.
    """
    period = 1 / fit.reference_hz
    origin = references[step_edge]
    first = edge_index(edges, origin, "stretched period's first")
    times = np.asarray(edges) - origin
    if times[-1] < period + phase_step + 10 * period:
        raise SimulationError(f"the run ends {times[-1] * 1e9:.0f} ns after the phase step, ten reference "
                              "periods needed")
    cycles = int(np.ceil(times[-1] / period)) + 2
    model_times, model_errors = model_trajectory(fit, code, float(np.interp(origin, time, vctrl)) + shift_v,
                                                 float(np.interp(origin, time, vcap)) + shift_v, errors[first],
                                                 cycles, phase_step)
    return metrics.model_error_pct(model_times, model_errors, times[first:], errors[first:],
                                   period + phase_step - period / 4, times[-1])


def step_error(fit, edges, errors, references, step_edge=STEP_EDGE):
    """The edge error at the first stretched reference edge less the one before, which the step sets to about
    -phase_step."""
    after = edge_index(edges, references[step_edge + 1], "first stretched")
    before = edge_index(edges, references[step_edge], "stretched period's first")
    return float(errors[after] - errors[before])


def supply_power(time, current, vdd, start):
    window = time >= start
    if window.sum() < 10:
        raise SimulationError("too few points to average the supply current")
    span = time[window][-1] - time[window][0]
    return -vdd * np.trapezoid(current[window], time[window]) / span


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    corner = corner_from_env()
    vdd = corner["vdd"]
    began = clock.monotonic()

    # the run holds the corner's temperature and the band nearest the target at vmid, which the fit finds and
    # measures alone
    fit = fit_corner(corner, corner["folder"] / "fit", temperatures=False, every_code=False)
    if len(fit.ring_codes) != 1:
        raise FitError(f"the loop's fit measured codes {fit.ring_codes}, not the lock code alone")
    code = fit.ring_codes[0]
    fitted = clock.monotonic()
    lock_v = lock_voltage(fit, code)
    gain = fit.ring_gain(code, lock_v)
    print(f"band_code = {code}")
    print(f"lock_v = {lock_v:.4f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.1f}")
    print(f"gain_per_v = {gain / TARGET_HZ:.3f}")

    # first run: the ring at the fitted lock voltage and fb's first edge, with the reference held low
    first_saved = ("v(xtop.tap)", "v(fb)", "v(vctrl)", "v(ref)")
    waves, _ = run_loop(corner, "loop_start", loop_deck(corner, code, lock_v, [FIRST_RUN_EDGE], FIRST_RUN,
                                                        first_saved), first_saved)
    start = first_run(waves["time"], waves["v(xtop.tap)"], waves["v(fb)"], waves["v(vctrl)"], waves["v(ref)"], vdd)
    print(f"ring_mhz = {start.ring_hz / 1e6:.2f}")
    if abs(start.ring_hz / TARGET_HZ - 1) > 0.02:
        raise SimulationError(f"the ring runs at {start.ring_hz / 1e6:.1f} MHz at the fitted lock voltage, more "
                              f"than 2% off {TARGET_HZ / 1e6:.0f} MHz")
    start_v, fb_first = aimed_start(fit, code, lock_v, start)
    print(f"divider_latency_ns = {(start.fb_s - DIVIDER_RELEASE) * 1e9:.3f}")
    print(f"reference_delay_ps = {start.reference_delay_s * 1e12:.1f}")
    print(f"start_v = {start_v:.4f}")

    # main run
    first_edge = fb_first - start.reference_delay_s
    stop = run_stop(first_edge)
    saved = ("v(ref)", "v(fb)", "v(xtop.prescaled)", "v(vctrl)", "v(vcap)", "i(vsupply)")
    waves, steps = run_loop(corner, "loop", loop_deck(corner, code, start_v, reference_edges(first_edge, stop),
                                                      stop, saved), saved)
    time = waves["time"]
    references = measure.crossings(time, waves["v(ref)"], vdd / 2)
    stretched_period(references)
    edges, errors = measure.edge_errors(time, waves["v(ref)"], waves["v(fb)"], vdd)
    print(f"first_error_ps = {errors[edge_index(edges, references[0], 'first')] * 1e12:.1f}")

    # the settled start, the step and its decay
    before = settled_start(edges, errors, references)
    print(f"start_spread_ps = {np.ptp(before) * 1e12:.2f}")
    jump = step_error(fit, edges, errors, references)
    print(f"phase_step_ps = {jump * 1e12:.2f}")
    if abs(jump + PHASE_STEP) > 0.1 * PHASE_STEP:
        raise SimulationError(f"the edge error moved {jump * 1e12:.1f} ps over the stretched period, not about "
                              f"{-PHASE_STEP * 1e12:.0f} ps")
    tail, offset = step_tail(edges, errors, references, before)
    print(f"step_tail_pct = {100 * tail:.2f}")

    # lock figures over the last ten reference cycles
    lock = measure.lock_error_ps(time, waves["v(ref)"], waves["v(fb)"], waves["v(xtop.prescaled)"],
                                 RATIO, vdd, cycles=LOCK_CYCLES)
    print(f"lock_error_ps = {lock.error_ps:.2f}")
    print(f"prescaler_count = {lock.count}")
    print(f"offset_ps = {offset * 1e12:.2f}")
    settled = references[-LOCK_CYCLES - 1]
    spur = measure.spur_dbc(time, waves["v(vctrl)"], gain, REFERENCE_HZ, TARGET_HZ, periods=LOCK_CYCLES)
    print(f"spur_dbc = {spur:.2f}")
    print(f"power_mw = {supply_power(time, waves['i(vsupply)'], vdd, settled) * 1e3:.3f}")
    print(f"steps = {steps}")
    print(f"fit_s = {fitted - began:.0f}")
    print(f"transient_s = {clock.monotonic() - fitted:.0f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    agreement = model_error(fit, code, edges, errors, references, time, waves["v(vctrl)"], waves["v(vcap)"],
                            lock_v - start_v)
    print(f"model_error_pct = {agreement:.2f}")

    # A tail that has not settled fails last, so that the figures above are printed.
    if tail > SETTLED_SHARE:
        raise SimulationError(f"the step's response over the last {LOCK_CYCLES} cycles is {100 * tail:.2f}% of "
                              f"the step, more than {100 * SETTLED_SHARE:g}%: the run has not settled")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, FitError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
