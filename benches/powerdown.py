"""Supply current of every analog block in power-down, with the inputs as the control logic holds them."""

import sys
from pathlib import Path

import numpy as np

from benches.fit import bench_parts, top_level_instance
from benches.spice import SimulationError, corner_from_env, read_columns, run_deck
from model.measure import crossings
from model.parameters import REFERENCE_HZ

# The corners put fast devices at -40 C, where leakage is least, so the run sets its own temperature and checks
# it from a node that reads ngspice's circuit temperature.
TEMPERATURE = 125.0
TEMPERATURE_TOLERANCE = 0.01

# powered-down inputs: the logic's OFF state holds preset and divider_reset high and both selects low, and keeps
# the band code and the ratio (N = 20)
BAND_CODE = 4
DIVIDER_RATIO = 10

FIRST_EDGE = 5e-9
SETTLE_CYCLES = 10
MEASURED_CYCLES = 10
TIME_STEP = 20e-12

# the quiet share is read in the 2 ns before each rising reference edge, 8 ns after the falling one
QUIET_SPAN = 2e-9
SAVED = ("i(vsupply)", "v(ref)", "v(clk_out)", "v(xtop.tap)", "v(fb)", "v(temperature)")

# a powered-down output must stay within this fraction of vdd from its rail
QUIET_FRACTION = 0.1


def powerdown_deck(corner, stop):
    vdd = corner["vdd"]
    period = 1 / REFERENCE_HZ
    text = "* Gyrex power-down current\n" + bench_parts(corner)
    text += f"""
vsupply vdd 0 {{vdd}}
vreference reference_source 0 pulse(0 {vdd} {FIRST_EDGE:.6g} 50p 50p {period / 2 - 50e-12:.6g} {period:.6g})
xreference1 bench_vdd 0 reference_source reference_mid bench_inverter
xreference2 bench_vdd 0 reference_mid ref bench_inverter
"""
    text += top_level_instance(vdd, {"enable": 0, "preset": 1, "divider_reset": 1, "select_vco": 0, "select_ref": 0},
                               BAND_CODE, DIVIDER_RATIO)
    vectors = " ".join(SAVED)
    text += f"""
* reads the circuit temperature, tied to nothing else
btemperature temperature 0 v=temper
.options method=trap klu
.control
set wr_singlescale
set wr_vecnames
option temp = {TEMPERATURE:g}
tran {TIME_STEP:.6g} {stop:.6g}
wrdata powerdown.dat {vectors}
.endc
.end
"""
    return text


def average_current(time, current, start, stop):
    """Mean of a current over [start, stop], by the trapezoid rule on the run's own time points."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2 or time[inside][-1] - time[inside][0] < 0.99 * (stop - start):
        raise SimulationError(f"the run does not cover {start * 1e9:g} to {stop * 1e9:g} ns")
    span = time[inside]
    return float(np.trapezoid(current[inside], span) / (span[-1] - span[0]))


def quiet_current(time, current, edges, span=QUIET_SPAN):
    """Mean current over the span before each of the given edges, averaged over the edges."""
    if len(edges) == 0:
        raise SimulationError("no reference edge to read the quiet current before")
    return float(np.mean([average_current(time, current, edge - span, edge) for edge in edges]))


def check_powered_down(waves, vdd, start, stop, temperature=TEMPERATURE):
    """The run's temperature, the reference's rising edges in the window, and the highest clk_out, tap and fb.

    Fails unless the circuit ran at temperature, the reference rose once a period and clk_out, tap and fb
    stayed low.
    """
    time = waves["time"]
    inside = (time >= start) & (time <= stop)
    ran_at = waves["v(temperature)"][inside]
    if ran_at.size == 0:
        raise SimulationError("the run has no temperature in the window")
    if np.max(np.abs(ran_at - temperature)) > TEMPERATURE_TOLERANCE:
        raise SimulationError(f"the run was not at {temperature:g} C (read {ran_at.min():g} C)")
    edges = crossings(time[inside], waves["v(ref)"][inside], vdd / 2)
    expected = round((stop - start) * REFERENCE_HZ)
    if abs(edges.size - expected) > 1:
        raise SimulationError(f"the reference rose {edges.size} times in the window, {expected} expected")
    highest = {}
    for name in ("v(clk_out)", "v(xtop.tap)", "v(fb)"):
        highest[name] = float(np.max(waves[name][inside]))
        if highest[name] > QUIET_FRACTION * vdd:
            raise SimulationError(f"{name} reached {highest[name]:.3f} V in power-down")
    return float(np.mean(ran_at)), int(edges.size), highest


def main():
    try:
        corner = corner_from_env()
        period = 1 / REFERENCE_HZ
        start = FIRST_EDGE + SETTLE_CYCLES * period
        stop = start + MEASURED_CYCLES * period
        run_deck(corner["folder"], "powerdown", powerdown_deck(corner, stop))
        waves = read_columns(Path(corner["folder"]) / "powerdown.dat", ["time"] + list(SAVED))
        ran_at, rises, highest = check_powered_down(waves, corner["vdd"], start, stop)
        # ngspice gives a source's current flowing into its positive node, so the supply's draw is negative
        current = -average_current(waves["time"], waves["i(vsupply)"], start, stop)
        source_edges = [start + (cycle + 1) * period for cycle in range(MEASURED_CYCLES - 1)]
        quiet = -quiet_current(waves["time"], waves["i(vsupply)"], source_edges)
    except SimulationError as error:
        print(f"powerdown: {error}", file=sys.stderr)
        return 1

    print(f"# every analog block with enable low, preset and divider_reset high, selects low, band {BAND_CODE}, "
          f"M = {DIVIDER_RATIO}, the reference running; {corner['corner']} devices at {corner['vdd']:g} V")
    print(f"# mean over {MEASURED_CYCLES} reference cycles after {SETTLE_CYCLES}, {rises} reference rises; "
          f"highest clk_out {highest['v(clk_out)'] * 1e3:.1f} mV, tap {highest['v(xtop.tap)'] * 1e3:.1f} mV, "
          f"fb {highest['v(fb)'] * 1e3:.1f} mV")
    print(f"temperature_c = {ran_at:.2f}")
    print(f"supply_ua = {current * 1e6:.4f}")
    print(f"quiet_ua = {quiet * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
