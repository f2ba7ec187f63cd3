"""Loop model parameters from transistor runs of the blocks at one corner.

signoff runs `python3 -m benches.fit` as a command bench. Each run builds its circuit from the top level's own
instances and wire loads, so that a block sees here what it sees in the loop.
"""

import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from model.measure import crossings
from model.parameters import CODES, REFERENCE_HZ, WINDOW_FRACTIONS, FitError, LoopFit
from benches.spice import SimulationError, corner_from_env, read_columns, run_deck

ROOT = Path(__file__).resolve().parent.parent
TOP_LEVEL = ROOT / "circuits" / "gyrex_analog.spice"

RATIO = 20
PERIOD = 1 / REFERENCE_HZ

# ring runs
# Each run lets the ring core's hold go 0.1 ns in and measures one period from the first crossing after 2 ns, at
# 50 steps a period of the frequency predicted from the runs before it. The ring's bias settles from the start
# with a time constant near 1 ns. At the fastest code the first period reads 1.7% short and the one at 2 ns
# still 0.3%, against 0.1% at the lock code. A longer run at the lock point scales the table to its settled
# frequency, and once settled, periods differ by less than 0.01%.
RING_TEMPS = (-40.0, 25.0, 125.0)
# Seven points: against 25 points of code 0 at slow, a cubic spline through five was up to 1.7% off in frequency
# and PCHIP through five 2.2% off with a gain 17% off; a spline through seven is within 0.27%, and within 0.02%
# above 0.4 vdd.
VCTRL_FRACTIONS = (0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8)
STEPS_PER_CYCLE = 50
SKIP_TIME = 2e-9
MEASURED_CYCLES = 1
SETTLED_AFTER = 5e-9
SETTLED_CYCLES = 4
TEMP_STEP = 2.5
RELEASE = 0.1e-9
RING_CELLS = ("bias", "ring_control", "ring_core", "clock_buffer", "clock_mux", "prescaler", "divider")
RING_PORTS = ("vdd", "vss", "enable", "ring_enable", "divider_reset", "band2", "band1", "band0",
              "m3", "m2", "m1", "m0", "vctrl", "ipump", "iamp", "icomp", "clk_out", "fb", "ref", "select_vco",
              "select_ref")
RING_PROBES = ("v(xchain.ring_out)", "v(xchain.tap)", "v(xchain.prescaled)", "v(fb)")
# the lock point's run also keeps the divider_reset pin, whose fall is the divider's release
LOCK_PROBES = RING_PROBES + ("v(divider_reset)",)

# phase detector and pump runs
DELAYS = (-400e-12, -200e-12, -100e-12, -50e-12, -20e-12, -10e-12, 0.0, 10e-12, 20e-12, 50e-12, 100e-12,
          200e-12, 400e-12)
FIRST_EDGE = 2e-9
LEAD = 5e-9
DELAY_REPEATS = 2

# The ring chain's DC temperature sweeps from 125 C toward -40 C at ss ran out of the default 50 iterations a
# point at the bias's start-up, and a raised limit carries them through.
OPTIONS = "\n.options method=trap itl1=500 itl2=500\n"
# Some nodes have no DC path: nodes between two off devices in the pfd's reset gate, the pump's switches and the
# window comparator's latches, and, when this was written, the dynamic divider's nodes with its clock stopped. At
# ff direct Newton failed at 15 of the 56 grid points, each falling back to about 13 s of gmin stepping, and at
# ss, 1.14 V and -40 C the operating points of the lock point's run and of the closed loop failed in gmin, true
# gmin and source stepping (slow_cold crossing). So the ring decks and the closed loop put 1 TOhm from every
# node to ground, which moves the ring's frequency by under 50 ppm. The detector deck goes without it: its
# operating point failed with the shunt at every corner.
SHUNT = ".options rshunt=1e12\n"
# The ring's first operating point fails dynamic and true gmin stepping at ss, 125 C and ends in source stepping
# after 35 s, and takes 15 s of gmin stepping at tt and ff. Straight to source stepping it takes 6 to 9 s, with
# node voltages within 1 mV but for the clock mux's flops, which the held ring leaves in either state until tap
# clocks them.
SOURCE_STEPPING = ".options gminsteps=0\n"
DETECTOR_STEP = 100e-12
DETECTOR_CELLS = ("bias", "pfd", "charge_pump", "loop_filter", "window_comparator")
DETECTOR_PORTS = ("vdd", "vss", "enable", "ref", "fb", "preset", "vctrl", "vcap", "pump_vctrl", "window_vcap",
                  "iring", "outer_high", "inner_high", "inner_low", "outer_low")
PRESET_CYCLES = 8
PRESET_START = 0.2
PRESET_SETTLE = 2
PUMP_FRACTIONS = (0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8)
QUIET_STEP = 1e-9

# Runs that read fb release the divider's reset 10 ns after the ring's hold, so that the running clock resets
# every flop whatever state the operating point left it in; both runs last 30 ns, which takes them past the first
# fb edge after the reset.
LATENCY_RELEASE = 10e-9
FB_RUN = 30e-9


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


# deck parts

def bench_parts(corner, top_level=True):
    """Supplies, drivers and pin sources common to the ring and loop decks, with the top level's subcircuit."""
    include = f".include {TOP_LEVEL}\n" if top_level else ""
    return f"""\
.include {corner['header']}
.include {corner['netlist']}
{include}.param vdd={corner['vdd']}

.subckt bench_inverter vdd vss a y
xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u
xn y a vss vss sg13_lv_nmos w=2u l=0.13u
.ends bench_inverter

.subckt bench_pin vdd vss source pin
* 1 kOhm of rppd as the driver's source impedance
xr source pin vss rppd w=0.5u l=1.9u
.ends bench_pin

vbench bench_vdd 0 {{vdd}}
"""


def pin_source(name, level_volts):
    return f"v{name} {name}_source 0 dc {level_volts}\nx{name} bench_vdd 0 {name}_source {name} bench_pin\n"


def top_level_instance(vdd, pins, band_code, ratio_pins):
    """The top level behind a bench pin for each static input, with its band and ratio pins, clk_out on the
    clock spine and each flag on its wire.

    pins maps each static input to its level as a fraction of vdd; ratio_pins is the value on m3 to m0.
    """
    text = "".join(pin_source(name, level * vdd) for name, level in pins.items())
    for name, bit in zip(("band2", "band1", "band0"), bits(band_code, 3)):
        text += pin_source(name, bit * vdd)
    for name, bit in zip(("m3", "m2", "m1", "m0"), bits(ratio_pins, 4)):
        text += pin_source(name, bit * vdd)
    return text + """\
xtop vdd 0 enable ref preset divider_reset band2 band1 band0 m3 m2 m1 m0
+ select_vco select_ref clk_out fb vctrl vcap outer_high inner_high inner_low outer_low gyrex_analog
xspine clk_out 0 cap_cmim w=10u l=10u
xflag1 outer_high 0 cparasitic c=5f
xflag2 inner_high 0 cparasitic c=5f
xflag3 inner_low 0 cparasitic c=5f
xflag4 outer_low 0 cparasitic c=5f
"""


