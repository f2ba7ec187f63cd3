"""Closed-loop transistor run of Gyrex at one corner.

signoff runs this as the command bench `loop`. It measures the ring's gain at the corner, presets the band
that the search would pick, closes the loop at N = 20 from a phase error and prints the lock figures.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from model import measure
from model.spice import SimulationError, corner_from_env, read_columns, run_deck, tagged_values

ROOT = Path(__file__).resolve().parent.parent
TOP_LEVEL = ROOT / "circuits" / "gyrex_analog.spice"

REFERENCE_HZ = 50e6
RATIO = 20
TARGET_HZ = REFERENCE_HZ * RATIO
CODES = range(8)

# loop run timing
# The reference stays low until the divider is released, because reference edges against a stopped divider leave
# the PFD holding up and turn the start into a cycle slip. Its first edge comes the divider's measured latency
# from reset less PHASE_ERROR after the release, so fb starts that much late. Preset is released two
# nanoseconds after the first reference edge.
STEP = 20e-12
STOP = 1.5e-6
DIVIDER_RELEASE = 100e-9
PHASE_ERROR = 0.5e-9
PRESET_DELAY = 2e-9
SETTLED = 1.3e-6
LATENCY_RELEASE = 10e-9


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def bench_parts(corner):
    """Supplies, drivers and pin sources common to the ring and loop decks."""
    return f"""\
.include {corner['header']}
.include {corner['netlist']}
.include {TOP_LEVEL}
.param vdd={corner['vdd']}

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


