"""ngspice runs for the ring's phase noise and the loop's jitter at one corner, and the estimate from them."""

import json
import math
import re
import sys
import time as clock
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import numpy as np

from model import noise
from model.kick import crossings
from benches.fit import TOP_LEVEL, bench_parts, bits, pin_source, pin_step, top_level_part
from model.noise import NoiseError, Source
from model.parameters import FitError, LoopFit
from model.sampled import LoopGain
from benches.spice import SimulationError, read_columns, run_deck, tagged_values

RATIO = 20
NODES = ("out", "a", "b")
STEPS_PER_CYCLE = 200
KICK_STEPS_PER_CYCLE = 100
RELEASE = 0.1e-9

# running ring
SETTLE = 5e-9
CYCLE_SPAN = 3e-9
SENSITIVITY_STEP = 10e-3
SEGMENT = 4e-9
MEASURE_AFTER = 1e-9

# kicks: 4 fC outward and inward at a peak of out, then 2 fC ones spread over the cycle
AMPLITUDE_KICK_A = 200e-6
SMALL_KICK_A = 100e-6
KICK_WIDTH = 20e-12
AMPLITUDE_SETTLE_CYCLES = 6.5
SMALL_KICKS = 12
KICK_GAP_CYCLES = 1.5 + 1 / SMALL_KICKS
TAIL_CYCLES = 2

# bias points and spectra
BIAS_POINTS = 32
CAPACITANCE_HZ = 1e9
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 1e9
NOISE_PER_DECADE = 4
OFFSETS = np.geomspace(1e3, 1e9, 241)
REPORT_OFFSET_HZ = 1e6

CHAIN_CELLS = ("bias", "ring_control", "ring_core", "clock_buffer", "clock_mux", "prescaler")
CHAIN_PORTS = ("vdd", "vss", "enable", "ring_enable", "band2", "band1", "band0", "vctrl", "pbias", "pbias_ring",
               "nbias", "nbias_ring", "ring_out", "ipump", "iamp", "icomp", "clk_out", "ref", "select_vco",
               "select_ref")
BIAS_CELLS = ("bias", "ring_control")
BIAS_PORTS = ("vdd", "vss", "enable", "vctrl", "pbias", "nbias", "ipump", "iamp", "icomp")
PUMP_CELLS = ("bias", "charge_pump")
PUMP_PORTS = ("vdd", "vss", "enable", "up", "upb", "dn", "dnb", "preset", "vctrl", "ipump", "iamp", "icomp",
              "iring")
DETECTOR_CELLS = ("pfd",)
DETECTOR_PORTS = ("vdd", "vss", "ref", "fb", "up", "upb", "dn", "dnb")
# nets between the reference and the pump, whose switching edges carry the reference side's jitter
EDGE_NETS = ("ref", "fb", "prescaled", "up", "dn")


@dataclass
class Estimate:
    """Noise figures of one corner; rates in s^2/s, spectra one-sided over OFFSETS."""

    frequency_hz: float
    band: int
    vctrl: float
    capacitance: dict
    lifetime: float
    period_slope: float
    kick_ratio: float
    direct_rate: float
    amplitude_rate: float
    sensitivity_hz_per_v: dict
    ring_spectra: dict = field(default_factory=dict)       # source -> delay-rate PSD over OFFSETS
    loop_spectra: dict = field(default_factory=dict)       # source -> output delay PSD over OFFSETS
    jitter_s: float = float("nan")
    edge_jitter_s: float = float("nan")
    pump_duty: float = float("nan")
    seconds: float = float("nan")

    def phase_noise(self, name=None, offset_hz=REPORT_OFFSET_HZ):
        spectra = self.ring_spectra.values() if name is None else [self.ring_spectra[name]]
        total = np.sum(list(spectra), axis=0)
        value = np.exp(np.interp(math.log(offset_hz), np.log(OFFSETS), np.log(total)))
        return float(noise.phase_noise_dbc(self.frequency_hz, offset_hz, value))


# decks

def _source_tail(vdd, band):
    text = pin_source("enable", vdd)
    for name, bit in zip(("band2", "band1", "band0"), bits(band, 3)):
        text += pin_source(name, bit * vdd)
    return text


def ring_core_with_nodes(netlist, nodes=("a", "b")):
    """The netlist's ring_core as ring_core_held, with inner nodes brought out as ports."""
    text = Path(netlist).read_text()
    lines, body, inside = text.splitlines(), [], False
    for line in lines:
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1] == "ring_core":
            inside = True
            body.append(" ".join([".subckt ring_core_held"] + words[2:] + list(nodes)))
            continue
        if inside:
            if words and words[0].lower() == ".ends":
                body.append(".ends ring_core_held")
                break
            body.append(line)
    if not body or body[-1] != ".ends ring_core_held":
        raise FitError(f"no whole ring_core subcircuit in {netlist}")
    joined = "\n".join(body)
    for node in nodes:
        if not re.search(rf"(?<![\w.]){re.escape(node)}(?![\w.])", "\n".join(body[1:-1])):
            raise FitError(f"ring_core in {netlist} has no net {node}")
    return joined + "\n"


