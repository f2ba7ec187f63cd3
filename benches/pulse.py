"""Shortest clk_out pulse over the mux bench's mode changes, as a fraction of the VCO period read from tap."""

import os
import sys
from pathlib import Path

import numpy as np

from benches.spice import SimulationError, read_columns

DATA = "mux.dat"
CLOCK = "v(clk_out)"
TAP = "v(tap)"
SELECTS = ("v(select_vco)", "v(select_ref)")

# ordinary VCO cycles before the first select change, which set the period and open the checked span
LEAD_CYCLES = 10


def read_trace(path):
    """The run's columns by lower-case name, failing on a missing, garbled or non-numeric file."""
    try:
        columns = read_columns(path, ("time", CLOCK, TAP) + SELECTS)
    except SimulationError as error:
        raise ValueError(str(error)) from None
    if not all(np.all(np.isfinite(values)) for values in columns.values()):
        raise ValueError(f"{path} holds values that are not numbers")
    return columns


def crossings(time, voltage, level):
    """Times at which voltage crosses level, interpolated, and +1 for a rise or -1 for a fall."""
    above = voltage > level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, np.where(above[index + 1], 1, -1)


def first_switch(time, selects, level):
    """Time of the first edge on any select."""
    edges = [crossings(time, select, level)[0] for select in selects]
    edges = [times[0] for times in edges if times.size]
    if not edges:
        raise ValueError("no select changes in the run")
    return min(edges)


def vco_period(time, tap, level, switch, cycles=LEAD_CYCLES):
    """Mean tap period over the last cycles before switch, and the first rising edge of that span."""
    times, directions = crossings(time, tap, level)
    rises = times[(directions > 0) & (times < switch)]
    if rises.size < cycles + 1:
        raise ValueError(f"{rises.size} tap rises before the first select change, {cycles + 1} needed")
    span = rises[-cycles - 1:]
    return (span[-1] - span[0]) / cycles, span[0]


def shortest_pulse(time, clock, level, start):
    """Width, start time and level (1 high, 0 low) of the shortest whole clock pulse after start."""
    times, directions = crossings(time, clock, level)
    keep = times >= start
    times, directions = times[keep], directions[keep]
    if times.size < 2:
        raise ValueError("clk_out has no whole pulse over the mode changes")
    widths = np.diff(times)
    shortest = int(np.argmin(widths))
    return widths[shortest], times[shortest], int(directions[shortest] > 0)


def held_low(time, clock, tap, level):
    """Time from clk_out's last edge to the end of the run, failing unless clk_out ends low with tap stopped later."""
    clock_times, clock_directions = crossings(time, clock, level)
    tap_times = crossings(time, tap, level)[0]
    if clock_times.size == 0 or tap_times.size == 0:
        raise ValueError("clk_out or tap has no edge")
    if clock_directions[-1] > 0 or clock[-1] > level:
        raise ValueError(f"clk_out ends high, last edge at {clock_times[-1] * 1e9:.3f} ns")
    if clock_times[-1] > tap_times[-1]:
        raise ValueError(f"clk_out's last edge at {clock_times[-1] * 1e9:.3f} ns follows tap's last edge at "
                         f"{tap_times[-1] * 1e9:.3f} ns, so the gate closed after the ring stopped")
    return time[-1] - clock_times[-1], tap_times[-1] - clock_times[-1]


def report(path, vdd):
    columns = read_trace(path)
    time, clock, tap = columns["time"], columns[CLOCK], columns[TAP]
    level = vdd / 2
    switch = first_switch(time, [columns[name] for name in SELECTS], level)
    period, start = vco_period(time, tap, level, switch)
    width, at, high = shortest_pulse(time, clock, level, start)
    hold, lead = held_low(time, clock, tap, level)
    return {
        "shortest_pulse_ratio": width / period,
        "shortest_pulse_ps": width * 1e12,
        "shortest_pulse_at_ns": at * 1e9,
        "shortest_pulse_high": high,
        "vco_period_ps": period * 1e12,
        "held_low_ns": hold * 1e9,
        "gate_lead_ns": lead * 1e9,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures = report(Path(folder) / DATA, vdd)
    except KeyError:
        print("pulse: SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"pulse: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