def pin_step(name, before, after, time):
    return (f"v{name} {name}_source 0 pwl(0 {before} {time} {before} {time + 50e-12} {after})\n"
            f"x{name} bench_vdd 0 {name}_source {name} bench_pin\n")


def top_level_part(name, cells, ports, rename=None, path=TOP_LEVEL):
    """A subcircuit of the top level's instances of cells, with the wire loads on their nets.

    rename maps an instance to {port net: new net}, which cuts a net so that an ammeter or a separate drive can
    go in.
    """
    rename = rename or {}
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    try:
        start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt gyrex_analog"))
        end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    except StopIteration:
        raise FitError(f"no gyrex_analog subcircuit in {path}") from None

    blocks, loads = [], []
    for line in lines[start + 1:end]:
        words = line.split()
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) < 2 or not words[0].lower().startswith("x"):
            raise FitError(f"unparsed top-level line '{line}'")
        cell, nets, parameters = nodes[-1], nodes[:-1], [word for word in words[1:] if "=" in word]
        if cell in cells:
            changes = rename.get(words[0], {})
            blocks.append((words[0], [changes.get(net, net) for net in nets], cell, parameters))
        elif cell == "cparasitic":
            loads.append((nets[0], line))
    missing = set(cells) - {cell for _, _, cell, _ in blocks}
    if missing:
        raise FitError(f"top level has no instance of {', '.join(sorted(missing))}")
    used = {net for _, nets, _, _ in blocks for net in nets}
    absent = [port for port in ports if port not in used]
    if absent:
        raise FitError(f"ports {', '.join(absent)} are not nets of {', '.join(cells)}")
    body = [" ".join([instance] + nets + [cell] + parameters) for instance, nets, cell, parameters in blocks]
    body += [line for net, line in loads if net in used]
    return "\n".join([f".subckt {name} {' '.join(ports)}"] + body + [f".ends {name}", ""])


