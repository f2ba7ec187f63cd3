"""Phase walk of the running ring under injected white noise, held against the diffusion estimator."""

import os
import sys
import time as clock
from typing import NamedTuple

import numpy as np

from model import noise
from benches.fit import bench_parts, bits, pin_source, top_level_part
from model.kick import cycle_extremes, kick_response
from model.measure import crossings
from benches.spice import SimulationError, corner_from_env, read_columns, run_deck

RING_CELLS = ("bias", "ring_control", "ring_core", "clock_buffer", "clock_mux", "prescaler", "loop_filter")
RING_PORTS = ("vdd", "vss", "enable", "band2", "band1", "band0", "vcap", "ipump", "iamp", "icomp", "ring_out",
              "nbias", "prescaled", "clk_out", "ref", "select_vco", "select_ref")
CODES = tuple(range(8))
TARGET_HZ = 1e9
OPTIONS = ".options method=trap klu\n"

# band pick at a coarse step, then kicks and bias offsets at the walk's step
SEARCH_STEP = 20e-12
SEARCH_STOP = 12e-9
SETTLE = 8e-9
STEPS_PER_CYCLE = 200
KICK_CYCLES = 3
KICK_CURRENT = 200e-6
KICK_WIDTH = 15e-12
KICK_EDGE = 5e-12
KICK_TAIL_CYCLES = 8
BIAS_OFFSET = 1e-6
RING_WIRE = 5e-15

# noise sizing at the ring's DC point
# The floor of the input-referred noise lies in this band, above the flicker corner and where the gain around
# the stalled ring has fallen below one. Lower down that gain refers other nodes' noise to the ring node
# hundreds of times over.
SIZING_BAND = (1e8, 1e11)
NODE_FACTOR = 1000.0
BIAS_FACTOR = 1000.0

# walk runs
# The noise source takes a new value every tenth of a cycle. Each new value is a breakpoint, so a shorter hold
# costs steps. The held source's PSD falls as sinc^2 over the ring's harmonics, which takes about 4% off the
# ring node's rate, and the prediction is weighted for it.
HOLD_FRACTION = 0.1
WARM_UP = 20e-9
WALK_CYCLES = 300
# The slope is fitted with an intercept over short lags, where the record holds the most independent steps, and
# the intercept takes the part of each step that relaxes within a cycle or two. The exponent is read over longer
# lags, where that part no longer shows.
SLOPE_LAGS = np.arange(1, 6)
EXPONENT_LAGS = np.arange(2, 25)
EXPONENT_RANGE = (0.6, 1.4)
MIN_CROSSINGS = 100
SPREAD_TRIALS = 200


class WalkError(ValueError):
    pass


class Walk(NamedTuple):
    rate: float
    intercept: float
    exponent: float
    period: float
    count: int


class Setup(NamedTuple):
    cycle: noise.Cycle
    sensitivity_hz_per_v: float
    impedance_ohm: float


# measurement

def timing_errors(edges):
    """Each edge's time less the same edge on a ring running at the record's mean period, and that period.

    An edge that is missing or doubled shows as a period far from the median and raises.
    """
    t = np.asarray(edges, dtype=float)
    if t.ndim != 1:
        raise WalkError(f"crossing times have shape {t.shape}, not one column")
    if not np.all(np.isfinite(t)):
        raise WalkError("crossing times are not finite")
    if t.size < MIN_CROSSINGS:
        raise WalkError(f"{t.size} crossings, at least {MIN_CROSSINGS} needed")
    periods = np.diff(t)
    median = np.median(periods)
    if not median > 0 or np.any(np.abs(periods - median) > 0.25 * median):
        raise WalkError("a period differs from the median by more than a quarter, so an edge is missing")
    period = (t[-1] - t[0]) / (t.size - 1)
    return t - t[0] - period * np.arange(t.size), period


def structure_function(errors, lags):
    """D(m) = mean of (x[k + m] - x[k])^2 over the record, at each lag m in edges."""
    x = np.asarray(errors, dtype=float)
    lags = np.asarray(lags, dtype=int)
    if lags.size < 3 or np.any(lags < 1) or lags.max() > x.size // 4:
        raise WalkError(f"lags up to {lags.max()} need at least {4 * lags.max()} edges, not {x.size}")
    return np.array([np.mean((x[m:] - x[:-m]) ** 2) for m in lags])


