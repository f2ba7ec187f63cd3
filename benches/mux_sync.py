"""Clock mux synchroniser: the first flop's regeneration time constant, and select_vco's drop bisected against a
falling tap edge on the ring, buffer, mux and prescaler near 1 GHz."""

import argparse
import sys
import time as clock
from pathlib import Path
from typing import NamedTuple

import numpy as np

from model.measure import crossings
from benches.fit import bench_parts
from benches.spice import SimulationError, corner_from_env, read_columns, run_deck

TARGET_HZ = 1e9
FREQUENCY_TOLERANCE = 0.01
RAMP = 50e-12

# select drop bracket, from the source's ramp start to the falling tap edge
# The balance point sits 0.15 to 0.3 ns ahead of the edge, and the bracket stays under a period so that it holds
# one falling edge's balance point alone.
BRACKET = (-500e-12, 200e-12)

# flop runs
# The clock source runs at exactly 1 GHz and the drop comes near the third falling tap edge, once select_vco's
# high level has reached the first two flops. A run is judged 0.9 ns after that edge. The delay is read on the
# early side at each distance below, from the largest, until it passes RESOLVED_SHARE of the period: later than
# that the next falling edge forces the flop's slave, which would flatten the fit.
FLOP_EDGE_AFTER = 2.5e-9
FLOP_STEPS = 32
FLOP_DISTANCES = tuple(10 ** (-12 - k / 2) for k in range(11))
RESOLVED_SHARE = 0.8
FIT_POINTS = 4
FLOP_STEP = 5e-12

# ring runs
# The ring is set near 1 GHz by secant steps on vctrl in runs at the mux bench's 20 ps step, then the drop is
# bisected near the first falling tap edge after CHAIN_EDGE_AFTER in runs at CHAIN_STEP. Captured on that edge,
# the drop reaches vco_enable in the low phase two periods later, so a run is judged 2.9 periods after the edge
# and goes on 4.5 periods for the last clk_out pulse before the gate closes.
BAND = 1
SEARCH_RUNS = 6
SEARCH_STEP = 20e-12
SEARCH_STOP = 14e-9
SETTLE = 2e-9
SEARCH_TOLERANCE = 2e-3
CHAIN_EDGE_AFTER = 4e-9
CHAIN_STEPS = 32
CHAIN_STEP = 10e-12
JUDGED = 2.9
CHAIN_STOP = 4.5
PULSE_LEAD = 5


class Run(NamedTuple):
    drop: float
    early: bool
    waves: dict


def sync_parts(corner):
    """The common bench parts without the top level, which needs blocks this bench leaves out, and the supply."""
    return bench_parts(corner, top_level=False) + "vsupply vdd 0 {vdd}\n"


def output_path(vdd, select_source):
    """The buffer, mux and prescaler as in the top level, select_vco through 1 kOhm, and their loads."""
    return f"""
{select_source}
xselect_vco bench_vdd 0 select_vco_source select_vco bench_pin
vselect_ref select_ref_source 0 dc 0
xselect_ref bench_vdd 0 select_ref_source select_ref bench_pin
vreference reference_source 0 dc 0
xreference bench_vdd 0 reference_source ref bench_pin

xbuffer vdd 0 ring_out tap drive clk_out clock_buffer
xmux vdd 0 tap ref select_vco select_ref drive clock_mux
xprescaler vdd 0 tap prescaled prescaler
xdivider_input_n divider_input prescaled 0 0 sg13_lv_nmos w=1u l=0.13u
xdivider_input_p divider_input prescaled vdd vdd sg13_lv_pmos w=2u l=0.13u

* clock spine and estimated wires
xspine clk_out 0 cap_cmim w=9.95u l=9.95u
xw_ring ring_out 0 cparasitic c=5f
xw_tap tap 0 cparasitic c=15f
xw_drive drive 0 cparasitic c=5f
xw_prescaled prescaled 0 cparasitic c=5f
xw_ref ref 0 cparasitic c=10f
xw_select_vco select_vco 0 cparasitic c=10f
xw_select_ref select_ref 0 cparasitic c=10f
"""


def select_source(vdd, drop):
    """select_vco's source, high until drop and low a ramp later; no drop leaves it high."""
    if drop is None:
        return f"vselect_vco select_vco_source 0 dc {vdd}"
    return f"vselect_vco select_vco_source 0 pwl(0 {vdd} {drop!r} {vdd} {drop + RAMP!r} 0)"


SAVED = ("v(tap)", "v(clk_out)", "v(xmux.sync1)", "v(xmux.sync2)", "v(xmux.vco_enable)")


