# Gyrex datasheet

Gyrex multiplies a 50 MHz reference by N = 16, 18 or 20 to give 800, 900 or 1000 MHz on a 150 fF clock spine.
The ring core is drawn, and every transistor figure here simulates its extraction (capacitance only) with the
other blocks as schematics. Model figures come from the loop model fitted from those block runs at the same corner,
and noise figures are estimates from simulated sensitivities and device noise.

Every figure table is written by doc/datasheet.py from one signoff run of signoff/gyrex.toml and
signoff/ring_core.toml, named below, so a table is changed by rerunning the script on a new run and never by
hand. A cell that says not run belongs to a bench that no row of that run runs at that corner, and the line under
its table gives the reason. The limit column gives the bounds of the rows of signoff/gyrex.toml and its locked
limits that judge the figure, a block's nominal value where no row judges it, or none. The corners are typical
(tt, 1.2 V, 25 C), slow (ss, 1.14 V, 125 C) and fast (ff, 1.26 V, -40 C).

<!-- datasheet: run -->

Run: the clean-clone CI run of bash .ci/run on 5106521. Verdicts: SIGNOFF OPEN on gyrex and SIGNOFF PASS on ring_core.

<!-- datasheet: end -->

## Ports

The IP is the analog top level (circuits/gyrex_analog.spice) and the control logic (gyrex_control in rtl/),
joined pin for pin: the logic drives enable, preset, divider_reset, the band, the ratio and the two mux selects,
and reads fb and the window flags. The PHY sees the supply, the reference, the register bus and clk_out.

| Port | Block | Direction | Function |
|---|---|---|---|
| vdd, vss | both | supply | 1.2 V, 5% either way |
| ref (clk at the logic) | both | in | 50 MHz reference, also the logic's clock |
| reset_n | logic | in | asynchronous reset, active low |
| bus_write, bus_address[2:0], bus_write_data[15:0] | logic | in | register write, taken on the rising reference edge |
| bus_read_data[15:0] | logic | out | the register at bus_address, combinational |
| clk_out | analog | out | 800, 900 or 1000 MHz into the 150 fF clock spine once locked, or the reference in bypass, low otherwise |
| enable (analog_enable at the logic) | analog | in | starts bias, ring, pump and comparators; low draws no current |
| preset | analog | in | holds vctrl at vmid and steers both pump currents into the dummy branch |
| divider_reset | analog | in | holds the divider loaded with fb low, for the last cycle of every band count too, and lets it go on the edge that releases preset |
| band2, band1, band0 | analog | in | band code, 0 fastest and 7 slowest |
| m3 to m0 | analog | in | divide ratio M of the divider, 8, 9 or 10 (N = 2M), changed only with select_vco low for two cycles and the loop stopped |
| select_vco, select_ref | analog | in | clock mux selects, never high together; select_vco rises only on the edge after locked is set |
| fb | analog | out | divided clock, rising edges aligned to ref in lock |
| outer_high, inner_high, inner_low, outer_low | analog | out | window flags on vcap, resolved on the falling reference edge |
| vctrl, vcap | analog | analog | control voltage and the filter's R-C1 junction, for test only |

The logic's outputs change within 10 ns of the rising reference edge, and its inputs are timed as in doc/logic.md.

## Registers

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | control | 0 enable, 1 powerdown, 2 bypass, 3 recalibrate (write only, self-clearing) | 0 |
| 1 | ratio | 1:0 ratio code, 0 for N = 16, 1 for 18, 2 for 20; a write acts as recalibrate | 2 |
| 2 | band | 3 override, 2:0 code; a write with override set while the loop runs is refused | 0x4 |
| 3 | status | 0 locked, 1 lock_lost, 2 reband_needed, 3 calibration_failed, 4 bad_write (a refused ratio or override), 5 band_valid, 6 outer_low, 7 inner_low, 8 inner_high, 9 outer_high | 0 |
| 4 | band_used | 2:0 code in use | 4 |

The loop runs while enable is set and powerdown is clear. lock_lost, reband_needed, calibration_failed and
bad_write are sticky and are cleared by writing 1 to them. A ratio write of any value above 2 is refused: it sets
bad_write and changes nothing else. band_valid is set by a passing search or by a write to the band register with
override set, and cleared by a ratio write, by recalibrate and at the start of a search, so a failed search leaves
it clear. reband_needed asks the system for a re-band (a write of recalibrate) between refresh windows, because
the logic never re-bands on its own.

