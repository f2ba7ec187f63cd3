"""Window comparator thresholds, each flag read in its own direction, and kickback into vcap."""

import os
import sys

import numpy as np

from benches.pulse import crossings
from benches.spice import SimulationError, read_columns

DATA = "comparator.dat"
VCAP = "v(vcap)"
CLOCK = "v(clk)"
KICK = "i(vkick)"

# threshold as a fraction of vdd, and whether the flag is high above it
FLAGS = {"outer_high": (0.8, True), "inner_high": (0.65, True), "inner_low": (0.35, False),
         "outer_low": (0.2, False)}

# ramp schedule of benches/comparator.sp
PERIOD = 20e-9
SPAN = 16e-3
FIRST_RAMP = 285e-9
SEGMENT = 400e-9
RAMP = 320e-9
STOP = 3440e-9
RAMPS = (("outer_low", 1), ("inner_low", 1), ("inner_high", 1), ("outer_high", 1),
         ("outer_high", -1), ("inner_high", -1), ("inner_low", -1), ("outer_low", -1))

# vcap must sit within this of the schedule's level wherever the flags are checked
LEVEL_TOLERANCE = 2e-3

# Kickback is read in whole cycles of the ramps, from 0.5 ns before each rising clock edge. The first three cycles
# of a ramp are left out, because vcap's slope still settles there from the ramp's corner, and the comparator's
# input capacitance draws a current that is taken off as a steady drift only once the slope is steady.
SETTLE_CYCLES = 3
KICK_LEAD = 0.5e-9


def read_trace(path):
    """The run's columns, failing on a missing, garbled, short or non-numeric file."""
    try:
        columns = read_columns(path, ("time", VCAP, CLOCK, KICK) + tuple(f"v({flag})" for flag in FLAGS))
    except SimulationError as error:
        raise ValueError(str(error)) from None
    if not all(np.all(np.isfinite(values)) for values in columns.values()):
        raise ValueError(f"{path} holds values that are not numbers")
    if columns["time"][0] > 0 or columns["time"][-1] < STOP * (1 - 1e-6):
        raise ValueError(f"{path} runs from {columns['time'][0] * 1e9:.3f} to {columns['time'][-1] * 1e9:.3f} ns, "
                         f"not over the whole schedule to {STOP * 1e9:.0f} ns")
    return columns


def ramp_span(index):
    start = FIRST_RAMP + index * SEGMENT
    return start, start + RAMP


def ramp_levels(index, vdd):
    """vcap at the start and end of a ramp."""
    flag, direction = RAMPS[index]
    threshold = FLAGS[flag][0] * vdd
    return threshold - direction * SPAN, threshold + direction * SPAN


def expected_direction(flag, direction):
    """+1 where the flag must rise as vcap moves in direction, -1 where it must fall."""
    return direction if FLAGS[flag][1] else -direction


def checkpoints(vdd):
    """Times at which every flag is checked, with vcap's level there: each ramp's start and the run's end."""
    points = [(ramp_span(index)[0], ramp_levels(index, vdd)[0]) for index in range(len(RAMPS))]
    points.append((STOP - 5e-9, ramp_levels(len(RAMPS) - 1, vdd)[1]))
    return points


def check_levels(columns, vdd):
    """Fail unless every flag is at a logic level matching vcap's side of its threshold at every checkpoint."""
    time, vcap = columns["time"], columns[VCAP]
    for moment, level in checkpoints(vdd):
        found = np.interp(moment, time, vcap)
        if abs(found - level) > LEVEL_TOLERANCE:
            raise ValueError(f"vcap is {found:.4f} V at {moment * 1e9:.0f} ns where the schedule puts it at "
                             f"{level:.4f} V")
        for flag, (fraction, high_above) in FLAGS.items():
            value = np.interp(moment, time, columns[f"v({flag})"])
            if 0.2 * vdd < value < 0.8 * vdd:
                raise ValueError(f"{flag} is at {value:.3f} V at {moment * 1e9:.0f} ns, not at a logic level")
            side = "above" if found > fraction * vdd else "below"
            if (value > vdd / 2) != ((found > fraction * vdd) == high_above):
                state = "high" if value > vdd / 2 else "low"
                raise ValueError(f"{flag} is {state} at {moment * 1e9:.0f} ns with vcap at {found:.4f} V, "
                                 f"{side} its {fraction} vdd threshold")