def transient(step, stop):
    vectors = " ".join(SAVED)
    return f"""
.control
set wr_singlescale
set wr_vecnames
tran {step!r} {stop!r} 0 {step!r}
wrdata run.dat {vectors}
.endc
.end
"""


def flop_deck(corner, drop, stop):
    """The output path clocked by a 1 GHz source through two bench inverters in place of the ring."""
    vdd = corner["vdd"]
    text = "* Gyrex clock mux synchroniser, flop runs\n" + sync_parts(corner)
    text += f"vclock clock_source 0 pulse(0 {vdd} 0.3n {RAMP!r} {RAMP!r} {0.5e-9 - RAMP!r} 1n)\n"
    text += "xclock bench_vdd 0 clock_source clock_mid bench_inverter\n"
    text += "xclock2 bench_vdd 0 clock_mid ring_out bench_inverter\n"
    text += output_path(vdd, select_source(vdd, drop))
    return text + transient(FLOP_STEP, stop)


def chain_deck(corner, vtune, drop, stop, step):
    """The ring at band 1 with its tuning voltage through rppd, and the output path."""
    vdd = corner["vdd"]
    bands = [(BAND >> bit) & 1 for bit in (2, 1, 0)]
    text = "* Gyrex clock mux synchroniser, ring runs\n" + sync_parts(corner)
    for name, bit in zip(("band2", "band1", "band0"), bands):
        text += f"v{name} {name} 0 dc {bit * vdd}\n"
    text += f"""venable enable_source 0 dc {vdd}
xenable bench_vdd 0 enable_source enable bench_pin
vtune tune 0 dc {vtune:.6f}
xrtune tune vctrl 0 rppd w=1u l=54.24u b=0
xbias vdd 0 enable ipump iring iamp icomp bias
xcontrol vdd 0 enable iring vctrl pbias nbias ring_control
xring vdd 0 enable pbias nbias band2 band1 band0 ring_out ring_core
* The ring starts off its balanced operating point, which a noiseless run can hold for tens of ns.
.ic v(ring_out)=0
"""
    text += output_path(vdd, select_source(vdd, drop))
    return text + transient(step, stop)


def simulate(corner, name, text):
    run_deck(corner["folder"], name, text)
    data = Path(corner["folder"]) / f"{name}.dat"
    (Path(corner["folder"]) / "run.dat").replace(data)
    return read_run(data)


def read_run(path):
    """A run's saved vectors, failing on a missing or garbled file or one that holds values that are not numbers."""
    columns = read_columns(path, ("time",) + SAVED)
    if not all(np.all(np.isfinite(values)) for values in columns.values()):
        raise SimulationError(f"{path} holds values that are not numbers")
    return columns


# measures

def falls(waves, name, vdd):
    return crossings(waves["time"], waves[name], vdd / 2, edge="fall")


def tap_frequency(waves, vdd, start, stop):
    """Mean tap frequency over the whole periods between start and stop."""
    rises = crossings(waves["time"], waves["v(tap)"], vdd / 2)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 6:
        raise SimulationError(f"tap rose {rises.size} times between {start * 1e9:g} and {stop * 1e9:g} ns, at "
                              "least 6 needed")
    return (rises.size - 1) / (rises[-1] - rises[0])


def check_frequency(hz, what):
    if abs(hz / TARGET_HZ - 1) > FREQUENCY_TOLERANCE:
        raise SimulationError(f"the {what} runs at {hz / 1e6:.2f} MHz, more than "
                              f"{100 * FREQUENCY_TOLERANCE:g}% off {TARGET_HZ / 1e6:.0f} MHz")


def target_edge(waves, vdd, after):
    """The first falling tap edge after the given time."""
    edges = falls(waves, "v(tap)", vdd)
    edges = edges[edges > after]
    if edges.size == 0:
        raise SimulationError(f"no falling tap edge after {after * 1e9:g} ns")
    return float(edges[0])


def level_at(waves, name, at):
    if not waves["time"][0] <= at <= waves["time"][-1]:
        raise SimulationError(f"the run does not reach {at * 1e9:.3f} ns")
    return float(np.interp(at, waves["time"], waves[name]))


def first_fall_after(waves, name, vdd, after):
    edges = falls(waves, name, vdd)
    edges = edges[edges > after]
    if edges.size == 0:
        raise SimulationError(f"{name} does not fall after {after * 1e9:.3f} ns")
    return float(edges[0])