## Modes

Every mode is a register write. The sequencer owns the order of the changes that follow, and breaks the clock
mux before it makes: the active select drops on the first reference edge after the write, and the other select
rises, preset and N change, or bias, ring and pump stop, two reference cycles later. select_vco rises only on the
edge after locked is set, so the spine never carries the VCO while the loop pulls in.

| Mode | Writes | What follows |
|---|---|---|
| start | ratio, then control = enable | bias wait of 1 us, preset and search, preset and the divider released on one edge, then acquisition; select_vco rises on the edge after locked |
| ratio change | ratio | taken as recalibrate: from lock, select_vco falls and locked clears at edge 1, and preset, divider_reset and N change at edge 3; band_valid is cleared and the full search runs at the new ratio |
| recalibrate | control = enable, recalibrate | as a ratio change, at the same ratio |
| band override while the loop runs | band = override, code | refused: bad_write set, the band register and the band in use kept, lock held |
| bypass in | control = enable, bypass | select_vco falls at edge 1, select_ref rises at edge 3; the loop stays locked behind the mux |
| bypass out | control = enable | select_ref falls at edge 1, select_vco rises at edge 3 when the loop is locked, else on the edge after locked |
| power-down | control = enable, powerdown | select_vco falls at edge 1, analog_enable at edge 3; the band code and band_valid are kept; clk_out held low |
| wake | control = enable | a valid code is checked by one 36-cycle count and kept when it counts within 2 of 32, else the full search runs |

The logic bench runs these mode cases on the RTL around the time-step model fitted at typical in the same run,
and every case judges the spine from the first select_vco rise. Every half-period must reach 0.465 of
1/(N x 50 MHz), taken as the mean over each fb half-period because the loop model resolves the VCO only at the
divider's edges. The mode cases on the packaged model (tests/test_modes.py) run the same sequences. Times run
from the write.

<!-- datasheet: modes -->

| Case | Typical |
|---|---|
| start at N = 16, 18, 20, locked after (us) | 6.68, 6.68, 6.04 |
| ratio change and recalibrate to N = 16, 18, 20, locked again after (us) | 5.72, 5.72, 5.08 |
| ratio write alone from N = 20 to 16, locked again after (us) | 5.72 |
| wake with the code kept, locked after (us) | 5.24 |
| wake with the full search, locked after (us) | 7.40 |

<!-- datasheet: end -->

## Loop dynamics and start-up (model)

The model bench fits the loop at each corner from its own block runs: the ring's frequency over band, vctrl and
temperature with its loop loads (seven vctrl points from 0.2 to 0.8 vdd, a cubic spline between them), the PFD
and pump's net charge per cycle against the fb delay, the pump current over vctrl, the filter's R, C1 and C2 from
an AC run of loop_filter, the divider's delay and the preset voltage with the real ladder and pump. The sampled
loop gives the open-loop crossover, which is the bandwidth of the specification's rows, and the phase margin read
there, on the bands that the RTL's own search leaves, worst over N = 16, 18 and 20 and over the outer window on
the model's fitted ring. The closed-loop -3 dB bandwidth is higher than the crossover and is not what these rows
hold. On transistors the bandwidth rows are met at the lock points that the search leaves, not over the whole
outer window (below the table). Lock time runs the RTL in cocotb around the time-step model, from the enabling
register write, and the drift rows ramp the time-step model at 10 C/ms from 25 C with the band chosen at 25 C.

<!-- datasheet: model -->

| Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| least open-loop crossover (MHz) | at least 1.2 | 1.995 | 1.350 | 2.510 |
| greatest open-loop crossover (MHz) | at most 5 | 4.566 | 3.520 | 4.917 |
| least phase margin, sampled loop (deg) | at least 50 | 55.4 | 57.2 | 56.7 |
| lock time from enable, longest over N (us) | at most 10 | 4.76 | 5.74 | 4.50 |
| bands left by the search for N = 16, 18, 20 | none | 4, 3, 2 | 2, 1, 0 | 7, 5, 4 |
| slips through the temperature ramps | at most 0 at slow and fast | 0 | 0 | 0 |
| least margin of vctrl inside the outer window (mV) | at least 0 at slow and fast | 297.0 | 285.9 | 306.7 |
| PFD and pump gain near zero delay (uA) | none | 32.15 | 26.35 | 37.96 |
| static offset, fb after ref, from the charge table (ps) | none | -2.8 | 1.2 | -8.7 |
| filter R (kOhm) | none | 14.31 | 16.05 | 12.77 |