def flag_edges(columns, vdd, flag):
    """The flag's one edge in each of its ramps as (ramp index, time), failing on any other edge."""
    time = columns["time"]
    times, directions = crossings(time, columns[f"v({flag})"], vdd / 2)
    keep = times >= FIRST_RAMP
    times, directions = times[keep], directions[keep]
    used = np.zeros(times.size, dtype=bool)
    edges = []
    for index, (name, direction) in enumerate(RAMPS):
        if name != flag:
            continue
        start, end = ramp_span(index)
        inside = (times >= start) & (times <= end)
        used |= inside
        way = "rising" if direction > 0 else "falling"
        if np.count_nonzero(inside) != 1:
            raise ValueError(f"{flag} switched {np.count_nonzero(inside)} times on its {way} ramp")
        if directions[inside][0] != expected_direction(flag, direction):
            moved = "rose" if directions[inside][0] > 0 else "fell"
            raise ValueError(f"{flag} {moved} on its {way} ramp")
        edges.append((index, times[inside][0]))
    if not np.all(used):
        stray = times[~used][0]
        raise ValueError(f"{flag} switched at {stray * 1e9:.3f} ns, outside its ramps")
    return edges


def threshold(columns, vdd, index, moment):
    """Threshold error in V, the sample spacing in V and the flag's delay after its deciding clock edge.

    The flag moves after the falling clock edge whose sample crossed the threshold, so the threshold lies between
    vcap at that edge and at the edge before, and is taken as their mean."""
    time, vcap = columns["time"], columns[VCAP]
    falls, directions = crossings(time, columns[CLOCK], vdd / 2)
    falls = falls[(directions < 0) & (falls < moment)]
    if falls.size < 2:
        raise ValueError(f"no falling clock edge before the flag edge at {moment * 1e9:.3f} ns")
    delay = moment - falls[-1]
    if delay > PERIOD / 2:
        raise ValueError(f"the flag edge at {moment * 1e9:.3f} ns came {delay * 1e9:.3f} ns after the falling "
                         "clock edge, over half a period")
    deciding, before = np.interp(falls[-1], time, vcap), np.interp(falls[-2], time, vcap)
    flag = RAMPS[index][0]
    return (deciding + before) / 2 - FLAGS[flag][0] * vdd, abs(deciding - before), delay


def cumulative_charge(time, current):
    return np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))


def kick_swing(time, charge, start, end):
    """Largest swing within [start, end] of the charge drawn since start, less the window's steady drift."""
    inside = (time > start) & (time < end)
    moments = np.concatenate(([start], time[inside], [end]))
    drawn = np.concatenate(([np.interp(start, time, charge)], charge[inside], [np.interp(end, time, charge)]))
    drawn = drawn - drawn[0]
    swing = drawn - drawn[-1] * (moments - start) / (end - start)
    return swing.max() - swing.min()


def kickback(columns):
    """Largest kick over every settled cycle of every ramp, in C, and the cycle's start."""
    time = columns["time"]
    charge = cumulative_charge(time, columns[KICK])
    worst, at = -1.0, None
    for index in range(len(RAMPS)):
        start = ramp_span(index)[0]
        for cycle in range(SETTLE_CYCLES, int(round(RAMP / PERIOD))):
            begin = start + cycle * PERIOD - KICK_LEAD
            kick = kick_swing(time, charge, begin, begin + PERIOD)
            if kick > worst:
                worst, at = kick, begin
    return worst, at


def measure(path, vdd):
    columns = read_trace(path)
    check_levels(columns, vdd)
    ramps = []
    for flag in FLAGS:
        for index, moment in flag_edges(columns, vdd, flag):
            error, spacing, delay = threshold(columns, vdd, index, moment)
            ramps.append({"index": index, "flag": flag, "error": error, "spacing": spacing, "delay": delay,
                          "at": moment})
    ramps.sort(key=lambda ramp: ramp["index"])
    kick, kick_at = kickback(columns)
    return ramps, kick, kick_at


def report(path, vdd):
    ramps, kick, kick_at = measure(path, vdd)
    figures = {}
    for ramp in ramps:
        way = "up" if RAMPS[ramp["index"]][1] > 0 else "down"
        figures[f"{ramp['flag']}_{way}_mv"] = ramp["error"] * 1e3
    figures["thr_err_mv"] = max(abs(ramp["error"]) for ramp in ramps) * 1e3
    figures["resolution_mv"] = max(ramp["spacing"] for ramp in ramps) / 2 * 1e3
    figures["flag_delay_ns"] = max(ramp["delay"] for ramp in ramps) * 1e9
    figures["kickback_fc"] = kick * 1e15
    figures["kickback_at_ns"] = kick_at * 1e9
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures = report(os.path.join(folder, DATA), vdd)
    except KeyError:
        print("comparator: SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"comparator: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