def ring_bench(corner, detector=False, divider_release=RELEASE):
    """The loop's ring from bias to divider at M = 10, as the top level connects it.

    The ring core's hold goes at RELEASE and the divider's reset at divider_release. With detector, the real pfd
    loads fb. Every node has SHUNT to ground.
    """
    vdd = corner["vdd"]
    cells = RING_CELLS + (("pfd",) if detector else ())
    ports = RING_PORTS
    text = bench_parts(corner)
    text += top_level_part("fit_ring", cells, ports, rename={"xring": {"enable": "ring_enable"}})
    text += f"""
vsupply vdd 0 {{vdd}}
xchain vdd 0 {' '.join(ports[2:])} fit_ring

* input devices of the bias outputs' other consumers
xpump_input ipump ipump vdd vdd sg13_lv_pmos w=80u l=4u ng=8
xamp_input iamp iamp vdd vdd sg13_lv_pmos w=4u l=2u
xcomp_input icomp icomp vdd vdd sg13_lv_pmos w=8u l=2u
xspine clk_out 0 cap_cmim w=10u l=10u

* vctrl through 14 kOhm of rppd onto the loop filter
vset set 0 dc {vdd / 2}
xsource set vctrl 0 rppd w=0.5u l=26.5u
xfilter vctrl 0 vcap loop_filter
"""
    text += pin_source("enable", vdd)
    text += pin_step("ring_enable", 0, vdd, RELEASE)
    text += pin_step("divider_reset", vdd, 0, divider_release)
    for name in ("band2", "band1", "band0"):
        text += pin_source(name, 0)
    for name, bit in zip(("m3", "m2", "m1", "m0"), bits(RATIO // 2, 4)):
        text += pin_source(name, bit * vdd)
    text += pin_source("ref", 0) + pin_source("select_vco", vdd) + pin_source("select_ref", 0)
    return text + OPTIONS + SHUNT


def ring_deck(corner, points):
    """Ring frequency and divider latency from reset at each (code, vctrl) point, for the loop bench."""
    vdd = corner["vdd"]
    text = "* Gyrex ring gain\n" + ring_bench(corner, divider_release=LATENCY_RELEASE)
    text += "xfb_load fb 0 cparasitic c=10f\n.control\n"
    for index, (code, vctrl) in enumerate(points):
        for name, bit in zip(("band2", "band1", "band0"), bits(code, 3)):
            text += f"alter v{name} dc = {bit * vdd}\n"
        text += f"alter vset dc = {vctrl}\n"
        text += f"tran 10p {FB_RUN}\n"
        text += f"meas tran first_{index} when v(xchain.tap)={vdd / 2} rise=6\n"
        text += f"meas tran last_{index} when v(xchain.tap)={vdd / 2} rise=18\n"
        text += f"meas tran fb_{index} when v(fb)={vdd / 2} rise=1\n"
        text += f"let frequency_{index} = 12/(last_{index}-first_{index})\n"
        text += f"let latency_{index} = fb_{index}-{LATENCY_RELEASE}\n"
        text += (f'echo "gyrex_ring code={code} vctrl={vctrl} hz=$&frequency_{index} '
                 f'latency=$&latency_{index}"\n')
        text += "destroy all\n"
    text += ".endc\n.end\n"
    return text


# measurements

def ring_frequency(time, voltage, level, after=SKIP_TIME, cycles=MEASURED_CYCLES):
    """Frequency over cycles whole periods from the first crossing after a time, and the fewest time steps that
    a measured period took.

    Periods run between crossings of the same sense as that first one, whichever sense it is.
    """
    rises = crossings(time, voltage, level, "rise")
    falls = crossings(time, voltage, level, "fall")
    edges = np.concatenate((rises, falls))
    sense = np.concatenate((np.ones(rises.size), np.zeros(falls.size)))[np.argsort(edges)]
    edges = np.sort(edges)
    if np.any(sense[1:] == sense[:-1]):
        raise FitError("crossings do not alternate")
    edges = edges[edges > after]
    if edges.size < 2 * cycles + 1:
        raise FitError(f"{edges.size} crossings after {after * 1e9:g} ns, {2 * cycles + 1} needed")
    marks = edges[:2 * cycles + 1:2]
    steps = np.diff(np.searchsorted(np.asarray(time, dtype=float), marks))
    return cycles / (marks[-1] - marks[0]), int(steps.min())


def ring_edge_behind(edge, ring_edges, tap_edges, prescaled_edges):
    """The ring's rising edge that started the fb rise at edge.

    Each stage answers the latest rising edge of its clock before its own: fb the prescaler's, the prescaler
    the tap's, the tap the ring's.
    """
    for name, edges in (("prescaler", prescaled_edges), ("tap", tap_edges), ("ring", ring_edges)):
        earlier = edges[edges < edge]
        if earlier.size == 0:
            raise FitError(f"no {name} edge before an fb edge")
        edge = earlier[-1]
    return float(edge)


def divider_delay(time, ring, tap, prescaled, fb, level, ratio=RATIO):
    """From the ring edge that completes a count of ratio to fb's last rising edge.

    Where fb rises more than once, the ring edges found behind its edges must lie ratio periods apart.
    """
    ring_edges, tap_edges, prescaled_edges, fb_edges = (crossings(time, signal, level, "rise")
                                                        for signal in (ring, tap, prescaled, fb))
    if fb_edges.size == 0:
        raise FitError("fb has no rising edge")
    sources = [ring_edge_behind(edge, ring_edges, tap_edges, prescaled_edges) for edge in fb_edges]
    counts = np.diff(np.searchsorted(ring_edges, sources))
    if np.any(counts != ratio):
        raise FitError(f"fb edges lie {counts.tolist()} ring periods apart, not {ratio}")
    return float(fb_edges[-1] - sources[-1])


def release_cycles(time, reset, ring, tap, prescaled, fb, level):
    """Ring periods from the divider's release to the ring edge behind fb's first rise after it.

    The release is divider_reset's one fall through level. Periods run between the ring's rising edges, and
    the period that holds the release counts for the part of it after the release. The prescaler runs through
    the reset, so the count depends on its phase at the release and can move by up to one prescaled period (two
    ring periods) from run to run.
    """
    falls = crossings(time, reset, level, "fall")
    if falls.size != 1 or crossings(time, reset, level, "rise").size:
        raise FitError(f"divider_reset falls {falls.size} times through {level:g} V, not once from high")
    release = float(falls[0])
    ring_edges, tap_edges, prescaled_edges, fb_edges = (crossings(time, signal, level, "rise")
                                                        for signal in (ring, tap, prescaled, fb))
    if np.any(fb_edges <= release):
        raise FitError("fb rose while divider_reset held the divider")
    if fb_edges.size == 0:
        raise FitError("fb has no rising edge after the divider's release")
    source = ring_edge_behind(fb_edges[0], ring_edges, tap_edges, prescaled_edges)
    if source <= release:
        raise FitError(f"the ring edge behind fb's first rise, at {source * 1e9:.4f} ns, is not after the release "
                       f"at {release * 1e9:.4f} ns")
    last = np.searchsorted(ring_edges, release, side="right") - 1
    if last < 0:
        raise FitError("no ring edge before the divider's release")
    period = ring_edges[last + 1] - ring_edges[last]
    return float(np.searchsorted(ring_edges, source) - last - (release - ring_edges[last]) / period)


def rise_time(time, voltage, vdd):
    """20 to 80% time of the last whole rising edge."""
    highs = crossings(time, voltage, 0.8 * vdd, "rise")
    lows = crossings(time, voltage, 0.2 * vdd, "rise")
    if highs.size == 0:
        raise FitError("no rising edge reaches 80% of vdd")
    starts = lows[lows < highs[-1]]
    if starts.size == 0:
        raise FitError("the last rising edge has no start at 20% of vdd")
    return float(highs[-1] - starts[-1])


def edge_delays(time, ref, fb, level, period=PERIOD):
    """Delay of each fb rising edge after its reference rising edge."""
    references = crossings(time, ref, level, "rise")
    feedback = crossings(time, fb, level, "rise")
    if references.size == 0 or feedback.size == 0:
        raise FitError("reference or fb has no rising edge")
    nearest = feedback[np.abs(feedback[None, :] - references[:, None]).argmin(axis=1)]
    delays = nearest - references
    if np.any(np.abs(delays) > period / 4) or np.unique(nearest).size != nearest.size:
        raise FitError("an fb edge is not paired with one reference edge")
    return references, delays


def cycle_charges(time, current, starts, period=PERIOD):
    """Charge of current over [start, start + period) for each start."""
    t = np.asarray(time, dtype=float)
    i = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != i.shape or t.size < 2 or np.any(np.diff(t) <= 0):
        raise FitError("current and time do not match or time does not rise")
    if not np.all(np.isfinite(i)):
        raise FitError("current is not finite")
    starts = np.asarray(starts, dtype=float)
    if starts.size == 0 or starts.min() < t[0] or starts.max() + period > t[-1]:
        raise FitError("a charge window runs outside the trace")
    total = np.concatenate(([0.0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)))
    return np.interp(starts + period, t, total) - np.interp(starts, t, total)


def filter_parts(frequency, admittance, transfer):
    """R, C1 and C2 of a series R-C1 shunted by C2, from the admittance at vctrl and vcap/vctrl.

    With Y = jw C2 + jw C1 H and 1/H = 1 + jw R C1, each frequency gives all three, and the median over the
    frequencies is returned.
    """
    f = np.asarray(frequency, dtype=float)
    y = np.asarray(admittance, dtype=complex)
    h = np.asarray(transfer, dtype=complex)
    if f.ndim != 1 or f.size == 0 or y.shape != f.shape or h.shape != f.shape:
        raise FitError("filter response arrays do not match")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y)) and np.all(np.isfinite(h))) or np.any(f <= 0):
        raise FitError("filter response is not finite")
    w = 2 * np.pi * f
    c1 = -y.real / (w * h.imag)
    c2 = (y.imag - w * c1 * h.real) / w
    resistance = (1 / h).imag / (w * c1)
    parts = np.array([np.median(resistance), np.median(c1), np.median(c2)])
    if not np.all(np.isfinite(parts)) or np.any(parts <= 0):
        raise FitError(f"filter parts {parts} are not positive")
    return tuple(float(value) for value in parts)