def fit_walk(edges, slope_lags=SLOPE_LAGS, exponent_lags=EXPONENT_LAGS):
    """Diffusion rate c from the edge times' structure function, D(tau) = a + c tau by least squares.

    The exponent of a power law through D must lie near 1, as it does for a random walk, so a record whose
    error is only white (exponent 0) or a drift (exponent 2) raises.
    """
    errors, period = timing_errors(edges)
    structure = structure_function(errors, exponent_lags)
    if not np.all(structure > 0):
        raise WalkError("the edges do not move against the mean period")
    exponent = np.polyfit(np.log(exponent_lags), np.log(structure), 1)[0]
    if not EXPONENT_RANGE[0] <= exponent <= EXPONENT_RANGE[1]:
        raise WalkError(f"the timing error's variance grows as tau^{exponent:.2f}, not as a random walk")

    intercept, rate = line_fit(errors, period, slope_lags)
    return Walk(rate, intercept, float(exponent), float(period), errors.size)


def line_fit(errors, period, lags):
    tau = np.asarray(lags) * period
    design = np.column_stack([np.ones(tau.size), tau])
    (intercept, rate), *_ = np.linalg.lstsq(design, structure_function(errors, lags), rcond=None)
    return float(intercept), float(rate)


def slope_spread(count, lags=SLOPE_LAGS, trials=SPREAD_TRIALS, seed=1):
    """Relative spread (one sigma) of the fitted rate over pure random walks of count edges."""
    rng = np.random.default_rng(seed)
    rates = []
    for _ in range(trials):
        errors, period = timing_errors(np.arange(count) + np.cumsum(rng.normal(0.0, 1e-3, count)))
        rates.append(line_fit(errors, period, lags)[1])
    return float(np.std(rates) / np.mean(rates))


def hold_sigma(psd, hold):
    """RMS of a noise source that steps (or ramps) between independent values every hold seconds, for a one-sided
    PSD of psd at low frequency, sigma^2 = psd / (2 hold)."""
    psd, hold = float(psd), float(hold)
    if not (np.isfinite(psd) and psd > 0 and np.isfinite(hold) and hold > 0):
        raise WalkError(f"noise PSD {psd} and hold {hold} must be positive")
    return float(np.sqrt(psd / (2 * hold)))


def held_weight(delay, hold, period, order=2):
    """Share of the white-noise rate that a source with new values every hold seconds delivers.

    delay is the delay per coulomb over one period. A held source's PSD falls as sinc^2(f hold) and a ramped
    one's as sinc^4, and each harmonic n / period of the delay weights it by its power.
    """
    d = np.asarray(delay, dtype=float)
    coefficients = np.fft.rfft(d - np.mean(d)) / d.size
    power = np.abs(coefficients) ** 2
    if not np.sum(power) > 0:
        raise WalkError("the delay per coulomb is flat over the cycle")
    harmonics = np.arange(power.size)
    return float(np.sum(power * np.sinc(harmonics * hold / period) ** order) / np.sum(power))


def nearest_code(periods, target_hz):
    """Band code whose period is nearest the target frequency."""
    if not periods:
        raise WalkError("no band code oscillates")
    return min(periods, key=lambda code: abs(1 / periods[code] - target_hz))


# decks

def ring_parts(corner):
    """The loop's ring from bias to prescaler as one copy, with vcap at mid through a pin."""
    text = bench_parts(corner) + top_level_part("walk_ring", RING_CELLS, RING_PORTS)
    return text + """
.subckt walk_copy vdd vss enable band2 band1 band0 mid out nbias
* the mux passes the ring, its reference side tied off
xchain vdd vss enable band2 band1 band0 vcap ipump iamp icomp out nbias prescaled clk_out vss vdd vss walk_ring

* input devices of the bias outputs' other consumers
xpump_input ipump ipump vdd vdd sg13_lv_pmos w=80u l=4u ng=8
xamp_input iamp iamp vdd vdd sg13_lv_pmos w=4u l=2u
xcomp_input icomp icomp vdd vdd sg13_lv_pmos w=8u l=2u

* clock spine, and the divider's clock input as an estimate
xspine clk_out vss cap_cmim w=10u l=10u
xdivider_clock prescaled vss cparasitic c=10f

* vcap at mid through 1 kOhm of rppd, so that vctrl sees mid through the filter resistor
xmid mid vcap vss rppd w=0.5u l=1.9u
.ends walk_copy

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
"""


def copy_lines(corner, name, code):
    """One copy on band code with its own band pins, started off its DC point by its ring node at 0."""
    text = ""
    for bit, level in zip(("band2", "band1", "band0"), bits(code, 3)):
        text += pin_source(f"{bit}_{name}", level * corner["vdd"])
    text += f"x{name} vdd 0 enable band2_{name} band1_{name} band0_{name} mid out_{name} nbias_{name} walk_copy\n"
    return text + f".ic v(out_{name})=0\n"


