# Crossings

The sign-off corners pair slow transistors with a hot die, low supply and worst resistors and capacitors, and fast
transistors with a cold die, high supply and best passives. The specification's ranges also allow the crossings
below, so every block bench and the closed loop were run once at each of them before the corners close. The sweep
is not part of CI: the closed loop alone took 15 to 17 minutes a corner on 3006f97, and the whole sweep is 40
runs.

| Corner | Transistors | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 C | worst (wcs) |
| fast_hot | ff | 1.14 V | 125 C | best (bcs) |
| slow_best_passives | ss | 1.14 V | 125 C | best (bcs) |
| fast_worst_passives | ff | 1.26 V | -40 C | worst (wcs) |

## The current design

Every block bench was run again at the four crossings with `make crossings` targets on commit 4685b3c: the
extracted ring core with the other blocks as schematics, and ring_control with its filtered fixed part. The
Makefile runs three at a time. No block has changed since but the loop filter's resistor (14.7 to 14.0 kOhm), so
only the loop was run again, at all four crossings, on commit 3006f97 with the loop model's seven-point ring fit
(`make -j4` of the four build/crossings/loop.*.log targets, four runs at once on the 8-core machine with nothing
else running). A figure in bold misses its row.

| Bench | Row | Limit | slow_cold | fast_hot | slow_best_passives | fast_worst_passives |
|---|---|---|---|---|---|---|
| osc | range_low (MHz) | at most 800 | 319.6 | 560.1 | 473.9 | 355.8 |
| osc | range_high (MHz) | at least 1000 | 1221.7 | 1757.5 | 1360.4 | 1652.1 |
| osc | band_overlap (%) | at least 3 | 74.2 | 60.7 | 46.6 | 108.7 |
| osc | ring_drift (ppm/K) | at most 500 | 406.0 | 481.5 | 269.4 | 335.4 |
| osc | ring_range, code 0 over code 7 | at least 1.9 | 1.913 | **1.747** | **1.744** | 1.947 |
| osc | ring_band_step (%) | at most 15 | 12.56 | 10.23 | 10.19 | 13.24 |
| osc | ring_edge_over_bands (period) | at most 0.25 | 0.183 | 0.239 | 0.200 | 0.249 |
| ring | ring_edge (period) | at most 0.25 | 0.168 | 0.196 | 0.177 | 0.209 |
| ring | ring_lifetime (period) | at most 0.3 | 0.090 | 0.132 | 0.110 | 0.117 |
| buffer | duty_cycle, worst of 10 samples (%) | 47 to 53 | 51.40 | 48.56 | 51.20 | 48.79 |
| buffer | buffer_edge (ps) | at most 80 | 60.4 | 44.0 | 61.8 | 36.6 |
| loop | lock_every_corner (ps) | at most 50 | 15.11 | 8.80 | 4.61 | 15.86 |
| bias | bias_start (us) | at most 1 | 0.293 | 0.193 | 0.220 | 0.152 |
| bias | bias_icp_r (V) | 0.3331 to 0.3681 | **0.3303** | 0.3355 | **0.3280** | **0.3709** |
| bias | bias_icp_r_at_nominal_supply (V) | 0.3331 to 0.3681 | 0.3477 | 0.3532 | 0.3452 | 0.3532 |
| pfd | pfd_reset_short and pfd_reset_long (ps) | 150 to 250 | **268.8** | 162.8 | 230.9 | 171.1 |
| pfd | pfd_dead_zone, pfd_slow_feedback, pfd_fast_feedback | flags set | pass | pass | pass | pass |
| pump | pump_mismatch (%) | at most 5 | 1.23 | 1.40 | 1.80 | 0.82 |
| pump | pump_replica_inner (mV) | at most 10 | 1.77 | 1.72 | 2.25 | 1.19 |
| pump | pump_replica_outer (mV) | at most 50 | 9.37 | 2.63 | 4.13 | 1.97 |
| prescaler | prescaler_counts (GHz) | at least 2.94 | 4.52 | 7.8 | 4.74 | 9.4 |
| divider | divider_counts (GHz) | at least 1.47 | 2.15 | 3.65 | 2.2 | 4.45 |
| divider | divider_counts_at_500mhz, divider_counts_slowly, divider_self_start | flags set | pass | pass | pass | pass |
| comparator | comparator_threshold (mV) | at most 10 | 2.49 | **no value** | 2.59 | **no value** |
| comparator | comparator_kickback (fC) | at most 0.5 | 0.164 | **no value** | 0.287 | **no value** |

