"""Shortest clk_out pulse over the mux bench's mode changes and select-phase sweep, over the VCO period."""

import os
import sys
from pathlib import Path

import numpy as np

from benches.spice import SimulationError, read_columns

DATA = "mux.dat"
SWEEP = "mux_sweep.txt"
POINT = "mux_sweep_{}.dat"
CLOCK = "v(clk_out)"
TAP = "v(tap)"
SELECT_VCO = "v(select_vco)"
SELECTS = (SELECT_VCO, "v(select_ref)")

# ordinary VCO cycles before the first select change, which set the period and open the checked span
LEAD_CYCLES = 10

# A sweep point's run ends 8 ns after select_vco drops with the ring still running. Its output must have been held
# low for the last two VCO periods, which shows the gate closed long before the enable would drop in a power-down.
HELD_PERIODS = 2


def read_trace(path):
    """The run's columns by lower-case name, failing on a missing, garbled or non-numeric file."""
    try:
        columns = read_columns(path, ("time", CLOCK, TAP) + SELECTS)
    except SimulationError as error:
        raise ValueError(str(error)) from None
    if not all(np.all(np.isfinite(values)) for values in columns.values()):
        raise ValueError(f"{path} holds values that are not numbers")
    return columns


def read_delays(path):
    """Select delays of the sweep points, one a line in seconds, failing on a missing, empty or garbled list."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"missing sweep list {path}")
    try:
        delays = [float(line) for line in path.read_text().split()]
    except ValueError:
        raise ValueError(f"garbled sweep list {path}") from None
    if not delays or not all(np.isfinite(delays)):
        raise ValueError(f"garbled sweep list {path}")
    return delays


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


def held_closed(time, clock, level, period):
    """Time of clk_out's last edge, failing unless clk_out ends low and held for HELD_PERIODS periods."""
    times, directions = crossings(time, clock, level)
    if times.size == 0:
        raise ValueError("clk_out has no edge")
    if directions[-1] > 0 or clock[-1] > level:
        raise ValueError(f"clk_out ends high, last edge at {times[-1] * 1e9:.3f} ns")
    if time[-1] - times[-1] < HELD_PERIODS * period:
        raise ValueError(f"clk_out's last edge at {times[-1] * 1e9:.3f} ns is within {HELD_PERIODS} VCO periods "
                         f"of the end at {time[-1] * 1e9:.3f} ns, so the VCO gate did not close")
    return times[-1]


def select_phases(time, tap, select, level, period):
    """Each select_vco edge's time after the tap rise before it, over the period."""
    rises = crossings(time, tap, level)
    rises = rises[0][rises[1] > 0]
    phases = []
    for edge in crossings(time, select, level)[0]:
        before = rises[rises <= edge]
        if before.size:
            phases.append((edge - before[-1]) / period)
    return phases


def measure(path, vdd, ring_stops):
    """Shortest pulse of one run; the aligned sequence ends with the ring stopped, a sweep point with it running."""
    columns = read_trace(path)
    time, clock, tap = columns["time"], columns[CLOCK], columns[TAP]
    level = vdd / 2
    switch = first_switch(time, [columns[name] for name in SELECTS], level)
    period, start = vco_period(time, tap, level, switch)
    width, at, high = shortest_pulse(time, clock, level, start)
    phases = select_phases(time, tap, columns[SELECT_VCO], level, period)
    if not phases:
        raise ValueError(f"no select_vco edge after a tap rise in {path}")
    result = {"ratio": width / period, "width": width, "at": at, "high": high, "period": period, "phases": phases}
    if ring_stops:
        result["hold"], result["lead"] = held_low(time, clock, tap, level)
    else:
        drops = crossings(time, columns[SELECT_VCO], level)
        drops = drops[0][drops[1] < 0]
        if drops.size == 0:
            raise ValueError(f"select_vco never drops in {path}")
        result["close"] = held_closed(time, clock, level, period) - drops[-1]
    return result


def sweep(folder, vdd):
    """Every sweep point, with the select delay it was run at."""
    folder = Path(folder)
    delays = read_delays(folder / SWEEP)
    points = []
    for index, delay in enumerate(delays):
        try:
            point = measure(folder / POINT.format(index), vdd, ring_stops=False)
        except ValueError as error:
            raise ValueError(f"sweep point {index} (select delay {delay * 1e9:.3f} ns): {error}") from None
        point["delay"] = delay
        points.append(point)
    return points


def report(folder, vdd):
    folder = Path(folder)
    aligned = measure(folder / DATA, vdd, ring_stops=True)
    points = sweep(folder, vdd)
    worst = min([aligned] + points, key=lambda run: run["ratio"])
    figures = {
        "shortest_pulse_ratio": worst["ratio"],
        "shortest_pulse_ps": worst["width"] * 1e12,
        "shortest_pulse_at_ns": worst["at"] * 1e9,
        "shortest_pulse_high": worst["high"],
        "worst_select_phase": worst["phases"][0],
        "aligned_pulse_ratio": aligned["ratio"],
        "sweep_pulse_ratio": min(point["ratio"] for point in points),
        "sweep_points": len(points),
        "sweep_close_ns": max(point["close"] for point in points) * 1e9,
        "vco_period_ps": aligned["period"] * 1e12,
        "held_low_ns": aligned["hold"] * 1e9,
        "gate_lead_ns": aligned["lead"] * 1e9,
    }
    return figures, points


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures, points = report(folder, vdd)
    except KeyError:
        print("pulse: SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"pulse: {error}", file=sys.stderr)
        return 1
    for point in points:
        phases = " and ".join(f"{phase:.3f}" for phase in point["phases"])
        print(f"pulse: select delay {point['delay'] * 1e9:.3f} ns, select_vco edges {phases} of a period after a "
              f"tap rise, shortest pulse {point['ratio']:.4f} of a period at {point['at'] * 1e9:.3f} ns")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