def settling(times, values):
    """Final value and time constant of values settling as a single exponential."""
    t = np.asarray(times, dtype=float)
    v = np.asarray(values, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 4:
        raise FitError("settling needs at least four samples of matching time and value")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise FitError("settling samples are not finite or time does not rise")
    span = t[-1] - t[0]
    swing = np.ptp(v)
    if swing == 0:
        raise FitError("the samples do not move")

    # start from the decay of the first and last steps
    first, last = v[1] - v[0], v[-1] - v[-2]
    guess = span / 2
    if first * last > 0 and abs(last) < abs(first):
        guess = (t[-2] - t[0]) / np.log(first / last)

    def residual(p):
        return (p[0] + p[1] * np.exp(-(t - t[0]) / (p[2] * span)) - v) / swing

    start = [v[-1], v[0] - v[-1], guess / span]
    result = least_squares(residual, start, bounds=([-np.inf, -np.inf, 1e-3], [np.inf, np.inf, 1e3]))
    final, _, tau = result.x
    if not result.success or np.max(np.abs(result.fun)) > 0.01:
        raise FitError("samples do not settle as one exponential")
    return float(final), float(tau * span)


def read_nodes(path):
    """Node voltages from an ngspice 'print all' of an operating point, for .nodeset."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"missing operating point file {path}")
    nodes = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*([^\s=]+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        name = match.group(1)
        if not _circuit_node(name):
            continue
        try:
            nodes[name] = float(match.group(2))
        except ValueError:
            raise SimulationError(f"unparsed operating point line '{line.strip()}'") from None
    if not nodes:
        raise SimulationError(f"no node voltages in {path}")
    return nodes


def sweep_plan(start, temps, largest_step):
    """DC temperature sweeps from start that pass through every one of temps, as (end, step, temps reached).

    Temperatures on one side of start share the sweep to the farthest of them, with the largest step of at most
    largest_step that lands on each of them. One that no such step lands on within four times the points gets a
    sweep of its own.
    """
    if not largest_step > 0:
        raise ValueError(f"temperature step {largest_step} must be positive")
    if start in temps:
        raise ValueError(f"{start:g} C is the sweep's own start")
    plan = []
    for side in (-1, 1):
        reached = sorted((temp for temp in temps if (temp - start) * side > 0), key=lambda temp: abs(temp - start))
        while reached:
            far = reached[-1]
            least = int(np.ceil(abs(far - start) / largest_step))
            for count in range(least, 4 * least + 1):
                step = (far - start) / count
                on_grid = [temp for temp in reached
                           if abs((temp - start) / step - round((temp - start) / step)) < 1e-9]
                if len(on_grid) == len(reached):
                    break
            else:
                step = (far - start) / least
                on_grid = [far]
            plan.append((far, step, on_grid))
            reached = [temp for temp in reached if temp not in on_grid]
    return plan


def read_sweep(path, temp):
    """Node voltages at the point temp of a temperature sweep written by 'wrdata ... all'."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"missing temperature sweep file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError:
            raise SimulationError(f"garbled temperature sweep file {path}") from None
    if not names or names[0] != "temp-sweep" or data.shape[0] < 1 or data.shape[1] != len(names):
        raise SimulationError(f"garbled temperature sweep file {path}")
    at = np.flatnonzero(np.abs(data[:, 0] - temp) <= 1e-6)
    if at.size != 1:
        raise SimulationError(f"temperature sweep in {path} runs from {data[0, 0]:g} to {data[-1, 0]:g} C "
                              f"and has no single point at {temp:g} C")
    return {name: float(value) for name, value in zip(names, data[at[0]])
            if "sweep" not in name and _circuit_node(name)}


def _circuit_node(name):
    # branch currents, and nodes inside the kit's compiled models, are not circuit nodes
    return "#" not in name and not name.startswith("n.") and not name.endswith(".dt")


def nodeset(nodes):
    return "".join(f".nodeset v({name})={value:.10g}\n" for name, value in sorted(nodes.items()))


# runs

def operating_point(folder, name, text, after=""):
    """Nodes of the deck's operating point, which then start every analysis of the runs on the same circuit.

    The control lines in after run next, in the same deck.
    """
    run_deck(folder, name, text + f".control\nop\nprint all > {name}.nodes\n{after}.endc\n.end\n")
    return read_nodes(Path(folder) / f"{name}.nodes")


def ring_runs(corner, points, name, after="", probes=RING_PROBES):
    """Control lines for one transient a point, each writing probes to {name}_{index}.dat, then the lines in
    after.

    A point is (code, vctrl, temp, guess, margin, cycles). guess is an ngspice expression for its frequency,
    which may use table[i], the frequency measured at point i; the run lasts cycles periods of the guess
    stretched by margin, at 50 steps a period of the guess.
    """
    vdd = corner["vdd"]
    text = f".control\nset wr_singlescale\nset wr_vecnames\nsetplot const\nlet table = vector({len(points)})*0\n"
    temp = None
    for index, (code, vctrl, celsius, guess, margin, cycles) in enumerate(points):
        if celsius != temp:
            text += f"option temp = {celsius}\n"
            temp = celsius
        for pin, bit in zip(("band2", "band1", "band0"), bits(code, 3)):
            text += f"alter v{pin} dc = {bit * vdd}\n"
        text += f"""alter vset dc = {vctrl:.6g}
setplot const
let guess = {guess}
let step = 1/({STEPS_PER_CYCLE}*guess)
let stop = {SKIP_TIME} + {cycles * margin:.6g}/guess
tran $&step $&stop 0 $&step
wrdata {name}_{index}.dat {' '.join(probes)}
let first = -1
let last = -1
meas tran first when v(xchain.ring_out)={vdd / 2} cross=1 td={SKIP_TIME}
meas tran last when v(xchain.ring_out)={vdd / 2} cross={2 * MEASURED_CYCLES + 1} td={SKIP_TIME}
if first > 0 & last > first
  let const.table[{index}] = {MEASURED_CYCLES}/(last - first)
end
destroy all
"""
    return text + after + ".endc\n.end\n"


def read_ring(folder, name, index, probes=RING_PROBES):
    return read_columns(Path(folder) / f"{name}_{index}.dat", ["time", *probes])


def ring_periods(folder, name, count, vdd):
    """Frequency and fewest steps a period of each of a deck's count ring runs, in run order."""
    measured = []
    for index in range(count):
        waves = read_ring(folder, name, index)
        measured.append(ring_frequency(waves["time"], waves["v(xchain.ring_out)"], vdd / 2))
    return [hz for hz, _ in measured], [steps for _, steps in measured]


def detector_bench(corner, ref_source, fb_source, preset, start_v):
    """pfd, charge_pump, loop_filter, bias and window_comparator as the top level connects them.

    Zero-volt ammeters sit between the pump and vctrl and between the comparators and vcap. ref comes through two
    inverters, as in the loop bench, and fb through 1 kOhm of rppd from a source shaped like the divider's edge.
    vctrl and vcap start at start_v.
    """
    vdd = corner["vdd"]
    text = bench_parts(corner)
    text += top_level_part("fit_detector", DETECTOR_CELLS, DETECTOR_PORTS,
                           rename={"xpump": {"vctrl": "pump_vctrl"}, "xwindow": {"vcap": "window_vcap"}})
    text += f"""
vsupply vdd 0 {{vdd}}
xdetector vdd 0 {' '.join(DETECTOR_PORTS[2:])} fit_detector

* ammeters into the filter nodes
vpump_meter pump_vctrl vctrl 0
vwindow_meter window_vcap vcap 0

* ring_control's input device on iring
xring_input iring iring vdd vdd sg13_lv_pmos w=20u l=1u ng=10

* logic inputs on the window flags
xflag1 outer_high 0 cparasitic c=5f
xflag2 inner_high 0 cparasitic c=5f
xflag3 inner_low 0 cparasitic c=5f
xflag4 outer_low 0 cparasitic c=5f

vreference reference_source 0 {ref_source}
xreference1 bench_vdd 0 reference_source reference_mid bench_inverter
xreference2 bench_vdd 0 reference_mid ref bench_inverter
vfeedback feedback_source 0 {fb_source}
xfeedback bench_vdd 0 feedback_source fb bench_pin
.ic v(vctrl)={start_v} v(vcap)={start_v}
"""
    text += pin_source("enable", vdd)
    text += pin_source("preset", vdd if preset else 0)
    return text + OPTIONS


def clock(vdd, delay=0.0):
    return f"pulse(0 {vdd} {FIRST_EDGE + delay} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})"


def delayed_clock(vdd, delays, ramp=50e-12):
    """fb with the given delay after each reference edge, one a cycle, rising over ramp about that time."""
    points = [(0.0, 0.0)]
    for cycle, delay in enumerate(delays):
        rise = FIRST_EDGE + cycle * PERIOD + delay
        points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, vdd), (rise + PERIOD / 2 - ramp / 2, vdd),
                   (rise + PERIOD / 2 + ramp / 2, 0.0)]
    return "pwl(" + " ".join(f"{time:.6g} {level:g}" for time, level in points) + ")"


