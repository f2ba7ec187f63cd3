# Gyrex datasheet

Gyrex multiplies a 50 MHz reference by N = 16, 18 or 20 to give 800, 900 or 1000 MHz on a 150 fF clock spine.
Transistor figures here are schematic figures, since no block is drawn yet, and model figures come from the loop
model fitted from schematic block runs at the same corner. Each figure names the run that made it. Unless a row
says otherwise, the run is the clean-clone CI run of commit 4fe0cf4 (`bash .ci/run`, which runs
`signoff run signoff/gyrex.toml` whole), and `make bench-NAME` is `signoff sim signoff/gyrex.toml NAME --corner
typical`. The closed-loop figures come from later loop runs, as that section says.

## Ports of the analog top level

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V, 5% either way |
| enable | in | starts bias, ring and comparators; low draws no current |
| ref | in | 50 MHz reference |
| preset | in | holds vctrl at vmid and steers both pump currents into the dummy branch |
| divider_reset | in | holds the divider loaded with fb low |
| band2, band1, band0 | in | band code, 0 fastest and 7 slowest |
| m3 to m0 | in | divide ratio M of the divider, 8, 9 or 10 (N = 2M) |
| clk_out | out | clock into the 150 fF spine |
| fb | out | divided clock, rising edges aligned to ref in lock |
| vctrl, vcap | analog | control voltage and the filter's R-C1 junction |
| outer_high, inner_high, inner_low, outer_low | out | window flags on vcap, sampled on the falling reference edge |

The control logic (gyrex_control in rtl/) drives enable, preset, divider_reset, the band and the ratio, and reads
fb and the window flags. Its ports, register map and sequences are in doc/logic.md.

## Loop dynamics and start-up (model)

The model bench fits the loop at each corner from its own block runs: the ring's frequency over band, vctrl and
temperature with its loop loads, the PFD and pump's net charge per cycle against the fb delay, the pump current
over vctrl, the filter's R, C1 and C2 from an AC run of loop_filter, the divider's delay and the preset voltage
with the real ladder and pump. The sampled loop gives the bandwidth and margin on the bands that the RTL's own
search leaves, worst over N = 16, 18 and 20 and over the outer window. Lock time runs the RTL in cocotb around the
time-step model, from the enabling register write, and the drift rows ramp the time-step model at 10 C/ms from
25 C with the band chosen at 25 C.

| Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| least bandwidth (MHz) | at least 1.2 | 1.99 | 1.23 | 2.68 |
| greatest bandwidth (MHz) | at most 5 | 3.91 | 3.03 | 4.76 |
| least phase margin, sampled loop (deg) | at least 50 | 57.9 | 59.4 | 57.0 |
| lock time from enable, longest over N (us) | at most 10 | 4.64 | 4.64 | 4.56 |
| bands left by the search for N = 16, 18, 20 | none | 5, 4, 3 | 3, 2, 1 | 7, 6, 5 |
| slips through the temperature ramps | 0 at slow and fast | 0 | 0 | 0 |
| least margin of vctrl inside the outer window (mV) | at least 0 at slow and fast | 308.9 | 291.0 | 306.5 |
| PFD and pump gain near zero delay (uA) | none | 31.98 | 24.06 | 39.04 |
| static offset, fb after ref, from the charge table (ps) | none | -6.2 | -4.8 | -10.6 |
| filter R (kOhm) | 14.7 nominal | 14.70 | 16.49 | 13.12 |

The PFD and pump deliver about 1.25 times the pump current per unit of delay near zero at typical and fast
(doc/failures.md explains the reset NOR behind it), and the model takes the measured slope. The least bandwidth
sits at the top of the outer window at slow, where the ring's gain falls to about half its mid value.

## Closed loop (schematic)

The loop bench (model/loop.py) presets the band nearest 1 GHz at mid vctrl, starts vctrl where preset leaves it at
the fitted lock voltage, and closes the loop at N = 20 from a phase error for 1.5 us. The figures are from
`signoff sim signoff/gyrex.toml loop --corner CORNER` on commit 2ae0047, with the model error and the
settled offset computed by the final bench's code from those runs' waveforms and fits. The first fb edge lands about 0.5 to 2 ns after the first reference edge, because the
divider's first count after reset depends on the prescaler's phase. The same bench starts the time-step model from
that first edge error and compares the two phase-error trajectories from the release of preset to the end.