def ring_nodes(name):
    return [f"v(out_{name})", f"v(x{name}.xchain.xring.a)", f"v(x{name}.xchain.xring.b)"]


def transient_tail(saved, step, stop, output):
    """Options and the control block of a transient that saves and writes the named vectors."""
    names = " ".join(saved)
    return OPTIONS + f"""
.control
set wr_singlescale
set wr_vecnames
save {names}
tran {step} {stop} 0 {step}
wrdata {output} {names}
.endc
.end
"""


def search_deck(corner):
    text = "* Gyrex ring walk, band pick\n" + ring_parts(corner) + pin_source("enable", corner["vdd"])
    for code in CODES:
        text += copy_lines(corner, f"code{code}", code)
    saved = [f"v(out_code{code})" for code in CODES]
    return text + transient_tail(saved, SEARCH_STEP, SEARCH_STOP, "search.dat")


def sizing_deck(corner, code):
    """Input-referred noise current at the ring node and at nbias, from .noise at the copy's DC point.

    No klu here, since it breaks .noise.
    """
    text = "* Gyrex ring walk, noise sizing\n" + ring_parts(corner) + pin_source("enable", corner["vdd"])
    text += copy_lines(corner, "quiet", code).replace(".ic v(out_quiet)=0\n", "")
    text += "iprobe_out 0 out_quiet dc 0 ac 1\niprobe_bias 0 nbias_quiet dc 0 ac 1\n.options method=trap\n"
    analyses = ""
    for name, node, probe in (("out", "out_quiet", "iprobe_out"), ("bias", "nbias_quiet", "iprobe_bias")):
        analyses += f"noise v({node}) {probe} dec 4 {SIZING_BAND[0]} {SIZING_BAND[1]}\n"
        analyses += f"setplot noise1\nlet input_{name} = vecmin(inoise_spectrum)\n"
        analyses += f'echo "walk_sizing node={name} input=$&input_{name}"\n'
        analyses += "destroy all\n"
    return text + f"""
.control
{analyses}.endc
.end
"""


def setup_deck(corner, code, kick_time, stop, step):
    """A reference copy, two copies kicked out and in at the ring node, and two with a DC offset into nbias."""
    text = "* Gyrex ring walk, kicks and bias offsets\n" + ring_parts(corner) + pin_source("enable", corner["vdd"])
    for name in ("reference", "raised", "lowered", "up", "down"):
        text += copy_lines(corner, name, code)
    text += (f"ikick_raised 0 out_raised pulse(0 {KICK_CURRENT} {kick_time} {KICK_EDGE} {KICK_EDGE} "
             f"{KICK_WIDTH} 1)\n")
    text += (f"ikick_lowered out_lowered 0 pulse(0 {KICK_CURRENT} {kick_time} {KICK_EDGE} {KICK_EDGE} "
             f"{KICK_WIDTH} 1)\n")
    text += f"ioffset_up 0 nbias_up dc {BIAS_OFFSET}\nioffset_down nbias_down 0 dc {BIAS_OFFSET}\n"
    saved = (ring_nodes("reference") + ring_nodes("raised") + ring_nodes("lowered")
             + [f"v(out_{name})" for name in ("up", "down")] + [f"v(nbias_{name})" for name in ("up", "down")])
    return text + transient_tail(saved, step, stop, "setup.dat")


def walk_deck(corner, code, target, psd, hold, stop, step, source="trrandom"):
    """One copy with white noise current into its ring node or nbias.

    CI uses trrandom, which repeats under the seed that signoff sets. ngspice's trnoise cannot be seeded, so it
    serves only the make target. Either source takes a new value every hold seconds, sized for a one-sided PSD
    psd at low frequency.
    """
    sigma = hold_sigma(psd, hold)
    if source == "trrandom":
        wave = f"trrandom(2 {hold} 0 {sigma} 0)"
    elif source == "trnoise":
        wave = f"dc 0 trnoise({sigma} {hold} 0 0)"
    else:
        raise WalkError(f"unknown noise source {source!r}")
    node = {"node": "out_noisy", "bias": "nbias_noisy"}[target]
    text = f"* Gyrex ring walk, noise into {node}\n" + ring_parts(corner) + pin_source("enable", corner["vdd"])
    text += copy_lines(corner, "noisy", code)
    text += f"inoise 0 {node} {wave}\n"
    saved = " ".join(ring_nodes("noisy"))
    return text + OPTIONS + f"""
.control
set wr_singlescale
set wr_vecnames
save {saved}
tran {step} {stop} {WARM_UP} {step}
wrdata walk_{target}.dat {saved}
.endc
.end
"""


# runs

