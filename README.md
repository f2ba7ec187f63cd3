# Gyrex

Gyrex is an integer-N charge-pump PLL for the clock spine of a memory PHY on the SG13G2 1.2 V process. It turns a
50 MHz reference into 800, 900 or 1000 MHz (N = 16, 18, 20) with a three-stage current-starved ring oscillator
whose 3-bit cap_cmim band bank is chosen at start-up, so that the control voltage alone follows temperature from
-40 to 125 C. Every analog block is a hand-written transistor subcircuit on the kit's sg13_lv devices, rppd and
cap_cmim, and the ring core is drawn from the kit's PCells by a KLayout script and simulated from its extraction.
The control logic is synthesisable SystemVerilog, and the loop model is Python fitted from transistor runs of the
blocks at each corner.

```
 ref 50 MHz --> pfd --up/dn--> charge_pump --vctrl--+--> ring_control --pbias/nbias--> ring_core --> clock_buffer --tap--> clock_mux --drive--> clock_buffer --> clk_out, 150 fF
                 ^                 ^                 |                                    ^ band[2:0]                  |          ^ ref, select_vco, select_ref
                 |            vmid, preset      loop_filter --vcap--> window_comparator    |                            +--> prescaler (/2) --> divider (/8, /9, /10) --+
                 +------------------------------------------------------------------------------------------------------------------------------------------------------ fb
 bias feeds every block.   gyrex_control (rtl/) sets enable, preset, divider_reset, band, ratio and the mux selects, and reads fb and the window flags.
```

## Results

Every figure below comes from one clean-clone run of `bash .ci/run` on commit 5106521 (47.6 minutes on 8 cores,
280 CPU-minutes, over the 45-minute limit: ci_wall_time on the open list) unless its row says otherwise. That run
ended SIGNOFF OPEN on signoff/gyrex.toml and SIGNOFF PASS on signoff/ring_core.toml. Every row of the
specification is measured and met. The project's rows of the walk bench, the Gray bus, the clock mux and its
synchroniser, the power-down current and the block budgets are met, except the ring's range over codes at typical
and fast, which stands open on signoff/pending with the review cases not built yet, so the design is not
released. signoff judges the rows and faults of its configurations alone. The ring core is drawn
(doc/layout.md), and every bench simulates its extraction (capacitance only), with the other blocks as
schematics. Model figures come from the loop model fitted in the same run from those block runs at the same
corner, and the jitter and phase noise are estimates from simulated sensitivities and device noise
(doc/noise.md).