| Corner | Band | Ring at vmid | Gain | Edge error, last 10 cycles | Settled offset | Model error | Spur | Power | Steps |
|---|---|---|---|---|---|---|---|---|---|
| typical | 3 | 995.7 MHz | 0.873 /V | 13.6 ps | -7.5 ps | 11.4% | -64.4 dBc | 2.01 mW | 77,335 |
| slow | 1 | 1031.7 MHz | 0.668 /V | 17.8 ps | -7.4 ps | 53.7% | -64.7 dBc | 1.71 mW | 76,186 |
| fast | 5 | 1001.7 MHz | 1.039 /V | 7.1 ps | -7.1 ps | 27.4% | -73.0 dBc | 2.36 mW | 78,654 |

The prescaler counted exactly 100 edges over the last ten reference cycles at every corner. The lock transient at
typical is in doc/lock_typical.png, drawn by doc/plots.py from the typical run of this CI run.

Duty cycle at the loaded buffer over 10 mismatch samples (buffer bench): worst sample 49.0 | 51.6 | 48.3 at
typical, slow and fast.

## Oscillator (schematic)

| Corner | Slowest band at 0.2 vdd | Fastest band at 0.8 vdd | Least overlap | Range over codes | Largest step | Gain at the centre code | Drift at fixed vctrl | Ring power |
|---|---|---|---|---|---|---|---|---|
| typical | 435.7 MHz | 1743.9 MHz | 72.3% | 1.995 | 13.75% | 0.853 /V (code 3) | 483 ppm/K | 1.02 mW |
| slow | 384.8 MHz | 1379.6 MHz | 47.3% | 2.078 | 14.61% | 0.655 /V (code 1) | 460 ppm/K | 0.82 mW |
| fast | 495.8 MHz | 2146.7 MHz | 98.9% | 1.901 | 12.61% | 1.042 /V (code 5) | 385 ppm/K | 1.27 mW |

The tuning curves at typical are in doc/tuning_typical.png.

## Blocks at typical against their budgets

| Block | Figure | Value | Budget | Run |
|---|---|---|---|---|
| bias | start-up from enable | 0.175 us | 1 us | make bench-bias, first-cut blocks |
| bias | ipump, iring, iamp, icomp | 25.06, 50.03, 5.04, 10.09 uA | 25, 50, 5, 10 | make bench-bias, first-cut blocks |
| bias | ipump times the filter's first-cut R | 0.351 V | within 5% of typical | make bench-bias, first-cut blocks |
| pfd | reset pulse | 196.3 ps | 150 to 250 ps | make bench-pfd on the new pump |
| pfd | slopes near zero offset | 1.25, 1.22, 1.23 | none | make bench-pfd on the new pump |
| charge_pump | up/down mismatch over the outer window | 1.02% | 5% | make bench-pump on the new pump |
| charge_pump | Icp | 25.15 uA | 25 uA | make bench-pump on the new pump |
| charge_pump | replica error, inner and outer window | 1.58, 2.86 mV | 10, 50 mV | make bench-pump on the new pump |
| pfd, charge_pump | static offset, fb after ref | -2.0 ps | none | make bench-offset on the new pump and divider |
| pfd, charge_pump | net charge at zero skew | 0.066 fC | none | make bench-offset on the new pump and divider |
| ring_core | 20-80% edge over period | 0.185 | 0.25 | make bench-ring, first-cut blocks |
| ring_core | amplitude-error lifetime over period | 0.121 | 0.3 | make bench-ring, first-cut blocks |
| prescaler | highest counting frequency | 6.76 GHz | ring's highest plus 20% (2.9 GHz at fast) | make bench-prescaler, first-cut blocks |
| divider | highest counting frequency, M = 8, 9, 10 | 3.1 GHz | prescaler's highest plus 20% | make bench-divider on the buffered fb |
| divider | clock to out | 257 ps | none | make bench-divider on the buffered fb |

The block benches carry no row, so signoff's CI run does not run them, and each figure here names its own run.
Runs on the first-cut blocks predate the new pump switches, the buffered fb, the narrower starving devices and
the longer filter resistor. The ring's edge over the period in the CI run's osc bench is 0.221 at typical, 0.207
at slow and 0.237 at fast, against 0.25.

The ring's highest reachable frequency was 2.45 GHz at fast (code 0, vctrl at vdd) in a development run of the
first ring, which is not among the benches, so the prescaler needs 2.9 GHz and the divider 1.5 GHz.

## Not yet met or not yet measured

signoff/pending lists every open item with its reason. Among the block budgets, the PFD's reset pulse runs long at
the slow corner, the ring's gain falls at the top of the outer window at slow, and the loop run takes longer than
its 15-minute target. The crossings in doc/crossings.md ran on the design before the last pump, divider and ring
changes and left several misses open. The phase-noise estimator, the layout, the clock mux and the logic's flow
are not built yet.