def measure_detector(corner, folder, lock_v, ramp, offset, nodes):
    """Net charge into the filter over a reference cycle against the fb delay, after one aligned cycle.

    The fb source's edges come offset after the reference source's, to line the two up at the pfd. Each delay
    is held for DELAY_REPEATS cycles and only the last is kept, so that the pump's source nodes and amplifiers
    carry no other delay's charge into it. The net charge is the difference of two pulses of about 5 fC, so the
    run takes reltol 1e-4 and steps of at most 100 ps: with the defaults and 1 ns steps the points scattered by
    up to 0.5 fC and the slope near zero came out anywhere from negative to three times the pump current.
    """
    vdd = corner["vdd"]
    delays = (0.0,) + tuple(delay for delay in DELAYS for _ in range(DELAY_REPEATS))
    bench = detector_bench(corner, clock(vdd), delayed_clock(vdd, [offset + delay for delay in delays], ramp),
                           False, lock_v)
    stop = FIRST_EDGE + len(delays) * PERIOD
    vectors = "v(ref) v(fb) i(vpump_meter) i(vwindow_meter)"
    run_deck(folder, "detector", "* Gyrex phase detector and pump charge\n" + bench + nodeset(nodes) + f"""
.control
set wr_singlescale
set wr_vecnames
option reltol=1e-4
tran 5p {stop:.6g} 0 {DETECTOR_STEP:g}
wrdata detector.dat {vectors}
.endc
.end
""")
    waves = read_columns(Path(folder) / "detector.dat", ["time"] + vectors.split())
    time = waves["time"]
    references, phase = edge_delays(time, waves["v(ref)"], waves["v(fb)"], vdd / 2)
    if references.size != len(delays):
        raise FitError(f"{references.size} reference edges, {len(delays)} expected")
    kept = np.arange(DELAY_REPEATS, len(delays), DELAY_REPEATS)
    starts = references[kept] - LEAD
    charge = cycle_charges(time, waves["i(vpump_meter)"] + waves["i(vwindow_meter)"], starts)
    kick = cycle_charges(time, waves["i(vwindow_meter)"], starts)
    order = np.argsort(phase[kept])
    return phase[kept][order], charge[order], float(np.mean(kick))


def measure_preset(corner, folder, nodes):
    """vctrl and vcap settling onto the preset level from the outer window's low edge, with 5 ns up pulses."""
    vdd = corner["vdd"]
    bench = detector_bench(corner, clock(vdd), clock(vdd, 5e-9), True, PRESET_START * vdd)
    stop = FIRST_EDGE + PRESET_CYCLES * PERIOD
    run_deck(folder, "preset", "* Gyrex preset settling\n" + bench + nodeset(nodes) + f"""
.control
set wr_singlescale
set wr_vecnames
tran 10p {stop:.6g} 0 {QUIET_STEP:g}
wrdata preset.dat v(vctrl) v(vcap)
.endc
.end
""")
    waves = read_columns(Path(folder) / "preset.dat", ["time", "v(vctrl)", "v(vcap)"])
    # sampled a nanosecond before each reference edge, where the pump is idle
    samples = FIRST_EDGE - 1e-9 + PERIOD * np.arange(PRESET_SETTLE, PRESET_CYCLES)
    vcap = np.interp(samples, waves["time"], waves["v(vcap)"])
    vctrl = np.interp(samples, waves["time"], waves["v(vctrl)"])
    final, tau = settling(samples, vcap)
    return final, tau, float(vctrl[-1])


def measure_static(corner, folder, nodes):
    """Pump currents over the outer window, up and down, and the ladder's thresholds, from DC sweeps.

    nodes are the detector's operating point, whose bias, pump and comparator nodes start each sweep.
    """
    vdd = corner["vdd"]
    ports = ("vdd", "vss", "enable", "ref", "up", "upb", "dn", "dnb", "preset", "vctrl", "vcap", "iring",
             "outer_high", "inner_high", "inner_low", "outer_low")
    text = "* Gyrex pump currents and window thresholds\n" + bench_parts(corner)
    text += top_level_part("fit_static", ("bias", "charge_pump", "window_comparator"), ports)
    text += f"""
vsupply vdd 0 {{vdd}}
xstatic vdd 0 enable ref up upb dn dnb preset vctrl vctrl iring outer_high inner_high inner_low outer_low fit_static
xring_input iring iring vdd vdd sg13_lv_pmos w=20u l=1u ng=10

* up alone while select is low, down alone while it is high
xup bench_vdd 0 select up bench_inverter
xupb bench_vdd 0 up upb bench_inverter
xdn bench_vdd 0 up dn bench_inverter
xdnb bench_vdd 0 dn dnb bench_inverter

* vctrl held through 100 Ohm of rppd
vhold hold 0 dc {vdd / 2}
xhold hold vctrl 0 rppd w=4u l=1.5u
"""
    text += pin_source("enable", vdd) + pin_source("ref", 0) + pin_source("preset", 0) + pin_source("select", 0)
    blocks = ("xdetector.xbias.", "xdetector.xpump.", "xdetector.xwindow.")
    text += nodeset({"xstatic." + name.partition(".")[2]: value for name, value in nodes.items()
                     if name.startswith(blocks)})
    low, high = PUMP_FRACTIONS[0] * vdd, PUMP_FRACTIONS[-1] * vdd
    step = (PUMP_FRACTIONS[1] - PUMP_FRACTIONS[0]) * vdd
    taps = " ".join(f"v(xstatic.xwindow.{tap})" for tap in ("tap20", "tap35", "tap65", "tap80"))
    text += f"""
.options method=trap
.control
set wr_singlescale
set wr_vecnames
dc vhold {low:.6g} {high + step / 2:.6g} {step:.6g} vselect 0 {vdd} {vdd}
wrdata static.dat v(select) v(hold) i(vhold) v(xstatic.vmid) {taps}
.endc
.end
"""
    run_deck(folder, "static", text)
    names = ["v(select)", "v(hold)", "i(vhold)", "v(xstatic.vmid)"] + taps.split()
    return read_static(Path(folder) / "static.dat", names, vdd)