def bisect(run, low, high, steps):
    """Bisect a drop time between low, where run reports the early capture, and high, where it reports the late
    one. run(drop) returns a Run. The two ends are run first and must bracket the balance point. Returns the last
    early and last late runs; the bisection stops early only when the bracket can no longer be split."""
    if not low < high:
        raise ValueError(f"the bracket {low!r} to {high!r} is empty")
    early, late = run(low), run(high)
    if not early.early or late.early:
        raise SimulationError(f"the drop at {low * 1e9:.4f} ns was captured "
                              f"{'early' if early.early else 'late'} and at {high * 1e9:.4f} ns "
                              f"{'early' if late.early else 'late'}: the bracket holds no balance point")
    for _ in range(steps):
        middle = 0.5 * (early.drop + late.drop)
        if not early.drop < middle < late.drop:
            break
        found = run(middle)
        if found.early:
            early = found
        else:
            late = found
    return early, late


def fit_time_constant(distances, delays):
    """tau and the intercept of delay = intercept - tau ln(distance), with the fit's RMS residual."""
    distances = np.asarray(distances, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if distances.ndim != 1 or distances.shape != delays.shape or distances.size < 3:
        raise ValueError("the fit needs at least three distances, each with one delay")
    if not (np.all(np.isfinite(distances)) and np.all(np.isfinite(delays))):
        raise ValueError("a distance or delay is not a number")
    if np.any(distances <= 0):
        raise ValueError("distances to the balance point must be positive")
    if np.unique(distances).size != distances.size:
        raise ValueError("the distances repeat")
    slope, intercept = np.polyfit(np.log(distances), delays, 1)
    residual = delays - (intercept + slope * np.log(distances))
    tau = -slope
    if tau <= 0:
        raise ValueError(f"the delay does not grow towards the balance point (slope {slope:.3g})")
    return float(tau), float(intercept), float(np.sqrt(np.mean(residual ** 2)))


def resolved_points(distances, delays, limit, least):
    """The leading distances whose delay stays within limit, at least least of them."""
    count = 0
    while count < min(len(distances), len(delays)) and delays[count] <= limit:
        count += 1
    if count < least:
        raise SimulationError(f"{count} delays within {limit * 1e12:.0f} ps, {least} needed for the fit")
    return list(distances[:count]), list(delays[:count])


def shortest_pulse(time, voltage, level, start):
    """Width and level (1 high, 0 low) of the shortest whole pulse after start."""
    rises = crossings(time, voltage, level)
    falls_ = crossings(time, voltage, level, edge="fall")
    edges = np.concatenate((rises, falls_))
    kinds = np.concatenate((np.ones(rises.size), np.zeros(falls_.size)))
    order = np.argsort(edges)
    edges, kinds = edges[order], kinds[order]
    keep = edges >= start
    edges, kinds = edges[keep], kinds[keep]
    if edges.size < 2:
        raise ValueError("no whole pulse after the start")
    widths = np.diff(edges)
    shortest = int(np.argmin(widths))
    return float(widths[shortest]), int(kinds[shortest])


# flop

def flop_time_constant(corner):
    vdd = corner["vdd"]
    pilot = simulate(corner, "flop_pilot", flop_deck(corner, None, FLOP_EDGE_AFTER + 4e-9))
    edge = target_edge(pilot, vdd, FLOP_EDGE_AFTER)
    check_frequency(tap_frequency(pilot, vdd, 0, pilot["time"][-1]), "flop bench's clock")
    stop = edge + 1.0e-9
    count = [0]

    def run(drop):
        count[0] += 1
        waves = simulate(corner, "flop", flop_deck(corner, drop, stop))
        return Run(drop, level_at(waves, "v(xmux.sync1)", edge + 0.9e-9) < vdd / 2, waves)

    early, late = bisect(run, edge + BRACKET[0], edge + BRACKET[1], FLOP_STEPS)
    balance = 0.5 * (early.drop + late.drop)
    delays = []
    for distance in FLOP_DISTANCES:
        waves = run(balance - distance).waves
        delays.append(first_fall_after(waves, "v(xmux.sync1)", vdd, edge) - edge)
        if delays[-1] > RESOLVED_SHARE / TARGET_HZ:
            break
    distances, delays = resolved_points(FLOP_DISTANCES, delays, RESOLVED_SHARE / TARGET_HZ, FIT_POINTS)
    tau, intercept, residual = fit_time_constant(distances, delays)
    return {
        "tau_ps": tau * 1e12,
        "tau_residual_ps": residual * 1e12,
        "flop_bracket_fs": (late.drop - early.drop) * 1e15,
        "flop_balance_ps": (balance - edge) * 1e12,
        "fit_points": len(delays),
        "flop_delays_ps": [delay * 1e12 for delay in delays],
        "flop_runs": count[0],
    }


# chain

def ring_frequency(corner, vtune, name="search"):
    waves = simulate(corner, name, chain_deck(corner, vtune, None, SEARCH_STOP, SEARCH_STEP))
    return tap_frequency(waves, corner["vdd"], SETTLE, SEARCH_STOP)


def tune_ring(corner):
    """vctrl within SEARCH_TOLERANCE of 1 GHz, from 0.45 vdd, a step towards the target, then secant steps."""
    vdd = corner["vdd"]
    tries, found = [], []
    level = 0.45 * vdd
    for attempt in range(SEARCH_RUNS):
        if attempt == 1:
            level = 0.6 * vdd if found[0] < TARGET_HZ else 0.3 * vdd
        elif attempt > 1:
            slope = (found[-1] - found[-2]) / (tries[-1] - tries[-2])
            level = tries[-1] + (TARGET_HZ - found[-1]) / slope
            level = min(0.8 * vdd, max(0.2 * vdd, level))
        tries.append(level)
        found.append(ring_frequency(corner, level))
        print(f"* vctrl {level:.4f} V: {found[-1] / 1e6:.2f} MHz")
        if abs(found[-1] / TARGET_HZ - 1) < SEARCH_TOLERANCE:
            return level
    raise SimulationError(f"the ring did not reach {TARGET_HZ / 1e6:.0f} MHz within "
                          f"{100 * SEARCH_TOLERANCE:g}% in {SEARCH_RUNS} runs")


def chain_bisection(corner):
    vdd = corner["vdd"]
    period = 1 / TARGET_HZ
    vtune = tune_ring(corner)
    pilot = simulate(corner, "chain_pilot", chain_deck(corner, vtune, None, CHAIN_EDGE_AFTER + 2e-9,
                                                       CHAIN_STEP))
    edge = target_edge(pilot, vdd, CHAIN_EDGE_AFTER)
    stop = edge + CHAIN_STOP * period
    pulses = []

    def run(drop):
        waves = simulate(corner, "chain", chain_deck(corner, vtune, drop, stop, CHAIN_STEP))
        hz = tap_frequency(waves, vdd, SETTLE, stop)
        check_frequency(hz, "ring")
        width, high = shortest_pulse(waves["time"], waves["v(clk_out)"], vdd / 2, edge - PULSE_LEAD / hz)
        pulses.append((width * hz, width, high, drop, hz))
        return Run(drop, level_at(waves, "v(xmux.vco_enable)", edge + JUDGED * period) < vdd / 2, waves)

    early, late = bisect(run, edge + BRACKET[0], edge + BRACKET[1], CHAIN_STEPS)
    ratio, width, high, _, hz = min(pulses)
    first = first_fall_after(early.waves, "v(xmux.sync1)", vdd, edge) - edge
    second = first_fall_after(early.waves, "v(xmux.sync2)", vdd, edge + 0.5 * period) - edge - period
    closed = first_fall_after(early.waves, "v(xmux.vco_enable)", vdd, edge) - edge
    return {
        "freq_mhz": hz / 1e6,
        "vctrl_v": vtune,
        "shortest_pulse_ratio": ratio,
        "shortest_pulse_ps": width * 1e12,
        "shortest_pulse_high": high,
        "first_delay_ps": first * 1e12,
        "second_delay_ps": second * 1e12,
        "enable_delay_ps": closed * 1e12,
        "chain_bracket_fs": (late.drop - early.drop) * 1e15,
        "chain_balance_ps": (0.5 * (early.drop + late.drop) - edge) * 1e12,
        "chain_runs": len(pulses),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--part", choices=("flop", "chain", "both"), default="both")
    args = parser.parse_args(argv)
    corner = corner_from_env()
    began = clock.monotonic()
    figures = {}
    if args.part in ("flop", "both"):
        figures.update(flop_time_constant(corner))
    if args.part in ("chain", "both"):
        figures.update(chain_bisection(corner))
    for name, value in figures.items():
        if isinstance(value, list):
            print(f"* {name}: " + " ".join(f"{item:.2f}" for item in value))
        else:
            print(f"{name} = {value:.6g}")
    print(f"run_s = {clock.monotonic() - began:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        print(f"mux_sync bench failed: {error}", file=sys.stderr)
        sys.exit(1)