The loop runs, at N = 20 from a 0.5 ns phase step after preset, gave these figures on 3006f97 (the model error is
printed by the bench at every corner, but the row judges it only at typical, slow and fast):

| Corner | Band | Ring at vmid | Gain | Edge error, last 10 cycles | Settled offset | Prescaler count | Spur | Power | Steps | Model error | Run time |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 0 | 976.3 MHz | 1.060 /V | 15.11 ps | -7.0 ps | 100 | -68.4 dBc | 3.74 mW | 76,884 | 245.2% | 910 s |
| fast_hot | 4 | 1018.8 MHz | 0.752 /V | 8.80 ps | -8.5 ps | 100 | -76.1 dBc | 4.49 mW | 77,043 | 114.7% | 888 s |
| slow_best_passives | 2 | 979.8 MHz | 0.624 /V | 4.61 ps | 2.1 ps | 100 | -73.3 dBc | 4.49 mW | 76,412 | 10.0% | 889 s |
| fast_worst_passives | 2 | 961.3 MHz | 1.151 /V | 15.86 ps | -11.3 ps | 100 | -64.9 dBc | 4.54 mW | 78,395 | 8.6% | 1018 s |

What changed against the earlier sweeps:

- The loop now locks at every crossing, slow_cold included, within 15.9 ps. At slow_cold the operating points of
  the fit's lock-point run and then of the closed loop itself had failed in gmin, true gmin and source stepping:
  at ss and -40 C the leakage that holds nodes between two off devices (the pfd's reset gate, the pump's
  switches, the window comparator's latches) and the nodes of the divider of that time, a dynamic one, with its clock
  stopped is too small. Since 3006f97 every ring deck and the closed loop put 1 TOhm from every node to ground,
  and the runs that read fb release the divider's reset 10 ns after the ring under a running clock
  (doc/failures.md, Loop at slow_cold).
- The model error at slow_cold (245%) and fast_hot (115%, 176% on 4685b3c) is far over the 20% of the row that
  judges it at typical, slow and fast. These two runs were not analysed further; the agreement itself stays open
  in signoff/pending (model_agreement) and its stimulus is to be replaced by a defined phase step after settling.
- The drift at fast_hot is 481 ppm/K (518 before ring_control's filtered fixed part), inside the 500 row.
- The PFD with its reset pull-down (doc/failures.md, pfd and charge_pump) was rerun at the four crossings on the
  working tree of b088206: the reset pulse reads 265.3 ps at slow_cold, 157.1 at fast_hot, 217.8 at
  slow_best_passives and 182.8 at fast_worst_passives (the last three before a 0.01 um longer MIM), with the
  three flags set. The window comparator with its second stage (doc/failures.md, Window comparator gain ahead of
  the latch) runs to the end at fast_hot on the same tree, with a threshold error of 1.59 mV and 1.09 fC of
  kickback, no mismatch. The other rows of the table are from the runs named above.
- The misses of the ring's range over codes, the PFD's reset pulse at slow_cold, the window comparator at fast_hot
  and fast_worst_passives, and ipump times R with the supply are those of the earlier sweeps, explained below, and
  stay in signoff/pending.

Run times of the block sweep on 4685b3c: bias 4 to 5 s, pfd 198 to 233 s, pump 247 to 284 s, ring 80 to 104 s,
prescaler 55 to 90 s, divider 233 to 381 s, comparator 660 to 744 s, osc 66 to 94 s, buffer with 10 samples 1722
to 2267 s (5 ps steps then; the bench's search takes 20 ps steps since ad5be60), loop 1689 to 2456 s on a loaded
machine. The loop runs on 3006f97 took 888 to 1018 s.

## Clock mux

The clock mux sits between the buffer's tap and its spine driver. Two latches gate the VCO and the reference, each
on its own low phase, and an AOI21 combines them with its output high while both gates are closed, so that clk_out
is held low between the selects and in power-down. select_vco passes three flops on the falling VCO edge before its
latch, the two gates are interlocked, and an rppd and cap_cmim delay on select_vco clears the flops and the VCO
latch once select_vco has stayed low for longer than the synchroniser needs.

Its bench, mux, runs the schematic clock_mux, clock_buffer, prescaler, bias and ring_control with the extracted ring
core at band 1, whose vctrl is searched to within 0.05% of 1 GHz, and puts the reference's rising edges on the
tap's as in lock. The selects change 0.7 ns after a rising reference edge in the sequencer's order: bypass in, two
reference cycles in bypass, bypass out, two cycles in VCO mode, then power-down with enable dropped two cycles
after select_vco. Each corner was run once on commit f552f67 with `signoff sim signoff/gyrex.toml mux --corner
CORNER` (typical, slow, fast) or `signoff sim sweeps/crossings.toml mux --corner CORNER` (the crossings), all seven
at once on the 8-core machine.

| Figure | Limit | typical | slow | fast | slow_cold | fast_hot | slow_best_passives | fast_worst_passives |
|---|---|---|---|---|---|---|---|---|
| mux_pulse, shortest clk_out pulse (period) | at least 0.465 | 0.4905 | 0.4978 | 0.4878 | 0.4953 | 0.4905 | 0.4984 | 0.4884 |
| mux_duty_error (points) | at most 0.5 | 0.214 | 0.288 | 0.063 | 0.325 | 0.322 | 0.292 | 0.022 |
| duty at the tap (%) |  | 50.62 | 49.64 | 51.09 | 49.16 | 51.13 | 49.79 | 51.00 |
| VCO (MHz) | within 1% of 1000 | 999.9 | 999.8 | 1000.1 | 999.9 | 999.9 | 999.9 | 1000.0 |
| vctrl (V) |  | 0.485 | 0.698 | 0.417 | 0.752 | 0.302 | 0.470 | 0.567 |
| 20-80% edge at the tap and at the mux output (ps) |  | 56, 62 | 75, 81 | 47, 49 | 64, 70 | 60, 63 | 73, 81 | 48, 49 |
| mux supply power at 1 GHz (uW) |  | 139 | 122 | 159 | 122 | 131 | 120 | 161 |
| VCO gate closed after select_vco drops (ns) |  | 2.07 | 2.17 | 2.00 | 2.15 | 2.06 | 2.16 | 2.00 |
| vco_enable ahead of the next rising tap edge, closing and opening (ps) |  | 236, 233 | 139, 138 | 299, 304 | 153, 135 | 250, 264 | 146, 146 | 296, 300 |
| clear after select_vco drops (ns) |  | 16.7 | 20.7 | 13.3 | 21.6 | 13.6 | 14.4 | 19.3 |
| run time (s) |  | 129 | 118 | 123 | 119 | 128 | 120 | 127 |

At every corner the shortest pulse is an ordinary VCO half-cycle, as short as those far from any switch. The high
pulses next to each switch, the last before bypass in and before power-down and the first after bypass out, read
0.497 to 0.512 of a period, so no switch shortened a pulse. clk_out stays low from the gate's closing at power-down
to the end of the run, and the ring's last edge comes 37.9 to 40.7 ns after that closing. Runs with the selects
moved to 50 or 100 ps before a rising tap edge stalled in ngspice (doc/failures.md), so the synchroniser's own case
is not in this table. The duty error is largest at
slow_cold and fast_hot, with opposite signs there. With slow transistors the mux's output is low for longer than
the tap is high, and with fast ones for less, and the width of the combining gate's PMOS centres the two.

The buffer bench with the mux in its path (`signoff sim signoff/gyrex.toml buffer --corner typical`, 10 mismatch
samples, schematic blocks with the extracted ring core) gave a duty of 49.90 to 51.17% and an edge of 43.4 to
45.5 ps. It was not run at the other corners.

The sections below record the earlier sweep on the schematic ring.

## How it was run

The configuration sweeps/crossings.toml has the sign-off configuration's library, SPICE options and benches, these
four corners, and a row for each figure at the specification's limit or the block's budget. `make crossings` runs
each bench at each corner as

    signoff sim sweeps/crossings.toml BENCH --corner CORNER -j 1 --out build/crossings/BENCH.CORNER

three runs at a time, block benches first and the loop last, and fails at the end if any run missed a row. Each run
gets its own output folder, because `signoff sim` empties its folder first and names it by configuration and bench
alone. The figures below come from one such sweep on commit d75320c, whose circuits, benches and model are those of
1a8d18b. Every figure is from schematics. The buffer's duty row ran 10 mismatch samples at each corner, and every
other row is nominal.

## Results

A figure in bold misses its row. "No value" means that the run failed before it printed the figure.

| Bench | Row | Limit | slow_cold | fast_hot | slow_best_passives | fast_worst_passives |
|---|---|---|---|---|---|---|
| osc | range_low (MHz) | at most 800 | 374.9 | 653.2 | 551.1 | 411.2 |
| osc | range_high (MHz) | at least 1000 | 1477.8 | 2114.4 | 1653.7 | 1998.4 |
| osc | band_overlap (%) | at least 3 | 63.0 | 51.8 | 37.9 | 100.3 |
| osc | ring_drift (ppm/K) | at most 500 | 415.6 | 496.7 | 248.4 | 382.6 |
| osc | ring_range, code 0 over code 7 | at least 1.9 | 2.072 | **1.877** | **1.898** | 2.077 |
| osc | ring_band_step (%) | at most 15 | 14.73 | 11.88 | 12.14 | **15.08** |
| osc | ring_edge_over_bands (period) | at most 0.25 | 0.182 | 0.234 | 0.200 | 0.241 |
| buffer | duty_cycle, worst of 10 samples (%) | 47 to 53 | **no value** in 4 samples | 48.19 | 51.27 | 48.38 |
| buffer | buffer_edge (ps) | at most 80 | 60.3 | 44.0 | 61.9 | 36.6 |
| loop | lock_every_corner (ps) | at most 50 | **no value** | 39.7 | **95.5** | **85.6** |
| bias | bias_start (us) | at most 1 | 0.293 | 0.193 | 0.220 | 0.152 |
| bias | bias_icp_r (V) | 0.3331 to 0.3681 | **0.3303** | 0.3355 | **0.3280** | **0.3709** |
| bias | bias_icp_r_at_nominal_supply (V) | 0.3331 to 0.3681 | 0.3477 | 0.3532 | 0.3452 | 0.3532 |
| pfd | pfd_reset_short and pfd_reset_long (ps) | 150 to 250 | **269.9** | 165.1 | 235.4 | 171.0 |
| pfd | pfd_dead_zone, pfd_slow_feedback, pfd_fast_feedback | flags set | pass | pass | pass | pass |
| pump | pump_mismatch (%) | at most 5 | 1.16 | 1.30 | 1.49 | 0.92 |
| pump | pump_replica_inner (mV) | at most 10 | 1.77 | 1.72 | 2.25 | 1.19 |
| pump | pump_replica_outer (mV) | at most 50 | 9.37 | 2.63 | 4.14 | 1.97 |
| ring | ring_edge (period) | at most 0.25 | 0.164 | 0.191 | 0.173 | 0.203 |
| ring | ring_lifetime (period) | at most 0.3 | 0.101 | 0.139 | 0.116 | 0.134 |
| prescaler | prescaler_counts (GHz) | at least 2.94 | 4.52 | 7.8 | 4.74 | 9.4 |
| divider | divider_counts (GHz) | at least 1.47 | 2.0 | 3.35 | 2.0 | 4.05 |
| divider | divider_counts_at_500mhz, divider_counts_slowly, divider_self_start | flags set | pass | pass | pass | pass |
| comparator | comparator_threshold (mV) | at most 10 | 2.49 | **no value** | 2.59 | **no value** |
| comparator | comparator_kickback (fC) | at most 0.5 | 0.164 | **no value** | 0.287 | **no value** |

The typical value of ipump times R is 0.35061 V (`signoff sim signoff/gyrex.toml bias --corner typical`), and both
bias rows hold it within 5%. The prescaler's limit is the ring's highest reachable frequency, 2.45 GHz at the fast
corner, plus 20%, and the divider's is half that plus 20%. The crossings reach no higher, since the osc bench's
highest frequency here is 2114 MHz against 2336 MHz at fast.

The loop runs that finished gave these figures.

| Corner | Band | Ring at vmid | Gain | Edge error, last 10 cycles | Prescaler count | Spur | Power | Steps |
|---|---|---|---|---|---|---|---|---|
| fast_hot | 7 | 970.9 MHz | 0.696 /V | 39.7 ps | 100 | -70.3 dBc | 2.21 mW | 77,037 |
| slow_best_passives | 4 | 980.6 MHz | 0.568 /V | 95.5 ps | 100 | -55.7 dBc | 1.97 mW | 76,315 |
| fast_worst_passives | 3 | 1053.4 MHz | 1.100 /V | 85.6 ps | 100 | -49.3 dBc | 2.15 mW | 78,416 |

The machine was shared with other jobs (load average about 10 on 8 cores), so the run times below are longer than
on an idle machine.

| Bench | slow_cold | fast_hot | slow_best_passives | fast_worst_passives |
|---|---|---|---|---|
| bias | 7 s | 8 s | 7 s | 8 s |
| pfd | 282 s | 268 s | 271 s | 282 s |
| pump | 325 s | 273 s | 256 s | 283 s |
| ring | 116 s | 105 s | 105 s | 133 s |
| prescaler | 72 s | 86 s | 62 s | 84 s |
| divider | 152 s | 262 s | 165 s | 309 s |
| comparator | 646 s | 565 s | 611 s | 636 s |
| osc | 85 s | 90 s | 76 s | 89 s |
| buffer, 10 samples and the nominal run | 1195 s | 1435 s | 1382 s | 1491 s |
| loop | 88 s (failed) | 2354 s | 2445 s | 2683 s |

## Misses

**Ring range and band step.** The range over codes falls to 1.877 at fast_hot and 1.898 at slow_best_passives, and
the largest step between adjacent codes rises to 15.08% at fast_worst_passives. Both ranges miss with best
capacitors and the step misses with worst ones. The band capacitors are cap_cmim, which the kit moves by 10% either
way at bcs and wcs, while much of each node's fixed capacitance is transistor capacitance that does not follow, so
the ratio of switched to fixed capacitance moves with the passives against the transistors. With f close to 1/C, a
range of 1.9 needs a switched-to-fixed ratio of at least 0.129 a code and a 15% step allows at most 0.15. That
window is about 16% wide, narrower than the 22% that cap_cmim spans from bcs to wcs. Making more of the fixed node
capacitance cap_cmim would make the ratio track the capacitor corner.

**Closed loop at slow_cold.** The loop bench failed in its ring gain run before any transient. The operating point
of the ring, buffer, prescaler and divider deck diverges to NaN at ss and -40 C, and gmin stepping, source stepping
and the transient start all fail. A copy of that deck converges once the prescaler and divider are removed, yet
fails with either one alone on the tap. The prescaler alone converges with any DC clock level, and neither a
nodeset on the ring, nor gmin = 1e-10, nor tighter tolerances helped. The loop is therefore not shown at slow_cold.
The bench needs a start that avoids this operating point, for example a supply ramp from zero.

**Buffer duty at slow_cold.** Four of the ten mismatch samples (2, 4, 8 and 9) gave no value, because the operating
point with the ring held by `.ic v(ring_out)=0` failed at one or more of the bench's vctrl points, which lay
between 0.57 and 0.84 V. Sample 4 rerun on its own fails at 0.741 V as in the sweep, and converges at the same
point without the `.ic`, with the ring running. The six samples that finished read 50.4 to 52.1% and the nominal
run 51.2%, all within 47 to 53%. The bench also carries on after a failed search run instead of stopping there, and
it should stop at the first failure.

**Closed loop at slow_best_passives and fast_worst_passives.** The edge error is 95.5 and 85.6 ps over the last ten
cycles, with the right prescaler count, so neither loop slipped. Both are still settling at 1.5 us. Over the last
240 ns the phase error falls from -108 to -60 ps at slow_best_passives and from -99 to -60 ps at
fast_worst_passives, a decay with a time constant of 400 to 480 ns, of the order of the filter's zero (R times C1
is about 340 ns at typical). The preset band's ring at vmid is 1.9% and 5.3% away from 1 GHz there, against 0.15%
at typical, so the loop first pulls in a frequency step and is left with a long tail. The gain is also the lowest
of these runs at slow_best_passives (0.568 per volt) and the highest at fast_worst_passives (1.10 per volt). A run
of about 1.8 us, or a preset voltage nearer the lock point, would put both under 50 ps if the decay continues.
fast_hot passes at 39.7 ps but is still drifting slowly at -37 ps, so part of its error may be a static offset at
125 C.

**PFD reset pulse at slow_cold.** The pulse is 269.9 ps against 250 ps, a miss already on the open list. Three
gates in the reset loop set most of the pulse and are slowest at ss and -40 C. At slow_best_passives, with the same
transistors at 125 C, it is 235.4 ps.

**Window comparator at fast_hot.** The inner_high flag toggled more than once on its rising ramp, so the bench
stopped and the threshold and kickback rows have no value. A rerun of the fast_hot deck shows a runt of 160 ps at
full swing on inner_high right after the falling clk edge at 2695 ns, where vcap sits only 0.47 mV below the
threshold (2.5 mV at the preamplifier's output). The latch resolves slowly there (x1 dips to 0.49 V before it
recovers), and the set-reset hold latch follows y1 before the latch has settled. The flag goes high for good one
cycle later, so the threshold itself is right. The same deck with method=gear in place of trap toggles at the same
edges (2695.5 and 2715.5 ns), so the runt comes from the circuit and not from the integration method. The hold
latch should take the decision only after the latch has resolved, or be gated by a delayed clock.

**Window comparator at fast_worst_passives.** The transient stopped at 8.015 us with a time step too small at
xbias.disable, after inner_high had also toggled twice on its rising ramp. The same deck with method=gear runs to
the end without either fault, with a threshold error of 1.48 mV and a kickback of 0.154 fC, so both are trapezoidal
artefacts at this corner. The rows have no value in the sweep, since it runs with trap.

**ipump times R.** The pump current is set by a fraction of vdd across rppd, so ipump times R scales with the
supply. It moves by 5.8%, 6.5% and 5.8% from typical at slow_cold, slow_best_passives and fast_worst_passives.
Scaled to 1.2 V it stays within 1.6% of typical at every crossing. The budget does not say whether the supply's
share counts.

## Not covered

The comparator's threshold row was run without mismatch, although its budget holds it with mismatch. The spur and
power rows are judged at the slow and typical corners alone, so they are printed here and not held. No block is
drawn yet, so nothing here is extracted.

## Since the sweep

Three blocks changed after this sweep, and the sweep has not been rerun on them. The charge pump's steering switches
were halved and their drive made make-before-break, the divider drives fb through a buffer, and the ring's starving
devices were made 10% narrower so that the slowest band calibrates N = 16 at fast. The loop, pump, pfd, divider,
osc, ring and buffer figures above therefore describe the earlier design, and every miss listed here stays open.