<!-- datasheet: end -->

The PFD and pump deliver more than the pump current per unit of delay near zero (doc/failures.md explains the
reset NOR behind it), and the model takes the measured slope. On the model's fitted ring only, the least
crossover sits at the top of the outer window, where the fitted gain falls well below its peak near 0.35 vdd, and
the greatest at that peak with N = 16 at fast. On transistors the ring's gain falls further at the bottom of the
window at typical and fast, well below the fit: the tuning input nears cut-off there, and the fit has no point
between 0.2 and 0.3 vdd and continues straight below 0.2 vdd. The crossover at the bottom of the window is below
1.2 MHz at typical and fast (ring_gain_at_ends on the open list).

## Closed loop (transistors, extracted ring core)

The loop bench (benches/loop.py) fits its own model at the corner's temperature, presets the band nearest 1 GHz
at mid vctrl and starts vctrl where a first short run puts the ring on 1 GHz, with the first reference edge
aimed at the first fb edge. Once the start has settled, one reference period is stretched by 0.4 ns, and the run
ends once the step has decayed. The lock rows, the spur and the power read the last ten reference cycles. The
time-step model runs through the same start and the same stretched period from the transistor run's own first
edge error, and model_agreement compares the two phase-error trajectories after the step, divided by the RMS of
the transistors' own error there. doc/loop_corners.md has every figure that the bench prints.

<!-- datasheet: loop -->

| Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| band | none | 2 | 0 | 4 |
| ring at the fitted lock vctrl (MHz) | none | 1000.2 | 1000.4 | 1000.1 |
| fitted ring gain at the lock vctrl (MHz/V) | none | 854 | 816 | 1070 |
| largest ref to fb edge error, last ten cycles (ps) | at most 50 | 9.1 | 11.6 | 3.1 |
| prescaler edges over those cycles | exactly 100 | 100 | 100 | 100 |
| settled fb after ref offset, last ten cycles (ps) | none | 8.3 | 10.5 | 2.3 |
| first edge pair, fb after ref (ps) | none | 5 | 8 | -0 |
| edge error change over the stretched period (ps) | none | -399.4 | -400.2 | -398.5 |
| step's response left in the last ten cycles (% of the step) | none | 0.61 | 0.95 | 0.74 |
| model against transistors after the step (%) | at most 20 | 10.7 | 8.0 | 13.1 |
| reference spur from vctrl, last ten cycles (dBc) | at most -35 at slow | -72.3 | -73.6 | -71.8 |
| supply power, last ten cycles (mW) | at most 14 at typical | 4.61 | 3.84 | 5.35 |
| transient steps | none | 67339 | 66317 | 68628 |
| fit and transistor runs, wall time (s) | none | 162 | 203 | 183 |
| transistor runs alone, wall time (s) | none | 1347 | 1232 | 1357 |

<!-- datasheet: end -->

## Output clock (transistors)

The buffer bench runs ten mismatch samples at each corner on the band and vctrl that the search leaves, and the
mux bench switches the ring, buffer, clock_mux and prescaler through bypass in, bypass out and power-down near
1 GHz. The second table lists every row whose name starts with mux_, in the words of signoff/gyrex.toml, so the
rows of the mux's synchroniser appear there too.

<!-- datasheet: output -->

| Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| duty cycle at the loaded buffer, worst of 10 mismatch samples (%) | 47 to 53 | 51.30 | 51.15 | 51.27 |
| clk_out 20-80% edge into 150 fF, worst sample (ps) | at most 80 | 45.6 | 67.1 | 32.2 |

<!-- datasheet: end -->

<!-- datasheet: mux -->

| Row | Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|---|
| mux_pulse | shortest clk_out pulse, high or low, from ten VCO cycles before the first select change to the end, over the VCO period (period) | at least 0.465 | 0.4907 | 0.4977 | 0.4873 |
| mux_duty_error | the mux's own duty error at 1 GHz, its output's low time against the tap's high time over 25 cycles (%) | at most 0.5 | 0.2194 | 0.3267 | 0.02468 |
| mux_sync_tau | first synchroniser flop's regeneration time constant, fitted to its delay against the log of the distance to balance (ps) | at most 56 at slow | not run | 46.5 | not run |
| mux_sync_pulse | shortest clk_out pulse, high or low, over the VCO period, with select_vco's drop bisected to the balance point of a falling tap edge (period) | at least 0.465 at slow | not run | 0.4975 | not run |