def read_static(path, names, vdd):
    """Split the two sweeps by select; current into vctrl flows into vhold's positive end."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"missing sweep file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if len(header) != data.shape[1] or data.shape[0] < 2:
        raise SimulationError(f"garbled sweep file {path}")
    columns = {name: data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name not in columns]
    if missing:
        raise SimulationError(f"{path} has no column {', '.join(missing)}")
    select = columns["v(select)"] > vdd / 2
    if select.sum() != (~select).sum() or select.sum() < 3:
        raise SimulationError(f"{path} does not hold two equal sweeps")
    up_v, up_a = columns["v(hold)"][~select], columns["i(vhold)"][~select]
    down_v, down_a = columns["v(hold)"][select], -columns["i(vhold)"][select]
    if not np.allclose(up_v, down_v) or np.any(np.diff(up_v) <= 0):
        raise SimulationError(f"{path} sweeps do not share rising vctrl points")
    window = {"outer_low": columns["v(xstatic.xwindow.tap20)"][0],
              "inner_low": columns["v(xstatic.xwindow.tap35)"][0],
              "inner_high": columns["v(xstatic.xwindow.tap65)"][0],
              "outer_high": columns["v(xstatic.xwindow.tap80)"][0]}
    window = {name: float(value) for name, value in window.items()}
    return up_v, up_a, down_a, window, float(columns["v(xstatic.vmid)"][0])


def measure_filter(corner, folder):
    vdd = corner["vdd"]
    text = f"""* Gyrex loop filter impedance
.include {corner['header']}
.include {corner['netlist']}
vdrive vctrl 0 dc {vdd / 2} ac 1
xfilter vctrl 0 vcap loop_filter
.control
set wr_singlescale
set wr_vecnames
ac dec 5 100k 10meg
let admittance_re = real(-i(vdrive))
let admittance_im = imag(-i(vdrive))
let transfer_re = real(v(vcap))
let transfer_im = imag(v(vcap))
let hertz = real(frequency)
wrdata filter.dat hertz admittance_re admittance_im transfer_re transfer_im
.endc
.end
"""
    run_deck(folder, "filter", text)
    return read_filter(Path(folder) / "filter.dat")


def read_filter(path):
    """R, C1 and C2 from the filter's AC run."""
    names = ["hertz", "admittance_re", "admittance_im", "transfer_re", "transfer_im"]
    column = read_columns(path, names)
    if column["hertz"].size < 3:
        raise SimulationError(f"garbled filter file {path}: fewer than three frequencies")
    return filter_parts(column["hertz"], column["admittance_re"] + 1j * column["admittance_im"],
                        column["transfer_re"] + 1j * column["transfer_im"])


