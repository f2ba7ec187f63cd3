"""Closed-loop transistor run of Gyrex at one corner.

signoff runs this as the command bench `loop`. It fits the loop model from its own block runs, presets the band
nearest the target at mid vctrl, closes the loop at N = 20 from a phase error, lets it settle, stretches one
reference period by a fixed phase step, prints the lock figures from the last ten reference cycles and compares
the step's response with the time-step model run the same way.
"""

import argparse
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from model import measure, metrics
from benches.fit import SHUNT, bench_parts, bits, fit_corner, pin_source, ring_deck
from model.parameters import FitError
from model.timestep import TimeStepLoop
from benches.spice import SimulationError, corner_from_env, read_columns, run_deck, tagged_values

REFERENCE_HZ = 50e6
RATIO = 20
TARGET_HZ = REFERENCE_HZ * RATIO

# loop run timing
# The reference stays low until the divider is released, because reference edges against a stopped divider leave
# the PFD holding up and turn the start into a cycle slip. Its first edge comes the divider's measured latency
# from reset less PHASE_ERROR after the release, so fb starts that much late. Preset is released two
# nanoseconds after the first reference edge. vctrl and vcap start where preset's pull towards vmid leaves them
# at the fitted lock voltage when preset lets go: the chosen band can sit a few percent off 1 GHz at vmid, and a
# frequency step of 3% at slow left the loop still settling at the end of the run.
TIME_STEP = 20e-12
STOP = 1.6e-6
DIVIDER_RELEASE = 100e-9
PHASE_ERROR = 0.5e-9
PRESET_DELAY = 2e-9
PRESET_SETTLE_PERIODS = 20
LOCK_CYCLES = 10
OFFSET_CYCLES = 25

# phase step
# The period that starts on reference edge STEP_EDGE, about 0.8 us in, is PHASE_STEP longer, so every later
# reference edge comes that much late. By then the start has settled to within about 10 ps, and the step has
# about 0.6 us to decay before the lock rows read the last ten cycles.
STEP_EDGE = 35
PHASE_STEP = 0.4e-9
EDGE_TOLERANCE = 5e-12


def measure_ring(corner, points):
    log = run_deck(corner["folder"], "ring_gain", ring_deck(corner, points))
    rows = tagged_values(log, "gyrex_ring")
    if len(rows) != len(points):
        raise SimulationError(f"ring gain run gave {len(rows)} of {len(points)} frequencies")
    return {(int(row["code"]), row["vctrl"]): (row["hz"], row["latency"]) for row in rows}


def preset_release(latency):
    return DIVIDER_RELEASE + latency - PHASE_ERROR + PRESET_DELAY


def lock_voltage(fit, code):
    """vctrl at which the fitted ring runs at the target on code, inside the outer window."""
    low, high = fit.window_v["outer_low"], fit.window_v["outer_high"]

    def error(vctrl):
        return fit.ring_frequency(code, vctrl) - TARGET_HZ

    if error(low) * error(high) > 0:
        raise SimulationError(f"code {code} does not reach {TARGET_HZ / 1e6:.0f} MHz inside the outer window")
    return brentq(error, low, high, xtol=1e-5)


def start_voltage(fit, lock_v, release):
    """Initial vctrl that preset's settling onto preset_v carries to lock_v at the release."""
    start = fit.preset_v + (lock_v - fit.preset_v) * np.exp(release / fit.preset_tau_s)
    return float(np.clip(start, fit.window_v["outer_low"], fit.window_v["outer_high"]))


def reference_edges(first_edge, stop=STOP, step_edge=STEP_EDGE, phase_step=PHASE_STEP):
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