| Row | Limit | Typical | Slow | Fast | Source, bench |
|---|---|---|---|---|---|
| range_low, slowest band at 0.2 vdd (MHz) | at most 800 | 418.1 | 367.0 | 479.4 | extracted ring, osc |
| range_high, fastest band at 0.8 vdd (MHz) | at least 1000 | 1559.4 | 1222.6 | 1934.3 | extracted ring, osc |
| band_overlap (%) | at least 3 | 77.2 | 52.5 | 101.9 | extracted ring, osc |
| duty_cycle, worst of 10 mismatch samples, clock mux in the path (%) | 47 to 53 | 51.30 | 51.14 | 51.27 | extracted ring, buffer |
| lock_typical and lock_every_corner, edge error at N = 20, last ten cycles (ps) | at most 50 | 9.14 | 11.60 | 3.10 | extracted ring, loop |
| model_agreement, response to a 0.4 ns phase step, model placed at the step (%) | at most 20 | 10.69 | 8.04 | 13.07 | model against transistors, loop |
| reference_spur (judged at slow, dBc) | at most -35 | -72.3 | -73.6 | -71.8 | extracted ring, loop |
| analog_power at 1.0 GHz (judged at typical, mW) | at most 14 | 4.61 | 3.84 | 5.35 | extracted ring, loop |
| bandwidth_low, open-loop crossover, least over N and the outer window on the model's fitted ring (MHz) | at least 1.2 | 1.995 | 1.350 | 2.510 | model |
| bandwidth_high, open-loop crossover, greatest over N and the outer window on the model's fitted ring (MHz) | at most 5 | 4.566 | 3.520 | 4.917 | model |
| phase_margin, least, sampled loop (deg) | at least 50 | 55.4 | 57.2 | 56.7 | model |
| lock_time from enable, search included (us) | at most 10 | 4.76 | 5.74 | 4.50 | model and RTL |
| drift_slips through the 10 C/ms ramps (judged at slow and fast) | 0 | 0 | 0 | 0 | model |
| drift_window, least margin inside the outer window (mV) | at least 0 | 297.0 | 285.9 | 306.7 | model |
| jitter, 10 kHz to 25 MHz at N = 20 (judged at slow, ps rms) | at most 12, stretch 9 | 5.65 | 6.44 | 4.80 | estimate on the extracted ring, model |
| phase_noise at 1 MHz, free-running (stretch, at typical, dBc/Hz) | at most -88 | -89.7 | -89.9 | -89.5 | estimate on the extracted ring, model |
| walk_slope and walk_bias_slope, measured over predicted diffusion | 0.7 to 1.3 | 0.940, 1.147 | not run | not run | extracted ring, walk |
| ring_core range_high, on Magic's own extraction (MHz) | at least 1000 | 1558.8 | 1219.9 | 1933.2 | extracted ring, `signoff run signoff/ring_core.toml` |
| mux_pulse, shortest clk_out pulse through bypass in, out and power-down, aligned and over twelve select phases (VCO period) | at least 0.465 | 0.4907 | 0.4977 | 0.4873 | extracted ring, schematic mux, mux |
| mux_duty_error, the mux's own (points) | at most 0.5 | 0.219 | 0.327 | 0.025 | extracted ring, schematic mux, mux |
| mux_sync_tau, first synchroniser flop's regeneration time constant (judged at slow, ps) | at most 56 | not run | 46.5 | not run | schematic mux, mux_sync |
| mux_sync_pulse, shortest clk_out pulse with select_vco's drop at the first flop's balance point (judged at slow, VCO period) | at least 0.465 | not run | 0.4975 | not run | extracted ring, schematic mux, mux_sync |
| powerdown_current, every analog block in power-down at 125 C (judged at fast, uA) | at most 100 | not run | not run | 53.7 | extracted ring, powerdown |
| comparator_threshold, worst of 5 mismatch samples (mV) | at most 10 | 5.49 | 5.39 | 5.59 | schematic comparator |
| comparator_kickback into vcap, worst of 5 mismatch samples (fC) | at most 0.5 | 0.163 | 0.185 | 0.180 | schematic comparator |
| pfd_reset, reset pulse (ps) | 150 to 250 | 195.0 | 237.1 | 159.5 | schematic pfd |
| divider_speed, highest clock at which M = 8, 9 and 10 count (GHz) | at least 1.47 | 2.15 | 1.55 | 3.1 | schematic divider |
| divider_hold and prescaler_hold, clock stopped low 1.2 us at 125 C | flags set | set | set | set | schematic divider and prescaler |
| loop run length, about 1.3 us at 20 ps steps (steps; a size, not a row) | none | 67,339 | 66,317 | 68,628 | loop |

The bandwidth rows hold the sampled loop's open-loop crossover, where the phase margin is read; the
closed-loop -3 dB bandwidth is higher than the crossover and is not what these rows hold. They are met at the
lock points that the search leaves for N = 16, 18 and 20, but not over the whole outer window: at its bottom end
the ring's gain on transistors falls well below the model's fit, and the crossover there is below 1.2 MHz at
typical and fast (ring_gain_at_ends on the open list).

The logic rows run once, at typical: the cocotb bench around the time-step model reports 0 failed checks of
395 (logic_bench), with the Python model of the logic clocked beside the RTL for 6453 cycles and no output
different, and the Icarus reset test 0 unknown outputs (logic_reset). signoff/ring_core.toml passes DRC, LVS and
its row on the drawn ring core, and all four planted faults were caught in the same run (pbias_diode_width,
filter_resistor_length and sync_rising_edge in signoff/gyrex.toml, plate_stack_short in signoff/ring_core.toml).
The control logic goes through the kit's stock OpenROAD flow by flow/bench.py: the routed block has no routing,
antenna or unrouted violation, 3.130 ns of worst setup slack and 0.086 ns of worst hold slack over the slow and
fast Liberty corners with a 5% derate, 1082 cells and 0.670 mW at typical and 50 MHz, so the whole IP draws
5.28 mW at typical. The clock mux sits between the buffer's tap and its spine driver, and the modes (ratio
change, bypass, power-down) run as register writes both on the RTL and on the packaged model. The spine gets the
VCO only once the loop is locked, a ratio write while running acts as recalibrate, and a band override while
running is refused, and every mode case and a random case of 250 writes hold each spine half-period at 0.500 of
its target or more. The clock mux synchronises select_vco with three flops on the falling VCO edge, the first two
regenerating with a time constant of 46.5 ps at slow, and the mux bench runs its mode changes in 10 ns pieces under
a count guard, at the aligned phase and at twelve select phases across a VCO period. What is still open
is listed in signoff/pending, which `make test` prints.