def chain_copy(name, vctrl):
    """One running ring of the loop with its own filter, series sources on pbias and nbias, and bias loads."""
    return f"""
xchain_{name} vdd 0 enable ring_enable band2 band1 band0 vctrl_{name} pbias_{name} pbias_ring_{name} nbias_{name}
+ nbias_ring_{name} ring_out_{name} ipump_{name} iamp_{name} icomp_{name} clk_out_{name} ref select_vco select_ref
+ noise_chain
xpump_input_{name} ipump_{name} ipump_{name} vdd vdd sg13_lv_pmos w=80u l=4u ng=8
xamp_input_{name} iamp_{name} iamp_{name} vdd vdd sg13_lv_pmos w=4u l=2u
xcomp_input_{name} icomp_{name} icomp_{name} vdd vdd sg13_lv_pmos w=8u l=2u
xspine_{name} clk_out_{name} 0 cap_cmim w=10u l=10u
vset_{name} set_{name} 0 dc {vctrl:.6g}
xsource_{name} set_{name} vctrl_{name} 0 rppd w=0.5u l=26.5u
xfilter_{name} vctrl_{name} 0 vcap_{name} loop_filter
"""


def chain_deck(corner, band, vctrl, copies, title):
    """Copies of the running ring, each with the pwl sources in copies[name] in series with pbias and nbias."""
    vdd = corner["vdd"]
    text = f"* {title}\n" + bench_parts(corner)
    text += top_level_part("noise_chain", CHAIN_CELLS, CHAIN_PORTS,
                           rename={"xring": {"enable": "ring_enable", "pbias": "pbias_ring",
                                             "nbias": "nbias_ring"}})
    text += f"vsupply vdd 0 {{vdd}}\n"
    for name, steps in copies.items():
        text += chain_copy(name, vctrl)
        text += f"vstep_p_{name} pbias_ring_{name} pbias_{name} {steps[0]}\n"
        text += f"vstep_n_{name} nbias_ring_{name} nbias_{name} {steps[1]}\n"
    text += _source_tail(vdd, band) + pin_step("ring_enable", 0, vdd, RELEASE)
    text += pin_source("ref", 0) + pin_source("select_vco", vdd) + pin_source("select_ref", 0)
    # KLU stopped these decks at 0.2 ps at slow, with the step sources in series with pbias and nbias
    return text + "\n.options method=trap\n"


def _steps(times, levels):
    points = [(0.0, 0.0)]
    for when, level in zip(times, levels):
        points += [(when, points[-1][1]), (when + 20e-12, level)]
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def run_cycle(corner, folder, band, vctrl, guess_hz=1e9):
    """The running ring's cycle, then pbias and nbias stepped by +/- SENSITIVITY_STEP in turn."""
    step = 1 / (STEPS_PER_CYCLE * guess_hz)
    marks = [SETTLE + CYCLE_SPAN + k * SEGMENT for k in range(4)]
    delta = SENSITIVITY_STEP
    pbias = _steps([marks[0], marks[1], marks[2]], [delta, -delta, 0.0])
    nbias = _steps([marks[2], marks[3]], [delta, -delta])
    stop = marks[3] + SEGMENT
    text = chain_deck(corner, band, vctrl, {"quiet": (pbias, nbias)}, "Gyrex running ring and bias sensitivity")
    vectors = ("v(ring_out_quiet) v(xchain_quiet.xring.a) v(xchain_quiet.xring.b) v(pbias_quiet) v(nbias_quiet) "
               "v(pbias_ring_quiet) v(nbias_ring_quiet)")
    run_deck(folder, "cycle", text + f"""
.control
set wr_singlescale
set wr_vecnames
tran {step:.6g} {stop:.6g} 0 {step:.6g}
wrdata cycle.dat {vectors}
.endc
.end
""")
    waves = read_columns(Path(folder) / "cycle.dat", ["time"] + vectors.split())
    return waves, marks, stop