def loop_deck(corner, code, latency, start_v):
    vdd = corner["vdd"]
    divider_release = DIVIDER_RELEASE
    first_edge = divider_release + latency - PHASE_ERROR
    release = preset_release(latency)
    reference = reference_source(reference_edges(first_edge), vdd)
    text = "* Gyrex closed loop\n" + bench_parts(corner)
    text += f"""
vsupply vdd 0 {{vdd}}
{reference}
xreference1 bench_vdd 0 reference_source reference_mid bench_inverter
xreference2 bench_vdd 0 reference_mid ref bench_inverter
vpreset preset_source 0 pwl(0 {vdd} {release} {vdd} {release + 50e-12} 0)
xpreset bench_vdd 0 preset_source preset bench_pin
vdivider_reset divider_reset_source 0 pwl(0 {vdd} {divider_release} {vdd} {divider_release + 50e-12} 0)
xdivider_reset bench_vdd 0 divider_reset_source divider_reset bench_pin
"""
    text += pin_source("enable", vdd)
    text += pin_source("select_vco", vdd)
    text += pin_source("select_ref", 0)
    for name, bit in zip(("band2", "band1", "band0"), bits(code, 3)):
        text += pin_source(name, bit * vdd)
    for name, bit in zip(("m3", "m2", "m1", "m0"), bits(RATIO // 2, 4)):
        text += pin_source(name, bit * vdd)
    text += f"""
xtop vdd 0 enable ref preset divider_reset band2 band1 band0 m3 m2 m1 m0
+ select_vco select_ref clk_out fb vctrl vcap outer_high inner_high inner_low outer_low gyrex_analog
xspine clk_out 0 cap_cmim w=10u l=10u
xflag1 outer_high 0 cparasitic c=5f
xflag2 inner_high 0 cparasitic c=5f
xflag3 inner_low 0 cparasitic c=5f
xflag4 outer_low 0 cparasitic c=5f

.ic v(vctrl)={start_v:.6f} v(vcap)={start_v:.6f}
* KLU took 300 ns of the loop in 293 s where the default solver took 373 s, at typical
.options method=trap klu
{SHUNT}.save v(ref) v(fb) v(xtop.prescaled) v(vctrl) v(vcap) i(vsupply)
.tran {TIME_STEP} {STOP}
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.dat v(ref) v(fb) v(xtop.prescaled) v(vctrl) v(vcap) i(vsupply)
let steps = length(time)
echo "gyrex_steps count=$&steps"
.endc
.end
"""
    return text


def run_loop(corner, code, latency, start_v):
    log = run_deck(corner["folder"], "loop", loop_deck(corner, code, latency, start_v))
    steps = tagged_values(log, "gyrex_steps")
    if len(steps) != 1:
        raise SimulationError("loop run printed no step count")
    names = ["time", "v(ref)", "v(fb)", "v(xtop.prescaled)", "v(vctrl)", "v(vcap)", "i(vsupply)"]
    return read_columns(Path(corner["folder"]) / "loop.dat", names), int(steps[0]["count"])


def model_trajectory(fit, code, cycles, first_error=PHASE_ERROR, start_v=None, step_edge=STEP_EDGE,
                     phase_step=PHASE_STEP):
    """Edge errors of the time-step model started as the transistor run is, times from the first reference edge.

    The divider is released one reference edge ahead with vcap at start_v (on the preset voltage if None) and vctrl
    held on the preset voltage by the preset switch, and
    that period is cut so that the first reference edge comes first_error ahead of fb's first edge. Preset holds
    the pump through the first edge pair and lets go PRESET_DELAY after the first reference edge, as in the
    transistor run: the model's period from that edge is cut there into two steps, the second with no reference
    edge at its start. The period from reference edge step_edge is phase_step longer.
    """
    if step_edge < 1:
        raise ValueError(f"the stretched period starts on edge {step_edge}, which must follow the first")
    loop = TimeStepLoop(fit, ratio=RATIO, band=code)
    loop.enable = loop.preset = loop.divider_reset = True
    loop.reference = False
    for _ in range(PRESET_SETTLE_PERIODS):
        loop.step()
    if start_v is not None:
        loop.vcap = float(start_v)
    loop.divider_reset = False
    loop.period_s = RATIO / fit.ring_frequency(code, loop.vctrl) + fit.divider_delay_s - first_error
    loop.step()
    period = 1 / fit.reference_hz
    loop.reference = True
    loop.period_s = PRESET_DELAY
    origin = loop.time_s
    first = loop.step()
    times, errors = [first.start_s - origin], [first.phase_error_s]
    loop.preset = loop.reference = False
    loop.period_s = period - PRESET_DELAY
    rest = loop.step()
    if rest.phase_error_s is not None:
        errors[0] = rest.phase_error_s
    loop.reference = True
    for edge in range(1, cycles):
        loop.period_s = period + (phase_step if edge == step_edge else 0.0)
        cycle = loop.step()
        times.append(cycle.start_s - origin)
        errors.append(cycle.phase_error_s)
    return np.array(times), errors


def released_vcap(time, vcap):
    """vcap of the transistor run at the divider's release, where the model starts.

    Preset holds vctrl near vmid through the switch, while vcap on C1 carries the start, so the model starts from
    vcap.
    """
    return float(np.interp(DIVIDER_RELEASE, time, vcap))


def step_time(period, step_edge, phase_step):
    """Time of the first stretched reference edge from the first edge."""
    return (step_edge + 1) * period + phase_step


def model_error(fit, code, edges, errors, start_v=None, step_edge=STEP_EDGE, phase_step=PHASE_STEP):
    """model_error_pct over the response to the phase step, from the first stretched edge to the run's end.

    The model runs from preset as the transistors do, from the transistor run's own first edge error, since the
    divider's first count after reset depends on the prescaler's phase at the release and moves the first fb
    edge by up to a prescaler period. Only the edges after the stretched period are compared.
    """
    times = edges - edges[0]
    period = 1 / fit.reference_hz
    if not abs(errors[0]) < 0.25 * period:
        raise SimulationError(f"the first edge pair is {errors[0] * 1e12:.0f} ps apart, more than a quarter "
                              "period")
    stepped = step_time(period, step_edge, phase_step)
    if times[-1] < stepped + 10 * period:
        raise SimulationError(f"the run ends {(times[-1] - stepped) * 1e9:.0f} ns after the phase step, "
                              "ten reference periods needed")
    model_times, model_errors = model_trajectory(fit, code, len(times) + 2, errors[0], start_v, step_edge,
                                                 phase_step)
    return metrics.model_error_pct(model_times, model_errors, times, errors, stepped - period / 4, times[-1])


def step_error(fit, edges, errors, step_edge=STEP_EDGE, phase_step=PHASE_STEP):
    """The edge error at the first stretched reference edge less the one before, which the step sets to about
    -phase_step."""
    period = 1 / fit.reference_hz
    times = edges - edges[0]
    stepped = step_time(period, step_edge, phase_step)
    after = np.flatnonzero(np.abs(times - stepped) < period / 4)
    before = np.flatnonzero(np.abs(times - stepped + period + phase_step) < period / 4)
    if after.size != 1 or before.size != 1:
        raise SimulationError("the run has no edge pair on each side of the stretched period")
    return float(errors[after[0]] - errors[before[0]])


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
    vmid = vdd / 2

    # the run holds the corner's temperature and the band nearest the target at vmid, which the fit finds and
    # measures alone
    fit = fit_corner(corner, corner["folder"] / "fit", temperatures=False, every_code=False)
    if len(fit.ring_codes) != 1:
        raise FitError(f"the loop's fit measured codes {fit.ring_codes}, not the lock code alone")
    code = fit.ring_codes[0]

    # gain from the fit, latency from reset at that band
    ring_hz, latency = measure_ring(corner, [(code, vmid)])[(code, vmid)]
    gain = fit.ring_gain(code, vmid)
    print(f"band_code = {code}")
    print(f"ring_mhz = {ring_hz / 1e6:.2f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.1f}")
    print(f"gain_per_v = {gain / ring_hz:.3f}")
    print(f"divider_latency_ns = {latency * 1e9:.3f}")

    lock_v = lock_voltage(fit, code)
    start_v = start_voltage(fit, lock_v, preset_release(latency))
    print(f"lock_v = {lock_v:.4f}")
    print(f"start_v = {start_v:.4f}")

    waves, steps = run_loop(corner, code, latency, start_v)
    time = waves["time"]
    stretched_period(measure.crossings(time, waves["v(ref)"], vdd / 2))
    edges, errors = measure.edge_errors(time, waves["v(ref)"], waves["v(fb)"], vdd)
    jump = step_error(fit, edges, errors)
    print(f"phase_step_ps = {jump * 1e12:.2f}")
    if abs(jump + PHASE_STEP) > 0.1 * PHASE_STEP:
        raise SimulationError(f"the edge error moved {jump * 1e12:.1f} ps over the stretched period, not about "
                              f"{-PHASE_STEP * 1e12:.0f} ps")

    # lock figures over the last ten reference cycles
    lock = measure.lock_error_ps(time, waves["v(ref)"], waves["v(fb)"], waves["v(xtop.prescaled)"],
                                 RATIO, vdd, cycles=LOCK_CYCLES)
    print(f"lock_error_ps = {lock.error_ps:.2f}")
    print(f"prescaler_count = {lock.count}")
    settled = STOP - LOCK_CYCLES / REFERENCE_HZ
    spur = measure.spur_dbc(time, waves["v(vctrl)"], gain, REFERENCE_HZ, TARGET_HZ, periods=LOCK_CYCLES)
    print(f"spur_dbc = {spur:.2f}")
    print(f"power_mw = {supply_power(time, waves['i(vsupply)'], vdd, settled) * 1e3:.3f}")
    print(f"steps = {steps}")

    released = released_vcap(time, waves["v(vcap)"])
    print(f"model_error_pct = {model_error(fit, code, edges, errors, released):.2f}")

    # static offset, fitted last so that a trace which does not settle leaves the figures above printed
    print(f"offset_ps = {measure.settled_offset_ps(edges, errors, cycles=OFFSET_CYCLES):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, FitError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