The closed loop locks on transistors at every corner. The run starts near lock, with the band nearest 1 GHz at
mid vctrl, vctrl and vcap where a 29 ns first run of the same deck puts the ring on 1 GHz, and the first reference
edge aimed at the first fb edge. Once the ten edge errors before it agree within 10 ps, one reference period is
stretched by 0.4 ns, and the run goes on for 52 periods, until the step's response over the last ten cycles is
below 2% of the step (0.95% at slow), which the lock rows then read. The loop model fits the ring through seven
control voltages on a spline, which
puts the greatest crossover at the ring's gain peak near 0.35 vdd, and the filter resistor (14.3 kOhm) sits
between the least and greatest crossover: on the model's fitted ring the least is met by 12.5% at slow
(1.350 MHz) and the greatest by 1.7% at fast (4.917 MHz). The fitted PFD and pump gain moves these by a few
percent with changes elsewhere in the top level (ring_gain_spread on the open list). The loop
bench fits its own copy of the model from the lock band alone (the band nearest 1 GHz at mid vctrl, at the
corner's temperature), and its time-step model, placed on the stretched period's first edge with the transistors'
own vctrl, vcap and edge error there, follows the transistors' response to the step within 13.07% at every
corner. benches/split.py splits a saved run into the model's ring half and its detector and filter half
(doc/failures.md). doc/loop_corners.md has the loop's figures at each corner from the same CI run. The ring's phase noise is set by noise of bias and ring_control on
the starving gates, and the jitter row holds at slow with margin. doc/datasheet.md has every block's figures
against its budget, doc/noise.md the phase-noise estimate, doc/layout.md the drawn ring core, doc/logic.md the
control logic, its registers, its mode order and its routed block, doc/design_review.rst the reviews of the plan and of the landed
design, doc/crossings.md the crossing corners, and doc/failures.md the design failures met so far.

The lock plot is the typical loop run of the clean-clone CI run on 5106521, drawn by doc/plots.py from its spec folder.

![lock](doc/lock_typical.png) ![tuning](doc/tuning_typical.png)
![phase noise](doc/phase_noise_slow.png) ![layout](doc/ring_core_layout.png) ![routed logic](doc/logic_routed.png)

## Set-up and use

The project needs these tools on the machine: ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under
`$PDK_ROOT` (which must be set, since make and CI stop with a message rather than guess a path), KLayout, Magic and Netgen, Icarus Verilog, Yosys with its built-in read_slang, OpenROAD with its flow scripts and the ihp-sg13g2 platform under `$FLOW_HOME`, Python 3.11, GNU make,
and `signoff`, the
project's sign-off tool. signoff runs every bench at the typical, slow and fast corners and holds each figure to
the specification. Its last line is the verdict, and only `SIGNOFF PASS` means signed off: `SIGNOFF OPEN` means
that everything failing is on the open list in signoff/pending.

Two commands do all the set-up and the work (each makes the Python environment in `.venv` first):

| Command | What it does |
|---|---|
| `make loop` | the main job: the drawn ring core and its extraction, then the closed loop on transistors at typical with its model fit, printing its figures (25.2 minutes at typical in the clean-clone CI run on 5106521, on a machine running eight simulations: a 2.7-minute fit of the lock band, then a 29 ns first run and the 1.3 us transistor run that starts near lock and takes a 0.4 ns phase step, 22.5 minutes together) |
| `make test` | synthesis of each logic module with no latch, the packaged model in a fresh venv, the drawn ring core, then the unit tests beside `signoff run` whole on each configuration in signoff/, and the open list |

`make bench-NAME` runs one bench at typical (`CORNER=slow` for another corner), with NAME one of osc, buffer, mux,
mux_sync, loop, model, logic, reset, flow, walk, bias, pfd, pump, offset, ring, prescaler, divider, comparator and
powerdown. `make datasheet DATASHEET_RUN="..."` writes the datasheet's figure tables from the build/signoff folders
of a whole `make signoff` run and names that run. `make layout`
draws the ring core into build/layout/, `make extracted` extracts it with its equal fingers merged, and `make
walk-trnoise` runs the walk bench once with ngspice's unseeded trnoise. `make logic-picture` runs the flow into build/flow and draws the
routed logic into doc/logic_routed.png. `make package` runs the packaged model's example below in a fresh venv, and `make corner-file`
writes the package's typical, slow and fast fits from one model bench run at the three corners. `make plots` redraws
the two plots from the last typical runs of osc and loop, and `python3 doc/plots.py FOLDER` from a signoff run's
spec folder. `make loop-corners` runs the loop bench at typical, slow and fast, three at once, and writes their
figures to doc/loop_corners.md. `make crossings` runs every bench at the four crossing corners of
sweeps/crossings.toml, outside CI.

## The packaged model

model/ is the loop model as one Python package that runs no simulator: the fitted parameters of a corner, the
sampled loop (bandwidth, margin, step response), the time-step loop, the phase-noise estimator's mathematics, the
control logic as a register-level model (model/control.py, kept equal to rtl/ by the logic bench's lockstep case)
and the mode sequences with their checks. It needs numpy and scipy only (model/requirements.txt). It carries the
fits of the typical, slow and fast corners in model/corners/, which `make corner-file` writes with
benches/corner_file.py from one model bench run at the three corners (schematic blocks and the extracted ring
core), and each file names that run. The example below enables the PLL at N = 20, changes the ratio to 16, goes
into bypass and out, and powers down, as register writes on the reference clock. Each mode is timed from its first
write, and the lock time printed is the rise of the locked bit, not the lock_time row's criterion (edge error
within 50 ps). `make package` runs it in a fresh venv with nothing but the package and its requirements, and with
no ngspice on the path.

```python
import numpy as np

from model import BYPASS, CONTROL, ENABLE, POWERDOWN, RATIO, RATIO_CODES, RECALIBRATE, Gyrex, load_corner

fit = load_corner("typical")
print(f"{fit.corner} fit from {fit.source['run']}")
print("lock times are the locked bit's rise after the mode's first write, not the lock_time row's 50 ps edge error")
pll = Gyrex(fit)


def mode(name, writes, seconds):
    first = len(pll.rows)
    for address, data in writes:
        pll.write(address, data)
    pll.run(seconds)
    trace = pll.trace(first)

    rises = np.flatnonzero(np.diff(trace.locked) > 0) + 1
    if trace.locked.all():
        lock = "locked throughout"
    elif rises.size:
        lock = f"locked after {(trace.time_s[rises[-1]] - trace.time_s[0]) * 1e6:.2f} us"
    else:
        lock = "not locked"
    print(f"{name:<11} {lock:<20} {trace.frequency_hz[-1] / 1e6:7.2f} MHz, band {trace.band[-1]}, "
          f"lock_lost {trace.lock_lost.max()}")


# enable at the reset ratio, N = 20
mode("enable", [(CONTROL, ENABLE)], 10e-6)

# ratio change to N = 16
mode("ratio 16", [(RATIO, RATIO_CODES[16]), (CONTROL, ENABLE | RECALIBRATE)], 10e-6)

# reference bypass and back, with the loop locked behind the mux
mode("bypass", [(CONTROL, ENABLE | BYPASS)], 1e-6)
mode("bypass out", [(CONTROL, ENABLE)], 1e-6)

# power-down keeps the band code for the next wake
mode("power-down", [(CONTROL, ENABLE | POWERDOWN)], 1e-6)
```

It prints:

```
typical fit from signoff sim signoff/gyrex.toml model --corner typical,slow,fast -j 3 on 7acae72
lock times are the locked bit's rise after the mode's first write, not the lock_time row's 50 ps edge error
enable      locked after 6.04 us  999.94 MHz, band 2, lock_lost 0
ratio 16    locked after 5.72 us  799.95 MHz, band 4, lock_lost 0
bypass      locked throughout      50.00 MHz, band 4, lock_lost 0
bypass out  locked throughout     799.95 MHz, band 4, lock_lost 0
power-down  not locked              0.00 MHz, band 4, lock_lost 0
```

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block, and the top level gyrex_analog.spice |
| layout/ | the ring core's drawing script, its picture and the finger merge of its extraction |
| benches/ | the ngspice benches of the blocks, the Icarus reset bench, and the Python benches that drive ngspice, Icarus and cocotb (block fits, model, loop, walk, logic and the mux's pulse measurement) |
| rtl/ | the control logic |
| flow/ | the logic's OpenROAD design configuration, constraints and flow bench |
| model/ | the model package: fitted parameters with the typical corner's fit, sampled and time-step loop models, the phase-noise estimator, the logic as a register-level model, the mode cases, measurements |
| signoff/ | the configurations, the locked specification limits and the open list |
| sweeps/ | the crossings configuration |
| tests/ | unit tests, test inputs (tests/cases/) and planted faults (tests/faults/) |
| doc/ | datasheet, logic, noise, layout, design review, crossings, design failures and plots |
| dev/ | the development bench that closes the loop on behavioural blocks (not part of the product) |