def run_kicks(corner, folder, band, vctrl, period, peak_time):
    """Three copies: quiet, and two kicked once at a peak of out, outward and inward, then SMALL_KICKS times.

    The small kicks come KICK_GAP_CYCLES apart, which walks each copy's kicks over twelve phases of the cycle;
    the inward copy's start a 24th of a period later, so that the two copies cover 24 phases between them.
    """
    step = period / KICK_STEPS_PER_CYCLE
    amplitude_kick = peak_time - KICK_WIDTH / 2
    first = amplitude_kick + AMPLITUDE_SETTLE_CYCLES * period
    small = {"pos": [first + k * KICK_GAP_CYCLES * period for k in range(SMALL_KICKS)]}
    small["neg"] = [when + period / (2 * SMALL_KICKS) for when in small["pos"]]
    stop = small["neg"][-1] + TAIL_CYCLES * period
    flat = "dc 0"
    copies = {name: (flat, flat) for name in ("ref", "pos", "neg")}
    text = chain_deck(corner, band, vctrl, copies, "Gyrex ring kicks")
    for copy, sign in (("pos", 1), ("neg", -1)):
        points = ["0 0", f"{amplitude_kick:.9g} 0"]
        for when, current in [(amplitude_kick, AMPLITUDE_KICK_A)] + [(t, SMALL_KICK_A) for t in small[copy]]:
            points += [f"{when:.9g} 0", f"{when + 5e-12:.9g} {sign * current:g}",
                       f"{when + KICK_WIDTH - 5e-12:.9g} {sign * current:g}", f"{when + KICK_WIDTH:.9g} 0"]
        text += f"ikick_{copy} 0 ring_out_{copy} pwl({' '.join(points[1:])})\n"
    names = [f"v(ring_out_{copy}) v(xchain_{copy}.xring.a) v(xchain_{copy}.xring.b)" for copy in copies]
    vectors = " ".join(names)
    start = amplitude_kick - 3 * period
    run_deck(folder, "kicks", text + f"""
.control
set wr_singlescale
set wr_vecnames
tran {step:.6g} {stop:.6g} {start:.6g} {step:.6g}
wrdata kicks.dat {vectors}
.endc
.end
""")
    waves = read_columns(Path(folder) / "kicks.dat", ["time"] + vectors.split())
    columns = {copy: np.column_stack([waves[name] for name in group.split()])
               for copy, group in zip(copies, names)}
    centres = {copy: np.array(times) + KICK_WIDTH / 2 for copy, times in small.items()}
    return waves["time"], columns, amplitude_kick, centres


def held_ring_deck(corner, band, points, pbias, nbias):
    """The netlist's ring core with out, a and b held at the cycle's voltages, one .noise a node and point.

    Each held node's current is sensed by a zero-volt source and a unit CCVS. Its admittance at CAPACITANCE_HZ,
    with the other nodes held, gives the capacitance that a kick or a noise current sees there. The default
    solver is kept, as KLU breaks .noise.
    """
    vdd = corner["vdd"]
    text = f"* Gyrex ring core noise at bias points\n.include {corner['header']}\n.include {corner['netlist']}\n"
    text += ring_core_with_nodes(corner["netlist"])
    text += f"vsupply vdd 0 {vdd}\nvpbias pbias 0 dc {pbias[0]:.6g}\nvnbias nbias 0 dc {nbias[0]:.6g}\n"
    text += f"venable enable 0 dc {vdd}\n"
    for name, bit in zip(("band2", "band1", "band0"), bits(band, 3)):
        text += f"v{name} {name} 0 dc {bit * vdd}\n"
    for node in NODES:
        text += (f"vhold_{node} hold_{node} 0 dc {points[0][NODES.index(node)]:.6g} ac 0\n"
                 f"vsense_{node} hold_{node} {node} 0\nhprobe_{node} probe_{node} 0 vsense_{node} 1\n")
    text += "xcore vdd 0 enable pbias nbias band2 band1 band0 out a b ring_core_held\n"
    text += ".control\nset wr_singlescale\nset wr_vecnames\n"
    for index, voltages in enumerate(points):
        for node, value in zip(NODES, voltages):
            text += f"alter vhold_{node} dc = {value:.6g}\n"
        text += f"alter vpbias dc = {pbias[index]:.6g}\nalter vnbias dc = {nbias[index]:.6g}\n"
        text += "op\n"
        for node in NODES:
            text += (f"alter vhold_{node} acmag = 1\nac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}\n"
                     f"let held = imag(i(vsense_{node}))/(2*pi*{CAPACITANCE_HZ:g})\n"
                     f'echo "gyrex_held index={index} node={NODES.index(node)} farad=$&held"\n'
                     f"noise v(probe_{node}) vhold_{node} dec {NOISE_PER_DECADE} {NOISE_START_HZ:g} "
                     f"{NOISE_STOP_HZ:g} 1\n"
                     f"setplot noise1\nwrdata held_{index}_{node}.dat all\n"
                     f"alter vhold_{node} acmag = 0\n")
        text += "destroy all\n"
    return text + ".endc\n.end\n"