def middle(voltage):
    return 0.5 * (float(np.min(voltage)) + float(np.max(voltage)))


def settled_period(time, voltage, after):
    edges = crossings(time, voltage, middle(voltage), "rise")
    edges = edges[edges > after]
    if edges.size < 3:
        raise WalkError(f"{edges.size} rising edges after {after * 1e9:g} ns, 3 needed")
    return float((edges[-1] - edges[0]) / (edges.size - 1))


def pick_band(corner, folder):
    """Code whose ring runs nearest the target at mid vctrl, its period and a peak of its ring node."""
    run_deck(folder, "search", search_deck(corner))
    columns = read_columns(folder / "search.dat", ["time"] + [f"v(out_code{code})" for code in CODES])
    t = columns["time"]
    periods = {}
    for code in CODES:
        try:
            periods[code] = settled_period(t, columns[f"v(out_code{code})"], SETTLE)
        except WalkError:
            continue
    code = nearest_code(periods, TARGET_HZ)
    extremes = cycle_extremes(t, columns[f"v(out_code{code})"])
    peaks = extremes.peak_times[extremes.peak_times > SETTLE]
    if peaks.size == 0:
        raise WalkError("no peak of the ring node after settling")
    return code, periods[code], float(peaks[0])


def noise_sizes(corner, folder, code):
    return sizing_values(run_deck(folder, "sizing", sizing_deck(corner, code)))


def sizing_values(log):
    """Input-referred noise PSD (A^2/Hz) at the ring node and at nbias, from the sizing deck's log."""
    sizes = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] != ["walk_sizing"]:
            continue
        try:
            fields = dict(word.split("=", 1) for word in words[1:])
            sizes[fields["node"]] = float(fields["input"]) ** 2
        except (KeyError, ValueError):
            raise WalkError(f"unparsed sizing line '{line.strip()}'") from None
    if sorted(sizes) != ["bias", "out"] or not all(np.isfinite(value) and value > 0 for value in sizes.values()):
        raise WalkError(f"noise sizing gave {sizes}, not a positive PSD at out and at bias")
    return sizes


def capacitance_from_kick(cycle, kick, charge, kick_phase):
    """Capacitance of the ring node from the amplitude error that a kick of charge leaves.

    The kick lands where the ring node stands at its peak, so it moves the state by charge / C along an axis
    normal to the cycle, and the error along the outward normal is charge u_k / C.
    """
    unit = noise.amplitude_error(cycle.with_capacitance(1.0))[:, 0]
    normal = float(np.interp(kick_phase, cycle.phase, unit, period=1.0))
    if not normal > 0.3:
        raise WalkError(f"the kick lands where the ring node is only {normal:.2f} along the normal")
    return charge * normal / abs(kick.decay.amplitude)


def setup_run(corner, folder, code, period, peak):
    """Noiseless cycle with its node capacitances and amplitude terms, and the frequency sensitivity to nbias."""
    kick_time = peak + KICK_CYCLES * period - KICK_EDGE - KICK_WIDTH / 2
    stop = kick_time + KICK_TAIL_CYCLES * period
    run_deck(folder, "setup", setup_deck(corner, code, kick_time, stop, period / STEPS_PER_CYCLE))
    names = ring_nodes("reference") + ring_nodes("raised") + ring_nodes("lowered")
    names += ["v(out_up)", "v(out_down)", "v(nbias_up)", "v(nbias_down)"]
    columns = read_columns(folder / "setup.dat", ["time"] + names)
    t = columns["time"]
    reference, raised, lowered = (np.column_stack([columns[name] for name in names[3 * k:3 * k + 3]])
                                  for k in range(3))

    # cycle before the kick, then the kick's amplitude terms
    before = (t > SETTLE) & (t < kick_time)
    cycle = noise.limit_cycle(t[before], reference[before], nodes=noise.NODES)
    kick_end = kick_time + 2 * KICK_EDGE + KICK_WIDTH
    lifetime, period_slope = noise.amplitude_from_kicks(t, reference, raised, lowered, kick_time, kick_end)
    start = crossings(t[before], reference[before, 0], middle(reference[before, 0]), "rise")[-1]
    kick_phase = np.mod((kick_time + KICK_EDGE + KICK_WIDTH / 2 - start) / cycle.period, 1.0)
    charge = KICK_CURRENT * (KICK_WIDTH + KICK_EDGE)
    ring_node = capacitance_from_kick(cycle, kick_response(t, reference, raised, kick_time, kick_end), charge,
                                      kick_phase)
    # a and b carry the same devices and bank as the ring node, less its 5 fF of top-level wire
    others = ring_node - RING_WIRE
    cycle = noise.limit_cycle(t[before], reference[before], nodes=noise.NODES,
                              capacitance=[ring_node, others, others], lifetime=lifetime,
                              period_slope=period_slope)

    # frequency and nbias against a DC current into nbias
    # The voltage PSD and the sensitivity share the nbias swing, so the predicted rate rests on df/dI alone.
    settled = t > SETTLE
    span = t[settled][-1] - t[settled][0]
    frequency = {name: 1 / settled_period(t, columns[f"v(out_{name})"], SETTLE) for name in ("up", "down")}
    level = {name: float(np.trapezoid(columns[f"v(nbias_{name})"][settled], t[settled]) / span)
             for name in ("up", "down")}
    swing = level["up"] - level["down"]
    if not swing > 0:
        raise WalkError("a current into nbias did not raise it")
    return Setup(cycle, (frequency["up"] - frequency["down"]) / swing, swing / (2 * BIAS_OFFSET))