A cell that says not run was not run because the row mux_sync_tau runs at slow alone and the row mux_sync_pulse runs at slow alone.

<!-- datasheet: end -->

## Oscillator (transistors, extracted ring core)

<!-- datasheet: oscillator -->

| Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| slowest band at 0.2 vdd (MHz) | at most 800 | 418.1 | 367.0 | 479.4 |
| fastest band at 0.8 vdd (MHz) | at least 1000 | 1559.4 | 1222.6 | 1934.3 |
| least overlap of adjacent bands (%) | at least 3 | 77.2 | 52.5 | 101.9 |
| range over codes at mid vctrl (ratio) | at least 1.9 | 1.845 | 1.905 | 1.776 |
| largest step between codes (%) | at most 15 | 11.61 | 12.20 | 10.79 |
| centre code | none | 2 | 0 | 4 |
| gain at the centre code (1/V) | none | 0.873 | 0.668 | 1.073 |
| drift at fixed vctrl (ppm/K) | at most 500 | 443 | 406 | 342 |
| ring and control power (mW) | none | 3.43 | 2.89 | 4.05 |

<!-- datasheet: end -->

The tuning curves at typical are in doc/tuning_typical.png, and doc/layout.md compares the extracted ring with
the bare schematic.

## Phase noise and jitter (estimate)

doc/noise.md describes the estimate and its terms. Jitter is at N = 20, and the walk bench checks the estimator
on a ring walking under injected white noise.

<!-- datasheet: noise -->

| Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| integrated jitter, 10 kHz to 25 MHz (ps rms) | at most 12 at slow; at most 9 at slow, stretch | 5.65 | 6.44 | 4.79 |
| free-running phase noise at 1 MHz (dBc/Hz) | at most -88 at typical, stretch | -89.7 | -89.9 | -89.5 |
| walk bench, measured over predicted diffusion, node | 0.7 to 1.3 at typical | 0.940 | not run | not run |
| walk bench, measured over predicted diffusion, nbias | 0.7 to 1.3 at typical | 1.147 | not run | not run |

A cell that says not run was not run because the walk bench's rows run at typical alone.

<!-- datasheet: end -->

## Ring core layout

signoff/ring_core.toml checks the drawn ring core alone, on Magic's own extraction.

<!-- datasheet: layout -->

| Figure | Value |
|---|---|
| DRC, kit's KLayout deck | no violation |
| LVS against circuits/ring_core.spice | 54 devices and 9 ports match |
| area (um2) | 1371.9 |
| wiring capacitance, all nets (fF) | 139.6 |
| fastest band at 0.8 vdd, ring core alone, typical, slow, fast (MHz) | 1558.8, 1219.9, 1933.2 |

<!-- datasheet: end -->

## Blocks against their budgets (transistors)

Each block bench drives its block through a real source impedance and loads it with its next stage. The offset
bench carries no row, so signoff's run does not run it and its cells say not run.

<!-- datasheet: blocks -->

| Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| bias: start-up from enable (us) | at most 1 | 0.175 | 0.245 | 0.124 |
| bias: supply current with enable low (nA) | at most 100 | 1.7 | 10.9 | 1.8 |
| bias: ipump, iring, iamp, icomp (uA) | 25, 50, 5, 10 nominal | 25.06, 50.02, 5.04, 10.09 | 21.09, 47.00, 5.68, 11.35 | 29.64, 52.50, 4.74, 9.49 |
| bias: ipump times the filter's R, scaled to 1.2 V (V) | 0.3407 to 0.3765 | 0.3586 | 0.3564 | 0.3605 |
| pfd: reset pulse (ps) | 150 to 250 | 195.0 | 237.1 | 159.5 |
| pfd: net width slopes below and above zero skew | none | 1.28, 1.25 | 1.32, 1.30 | 1.27, 1.22 |
| charge_pump: up against down over the outer window (%) | at most 5 | 1.02 | 1.52 | 0.82 |
| charge_pump: Icp at mid vctrl (uA) | 25 nominal | 25.14 | 21.15 | 29.81 |
| charge_pump: replica error, inner window (mV) | at most 10 | 1.58 | 2.15 | 1.25 |
| charge_pump: replica error, outer window (mV) | at most 50 | 2.86 | 3.72 | 2.18 |
| charge_pump: vctrl off vmid in preset with up pulses (mV) | at most 10 | 0.0020 | 0.0012 | 0.0010 |
| pfd and charge_pump: static offset, fb after ref (ps) | none | not run | not run | not run |
| ring_core: 20-80% edge over period | at most 0.25 | 0.191 | 0.183 | 0.202 |
| ring_core: amplitude-error lifetime over period | at most 0.3 | 0.112 | 0.110 | 0.113 |
| prescaler: highest counting frequency (GHz) | at least 2.94 | 5.70 | 4.18 | 7.74 |
| divider: highest counting frequency, M = 8, 9, 10 (GHz) | at least 1.47 | 2.15 | 1.55 | 3.10 |
| divider: clock to out (ps) | none | 328 | 467 | 237 |
| window_comparator: threshold error, worst of 5 mismatch samples (mV) | at most 10 | 5.49 | 5.39 | 5.59 |
| window_comparator: kickback into vcap in a reference cycle, worst sample (fC) | at most 0.5 | 0.163 | 0.185 | 0.180 |