def bias_noise_deck(corner, band, vctrl, sensitivity):
    """bias and ring_control at the lock's vctrl, loaded by the netlist's ring core, and a frequency probe.

    The ring core's nodes are held at mid supply, so its gates load pbias and nbias while its own noise goes
    into the holds. The probe is K_p v(pbias) + K_n v(nbias), whose PSD is the ring's frequency noise in
    Hz^2/Hz; it loads nothing.
    """
    vdd = corner["vdd"]
    text = "* Gyrex bias noise to the ring's frequency\n" + bench_parts(corner)
    text += top_level_part("noise_bias", BIAS_CELLS, BIAS_PORTS)
    text += ring_core_with_nodes(corner["netlist"])
    text += f"""
vsupply vdd 0 {{vdd}}
xbias vdd 0 enable vctrl pbias nbias ipump iamp icomp noise_bias
xpump_input ipump ipump vdd vdd sg13_lv_pmos w=80u l=4u ng=8
xamp_input iamp iamp vdd vdd sg13_lv_pmos w=4u l=2u
xcomp_input icomp icomp vdd vdd sg13_lv_pmos w=8u l=2u
vvctrl vctrl 0 dc {vctrl:.6g} ac 1
xcore vdd 0 enable pbias nbias band2 band1 band0 out a b ring_core_held
"""
    for node in NODES:
        text += f"vhold_{node} {node} 0 dc {vdd / 2:.6g}\n"
    text += _source_tail(vdd, band)
    text += (f"efrequency frequency 0 poly(2) pbias 0 nbias 0 0 {sensitivity['pbias']:.6g} "
             f"{sensitivity['nbias']:.6g}\n")
    return text + f"""
.control
set wr_singlescale
set wr_vecnames
op
echo "gyrex_bias pbias=$&v(pbias) nbias=$&v(nbias)"
noise v(frequency) vvctrl dec {NOISE_PER_DECADE} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}
setplot noise1
wrdata bias_noise.dat onoise_spectrum
.endc
.end
"""


def pump_deck(corner, vctrl):
    """The pump with up and down both on at the lock's vctrl, for its output noise, and the pfd's reset width.

    The pfd sees one edge on ref and fb together through the bench's pins, so up and down pulse together for
    one reset width.
    """
    vdd = corner["vdd"]
    text = "* Gyrex pump noise and reset width\n" + bench_parts(corner)
    text += top_level_part("noise_pump", PUMP_CELLS, PUMP_PORTS)
    text += top_level_part("noise_detector", DETECTOR_CELLS, DETECTOR_PORTS)
    text += f"""
vsupply vdd 0 {{vdd}}
xpump vdd 0 enable up upb dn dnb preset pump_vctrl ipump iamp icomp iring noise_pump
xcomp_input icomp icomp vdd vdd sg13_lv_pmos w=8u l=2u
xring_input iring iring vdd vdd sg13_lv_pmos w=20u l=1u ng=10
vhold hold 0 dc {vctrl:.6g} ac 1
vsense hold pump_vctrl 0
hprobe probe 0 vsense 1
vup up_source 0 dc {vdd}
xup bench_vdd 0 up_source up bench_pin
vupb upb_source 0 dc 0
xupb bench_vdd 0 upb_source upb bench_pin
vdn dn_source 0 dc {vdd}
xdn bench_vdd 0 dn_source dn bench_pin
vdnb dnb_source 0 dc 0
xdnb bench_vdd 0 dnb_source dnb bench_pin

* the pfd into a second pump, on the filter
xdetector vdd 0 ref fb pfd_up pfd_upb pfd_dn pfd_dnb noise_detector
xload_pump vdd 0 enable pfd_up pfd_upb pfd_dn pfd_dnb preset load_vctrl load_ipump load_iamp load_icomp
+ load_iring noise_pump
xload_comp load_icomp load_icomp vdd vdd sg13_lv_pmos w=8u l=2u
xload_ring load_iring load_iring vdd vdd sg13_lv_pmos w=20u l=1u ng=10
vload_set load_set 0 dc {vctrl:.6g}
xload_source load_set load_vctrl 0 rppd w=0.5u l=26.5u
xload_filter load_vctrl 0 load_vcap loop_filter
vclock clock_source 0 pulse(0 {vdd} 2n 50p 50p 9.95n 20n)
xref bench_vdd 0 clock_source ref bench_pin
xfb bench_vdd 0 clock_source fb bench_pin
"""
    text += pin_source("enable", vdd) + pin_source("preset", 0)
    return text + f"""
.control
set wr_singlescale
set wr_vecnames
op
echo "gyrex_pump current=$&i(vsense)"
noise v(probe) vhold dec {NOISE_PER_DECADE} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}
setplot noise1
wrdata pump_noise.dat onoise_spectrum
destroy all
tran 5p 5n 0 20p
wrdata reset.dat v(pfd_up) v(pfd_dn)
.endc
.end
"""