def walk_run(corner, folder, code, period, target, psd, source):
    hold = HOLD_FRACTION * period
    stop = WARM_UP + (WALK_CYCLES + 2) * period
    run_deck(folder, f"walk_{target}", walk_deck(corner, code, target, psd, hold, stop, period / STEPS_PER_CYCLE,
                                                 source))
    columns = read_columns(folder / f"walk_{target}.dat", ["time", "v(xnoisy.xchain.xring.b)"])
    voltage = columns["v(xnoisy.xchain.xring.b)"]
    return fit_walk(crossings(columns["time"], voltage, middle(voltage), "rise"))


def main():
    corner = corner_from_env()
    folder = corner["folder"]
    source = os.environ.get("WALK_SOURCE", "trrandom")
    if source not in ("trrandom", "trnoise"):
        raise WalkError(f"WALK_SOURCE must be trrandom or trnoise, not {source!r}")
    started = clock.perf_counter()

    # band, sizing and the noiseless cycle
    code, period, peak = pick_band(corner, folder)
    sizes = noise_sizes(corner, folder, code)
    setup = setup_run(corner, folder, code, period, peak)
    cycle = setup.cycle
    print(f"# band {code} at {cycle.frequency * 1e-6:.1f} MHz; ring node {cycle.capacitance[0] * 1e15:.1f} fF, "
          f"lifetime {cycle.lifetime * 1e12:.1f} ps, dT/dA {cycle.period_slope * 1e12:.1f} ps/V")
    print(f"# nbias: {setup.sensitivity_hz_per_v * 1e-9:.3f} GHz/V, {setup.impedance_ohm:.0f} Ohm")
    hold = HOLD_FRACTION * cycle.period
    node_psd = NODE_FACTOR * sizes["out"]
    bias_psd = BIAS_FACTOR * sizes["bias"]
    print(f"# {source}, new value every {hold * 1e12:.0f} ps: {node_psd:.3e} A^2/Hz into the ring node and "
          f"{bias_psd:.3e} A^2/Hz into nbias, {NODE_FACTOR:g} and {BIAS_FACTOR:g} times their own noise")

    # node injection
    node = walk_run(corner, folder, code, cycle.period, "node", node_psd, source)
    weight = held_weight(noise.total_delay(cycle)[:, cycle.index("out")], hold, cycle.period,
                         order=2 if source == "trrandom" else 4)
    predicted = noise.injected_rate(cycle, "out", node_psd) * weight
    spread = slope_spread(node.count)
    print(f"# node walk: measured {node.rate:.4e} s^2/s over {node.count} edges (about {spread:.0%} spread), "
          f"predicted {predicted:.4e} s^2/s with {weight:.3f} of white for the source's hold")
    print(f"slope_ratio = {node.rate / predicted:.4f}")
    print(f"exponent = {node.exponent:.3f}")

    # bias injection
    bias = walk_run(corner, folder, code, cycle.period, "bias", bias_psd, source)
    predicted = noise.bias_rate(setup.sensitivity_hz_per_v, bias_psd * setup.impedance_ohm ** 2, cycle.frequency)
    print(f"# bias walk: measured {bias.rate:.4e} s^2/s over {bias.count} edges (about "
          f"{slope_spread(bias.count):.0%} spread), predicted {predicted:.4e} s^2/s")
    print(f"bias_slope_ratio = {bias.rate / predicted:.4f}")
    print(f"bias_exponent = {bias.exponent:.3f}")
    print(f"# walk bench took {clock.perf_counter() - started:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, WalkError, noise.NoiseError, ValueError, KeyError) as error:
        print(f"walk bench failed: {error}", file=sys.stderr)
        sys.exit(1)