A cell that says not run was not run because no row runs the offset bench.

<!-- datasheet: end -->

## Power-down current (transistors, extracted ring core)

In power-down the logic holds analog_enable low, preset and divider_reset high and both selects low, and keeps the
band code and the ratio, while the reference keeps clocking the PFD, the window comparators and the logic. The
power-down bench (benches/powerdown.py) runs every analog block of circuits/gyrex_analog.spice with those inputs
(band 4, M = 10) and the reference through a driver with 50 ps edges, at fast devices and 1.26 V. The bench sets
the circuit to 125 C itself, where leakage is highest, because the fast corner sits at -40 C, and it fails unless
the circuit ran at 125 C, the reference rose once a period and clk_out, the tap and fb stayed low. The current is
the mean over ten reference cycles after ten, and the quiet current is the mean in the 2 ns before each rising
reference edge, which leaves out the switching that the reference's edges cause. The row powerdown_current holds
the current to 100 uA, the figure that the datasheet guarantees over supply and temperature, since leakage and
switching are both highest at fast devices, 1.26 V and 125 C.

<!-- datasheet: powerdown -->

| Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| every analog block in power-down, 125 C (uA) | at most 100 at fast | not run | not run | 53.7 |
| the same between reference edges (uA) | none | not run | not run | 16.9 |
| prescaler and divider with their clock stopped low, 125 C (uA) | none | 0.084 | 0.014 | 0.451 |
| temperature of the run (C) | 125 | not run | not run | 125.0 |

A cell that says not run was not run because the powerdown bench's rows run at fast alone.

<!-- datasheet: end -->

The figure covers the analog blocks alone. The control logic keeps running on the reference in power-down, and the
flow reports its power only with both clocks at 50 MHz and the inputs toggling, at typical Liberty (next table), so
the logic's share in power-down is not measured and is not included.

## Control logic, routed

The control logic goes through the kit's stock OpenROAD flow (doc/logic.md). The flow bench gives these figures
from the routed block with the flow's own parasitic extraction, and signoff adds the loop bench's power at typical
to the logic's to give the whole IP's power (its goal ip_power_mw).

<!-- datasheet: flow -->

| Figure | Limit | Value |
|---|---|---|
| routing DRC, antenna and unrouted violations | at most 0 | 0 |
| worst setup slack, slow and fast Liberty with a 5% derate (ns) | at least 0 | 3.130 |
| worst hold slack, slow and fast Liberty with a 5% derate (ns) | at least 0 | 0.086 |
| Gray count bits' skew at their sampling flops (ns) | at most 6.53 | 0.111 |
| power at typical Liberty, 50 MHz on clk and fb, inputs toggling in 10% of cycles (mW) | at most 14 | 0.670 |
| cells | none | 1082 |
| core area (um2) | none | 16157 |
| whole IP, analog in lock at 1.0 GHz plus logic, at typical (mW) | at most 14 | 5.28 |

<!-- datasheet: end -->

## Not yet met or not yet measured

signoff/pending lists every open item with its reason. Every row of the specification is met. The ring's range
over codes misses its budget at typical and fast on the drawn ring, the PFD's reset pulse misses at the slow and
cold crossing, and the window comparator's kickback misses at the fast and hot crossing. The large-signal start
from preset is not compared with the model, and the crossings have not been rerun on the loop's phase step. The
static offset of the offset bench is not measured, because that bench stops with the pump's charge not settled.
The prescaler and divider figure with the clock stopped is their supply current alone, from the divider bench's
stopped-clock run, and is not part of the power-down row.