# reading

def read_noise_table(path):
    """A noise1 plot written by wrdata: frequency and each vector's one-sided PSD (squared densities)."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"missing noise file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError:
            raise SimulationError(f"garbled noise file {path}") from None
    if not names or names[0] != "frequency" or data.shape[1] != len(names) or data.shape[0] < 2:
        raise SimulationError(f"garbled noise file {path}")
    if not np.all(np.isfinite(data)) or np.any(data[:, 0] <= 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise SimulationError(f"noise file {path} is not finite or its frequencies do not rise")
    return data[:, 0], {name: data[:, k] ** 2 for k, name in enumerate(names) if k > 0}


def device_totals(table):
    """Per-device total PSDs of a noise table: the vectors that have a _flicker part beside them."""
    return {name[len("onoise_"):]: psd for name, psd in table.items()
            if name.startswith("onoise_") and name + "_flicker" in table}


def ring_terminals(netlist):
    """Drain and gate of each transistor in the netlist's ring_core, by lower-case instance name."""
    terminals, inside = {}, False
    for line in Path(netlist).read_text().splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "ring_core"]:
            inside = True
        elif inside and words and words[0] == ".ends":
            break
        elif inside and len(words) >= 6 and words[0].startswith("x") and "mos" in words[5]:
            terminals[words[0]] = (words[1], words[2])
    if not terminals:
        raise FitError(f"no ring_core transistors in {netlist}")
    return terminals


def role(device, terminals):
    """Starving, switching or other, from where a ring core device's drain and gate sit.

    The extracted ring names its devices by number, so the role comes from the nets: a gate on pbias or nbias
    starves, and a gate and drain both on ring nodes switch.
    """
    instance = next((part for part in device.split(".")[1:] if part in terminals), None)
    if instance is None:
        raise SimulationError(f"noise device {device} is not in the ring core")
    drain, gate = terminals[instance]
    if gate in ("pbias", "nbias"):
        return "starving devices"
    if gate in NODES and drain in NODES:
        return "switching devices"
    return "other ring devices"


# estimate

def cycle_from_run(waves, marks):
    time = waves["time"]
    window = (time >= SETTLE) & (time <= marks[0])
    voltages = np.column_stack([waves[name][window] for name in
                                ("v(ring_out_quiet)", "v(xchain_quiet.xring.a)", "v(xchain_quiet.xring.b)")])
    return noise.limit_cycle(time[window], voltages, NODES)