def ring_deck(corner, points):
    """Ring frequency and divider latency from reset at each (code, vctrl) point, on the loop's blocks from bias
    to divider."""
    vdd = corner["vdd"]
    text = "* Gyrex ring gain\n" + bench_parts(corner)
    text += f"""
vsupply vdd 0 {{vdd}}
venable enable_source 0 dc {vdd}
xenable bench_vdd 0 enable_source enable bench_pin
xbias vdd 0 enable ipump iring iamp icomp bias
* pump and comparator mirror inputs
xpump_load ipump ipump vdd vdd sg13_lv_pmos w=4u l=1u
xamp_load iamp iamp vdd vdd sg13_lv_pmos w=1u l=1u
xcomp_load icomp icomp vdd vdd sg13_lv_pmos w=2u l=1u
xcontrol vdd 0 enable iring vctrl pbias nbias ring_control
xring vdd 0 enable pbias nbias band2 band1 band0 ring_out ring_core
xbuffer vdd 0 ring_out tap tap clk_out clock_buffer
xprescaler vdd 0 tap prescaled prescaler
xdivider vdd 0 prescaled divider_reset m3 m2 m1 m0 fb divider
xfb_load fb 0 cparasitic c=10f
xspine clk_out 0 cap_cmim w=10u l=10u
vdivider_reset divider_reset_source 0 pwl(0 {vdd} {LATENCY_RELEASE} {vdd} {LATENCY_RELEASE + 50e-12} 0)
xdivider_reset bench_vdd 0 divider_reset_source divider_reset bench_pin
vset set 0 dc {vdd / 2}
xsource set vctrl 0 rppd w=0.5u l=26.5u
xfilter vctrl 0 vcap loop_filter
"""
    for name in ("band2", "band1", "band0"):
        text += pin_source(name, 0)
    for name, bit in zip(("m3", "m2", "m1", "m0"), bits(RATIO // 2, 4)):
        text += pin_source(name, bit * vdd)
    text += "\n.options method=trap\n.control\n"
    for index, (code, vctrl) in enumerate(points):
        for name, bit in zip(("band2", "band1", "band0"), bits(code, 3)):
            text += f"alter v{name} dc = {bit * vdd}\n"
        text += f"alter vset dc = {vctrl}\n"
        text += "tran 10p 50n\n"
        text += f"meas tran first_{index} when v(tap)={vdd / 2} rise=6\n"
        text += f"meas tran last_{index} when v(tap)={vdd / 2} rise=18\n"
        text += f"meas tran fb_{index} when v(fb)={vdd / 2} rise=1\n"
        text += f"let frequency_{index} = 12/(last_{index}-first_{index})\n"
        text += f"let latency_{index} = fb_{index}-{LATENCY_RELEASE}\n"
        text += (f'echo "gyrex_ring code={code} vctrl={vctrl} hz=$&frequency_{index} '
                 f'latency=$&latency_{index}"\n')
        text += "destroy all\n"
    text += ".endc\n.end\n"
    return text


def measure_ring(corner, points):
    log = run_deck(corner["folder"], "ring_gain", ring_deck(corner, points))
    rows = tagged_values(log, "gyrex_ring")
    if len(rows) != len(points):
        raise SimulationError(f"ring gain run gave {len(rows)} of {len(points)} frequencies")
    return {(int(row["code"]), row["vctrl"]): (row["hz"], row["latency"]) for row in rows}


def choose_band(frequencies, vmid):
    """The code that the band search would leave: nearest the target at vmid."""
    return min(CODES, key=lambda code: abs(frequencies[(code, vmid)][0] - TARGET_HZ))


def loop_deck(corner, code, latency):
    vdd = corner["vdd"]
    period = 1 / REFERENCE_HZ
    divider_release = DIVIDER_RELEASE
    first_edge = divider_release + latency - PHASE_ERROR
    release = first_edge + PRESET_DELAY
    text = "* Gyrex closed loop\n" + bench_parts(corner)
    text += f"""
vsupply vdd 0 {{vdd}}
vreference reference_source 0 pulse(0 {vdd} {first_edge} 50p 50p {period / 2 - 50e-12} {period})
xreference1 bench_vdd 0 reference_source reference_mid bench_inverter
xreference2 bench_vdd 0 reference_mid ref bench_inverter
vpreset preset_source 0 pwl(0 {vdd} {release} {vdd} {release + 50e-12} 0)
xpreset bench_vdd 0 preset_source preset bench_pin
vdivider_reset divider_reset_source 0 pwl(0 {vdd} {divider_release} {vdd} {divider_release + 50e-12} 0)
xdivider_reset bench_vdd 0 divider_reset_source divider_reset bench_pin
"""
    text += pin_source("enable", vdd)
    for name, bit in zip(("band2", "band1", "band0"), bits(code, 3)):
        text += pin_source(name, bit * vdd)
    for name, bit in zip(("m3", "m2", "m1", "m0"), bits(RATIO // 2, 4)):
        text += pin_source(name, bit * vdd)
    text += f"""
xtop vdd 0 enable ref preset divider_reset band2 band1 band0 m3 m2 m1 m0
+ clk_out fb vctrl vcap outer_high inner_high inner_low outer_low gyrex_analog
xspine clk_out 0 cap_cmim w=10u l=10u
xflag1 outer_high 0 cparasitic c=5f
xflag2 inner_high 0 cparasitic c=5f
xflag3 inner_low 0 cparasitic c=5f
xflag4 outer_low 0 cparasitic c=5f

.options method=trap
.save v(ref) v(fb) v(xtop.prescaled) v(vctrl) i(vsupply)
.tran {STEP} {STOP}
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.dat v(ref) v(fb) v(xtop.prescaled) v(vctrl) i(vsupply)
let steps = length(time)
echo "gyrex_steps count=$&steps"
.endc
.end
"""
    return text


def run_loop(corner, code, latency):
    log = run_deck(corner["folder"], "loop", loop_deck(corner, code, latency))
    steps = tagged_values(log, "gyrex_steps")
    if len(steps) != 1:
        raise SimulationError("loop run printed no step count")
    names = ["time", "v(ref)", "v(fb)", "v(xtop.prescaled)", "v(vctrl)", "i(vsupply)"]
    return read_columns(Path(corner["folder"]) / "loop.dat", names), int(steps[0]["count"])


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
    delta = 0.03 * vdd

    points = measure_ring(corner, [(code, vmid) for code in CODES])
    code = choose_band(points, vmid)
    points.update(measure_ring(corner, [(code, vmid - delta), (code, vmid + delta)]))
    ring_hz, latency = points[(code, vmid)]
    gain = (points[(code, vmid + delta)][0] - points[(code, vmid - delta)][0]) / (2 * delta)
    print(f"band_code = {code}")
    print(f"ring_mhz = {ring_hz / 1e6:.2f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.1f}")
    print(f"gain_per_v = {gain / ring_hz:.3f}")
    print(f"divider_latency_ns = {latency * 1e9:.3f}")

    waves, steps = run_loop(corner, code, latency)
    time = waves["time"]
    lock = measure.lock_error_ps(time, waves["v(ref)"], waves["v(fb)"], waves["v(xtop.prescaled)"],
                                 RATIO, vdd, cycles=10)
    print(f"lock_error_ps = {lock.error_ps:.2f}")
    print(f"prescaler_count = {lock.count}")
    spur = measure.spur_dbc(time[time >= SETTLED], waves["v(vctrl)"][time >= SETTLED], gain,
                            REFERENCE_HZ, TARGET_HZ)
    print(f"spur_dbc = {spur:.2f}")
    print(f"power_mw = {supply_power(time, waves['i(vsupply)'], vdd, SETTLED) * 1e3:.3f}")
    print(f"steps = {steps}")

    # static offset, fitted last so that a trace which does not settle leaves the figures above printed
    edges, errors = measure.edge_errors(time, waves["v(ref)"], waves["v(fb)"], vdd)
    print(f"offset_ps = {measure.settled_offset_ps(edges, errors, cycles=40):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