def nearest_code(frequencies, target):
    """The code whose frequency lies nearest the target, as the band search leaves it."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.shape != (len(CODES),) or not np.all(np.isfinite(frequencies)):
        raise FitError(f"need one finite frequency for each of the {len(CODES)} codes")
    return int(np.argmin(np.abs(frequencies - target)))


def ring_grid(corner, folder, bench, vctrl, cycles, first_guess=1.2e9):
    """Every code at each vctrl point at the corner's temperature: a table [code][point] and the fewest steps of
    each measured period.

    vctrl runs up and down in turn, since a large step between runs sends the operating point into gmin
    stepping. The guesses extrapolate the first code straight along vctrl, then each code from the two before
    it, as the band steps are close to geometric.
    """
    vdd, count = corner["vdd"], len(vctrl)
    order = [(code, column) for code in CODES
             for column in (range(count) if code % 2 == 0 else reversed(range(count)))]
    position = {point: index for index, point in enumerate(order)}
    points = []
    for index, (code, column) in enumerate(order):
        if index == 0:
            guess, margin = f"{first_guess:.6g}", 2.0
        elif code == 0 and index == 1:
            guess, margin = "1.3*table[0]", 1.25
        elif code == 0:
            guess, margin = f"2*table[{index - 1}]-table[{index - 2}]", 1.08
        elif code == 1:
            guess, margin = f"0.87*table[{position[(0, column)]}]", 1.1
        else:
            last, before = position[(code - 1, column)], position[(code - 2, column)]
            guess, margin = f"table[{last}]*table[{last}]/table[{before}]", 1.08
        points.append((code, vctrl[column], float(corner["temp"]), guess, margin, cycles))
    run_deck(folder, "ring", bench + ring_runs(corner, points, "ring"))
    table = np.zeros((len(CODES), count))
    frequencies, fewest = ring_periods(folder, "ring", len(order), vdd)
    for (code, column), hz in zip(order, frequencies):
        table[code, column] = hz
    return table, fewest


def ring_curve_runs(corner, folder, bench, code, vctrl, middle, middle_hz, cycles):
    """One code along vctrl from its measured middle point, up to the top and then down to the bottom: a table
    [1][point] with middle_hz in its place, and the fewest steps of each measured period.

    Up the curve each guess extrapolates straight from the two points below it, and the first step, which has
    only the middle, takes a wide margin. Down it each guess is the ratio of the two points above it, 5% high:
    the curve flattens towards 0.2 vdd, where a straight guess read 9% low and left 43 steps a period.
    """
    vdd = corner["vdd"]
    order = list(range(middle + 1, len(vctrl))) + list(range(middle - 1, -1, -1))
    position = {column: index for index, column in enumerate(order)}

    def known(column):
        return f"{middle_hz:.8g}" if column == middle else f"table[{position[column]}]"

    points = []
    for column in order:
        if column == middle + 1:
            guess, margin = f"1.15*{middle_hz:.8g}", 1.25
        elif column > middle:
            guess, margin = f"2*{known(column - 1)}-{known(column - 2)}", 1.08
        else:
            guess = f"1.05*{known(column + 1)}*{known(column + 1)}/{known(column + 2)}"
            margin = 1.3 if column == 0 else 1.15
        points.append((code, vctrl[column], float(corner["temp"]), guess, margin, cycles))
    run_deck(folder, "ring_code", bench + ring_runs(corner, points, "ring_code"))
    table = np.zeros((1, len(vctrl)))
    table[0, middle] = middle_hz
    frequencies, fewest = ring_periods(folder, "ring_code", len(order), vdd)
    table[0, order] = frequencies
    return table, fewest


def measure_rings(corner, folder, temperatures=True, every_code=True):
    """Ring frequency over codes and vctrl at the corner's temperature, one long run at the lock point for the
    divider delay and the settled frequency, then, with temperatures, the lock code over vctrl at the other
    temperatures.

    Without every_code only the lock code is measured along vctrl, after every code at mid vctrl to find it.
    """
    vdd, corner_temp = corner["vdd"], float(corner["temp"])
    bench = "* Gyrex ring for the loop fit\n" + ring_bench(corner)
    nodes = operating_point(folder, "ring_op", bench + SOURCE_STEPPING)
    vctrl = [fraction * vdd for fraction in VCTRL_FRACTIONS]
    count, middle = len(vctrl), VCTRL_FRACTIONS.index(0.5)
    # the first crossing after the skip comes within half a period
    cycles = MEASURED_CYCLES + 0.6

    target = RATIO * REFERENCE_HZ
    if every_code:
        codes = list(CODES)
        table, fewest = ring_grid(corner, folder, bench + nodeset(nodes), vctrl, cycles)
        code = nearest_code(table[:, middle], target)
    else:
        # code 0 runs near 1.5 GHz at mid vctrl at fast, so the first guess is higher than the grid's at 0.2 vdd
        middles, fewest = ring_grid(corner, folder, bench + nodeset(nodes), [vctrl[middle]], cycles, 1.6e9)
        code = nearest_code(middles[:, 0], target)
        codes = [code]
        table, more = ring_curve_runs(corner, folder, bench + nodeset(nodes), code, vctrl, middle,
                                      float(middles[code, 0]), cycles)
        fewest += more
    if np.any(np.diff(table, axis=1) <= 0):
        raise FitError("ring frequency does not rise with vctrl at every code")

    # longer run at the lock point, with the pfd on fb, past the divider's first edge after reset
    row = table[codes.index(code)]
    points = [(code, vctrl[middle], corner_temp, f"{row[middle]:.8g}", 1.0,
               int(np.ceil((FB_RUN - SKIP_TIME) * row[middle])))]
    locked = "* Gyrex ring at the lock point\n" + ring_bench(corner, detector=True, divider_release=LATENCY_RELEASE)
    run_deck(folder, "ring_lock", locked + nodeset(nodes) + ring_runs(corner, points, "ring_lock",
                                                                      probes=LOCK_PROBES))

    waves = read_ring(folder, "ring_lock", 0, LOCK_PROBES)
    time, ring = waves["time"], waves["v(xchain.ring_out)"]
    short, steps = ring_frequency(time, ring, vdd / 2)
    settled, _ = ring_frequency(time, ring, vdd / 2, SETTLED_AFTER, SETTLED_CYCLES)
    if abs(short / row[middle] - 1) > 1e-3:
        raise FitError(f"the lock point's run reads {short:.6g} Hz, the grid {row[middle]:.6g} Hz")
    correction = settled / short
    if abs(correction - 1) > 0.01:
        raise FitError(f"settled frequency differs from the short runs by {100 * (correction - 1):.2f}%")
    stages = (ring, waves["v(xchain.tap)"], waves["v(xchain.prescaled)"], waves["v(fb)"])
    delay = divider_delay(time, *stages, vdd / 2)
    released = release_cycles(time, waves["v(divider_reset)"], *stages, vdd / 2)
    fb_rise = rise_time(time, waves["v(fb)"], vdd)
    fewest.append(steps)
    lock_v = float(np.interp(target, correction * row, vctrl))

    # the lock code at the other temperatures
    # At typical the other codes' frequency ratios stay within 0.8% of the lock code's at 0.2 vdd and within 0.3%
    # at mid vctrl. Each run starts from its own operating point, found by sweeping the temperature from the
    # corner's at its vctrl, since at ss and -40 C neither source stepping nor the corner's operating point
    # finds it.
    temps = sorted(set(RING_TEMPS) | {corner_temp}) if temperatures else [corner_temp]
    others = [temp for temp in temps if temp != corner_temp]
    sweeps = "".join(f"alter v{pin} dc = {bit * vdd}\n" for pin, bit in zip(("band2", "band1", "band0"),
                                                                        bits(code, 3)))
    def temperature_sweeps(largest_step):
        text = sweeps
        for column, value in enumerate(vctrl):
            text += f"alter vset dc = {value:.6g}\n"
            for index, (end, step, _) in enumerate(sweep_plan(corner_temp, others, largest_step)):
                text += (f"dc temp {corner_temp:g} {end:g} {step:.12g}\n"
                         f"wrdata ring_sweep_{index}_{column}.dat all\ndestroy all\n")
        return ".control\nset wr_singlescale\nset wr_vecnames\n" + text + ".endc\n.end\n"

    # A sweep that loses the operating point (seen at ss near -20 C, in the bias's start-up) is run once more with
    # steps a quarter as large, which converged where the first did not.
    if others:
        try:
            run_deck(folder, "ring_sweep", bench + nodeset(nodes) + temperature_sweeps(TEMP_STEP))
            plan = sweep_plan(corner_temp, others, TEMP_STEP)
        except SimulationError:
            run_deck(folder, "ring_sweep", bench + nodeset(nodes) + temperature_sweeps(TEMP_STEP / 4))
            plan = sweep_plan(corner_temp, others, TEMP_STEP / 4)
        holder = {temp: index for index, (_, _, reached) in enumerate(plan) for temp in reached}

    ratios = {corner_temp: np.ones(count)}
    for index, temp in enumerate(others):
        ratio = 1.0
        measured = []
        for column, value in enumerate(vctrl):
            name = f"ring_temp_{index}_{column}"
            swept = read_sweep(Path(folder) / f"ring_sweep_{holder[temp]}_{column}.dat", temp)
            margin = 1.3 if column == 0 else 1.08
            point = (code, value, temp, f"{ratio * row[column]:.8g}", margin, cycles)
            run_deck(folder, name, bench + nodeset(swept) + ring_runs(corner, [point], name))
            waves = read_ring(folder, name, 0)
            hz, steps = ring_frequency(waves["time"], waves["v(xchain.ring_out)"], vdd / 2)
            measured.append(hz)
            fewest.append(steps)
            ratio = hz / row[column]
        ratios[temp] = np.array(measured) / row
    hz = [(correction * table * ratios[temp][None, :]).tolist() for temp in temps]
    return {"temps": temps, "vctrl": vctrl, "hz": hz, "codes": codes, "code": code, "lock_v": lock_v,
            "correction": correction, "divider_delay": delay, "release_cycles": released, "fb_rise": fb_rise,
            "fewest_steps": int(min(fewest))}


def fit_corner(corner, folder, temperatures=True, every_code=True):
    """Run every block fit at the corner given by corner_from_env(), with decks and logs in folder.

    Without temperatures the ring is measured at the corner's temperature alone, and without every_code on the
    lock code alone, which is all that a run at a fixed temperature and band (the loop bench) reads.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner["vdd"]

    rings = measure_rings(corner, folder, temperatures, every_code)

    # fb rises as slowly as the divider drives it, since the pfd answers a slow edge later
    # Its source is offset from the reference's so that the two cross mid-rail together at the pfd, by the
    # difference of their paths read from a short run after the operating point.
    lock_v, ramp = rings["lock_v"], rings["fb_rise"] / 0.6
    bench = detector_bench(corner, clock(vdd), delayed_clock(vdd, (0.0,), ramp), False, lock_v)
    probe = (f"set wr_singlescale\nset wr_vecnames\ntran 10p {FIRST_EDGE + 1e-9:g} 0 100p\n"
             f"wrdata aligned.dat v(ref) v(fb)\n")
    nodes = operating_point(folder, "detector_op", "* Gyrex detector operating point\n" + bench, probe)
    waves = read_columns(folder / "aligned.dat", ["time", "v(ref)", "v(fb)"])
    references, delays = edge_delays(waves["time"], waves["v(ref)"], waves["v(fb)"], vdd / 2)
    if references.size != 1:
        raise FitError(f"the reference rose {references.size} times in its first nanosecond")
    offset = -float(delays[0])
    phase, charge, kick = measure_detector(corner, folder, lock_v, ramp, offset, nodes)
    preset_v, preset_tau, preset_vctrl = measure_preset(corner, folder, nodes)
    points, up, down, window, vmid = measure_static(corner, folder, nodes)
    resistor, c1, c2 = measure_filter(corner, folder)

    source = {
        "runs": ("benches/fit.py: ring, ring_code, ring_lock, ring_sweep, ring_temp, detector, preset, static and "
                 "filter decks"),
        "ring": (f"{'codes 0 to 7' if every_code else 'code ' + str(rings['code'])} at {len(VCTRL_FRACTIONS)} "
                 f"vctrl points at {corner['temp']:g} C, "
                 f"{MEASURED_CYCLES} period from {SKIP_TIME * 1e9:g} ns after the hold's release, scaled by "
                 f"{rings['correction']:.5f} to the frequency of {SETTLED_CYCLES} periods from "
                 f"{SETTLED_AFTER * 1e9:g} ns in a longer run at code {rings['code']}, mid vctrl; at least "
                 f"{rings['fewest_steps']} steps a measured period"),
        "ring_temperature": ((f"code {rings['code']} measured at every vctrl point at each other temperature; "
                              "other codes take its frequency ratio to the corner's temperature at the same vctrl")
                             if temperatures else f"not measured: the ring is fitted at {corner['temp']:g} C alone"),
        "divider": ("first fb edge after reset, back through prescaler and tap to the ring's rising edge, "
                    "M = 10, fb loaded by the pfd"),
        "divider_release": (f"ring_lock run: {rings['release_cycles']:.3f} ring periods from divider_reset's fall "
                            "through vdd/2 at the pin to the ring's rising edge behind fb's first rise, with the "
                            "period that holds the release counted from it. The prescaler is not reset, so the "
                            "count depends on its phase at the release"),
        "detector": (f"net charge through ammeters at the pump output and the comparators' vcap input over one "
                     f"reference cycle from {LEAD * 1e9:g} ns before the reference edge, vctrl and vcap from "
                     f"{lock_v:.4f} V, fb rising over {ramp * 1e12:.0f} ps like the divider's 20-80% edge of "
                     f"{rings['fb_rise'] * 1e12:.0f} ps; comparator share {kick * 1e15:.3f} fC a cycle"),
        "pump": "DC sweeps of vctrl through 100 Ohm with up or down held on",
        "filter": "AC admittance and vcap/vctrl of loop_filter, 100 kHz to 10 MHz, median of each part",
        "preset": (f"vcap sampled 1 ns before each reference edge, cycles {PRESET_SETTLE} to {PRESET_CYCLES - 1}, "
                   f"from {PRESET_START:g} vdd with 5 ns up pulses; vctrl {preset_vctrl:.4f} V at the last sample"),
        "window": f"ladder taps at the operating point; vmid {vmid:.4f} V",
        "lock_code": rings["code"],
        "lock_v": lock_v,
    }
    fit = LoopFit(corner=corner["corner"], vdd=vdd, temp_c=float(corner["temp"]), ring_temps_c=rings["temps"],
                  ring_vctrl_v=rings["vctrl"], ring_hz=rings["hz"], phase_s=phase.tolist(),
                  charge_c=charge.tolist(), icp_vctrl_v=points.tolist(), icp_up_a=up.tolist(),
                  icp_down_a=down.tolist(), resistor_ohm=resistor, c1_f=c1, c2_f=c2,
                  divider_delay_s=rings["divider_delay"], divider_release_cycles=rings["release_cycles"],
                  preset_v=preset_v, preset_tau_s=preset_tau,
                  window_v=window, source=source, ring_codes=rings["codes"])
    fit.save(folder / "fit.json")
    return fit


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime


def figures(fit):
    """The main fitted figures, by name, in the units that the names carry."""
    code, vctrl, vmid = fit.source["lock_code"], fit.source["lock_v"], fit.vdd / 2
    temps = fit.ring_temps_c
    hot = (fit.ring_frequency(code, vmid, temps[-1]) / fit.ring_frequency(code, vmid, 25.0) - 1) / (temps[-1] - 25)
    cold = (fit.ring_frequency(code, vmid, 25.0) / fit.ring_frequency(code, vmid, temps[0]) - 1) / (25 - temps[0])
    return {
        "band_code": code,
        "ring_mhz_mid": fit.ring_frequency(code, vmid) / 1e6,
        "lock_vctrl_v": vctrl,
        "kvco_mhz_per_v": fit.ring_gain(code, vctrl) / 1e6,
        "gain_per_v": fit.ring_gain(code, vctrl) / fit.ring_frequency(code, vctrl),
        "drift_cold_ppm_per_k": cold * 1e6,
        "drift_hot_ppm_per_k": hot * 1e6,
        "detector_gain_ua": fit.detector_gain() * 1e6,
        "static_offset_ps": fit.static_offset() * 1e12,
        "icp_up_ua": fit.pump_current(vmid, "up") * 1e6,
        "icp_down_ua": fit.pump_current(vmid, "down") * 1e6,
        "resistor_kohm": fit.resistor_ohm / 1e3,
        "c1_pf": fit.c1_f * 1e12,
        "c2_pf": fit.c2_f * 1e12,
        "divider_delay_ns": fit.divider_delay_s * 1e9,
        "divider_release_cycles": fit.divider_release_cycles,
        "preset_v": fit.preset_v,
        "preset_tau_ns": fit.preset_tau_s * 1e9,
        "outer_low_v": fit.window_v["outer_low"],
        "outer_high_v": fit.window_v["outer_high"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the loop model's parameters at signoff's corner.")
    parser.parse_args(argv)
    corner = corner_from_env()
    fit = fit_corner(corner, corner["folder"])
    fit.save(Path(corner["folder"]) / "fit.json")
    for name, value in figures(fit).items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, OSError) as error:
        print(f"fit failed: {error}", file=sys.stderr)
        sys.exit(1)