def segment_frequency(time, voltage, start, stop, level):
    rises = crossings(time, voltage, level, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 3:
        raise NoiseError(f"fewer than three rising crossings between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return (rises.size - 1) / (rises[-1] - rises[0])


def sensitivities(waves, marks, stop, vdd):
    time, out = waves["time"], waves["v(ring_out_quiet)"]
    segments = list(zip(marks, marks[1:] + [stop]))
    f = [segment_frequency(time, out, start + MEASURE_AFTER, end, vdd / 2) for start, end in segments]
    steps = {}
    for name, (high, low) in (("pbias", (0, 1)), ("nbias", (2, 3))):
        ring_side = waves[f"v({name}_ring_quiet)"] - waves[f"v({name}_quiet)"]
        (h0, h1), (l0, l1) = segments[high], segments[low]
        moved = (np.mean(ring_side[(time > h0 + MEASURE_AFTER) & (time < h1)])
                 - np.mean(ring_side[(time > l0 + MEASURE_AFTER) & (time < l1)]))
        if abs(moved) < 0.5 * SENSITIVITY_STEP:
            raise NoiseError(f"the {name} step reached the ring as {moved * 1e3:.2f} mV")
        steps[name] = (f[high] - f[low]) / moved
    return steps


def ring_sources(folder, phases, terminals):
    """Per node and role, the noise currents of the held ring at each bias point, as Sources."""
    frequency = None
    grouped = {}
    for index in range(phases.size):
        for node in NODES:
            f, table = read_noise_table(Path(folder) / f"held_{index}_{node}.dat")
            if frequency is None:
                frequency = f
            elif f.shape != frequency.shape or not np.allclose(f, frequency):
                raise SimulationError("noise runs disagree on their frequencies")
            totals = device_totals(table)
            if not totals:
                raise SimulationError(f"no device contributions in held_{index}_{node}.dat")
            whole = table["onoise_spectrum"]
            for device, psd in totals.items():
                key = (node, role(device, terminals))
                grouped.setdefault(key, np.zeros((phases.size, frequency.size)))[index] += psd
            summed = sum(totals.values())
            if np.any(np.abs(summed - whole) > 0.02 * whole):
                raise SimulationError(f"device contributions do not add up to the total in held_{index}_{node}.dat")
    return [Source(f"{group} on {node}", node, phases, frequency, psd) for (node, group), psd in grouped.items()]


class RingRun(NamedTuple):
    cycle: noise.Cycle
    sources: list
    sensitivity: dict
    kick_ratio: float


def ring_run(corner, folder, band, vctrl):
    """The running ring at a band and vctrl: its cycle with node capacitances, lifetime and dT/dA, ready for
    noise.injected_rate, its device noise sources, its frequency sensitivity to pbias and nbias, and the kicks'
    ratio."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner["vdd"]

    # running ring and its bias sensitivity
    waves, marks, stop = run_cycle(corner, folder, band, vctrl)
    cycle = cycle_from_run(waves, marks)
    sensitivity = sensitivities(waves, marks, stop, vdd)
    window = (waves["time"] >= SETTLE) & (waves["time"] <= marks[0])
    pbias_wave, nbias_wave = waves["v(pbias_ring_quiet)"][window], waves["v(nbias_ring_quiet)"][window]

    # bias points
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    points = cycle.at(phases)
    times = waves["time"][window]
    start = crossings(times, waves["v(ring_out_quiet)"][window], 0.5 * (cycle.voltage[:, 0].min()
                                                                         + cycle.voltage[:, 0].max()), "rise")[-3]
    at = start + phases * cycle.period
    pbias = np.interp(at, times, pbias_wave)
    nbias = np.interp(at, times, nbias_wave)
    log = run_deck(folder, "held", held_ring_deck(corner, band, points, pbias, nbias))
    held = np.full((BIAS_POINTS, len(NODES)), np.nan)
    for row in tagged_values(log, "gyrex_held"):
        held[int(row["index"]), int(row["node"])] = row["farad"]
    if np.any(np.isnan(held)):
        raise SimulationError(f"{np.count_nonzero(np.isnan(held))} held capacitances missing from the log")
    if not np.all(held > 0):
        raise NoiseError("a held node reads no positive capacitance")
    cycle = cycle.with_capacitance({node: noise.on_grid(cycle, phases, held[:, k]) for k, node in enumerate(NODES)})
    sources = ring_sources(folder, phases, ring_terminals(corner["netlist"]))

    # amplitude error and impulse sensitivity
    peak_time = start + 3 * cycle.period + cycle.phase[np.argmax(cycle.voltage[:, 0])] * cycle.period
    time, copies, kick_start, small = run_kicks(corner, folder, band, vctrl, cycle.period, peak_time)
    before = time < small["pos"][0] - cycle.period / 4
    lifetime, slope = noise.amplitude_from_kicks(time[before], copies["ref"][before], copies["pos"][before],
                                                 copies["neg"][before], kick_start, kick_start + KICK_WIDTH,
                                                 vdd / 2)
    cycle = cycle.with_amplitude(lifetime, slope)
    return RingRun(cycle, sources, sensitivity, impulse_ratio(cycle, time, copies, small, kick_start, vdd))


def estimate(corner, folder, fit, band, vctrl, temp_c=None):
    """Ring phase noise by source and jitter at N = 20, from the runs at the lock point."""
    started = clock.perf_counter()
    folder = Path(folder)
    vdd = corner["vdd"]
    temp_c = float(corner["temp"]) if temp_c is None else temp_c
    cycle, sources, sensitivity, kick_ratio = ring_run(corner, folder, band, vctrl)
    capacitance = {node: cycle.capacitance[:, k] for k, node in enumerate(cycle.nodes)}
    lifetime, slope = cycle.lifetime, cycle.period_slope

    # ring spectra by source
    result = Estimate(cycle.frequency, band, vctrl, capacitance, lifetime, slope, kick_ratio, 0.0, 0.0,
                      sensitivity)
    for source in sources:
        direct_rate, amplitude_rate = noise.source_rates(cycle, source)
        result.direct_rate += direct_rate
        result.amplitude_rate += amplitude_rate
        white = np.full(OFFSETS.size, 2 * (direct_rate + amplitude_rate))
        result.ring_spectra[source.name] = white + noise.flicker_delay_rate_psd(cycle, source, OFFSETS)

    # bias term
    run_deck(folder, "bias_noise", bias_noise_deck(corner, band, vctrl, sensitivity))
    f, table = read_noise_table(folder / "bias_noise.dat")
    frequency_psd = _log_interp(OFFSETS, f, table["onoise_spectrum"])
    result.ring_spectra["bias and ring_control"] = frequency_psd / cycle.frequency ** 2

    # loop
    loop = LoopGain.from_fit(fit, band, RATIO, vctrl, temp_c)
    ring_delay = sum(noise.delay_psd(OFFSETS, psd) for psd in result.ring_spectra.values())
    result.loop_spectra["ring, bias and ring_control"] = noise.closed_loop(OFFSETS, loop.sampled, ring=ring_delay)

    run_deck(folder, "pump", pump_deck(corner, vctrl))
    f, table = read_noise_table(folder / "pump_noise.dat")
    reset = read_columns(folder / "reset.dat", ["time", "v(pfd_up)", "v(pfd_dn)"])
    duty = reset_duty(reset["time"], reset["v(pfd_up)"], reset["v(pfd_dn)"], vdd, fit.reference_hz)
    result.pump_duty = duty
    to_delay = 1 / (loop.detector_gain * fit.reference_hz) ** 2
    pump = duty * _log_interp(OFFSETS, f, table["onoise_spectrum"]) * to_delay
    result.loop_spectra["charge_pump"] = noise.closed_loop(OFFSETS, loop.sampled, reference=pump)

    kelvin = temp_c + 273.15
    resistor = resistor_delay_psd(OFFSETS, loop, kelvin)
    result.loop_spectra["filter resistor"] = noise.closed_loop(OFFSETS, loop.sampled, reference=resistor)

    result.edge_jitter_s = edge_jitter(cycle, kelvin)
    edges = np.full(OFFSETS.size, 2 * result.edge_jitter_s ** 2 / fit.reference_hz)
    result.loop_spectra["prescaler, divider and pfd"] = noise.closed_loop(OFFSETS, loop.sampled, reference=edges)

    total = sum(result.loop_spectra.values())
    result.jitter_s = noise.integrated_jitter(OFFSETS, total)
    result.seconds = clock.perf_counter() - started
    return result


def impulse_ratio(cycle, time, copies, small, kick_start, vdd):
    """Mean square of the kicks' delay per coulomb over that of the direct and amplitude-to-phase terms."""
    settled = time > kick_start + (AMPLITUDE_SETTLE_CYCLES - 1.5) * cycle.period
    t = time[settled]
    rises = crossings(t, copies["ref"][settled, 0], vdd / 2, "rise")
    measured, phases = [], []
    for copy, sign in (("pos", 1), ("neg", -1)):
        steps = noise.kick_delays(t, copies["ref"][settled, 0], copies[copy][settled, 0], small[copy], vdd / 2)
        measured.append(steps / (sign * SMALL_KICK_A * KICK_WIDTH))
        phases.append([(when - rises[rises <= when][-1]) / cycle.period for when in small[copy]])
    measured, phases = np.concatenate(measured), np.concatenate(phases)
    k = cycle.index("out")
    grid = np.append(cycle.phase, 1.0)
    direct = np.interp(phases, grid, np.append(noise.direct_delay(cycle)[:, k], noise.direct_delay(cycle)[0, k]))
    error = noise.amplitude_error(cycle)[:, k]
    amplitude = noise.added_delay(cycle) * np.interp(phases, grid, np.append(error, error[0]))
    return float(np.mean(measured ** 2) / np.mean(direct ** 2 + amplitude ** 2))


def _log_interp(x, xp, fp):
    fp = np.clip(np.asarray(fp, dtype=float), 1e-300, None)
    return np.exp(np.interp(np.log(x), np.log(xp), np.log(fp)))


def reset_duty(time, up, dn, vdd, reference_hz):
    """Share of the reference period in which both pump currents flow, from one pulse of up and down together."""
    t = np.asarray(time, dtype=float)
    both = ((np.asarray(up) > vdd / 2) & (np.asarray(dn) > vdd / 2)).astype(float)
    if t.size < 10 or both[0] or both[-1]:
        raise NoiseError("the reset run does not hold one whole pulse")
    if np.count_nonzero(np.diff(both) > 0) != 1:
        raise NoiseError("up and down do not pulse together exactly once")
    return float(np.trapezoid(both, t) * reference_hz)


def resistor_delay_psd(offset_hz, loop, kelvin):
    """4kTR in series with R, carried to vctrl through C2, referred to a delay at the pfd.

    vctrl = v (C1 / Ct) / (1 + s R Cs), and a delay dt gives vctrl = Kd fref dt Z(s).
    """
    s = 2j * np.pi * np.asarray(offset_hz, dtype=float)
    series = loop.c1_f * loop.c2_f / loop.total_c
    at_vctrl = (loop.c1_f / loop.total_c) / (1 + s * loop.resistor_ohm * series)
    referred = at_vctrl / (loop.impedance(s) * loop.detector_gain * loop.reference_hz)
    return 4 * noise.BOLTZMANN * kelvin * loop.resistor_ohm * np.abs(referred) ** 2


def wire_loads(path=TOP_LEVEL, nets=EDGE_NETS):
    loads = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith("xw_") and words[3] == "cparasitic":
            match = re.search(r"c=([\d.]+)f", line)
            if match and words[1] in nets:
                loads[words[1]] = float(match.group(1)) * 1e-15
    missing = [net for net in nets if net not in loads]
    if missing:
        raise FitError(f"no wire load on {', '.join(missing)} in {path}")
    return loads


def edge_jitter(cycle, kelvin):
    """Edge jitter of the reference side: kT/C on each net's wire load, over the ring's steepest slew.

    Gate capacitance would lower kT/C and faster logic edges would shrink the jitter, so both choices lean
    high.
    """
    slew = float(np.max(np.abs(cycle.velocity)))
    loads = wire_loads()
    return math.sqrt(sum(noise.BOLTZMANN * kelvin / c for c in loads.values())) / slew


# report

def report_lines(result):
    lines = []
    ring = result.phase_noise()
    lines.append(f"phase_noise_dbc = {ring:.2f}")
    lines.append(f"jitter_ps = {result.jitter_s * 1e12:.3f}")
    note = "estimate from simulated sensitivities and device noise"
    lines.append(f"# phase_noise_dbc: free-running ring at {result.frequency_hz / 1e6:.1f} MHz, 1 MHz offset, {note}")
    lines.append(f"# jitter_ps: N = {RATIO}, 10 kHz to 25 MHz, band {result.band}, vctrl {result.vctrl:.3f} V, {note}")
    f0 = result.frequency_hz
    lines.append(f"# ring terms ({note}): direct {result.direct_rate:.3e} s^2/s, amplitude-to-phase "
                 f"{result.amplitude_rate:.3e} s^2/s; white rate {result.direct_rate + result.amplitude_rate:.3e} "
                 f"gives {noise.phase_noise_dbc(f0, 1e6, 2 * (result.direct_rate + result.amplitude_rate)):.2f} "
                 f"dBc/Hz at 1 MHz")
    lines.append(f"# bias term ({note}): {result.phase_noise('bias and ring_control'):.2f} dBc/Hz at 1 MHz, "
                 f"K pbias {result.sensitivity_hz_per_v['pbias'] / 1e6:.1f} MHz/V, "
                 f"K nbias {result.sensitivity_hz_per_v['nbias'] / 1e6:.1f} MHz/V")
    lines.append(f"# kick ratio ({note}): impulse sensitivity from {2 * SMALL_KICKS} kicks over direct plus "
                 f"amplitude-to-phase, mean square, node out: {result.kick_ratio:.3f}")
    lines.append(f"# amplitude error ({note}): lifetime {result.lifetime * 1e12:.1f} ps, dT/dA "
                 f"{result.period_slope * 1e9:.3f} ps/mV; node capacitance "
                 + ", ".join(f"{node} {np.mean(value) * 1e15:.1f} fF" for node, value in result.capacitance.items())
                 + " over the cycle")
    for name in sorted(result.ring_spectra, key=lambda key: -result.phase_noise(key)):
        lines.append(f"# phase noise at 1 MHz by source ({note}): {name} {result.phase_noise(name):.2f} dBc/Hz")
    for name, psd in result.loop_spectra.items():
        lines.append(f"# jitter by source ({note}): {name} {noise.integrated_jitter(OFFSETS, psd) * 1e12:.3f} ps")
    lines.append(f"# pump and edges ({note}): pump duty {result.pump_duty * 100:.2f}%, reference-side edge jitter "
                 f"{result.edge_jitter_s * 1e15:.0f} fs by kT/C of the wire loads over the ring's slew")
    lines.append(f"# noise runs took {result.seconds:.0f} s")
    return lines


def save(result, path):
    data = {"frequency_hz": result.frequency_hz, "offsets": OFFSETS.tolist(),
            "ring": {name: psd.tolist() for name, psd in result.ring_spectra.items()},
            "loop": {name: psd.tolist() for name, psd in result.loop_spectra.items()}}
    Path(path).write_text(json.dumps(data) + "\n")


def main(argv=None):
    """Development entry: python -m benches.noise_runs FOLDER HEADER NETLIST VDD TEMP FIT BAND VCTRL."""
    argv = sys.argv[1:] if argv is None else argv
    folder, header, netlist, vdd, temp, fit_path, band, vctrl = argv
    corner = {"header": Path(header).resolve(), "netlist": Path(netlist).resolve(), "vdd": float(vdd),
              "temp": float(temp), "folder": Path(folder)}
    result = estimate(corner, folder, LoopFit.load(fit_path), int(band), float(vctrl))
    for line in report_lines(result):
        print(line)
    save(result, Path(folder) / "noise.json")
    return 0


if __name__ == "__main__":
    sys.exit(main())
