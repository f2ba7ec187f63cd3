# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are schematic unless stated.

## bias

- Reference cascodes fell into triode at 125 C with one shared cascode bias, which put ipump times R 3.4% and
  iring 3% high at fast and hot. Each line now biases its own cascodes with a replica finger over an rppd drop,
  and the bottom fingers are strong-inversion 0.5u/4u devices.
- The PMOS-input amplifiers had 9 mV (pump) and 17 mV (CTAT) of systematic offset from unequal load Vds. The pump
  amplifier now has NMOS inputs with PMOS loads at the pass device's current density, and the CTAT cell is a
  follower loop.
- The pump amplifier had 37 degrees of phase margin because a 40 um2 input pair loaded pump_sense. The inputs are
  now 4 um2 at half the tail current, with a 0.5 pF and 10 kOhm zero.
- In the bench, trapezoidal ringing on the large gates read as 2.7 uA of off current after disable. The bench uses
  xmu=0.49 and averages the off current.

## ring_core and ring_control

- Switching inverters at twice the minimum length topped out near 1.8 GHz unstarved at typical, too slow for light
  starving. The switching devices are at minimum length and the starving devices at twice the minimum.
- A single degenerated tuning NMOS drifted +800 ppm/K at fixed iring through its Vgs. The tuning part is now a
  degenerated pair referenced to vdd/2, whose even split at mid vctrl does not depend on Vgs.
- The tuning NMOS ran out of headroom above 0.7 vdd into a 4u/0.5u PMOS diode. The diode is now 32u/0.26u and the
  input device wider.
- Disabling ring_control pulled the bias's iring sink to 0 V, and its 5 ns recovery skewed the measured
  frequencies. The osc bench keeps the control enabled and releases only the core's hold.
- While disabled, the dummy inputs sat at mid-rail and drew 10 to 20 uA. Node a is now held high and node b low.
- The ratio of band capacitance to node capacitance moved about 1.2 times over the corners, which left almost no
  room between a range of 1.9 and a 15% step. A fixed 10 fF cap_cmim per node and small switches fixed the three
  corners; the fast and hot crossing at 1.14 V still reads a range of 1.88.
- At fast the rising edge took 0.25 of the period. The PMOS starving devices are now 7 times the pbias diode.

## pfd and charge_pump

- The PFD oscillated while both clocks were high, and at fb = 0.1 fref dn read 37%. Reset cleared the output
  latch directly and was released before the master latch had cleared. Reset now clears both latch nodes and the
  output follows.
- The reset pulse was 256.4 ps at slow and 149.9 ps at fast (pfd bench on the schematic, working tree of b088206).
  That is a ratio of 1.71 against the budget's 1.67. The kit's passives cannot carry the pulse alone, because at
  the slow and fast corners the rppd and cap_cmim move with the transistors. rppd's sheet resistance is 286 and
  234 Ohm against 260, with 170 ppm/K on top, and the MIM is 1.1 and 0.9 times its typical value. So RC alone
  spreads 1.23 to 0.80 times, a ratio of 1.54. The gates in the loop spread 1.37 to 0.72 times (1.50 at slow_cold).
  Any mix of the two stays between 1.54 and 1.9, so the spread had to come down through something that moves the
  other way.
- A small NMOS (0.15/0.35 um, gate at vdd) now pulls rst down against the rppd. It draws 44 uA at typical, 25 uA at
  slow and 69 uA at fast (DC operating point with rst at 0.75 vdd). rst therefore peaks at 0.67 vdd at fast and
  0.77 vdd at slow, and the clear gates take longer at fast. The rppd is 3.1 kOhm (0.5/5.8 um) and the MIM is the
  smallest the rules allow (1.14/1.15 um). The pulse is now 195.0 ps at typical, 237.1 ps at slow and 159.5 ps at
  fast, a ratio of 1.49 (pfd bench on the working tree of b088206). The NMOS draws current only while rst is high,
  which comes to under 1 uW with a 20 ns reference period.
- The slow and cold crossing still reads 265.3 ps (it was 270). At that crossing the clear gates' threshold is
  highest and rst stops short of the rail, so the clear path takes 1.53 times its typical delay, against 1.23 at
  slow. It stays open.
- Attempts that did not land, all on the working tree of b088206. Figures marked "aligned case" come from the pfd
  bench cut down to its aligned case and run with ngspice outside signoff, on the schematic at the corner's models,
  supply and temperature. On the same netlist they read within about 0.1 ps of the full bench.
  1. A NAND of the two slave nodes, the RC on its falling edge and an inverter as the threshold. With a PMOS pulling
     against the ramp the pulse was 413.0 ps at typical, 558.8 at slow, 305.5 at fast and 589.0 at slow_cold, and
     without it 330.0, 447.0, 242.8 and 468.9 ps (aligned case). The slave node is driven through the pass gate,
     and with the NAND on it the node took about 400 ps to rise.
  2. The existing loop with an NMOS of 0.15/0.5 um on rst gave 218.0 ps at typical, 275.5 at slow, 171.6 at fast
     and 302.2 at slow_cold (aligned case). The ratio over slow and fast came down to 1.61, but slow_cold moved up,
     and with the rppd at 5 um the pulse was too long.
  3. The RC into a 2/1 um inverter and a 6/3 um driver for rst, with no pull-down, gave 223.4 ps at typical, 316.9
     at slow and 160.4 at fast (aligned case), a ratio of 1.98. The inverters switch on the slow ramp and took 72 to
     139 ps between them. With a 0.6/0.13 um pull-down the pulse was 415.0, 490.9, 349.2 and 573.6 ps at typical,
     slow, fast and slow_cold.
  4. A sense inverter on rst and a PMOS that shorts the rppd once it trips. With the pull-down this gave 218.6 ps at
     typical, 265.1 at slow, 178.9 at fast and 297.0 at slow_cold, and without it 185.1, 236.2, 144.7 and 248.2 ps
     (aligned case). rst carries about 25 fF of clear gates, so the sense inverter switched too slowly to snap rst
     to the rail, and the clear path stayed as long as before.
  5. The NOR's PMOS stack at 12 um with the pull-down and a 6 um rppd gave 196.4 ps at typical, 236.5 at slow,
     161.8 at fast and 265.2 at slow_cold (pfd bench). The extra load on qb raised the pfd's slope near zero from
     1.25 to 1.35 at typical and its delay by 10 ps, so the stack stays at 8 um.
  6. Wider clear devices (8 um on the slave, 2 or 3 um on the master), an NMOS that also clears masterfb, and
     narrower clear devices with a longer rppd each left slow_cold at 1.36 to 1.38 times typical (aligned case).
- The PFD's gain near zero offset is 1.2 to 1.3 rather than 1. The flip-flops account for about 1.13 and the
  output stage for the rest. Not found yet; the model is to use the slopes that the pfd bench prints.
- The down current drifted 10% against up over the outer window, because the NMOS source loses output resistance
  at low drain voltage even at 4 um with a cascode. A quarter-scale replica branch and a matching amplifier now
  trim the down sources until the replica's midpoint sits at vctrl.
- The replica amplifier's crossover was only about 2 MHz, because a 192/4 um driver put 5 pF on its first stage.
  The driver is now 48/1 um, with a 2 pF hold capacitor on the dummy node.
- The replica error reached 30 mV at 0.2 vdd, and preset settled slowly at the slow and cold crossing, from the
  level-shift followers' Vgs and a weak preset switch at mid-rail. The followers are 16/1 um and the preset
  switch 8/16 um.

## prescaler and divider

- The first divider counted 8 as 6 at 1.6 GHz typical. Its load select came through three gates after the flops
  and its pass-gate chains hung on the slaves' storage nodes. The next design used clocked-inverter inputs, a load
  gate fed straight from the flop outputs and output inverters on both senses of every flop.
- That divider had 132 transistors, which alone took about a fifth of the closed-loop run's time. It was
  rebuilt with 65 transistors, a twisted ring of five TSPC flip-flops, and counts to 2.85 GHz at typical (make
  bench-divider).
- With a plain output inverter the new divider's flop outputs floated until the first clock edge after power-up,
  and at fast out sat near mid-rail and read as a false first edge. out is now NOR(ring3, reset), so reset holds
  it low without a clock.
- In a twisted ring built only from inverting TSPC gates, the state with all flop outputs equal flips to its
  complement every cycle, so M = 10 could run a 2-cycle loop from power-up. The gate into bit 3 now takes bits 3
  and 1 in true sense and clears a lone set bit.
- In the divider bench, ngspice's vector(3) gave 0, 1, 2 rather than zeros, so the run meant for M = 9 loaded 11.
  The bench now writes vector(3) * 0.
- At slow and cold, counting clock edges from the start picked up a power-up glitch and read a 1050 ps clock
  edge. The bench now measures after a delay.

## Closed loop

- The first transistor loop ran away to the top of the tuning range. The PFD then in use re-set its up flip-flop
  after reset whenever ref was still high, and with the divider's 1.7 ns fb pulses up stayed on for most of every
  cycle. The PFD fix above cured it; the loop locked at typical with 21 ps of edge error.
- A later run at typical read 105 ps. The bench had been clocking the reference while the divider was held in
  reset, so the PFD held up; when the divider's first fb edge came 1.5 ns ahead of a reference edge it cleared that
  stale state and the PFD paired the next reference edge with the following fb, an 18.5 ns lag, and the loop
  slipped before it settled. The reference now stays low until the divider is released, and its first edge is
  placed by the divider's latency from reset, which the bench measures at the corner.
- The loop bench's ring gain run measured 20 periods between the 10th and 30th rising edges in 50 ns, which failed
  at slow where code 7 at mid vctrl runs below 600 MHz. It now measures 12 periods from the 6th edge.
- The closed loop took about 26 minutes on one core at 77,400 steps, against a target of 15. The cost is close to
  proportional to the device count (about 560 devices with the 132-transistor divider). With the 65-transistor
  divider it takes 21 to 23 minutes. The window comparator (139 transistors and 28 resistors) is the next to
  slim. Open.

## Loop model

- The first time-step loop took about 123 us a reference period, because each ring lookup built a PCHIP
  interpolant afresh. A 10 ms temperature ramp is 500,000 periods, so the model now keeps one table per band and
  blends its two temperature rows by a share, rebuilt only when the band or temperature changes.
- The ring's cycles were first integrated with a three-point quadratic over each piece, which put fb edges up to
  1.6 ps off during acquisition after a large pump pulse. Near lock the model now integrates a second-order series
  of the ring about vctrl exactly, and elsewhere it corrects the edge once on the Gauss integral. The first gate
  for the series used the exponential's whole swing, so it never applied during pump pulses. It now uses the swing
  reached within the piece.
- With a negative fb offset, edges were reported before the start of the period that carried them. They are now
  taken from the pending list, which the divider's delay makes known in time.
- At 200 times the specified ramp rate the end-of-period vctrl trails the lock voltage by about 2 mV, from the pump
  current through R. The model's ramp tests run at 5e5 C/s and allow 1 mV.

## Static phase offset

- The closed loop settled with fb about 29 ps early at typical and 40 ps at slow. Two circuit faults of opposite
  sign made it, found with the offset bench (benches/offset.sp), which splits the net charge of a reference cycle
  into up, down, switch and kickback parts with zero-volt ammeters.
- The divider's output NOR drove fb directly, with a 131 ps edge against 32 ps on the reference, and the PFD
  answered the slow edge about 50 ps late, so the loop locked with fb early. The divider now drives fb through an
  inverter pair sized like the reference driver.
- The pump's NAND and NOR switch drives crossed at 0.75 V and 0.44 V, so both switches of a pair were off for a
  moment, the source charged its own node and that charge went to the wrong side. With the 8u and 4u switches'
  channel charge the up side lost about 0.7 fC a cycle more than the down side. The switches are halved and the
  four drive gates are sized so that each pair makes before it breaks. The offset bench now reads -2.0, -1.8 and
  -4.2 ps at typical, slow and fast, and the typical loop run -2.95 ps.
- The offset bench first came out of its operating point with up held at slow, which put 115 fC on vctrl. Preset
  now holds until 2 ns after the first edges, and cycles 4 and 5 are measured.
- New buffer devices in the divider clashed with existing instance names, and ngspice refused the netlist. They
  are named xp_out1 and so on.
- The PFD's gain of 1.2 to 1.3 near zero comes from the reset NOR. The source of its lower PMOS sits on the stack
  midpoint, which goes to vdd once up has fired, so the fb-to-dn delay moves by 11 ps over 40 ps of skew. Buffered
  NOR inputs bring the slope to 1.0 to 1.15, but add two gates to a reset loop that is already long at slow, so the
  model takes the measured slope instead.

## Loop model fits

- The old ring-gain run left out the top level's wire loads and read the ring 1.4% fast against the closed loop.
  Every ring deck of the fit is now cut from the top level's instances and loads, and the fit's ring reaches 1 GHz
  at 0.622 V at typical, where the loop settles.
- Short ring runs read fast because the ring's bias settles with a time constant near 1 ns after the hold is
  released. The fit measures one period after 2 ns and scales the table by a long run at the lock point.
- At ss and -40 C no operating point was found for the ring chain by gmin stepping, source stepping or the
  transient start. Each temperature run now starts from a DC temperature sweep from the corner's temperature. With
  the harder-starved ring that sweep failed at -30 C on the bias's start-up, in 33 C and then in 10 C steps, until
  the DC iteration limits were raised to 500.
- With sharp bench-inverter edges on fb the detector fit read a static offset of +19, +55 and +15 ps, because the
  PFD answers the divider's slower edge later. The fit's fb now comes from a source shaped like the divider's edge.
- The detector fit changed the delay every cycle and ran with the default tolerances and 1 ns steps. Its points
  scattered by up to 0.5 fC, and the slope near zero came out anywhere from negative to three times the pump
  current, which made the sampled loop fail at slow. Each delay is now held for two cycles and the last is kept,
  at reltol 1e-4 and steps of at most 100 ps, and the table is smooth.
- KLU reported "out of memory" with the kit's compiled models and is not used.
- In the clean-clone CI run on 76f9064 the planted fault filter_resistor_length was not caught: in the faulted
  copy at slow, the fit's temperature sweep of the ring (125 C down to -40 C in 10 C steps) lost its operating point
  near -20 C, in the bias's start-up node, and the model bench printed no figure. The same deck converged with 2.5 C
  steps, in 8 s where the failing one spent 114 s in gmin and source stepping. The sweep now steps 2.5 C and runs
  once more at a quarter of that if it still fails. The unfaulted benches had converged with the same 10 C steps,
  so convergence there depends on small changes to the circuit.

## Control logic

- The cocotb bench first could not replay fb edges that fall before the current reference edge with a negative
  fb offset. The time-step model now reports each edge in the period where the logic sees it, and the bench adds
  its cycle-to-cycle offset as a delay on top of a fixed model offset.
- The bench nudged fb edges that land exactly on a clock edge by 1 ps using absolute time, which went wrong once a
  case started its clock at an unaligned time. It now works relative to the current clock edge.
- In the ratio change case the old lock, still high just after the write, was taken as the new one. Lock is now
  timed from the first rise of locked after it was seen low.
- Yosys's own SystemVerilog reader refused a function with a return in the sequencer, so it is written inline.
- lock_vctrl extrapolated the ring table far outside the window (0.06 V). It now searches the outer window only.

## Band plan and loop bandwidth over the corners

- At fast the slowest band ran at 954 MHz at mid vctrl, so the band search for N = 16 counted 38 and calibration
  failed. The ring's starving devices are now 10% narrower (xs*_ps 25u, xs*_ns 10.8u), which puts code 7 at
  861 MHz at mid vctrl at fast while code 0 still runs at 1179 MHz at slow.
- The least loop bandwidth at slow was 1.08 MHz against 1.2, at N = 20 with vctrl at the top of the outer window,
  where the ring's gain falls to about half its mid value. Records of the attempts at slow (model bench):
  1. the design as it stood: 1.079 MHz;
  2. the tuning pair's sinks 25% wider with a 20% shorter degeneration resistor, for a wider linear range:
     1.086 MHz, so the pair's own range is not what limits;
  3. the ring starved 10% harder (the band-plan fix above): 1.137 MHz;
  4. with 3, the tuning PMOS diode and mirror doubled for headroom at the top of the window: 1.189 MHz;
  5. with 4, the filter resistor 5% longer (14.7 kOhm), since the greatest bandwidth at fast had fallen to
     4.5 MHz and left room to scale the loop up: 1.231 MHz at slow and 4.77 MHz at fast, both met, in a
     development run of the model bench at each corner. The margin at slow is 2.6%.

## Crossings (earlier design, doc/crossings.md)

- At ss and -40 C the loop bench's ring-gain deck found no operating point with the prescaler or divider on the
  tap, so the loop gave no figure at slow and cold. Not fixed yet. The fit's decks now carry raised DC iteration
  limits, which may serve here too, and a supply ramp from zero is the other way to start.
- At both passive crossings the loop was still settling at 1.5 us (95.5 and 85.6 ps), because the preset band sat
  2 to 5% off 1 GHz. Not fixed yet; a preset nearer the lock point or a longer run would show it.
- The buffer bench's ring hold (.ic at 0 V) stopped the operating point in four mismatch samples at slow and cold.
  Not fixed yet.
- The window comparator's hold latch follows an unresolved latch at fast and hot and puts a 160 ps runt on
  inner_high. Not fixed yet; the hold latch is to take the decision only after the latch has resolved.
- The ring's range over codes fell to 1.877 and its largest band step rose to 15.08% where the passives move
  against the transistors, since only the cap_cmim part of each node follows the capacitor corner. Not fixed yet;
  more of the fixed node capacitance as cap_cmim would make the ratio track.

## Loop bench start

- With the harder-starved ring the band nearest 1 GHz at slow (code 1) runs 3.2% fast at vmid. The loop bench
  preset vctrl to vmid, so the run began with a 3% frequency step, and the clean-clone CI run of 4fe0cf4 read
  136 ps of edge error at slow, still settling with the filter zero's time constant at the end of the 1.5 us run.
  The bench now starts vctrl and vcap where preset's pull towards vmid, with the fitted time constant, leaves them
  at the fitted lock voltage of the chosen band when preset lets go, and the model comparison starts the time-step
  model from the transistor run's own vctrl at the divider's release.
- Model agreement from the new start, recorded attempts at slow on the same transistor run (signoff sim loop on
  2ae0047, the comparison recomputed from its waveform):
  1. vmid start as before (clean-clone CI run of 4fe0cf4): 13.7% at slow and 13.0% at typical, and no figure at
     fast, where the first fb edge came 417 ps early and the bench refused it. The model also took the reference
     edges of its settling periods as real ones, which paired its first fb with a stale edge; held off the
     reference as the bench holds it, the same waveforms give 1.7, 8.2 and 10.1%.
  2. from the lock-voltage start with vctrl and vcap both set to the transistors' vctrl at the release: 440%, since
     preset holds vctrl near vmid while vcap on C1 carries the start.
  3. vcap from the start and vctrl held by preset: 54%. The transistor run keeps a slow tail from -71 to -15 ps
     over 1 us, because the fit places the lock point 3 mV above the transistors' (0.2% of ring frequency), and the
     model, started at its own lock point, has none. Open, on the pending list.
- On the extracted ring the loop bench at typical read 72.9% (signoff sim loop on dcea33e). Offline, on that run's
  waveform and fit: the tails agree within 1 to 2 ps from the 15th cycle on, but the model corrects the 371 ps
  start about 30% harder in the first pulses. The transistors' error goes 371, 171, 44, -32, -69 and -82 ps, the
  model's 371, 110, -93, -162, -169 and -153 ps, and that undershoot sets most of the RMS difference. In the first
  cycle, still under preset, the model's fb gains 261 ps on the reference against the transistors' 200 ps, so the
  fitted ring at the preset voltage runs about 0.3% faster than the ring in the loop. In the second, the first pump
  pulse after preset moves the model 76 ps more. A pump that gives less charge in its first pulses after preset,
  while its replica amplifier recovers, would do this, and the fit measures the pump's charge only in steady
  state. This is the next thing to measure, with the pump's charge per pulse against the time since preset.

## Ring core layout

- The kit's DRC deck refused the first drawing three times. The pSD of the starving PMOS and of the inverter's PMOS
  were 0.2 um apart (pSD.b), so one pSD box now covers both. The gate poly ended at the last finger, leaving its
  contact 0.05 um of enclosure (Cnt.d), so the bars now reach 0.1 um past it. The left top-plate strap was narrower
  than the capacitors' TopMetal1 and left a ledge 0.8 um from the bar above (TM1.b), so it is now as wide.
- LVS refused the schematic's three cparasitic wire loads as ideal elements. The drawn wires take their place, so
  the loads are gone from circuits/ring_core.spice and every bench simulates the extracted ring.
- The ring core's own bench failed with "has no layout yet" while bias, ring_control and clock_buffer were listed
  as cells of the ring core's configuration. They are read from their schematics by the bench's includes.
- The first planted circuit fault widened the ring's fixed capacitors in circuits/ring_core.spice. Once the ring is
  simulated from its layout, a patch to that schematic no longer reaches the osc bench, so the fault moved to
  ring_control's pbias diode (40 um typed for 4 um), which puts the fastest band at 706 MHz at typical
  (`signoff sim signoff/gyrex.toml osc --corner typical` on a patched copy of 5356303).
- On the extracted ring the least loop bandwidth at slow fell from 1.23 to 1.22 MHz, still at the top of the outer
  window on band 0 (`signoff sim signoff/gyrex.toml model --corner slow` on 5356303). The bands moved down by about
  12% and code 0 now serves N = 20 at slow.
- Magic writes every drawn finger as its own transistor, so the extracted ring core has 105 instances against the
  schematic's 30, and the fit's ring runs took about half as long again (model bench fit 516 s against about 390 s
  before, at typical). layout/merge_fingers.py writes equal fingers once with m, 48 instances, and signoff's
  extracted key points gyrex.toml at that netlist. The osc bench at slow read the same fmin, fmax and overlap to
  the last digit with either netlist (372.201 MHz, 1219.87 MHz, 51.0096%). Merging the fingers as one device with
  ng instead lost about a sixth of the drain capacitance in PSP and ran the ring 15% fast, so that was dropped.

## Phase-noise estimate

- The first estimate of the schematic ring (`signoff sim signoff/gyrex.toml model` on the estimator's first
  complete commit) gave 25.8 ps of jitter at typical and 27.7 ps at slow against 12 ps, and -76.1 dBc/Hz at 1 MHz
  at typical against the -88 dBc/Hz stretch row. The ring core alone reads -97.4 dBc/Hz at typical and -94.9 at
  slow, inside its -92 dBc/Hz budget. Noise of bias and ring_control on pbias and nbias sets the rest (review case
  14): the bias core reaches the ring through iring unfiltered, and the small pbias and nbias diodes and mirrors
  (2 um by 0.26 um) put their flicker straight on the starving gates. The fix belongs in bias and ring_control and
  is recorded under Bias noise below.
- The kicks' impulse sensitivity is 0.36 to 0.50 of the direct and amplitude-to-phase terms together. It agrees with
  the direct term alone, and a kick's amplitude per charge is about 0.6 of q/C, most likely because the charge shares
  into the starving devices' source nodes. The amplitude-to-phase term is therefore pessimistic by up to 4 dB of the
  ring core's part. This is open, and the ratio is printed.
- The node capacitance fitted as I = C dV/dt from the held points' DC currents gave a kick ratio of 0.48. The
  capacitance now comes from the 1 GHz admittance at each held point.
- The kick run took 109 s with four copies at 200 steps a cycle. Three copies at 100 steps a cycle take 71 s, and
  lifetime and slope moved less than 0.5%.
- The pump's 24 ns noise transient stopped with "Timestep too small" at its stop time. A 5 ns run with one edge
  replaced it.
- `wrdata ... all` after a noise run that holds resistors writes more names than columns. The reader refuses such
  a file, and the runs write only the vectors they name.
- The extracted ring names its devices by number, so the role of each noise source (starving, switching, other)
  now comes from its drain and gate nets instead of its instance name.

## Bias noise

The bias term is the ring's frequency noise from bias and ring_control through pbias and nbias, at 1 MHz, from
.noise decks of bias, ring_control and the held ring core with the ring's measured sensitivities (typical unless
stated). It started at -76.1 dBc/Hz. Each attempt:

1. A low-pass on the fixed leg only, 500 kOhm and 3 pF (106 kHz): -80.5 dBc/Hz. The filter resistor's own thermal
   noise became the third largest term.
2. The same filter at 2 MOhm: -80.8 dBc/Hz.
3. Tuning diode and mirror at L = 0.52 um: -81.2 dBc/Hz. Only their flicker fell, and their weak-inversion thermal
   noise stayed.
4. Tail diode and sinks at L = 2 um: -81.3 dBc/Hz.
5. The sum path at 2, 3 and 4 times iring, at the same current density: -83.5, -84.6 and -85.3 dBc/Hz.
6. A second filter on the tail sinks' gate, with a start pulse that shorts both filter resistors until the bias
   has settled: -86.0 to -88.7 dBc/Hz as the sum and tuning paths grew.
7. Sum path at 8 times iring, tuning path at 3: -89.6 dBc/Hz, -90.6 at slow, 2.99 mW for ring and control.
8. Sum path at 10 times, tuning path at 4, one tail unit: -90.6 dBc/Hz, -91.5 at slow. The least bandwidth at slow
   fell to 1.200 MHz, on the limit, because the longer tuning mirror lost the output conductance that had raised
   g at the top of the window.
9. The degeneration resistor 5% shorter restored the gain, and the degeneration at 21.5 um is the design now:
   -90.5 dBc/Hz at typical and -91.5 at slow, least bandwidth at slow 1.224 MHz, ring and control at 3.43 mW.

The ring's own budget of -92 dBc/Hz at slow, ring core and bias together, is not reached yet. What is left is the
flicker of the nbias and pbias diodes and mirrors at L = 0.26 um, which matches the starving devices', and the
tuning path's weak-inversion thermal noise. A trial with the diodes and the starving devices at L = 0.52 um gave
-91.6 and -92.3 dBc/Hz (not committed, because it changes the drawn ring core).

Failures met on the way:
- The model bench's temperature sweep of the held ring failed at slow twice ("Transient op failed", trouble with
  node xchain.xbias.disable) while ring_out crossed the buffer's threshold near -20 C. Whether it converged changed
  with small edits, and the degeneration at 21.5 um converges at every corner. The sweep stays fragile and is
  listed as open.
- The start switches were wired drain, gate, source in the wrong order and carried 16 uA, which moved iring by
  4.7 mV. A 0.4 us start pulse let go before the bias had settled and left a 1 mV step that decayed over 5.6 us,
  so the pulse is now about 0.8 us.
- The wider tuning mirror leaked 1 uA into nbias while disabled at 125 C, so ptune is now held at vdd. The 15 kOhm
  mid reference pulled off vdd/2 through its 1 um switch, which is now 8 um wide.

- ring_control's tuning diode and mirror are now 512 um and 1280 um wide at L = 0.52 um, about 7 pF on ptune. An
  AC run of the control's circuit at typical (vctrl to the ring's frequency through the measured sensitivities)
  gives 1.8 deg of lag at 2 MHz and 4.4 deg at 5 MHz, a pole near 60 MHz. The model's phase margin leaves it out,
  so the least margin of 57.3 deg is about 53 deg with it. Open, on the pending list.

## Walk bench

- `.noise` at 100 MHz at the stalled ring's DC point read 7.3e-19 A^2/Hz into the ring node, because the stalled
  ring's gain refers the other nodes' noise to it. The source is sized from the floor over 0.1 to 100 GHz,
  6.6e-23 A^2/Hz.
- Every new value of the noise source is a breakpoint, and a 5 ps hold cost 900 steps a ns. The source holds each
  value a tenth of a period, and the prediction is weighted by the hold's sinc^2 (0.958).
- A few thousand cycles did not fit in six minutes, so each walk run holds 300 cycles. An intercept fit over lags 1
  to 20 spread by about 30%, and a lag-1 fit read low because part of each step relaxes a cycle late. The slope is
  fitted with an intercept over lags 1 to 5, with about 18% spread.

## Ring curve between the fit's points

- At slow the loop bench's transistors locked with vctrl at 0.5138 V where the fit put the lock at 0.5188 V, and
  the ring in the loop, timed over 20 cycles on the prescaler's edges, ran 0.35 to 0.41% faster than the fitted
  curve at the same vctrl from the divider's release on (typical and fast: within 0.03%). A ring run at 0.5138 V
  on the fit's own bench read 998.9 MHz against the fit's 995.6, so the miss was the curve between the fit's
  points, not the loop. Against 25 points of code 0 at slow (0.2 to 0.8 vdd), PCHIP through the fit's five points
  was up to 2.2% off in frequency and 17% in gain, since it flattens the slope at every point, and the gain peaks
  near 0.35 vdd at 1150 MHz/V against 384 MHz/V at 0.8 vdd. A not-a-knot cubic spline through seven points is
  within 0.27% (0.02% above 0.4 vdd) and its gain within 3% inside the window.
- With the spline through seven points the model's lock voltage at slow is 0.5147 V, and the loop bench at slow
  (`signoff sim signoff/gyrex.toml loop --corner slow`, schematic blocks and extracted ring, before the filter
  change below) read 7.66 ps of lock error against 17.29 in the CI run on 76f9064, which had started 4 mV off the
  transistors' lock point and kept a slow tail.
- The model bench then put the greatest bandwidth at the gain peak: 5.105 MHz at fast (N = 16, band 7, vctrl
  0.441 V) against the 5 MHz row, with 1.258 MHz least at slow; the five-point fit had read 4.681 and 1.224,
  with the greatest at the bottom of the window. The spread over the corners and the window, 4.06 to 1, fits
  the rows' 4.17 to 1 only narrowly, so the filter resistor is centred between them (next section).

## Filter resistor centred on the spline fit

Model bench at slow, fast and typical (`signoff sim signoff/gyrex.toml model --corner C`), schematic blocks and
the extracted ring, with the seven-point spline fit:

| filter resistor | least bandwidth, slow | greatest bandwidth, fast | least phase margin (typical, slow, fast) |
|---|---|---|---|
| 14.7 kOhm, 56.95 um | 1.258 MHz | **5.105 MHz** | 54.8, 58.1, 55.8 deg |
| 14.2 kOhm, 54.95 um | 1.231 MHz | 4.965 MHz | 55.8, 58.8, 56.7 deg |
| 14.0 kOhm, 54.22 um | 1.219 MHz | 4.917 MHz | 56.2, 59.1, 57.0 deg |

The last is kept: each bandwidth row is met by about 1.7%. The margin grew as the resistor shrank, since a
shorter resistor lowers the crossover and raises the filter's third pole (R with C1 and C2 in series). Both
bandwidth rows are met narrowly because the ring's gain over the outer window spans 3 to 1 at slow; a flatter
tuning curve (ring_gain_spread on the open list) is what would widen them.

## Model agreement after the spline fit

Recomputed offline by model/loop.py's own comparison on saved transistor waveforms, with the fits named:

1. Spline fit alone, on the loop run at slow with that fit (lock error 7.66 ps): 71.1%, worse than the 39.2% of
   the CI run on 76f9064. The tail now agrees within a few ps from 300 ns on, but the model's first excursion
   reached -1.50 ns against the transistors' -0.99 ns.
2. The time-step model reads its controls once a reference period, so preset held its vctrl for the whole first
   period, where the bench lets go 2 ns after the first edge and vctrl falls onto vcap with the filter's pole.
   With that period cut in two at the release (model_trajectory), the same waveforms give 29.8% at slow, and the
   CI run's waveforms of 76f9064 with the spline fits of the model bench give 13.7% at typical and 12.6% at fast
   (24.8% before).
3. The 0.26 pF that ring_control and the pump add on vctrl (an AC run of the top level driven at vctrl, at
   typical) added to C2: 36.0% at slow, worse, so the fit still measures loop_filter alone.

What is left at slow: from the third cycle the transistors turn the 1 ns excursion round faster and overshoot to
+148 ps, where the model creeps back without overshoot, as if the transistor loop had about 20% more gain for
long pulses (offline, the charge table times 1.2 gives 22.7%, the resistor times 1.15 gives 22.8%). The charge
table's slope from 200 to 400 ps (21.0 uA) matches the pump's DC current.

The clean-clone CI run on d126d76, with the 14.0 kOhm resistor, read 21.2% at typical, 30.6% at slow and 12.0% at
fast. The same turn shows at every corner: after the first excursion the transistors overshoot to +41 ps at
typical (model +11 ps), +119 ps at slow (the model stays below zero) and +141 ps at fast (model +96 ps). At typical the first edge
pair was only 278 ps apart, against 735 ps in the run on 76f9064, so the transistors' own RMS error, the
denominator, is small there. At typical the pulses stay inside the charge table's 400 ps, so the missing gain is
not only in long pulses. The table is measured with each delay held for two cycles and the second kept, while in
the loop the pulses keep one sign for about seven cycles. A run of the fit's detector bench at typical (from the
CI run's fit on d126d76, through model/fit.py's own bench functions, in a script written for the check and not
kept) with eight cycles at +300 ps, three at zero and eight at -300 ps read 7.87 to 8.25 fC a cycle against the
table's 8.03, and -7.56 to -7.98 against -7.97; the first cycle after a change of sign carried up to 0.44 fC of
the train before it. So the pump's charge is within 5% of the table and is not where the missing 20% lies. Nor is
the ring's response to fast moves of vctrl, with ring_control's 28 kHz filtered legs unable to follow: a 10 mV step
of vctrl through 1 kOhm onto 1.2 pF, on the fit's ring bench at typical with code 2 at 0.593 V (another script
written for the check and not kept), raised the ring by 868 to 892 MHz/V over 5 to 120 ns after the step, against
the fit's static 853 MHz/V, 2 to 5% more. The two together give less than half of the missing gain, which stays
unexplained.

The clean-clone CI run on bc122a1, where the loop bench's fit measured the lock band alone (see Fit run time), read
21.3% at typical, 36.8% at slow and 12.0% at fast. At slow the first edge pair was 195 ps apart (fb first), the
transistors ran out to -954 ps and overshot to +146 ps, with vctrl started at 0.5022 V for a fitted lock voltage of
0.5140 V. The run on d126d76 left no record of its first edge at slow, so whether the fit or the start moved the
figure from 30.6% was not found; either way the row stays open on the same turn after the first excursion.

## Loop at slow_cold

The loop bench's model fit at ss, 1.14 V and -40 C lost the operating point of its ring runs at vctrl far from
the middle (make crossings on 4685b3c). Tried, on the seven-point fit and the shorter filter resistor:

1. Each such point run alone, from node voltages of a DC sweep of vctrl out from the middle in 0.01 vdd steps:
   the sweep reached both ends in 3 s, but the ring deck's operating point at the middle then failed as well, so
   the points had no start. Not kept.
2. rshunt = 1e12 in the configurations: the ring deck converged at once at slow_cold, but the detector deck's
   operating point failed at typical, slow and fast, and the fit at slow_cold stopped at the divider's delay with
   no prescaler edge before fb. Not kept.

With the frequency runs shunted since ad5be60 the grid converged at slow_cold, and the lock point's run (ring held
at the start, pfd on fb, no shunt) failed next, as did the closed loop once the fit got past it. On 2e5e683:

3. .ic of the divider's nodes at their values in the shunted operating point, on the lock point's run: its
   operating point converged or failed with the tenth digit of those values. .ic of every node made it converge,
   and the fit finished, but the closed loop's operating point then failed in the same way, and its KLU solver
   refuses .ic on a node that touches only resistors and sources ("KLU mode cannot create a new element"; the
   bench pins and the bias's and window's resistor dividers). Not kept.
4. The closed loop's operating point with rshunt at 1 and at 3 TOhm showed which nodes the shunt sets: the dynamic
   divider's and the prescaler's, and also nodes between two off devices in the pfd's reset gate, the pump's
   switches and the window comparator's latches, which a static divider would leave as they are. At 10 and 100
   TOhm it failed again. Kept: every ring deck and the closed loop carry rshunt = 1e12, which takes 0.6 pA from
   vcap against the pump's 25 uA, and the runs that read fb (the lock point's run and the loop bench's latency
   run) release the divider's reset 10 ns after the ring, under a running clock, so that the count no longer
   depends on the operating point. The lock point's run lasts 30 ns to reach the first fb edge after that reset.
   A 10.6 ns run had ended without one when the divider started from the shunted state.

On 3006f97 the loop locked at all four crossings (doc/crossings.md): 15.11 ps at slow_cold, 8.80 at fast_hot, 4.61
at slow_best_passives and 15.86 at fast_worst_passives. In the clean-clone CI run on 22de289 the shunt changed the
closed loop's start at typical: its first fb edge came 726 ps ahead of the reference against 277 ps on bc122a1, and
the model error there went from 21.3 to 13.5% with every other loop figure within 1.1 ps and 0.9 dB. The least and
greatest bandwidth moved from 1.219 to 1.217 MHz at slow and from 4.917 to 4.928 MHz at fast with the fit's new
lock-point run, each still met by 1.4%.

## Fit run time

The fits are the larger part of the model bench and of the loop bench's start, and the planted fault on the model
bench reruns it at every corner after the rest of CI. Timed by the benches' own clocks with
`signoff sim signoff/gyrex.toml model --corner C` on a machine running two to six other simulations.

- At ff, 15 of the 56 grid points of the ring ran out of direct Newton iterations at their operating point and
  spent 10 to 19 s each in gmin stepping, about 200 s of the grid's 285 s. The held divider's dynamic nodes have
  no DC path. Every ring deck that reads frequency alone now carries rshunt = 1e12, which took the grid to 98 s
  with no gmin stepping and moved the 56 frequencies by at most 41 ppm. The fit at fast went from 596 to 304 s and
  the model bench from 750 to 420 s, with the same figures but for the least bandwidth at fast (2.444 to 2.443
  MHz). The runs that read fb after the divider's reset (ring_lock and the loop bench's latency run) go without the
  shunt, because the shunted divider once started from another count and its first fb edge had no prescaler edge
  before it.
- At ss and 125 C the DC temperature sweeps took 431 s of a 644 s fit, with 17 gmin steppings. Both sweeps ran from
  125 C, one to 25 C and one on to -40 C through the same points. One sweep a side now serves every temperature on
  it, which took the fit to 400 s and the bench from 747 to 487 s with the ring table unchanged to the last digit.
- The loop bench needs the lock code alone. Its fit now measures every code at mid vctrl, picks the one nearest the
  target, and runs that code along vctrl, 14 runs for 56. At ff that fit took 132 s against 244 s, with frequencies
  within 200 ppm of the whole grid's and the lock voltage within 10 uV. The first try guessed each point below the
  middle straight down from the two above it and read the point at 0.2 vdd 9% low, which left 43 steps in a
  period, and started code 0 at mid vctrl from the grid's 1.2 GHz guess where it runs at 1.47 GHz; the guesses now
  keep at least 49 steps a period.
- With the shunt the ring grid converges at ss, 1.14 V and -40 C, where it failed before, but the ring_lock run's
  operating point there still fails in gmin, true gmin and source stepping (`signoff sim sweeps/crossings.toml
  loop --corner slow_cold` on ad5be60), so the loop gives no figure at slow_cold yet. The floating nodes are the
  dynamic divider's, which the specification's static-CMOS counter would give a DC path.
- The buffer bench's vctrl search ran at 10 ps steps. It reads only frequency, and at 20 ps (50 steps a cycle at
  1 GHz) a sample took about 55 s against 80 s at slow. At typical the search landed 1.4 mV higher and the duty
  moved by 0.005%.
- The clean-clone CI run on bc122a1 with all of the above took 33 minutes on 8 cores (1999 s): the spec stage 23.5
  minutes and the planted faults 8.9. The loop bench's fits of the lock band took 1.7 to 2.1 minutes and the loops
  16.3, 15.6 and 17.4 minutes in all at typical, slow and fast; the typical and fast loops started 6 minutes in,
  behind the osc and model benches and the buffer's 30 samples. The model bench took 387, 411 and 293 s. The transistor runs
  themselves took 14 to 15 minutes against 28 to 32 in the run on d126d76, which ran on another machine, so part of
  that gain is the machine's.

## Loss of lock and mode changes

- Loss of lock needed two 32-cycle windows in a row that did not count 32. An fb that slips slowly, such as one at
  65/66 of the reference, reads 31 in one window out of about two and 32 in between, so locked stayed high while
  the loop slipped cycle after cycle, and a single dropped or extra fb edge was never reported. The rule guarded
  against a misread count, which the read of the Gray count on the falling reference edge cannot give in lock.
  The logic bench's slip_slow and fb_edges cases fail on it, with no lock_lost in 200 periods of the slow fb. One
  window that does not count 32 now drops locked and sets lock_lost at once, while the outer flag keeps its two
  samples in a row. At typical lock_lost now comes 58 cycles after fb slows, and 26 and 28 cycles after a dropped
  edge and an added pulse.
- Power-down stopped bias, ring and pump one reference cycle before select_vco dropped, so the ring stopped before
  the clock mux was asked to close its VCO gate, and bypass in and out dropped one select and raised the other on
  the same edge. The selects came from the top module one edge after running and active, and the sequencer went
  to OFF as soon as active fell. The mode_order case fails on that order at bypass in, bypass out and both
  power-downs. The sequencer now makes both selects. It drops the open one at once, and it raises the other, or
  stops the analog side from a new STOP state, only once both selects have been low for two reference cycles.

## Agreement read on the start

The loop bench compared the model with the transistors over the whole start from preset. That stimulus was mostly
the preset release (a frequency step of 4.2% at slow and under 0.8% at typical and fast) plus a first-edge error
of 0.2 to 0.9 ns that the prescaler's phase at the divider's release sets, so the row moved with the start's phase.
It read 21.3% at typical on bc122a1 with the first fb edge 277 ps off and 13.5% on 22de289 with it 726 ps off, and
36.6% at slow on 22de289. The large-signal turn after the first excursion, where the transistors overshoot further
than the model, carried most of the difference.

The run now settles from preset for 0.8 us and then stretches the reference period from edge 35 by 0.4 ns, and
the model, run through the same start and the same stretched period, is compared on the 38 edges after it. With
`make loop-corners` on 7ae75de the row reads 6.96% at typical, 8.09% at slow and 8.18% at fast, and the edge error
falls by 400.7, 400.9 and 399.6 ps over the stretched period. Two side effects: the lock rows and the spur now read
the last ten cycles about 0.6 us after the step, where the step's tail still leaves 5 to 11 ps of edge error, so
the spur reads -65 to -69 dBc against -73 to -75 dBc on the settled tail of the old run. The large-signal start
itself is still not checked against the model, and the crossings have not been rerun on the step.

## Routed logic and the mode cases

- **Logic power over its budget.** The plan gave the logic 0.4 mW at 50 MHz. The routed block draws 0.704 mW at
  typical Liberty in the flow bench, 90% of it in the 123 flip-flops' clock pins and the clock tree, which the
  plan's figure left out. Nothing gates the clock of the search and count registers that sit idle in lock. The
  whole IP is 5.1 mW, inside the plan's 6.5 mW and the specification's 14 mW, so the miss stands as a budget on
  the open list (logic_power_budget).
- **slip_slow's lower bound at the wrong edge.** A lower bound counted from the first reference period with no fb
  rise fails the correct detector, since lock_lost came 6 periods before that period on the hand-made fit. The
  Gray count is sampled on the falling reference edge, so a slowly slipping fb first misses a count where its rise
  crosses that edge, half a slip earlier. The bound now counts from the first count that takes no fb rise, four
  cycles of synchroniser, edge difference, detector and status register after it.
- **A wake that was meant to search kept its code.** Moving the model from 25 C to the far end while powered down
  moves the check count of the hand-made fit by about 1, within the tolerance of 2, so the full search never ran
  in that case. The case now writes a valid code two steps from the kept one while powered down, which counts 27,
  and the search runs.
- **Comparator at slow.** The comparator bench at slow, run to set the logic's input delays for the window flags,
  stopped with outer_high toggling twice on its rising ramp, the same runt as at fast and hot. The flags that came
  through switched 0.9 to 1.7 ns after the falling clock edge, inside the 4 ns that the SDC allows. The fault
  stays on the open list with the comparator's other misses (comparator_glitch).

## Clock mux and the packaged model

- **The VCO gate opened as vco rose.** The first mux fed its VCO latch from the second flop's buffered output
  through the interlock NOR, a NAND and a small inverter. From the falling tap edge to vco_enable took about 400 ps
  at typical and 490 ps at slow, out of a 500 ps low phase, so the gate settled as the next rising edge arrived.
  In the mux bench at typical the first clk_out high pulse after bypass out was 482 ps against 506 ps for
  ordinary ones (the probe deck that timed vco_enable was not kept). The latch now takes the second flop's slave
  node, the interlock and the clear moved into a static permit after the latch, and the clock inverter, pass
  gates and enable driver were widened, so vco_enable settles 135 to 304 ps ahead of the next rising tap edge
  over the seven corners.
- **A lighter enable load broke the duty.** Cutting the combining gate's enable NMOS from 9 to 6 um weakened the
  pull-down, and the mux's own duty error went to 0.39, 0.52 and 0.55 points at typical, slow and fast. With 9 um
  back the error ran from +0.11 at slow_cold to -0.50 at fast_hot, a miss, and narrowing the VCO PMOS of the
  combining gate from 10 to 9.4 um centred it to within 0.33 points at every corner and crossing.
- **The mux bench's vctrl search ran out of run at slow_cold.** The search read 20 ring periods in a 30 ns run,
  and at 0.5 vdd the slow_cold ring is below 1 GHz, so the last crossing fell outside the run. It reads 10 periods,
  as the buffer bench does.
- **Selects near a rising VCO edge stalled ngspice.** The mux bench changes the selects 0.7 ns after the
  reference edge, which with the reference on a rising tap edge puts them 0.2 ns into the VCO's low phase, where
  even a gate without the synchroniser would pass. Moved to about 50 ps before a rising tap edge, the long run
  stalled in ngspice at slow_best_passives, with no error and no progress for over ten minutes of CPU, while the
  same run cut into shorter transients went through, so the bench went back to 0.7 ns and the select-phase case
  stayed open. The stall was the reference source, a PWL repeated with r=0: its wrap from the last point (20 ns,
  0 V) back to the first (0 ns, 0 V) is a corner of zero length at the start of every reference period. Rerun
  whole at slow_best_passives with the selects 0.95 ns after the reference edge (the bench of 92e9716 with only
  select_delay changed), the run reached the reference edge at 168.309 ns and sat there, about 23 as into the
  50 ps ramp, taking steps near 1e-20 s at about 30 time points a second, until it was stopped after 5.5 minutes
  of CPU. With only the reference changed to a pulse source with 50 ps edges the same run went through in 107 s,
  and a copy stopped at 168.2 ns and resumed went through as well, because stopping changes the step sequence,
  which is why the pieces hid the fault. The bench now drives the reference from a pulse source and runs every
  transient in 10 ns pieces, each of which must end within 2000 time points (about four times the 539 of the
  busiest ordinary piece at slow, typical and fast); with the count forced to 400 the bench failed in its first
  piece, naming the run and the time. With the stall gone the bench runs the select-phase sweep, twelve short
  runs with select_vco rising and, 20 ns later, dropping at VCO phases from 0.05 to 0.95 ns after the aligned
  reference edge.
- **cocotb cases from a relative folder.** Moving the logic bench beside its decks passed a relative work folder
  to cocotb's runner, which took it relative to itself, so Icarus wrote no results where the bench looked and the
  bench stopped with "Simulation terminated abnormally". The runner now gets the resolved folder.
- **cocotb cases started from python3 -c.** cocotb's runner replaces PYTHONPATH with the caller's sys.path, which
  under `python3 -c` holds an empty entry for the working folder, while the simulator runs in the test folder,
  so it could not import benches.logic_cases. The benches start through `python3 -m`, which puts the project's
  root on the path.
- **The least bandwidth fell under its row at slow.** With the mux in the top level, the clean-clone CI run on
  13759ef read bandwidth_low at 1.185 MHz at slow against 1.2, and every bandwidth about 1 to 3% lower than on
  9c74209 (1.217 MHz at slow, 4.928 MHz greatest at fast). The ring's fitted frequencies moved by under 0.05%, but
  the PFD and pump's charge slope near zero fell by about 4% at typical (31.6 against 32.8 uA, fits of the
  logic bench on 8d2b482 and of the model bench on 201ccb6), and the divider's delay by 20 ps, since tap now
  drives the mux's small inputs instead of the spine driver and the divider's edge changed. Which of the two moved
  the slope is not pinned down: a rerun of the detector fit with the reference wire back at 10 fF was tried, but
  its script did not reach the top level that the fit reads, so it showed nothing.
  The filter resistor went from 54.22 to 55.44 um (14.0 to 14.3 kOhm), which on the CI run's fits moves the least
  bandwidth at slow to about 1.206 MHz and the greatest at fast to about 4.976 MHz, with the margin still above
  55 degrees. Both rows now hold by about 0.5%, and only a smaller spread (ring_gain_spread) gives them room.

## Block budgets and the loop's operating point

The buffer bench read duty away from the loop's operating point. It ran band 3 at every corner with a vctrl search
for 1 GHz and never checked the frequency, so at slow the search clamped at 0.8 vdd and read duty at 894 MHz,
where the loop runs band 0 near 1 GHz. The bench now takes the band that the control logic's search picks for
800, 900 and 1000 MHz, finds vctrl for each, and fails when its measuring run is more than 1% off.

Nearest frequency is not the search's pick. A first version kept whichever code's frequency at vmid was nearer
the target, and at 800 MHz at typical it took band 5 (775 MHz) over band 4 (835 MHz). The logic counts whole fb
edges over 32 reference cycles (33 against 31) and keeps the faster code on a tie, so it takes band 4. The bench
now rounds each code's count to a whole number and compares counts, as the sequencer does.

A measuring run sized for its target hid the frequency check. With band 3 forced at 1000 MHz at slow, the long
run ran out of crossings and failed as "a crossing was not found" instead of naming the frequency. The best
short-run frequency is now checked against 1% before the long run.

The bias bench read ipump against the filter's first-cut resistor (l = 54.2 um) after the filter had moved to
14.3 kOhm (l = 55.44 um). It now uses the filter's own geometry.

The PFD's reset pulse misses its budget at both ends: 256.4 ps at slow and 149.9 ps at fast (pfd bench, schematic).
The row pfd_reset stands pending.


## Loop run time and the settled step

The loop bench hit its 30-minute time-out on this kind of machine. `signoff sim signoff/gyrex.toml loop --corner
slow` on 41704e2's loop bench, with four other simulations running, spent 4.1 minutes in the fit and had not
finished the 1.6 us transient after the rest of the 30 minutes. The same deck rerun in ngspice alone took 1728 s.
A 60 ns cut of that deck with `.options acct` took 3021 steps at 3.85 Newton iterations each, with 92% of the time
in device evaluation, so the step count (50 a VCO cycle) sets the cost and looser reltol, vntol or abstol saved
under 5% of the iterations.

What changed, with what each saved, from the loop runs made while designing (`signoff sim` at each corner on the
working tree, three or four runs at once):

- The fit's first operating point went straight to source stepping. Gmin stepping failed there at slow after
  35 s, and took 15 s at typical and fast, where source stepping alone takes 6 to 9 s.
- The separate ring run that timed the divider's latency (38 s) is gone. A 29 ns first run of the loop's own deck
  (about 40 s) measures the ring at the fitted lock voltage, fb's first edge after the divider's release and the
  reference's delay to the pfd. The fit's ring was 0.04% slow at slow, 0.025% at typical and under 0.01% at fast
  there, and the run starts 0.2 to 0.5 mV below the fitted lock voltage to make up for it.
- The run no longer settles from preset for 0.8 us. It starts near lock, takes the step at edge 11 and runs 52
  periods after it, 1.3 us in all against 1.6 us.

Failures on the way:

- The first runs aimed the first reference edge at fb without the reference's delay through the bench's two
  inverters (77 ps at fast, 93 at typical, 119 at slow), so fb came 67 to 101 ps early and the ten edges before
  the step spread 28 ps at slow and 14 ps at typical. The first run now times one reference edge after fb's first.
- At fast the operating point left one of the pfd's flops set, and with the reference held low the pump pulled
  the first run's ring from 1 GHz to about 620 MHz in 28 ns. Both flops now start cleared by .ic.
- A start aimed 10 ps late left a slow tail. The step's response decays with a time constant of 16 periods at
  slow and 11 at typical, and so did the start's, so the settled level before the step read up to 5 ps off the
  level the tail was heading for, and the last ten cycles read 2.09% of the step at typical and 2.9% at slow 40
  periods after it. The first edge is now aimed at fb's.
- With 48 periods after the step the last ten cycles read 1.97% of it at slow, 1.12% at typical and 1.13% at
  fast, so the run has four more. At slow the edge error before the step also drifts, from 9.7 ps to 0.9 ps over
  the ten edges (start_spread_ps 8.76 against 10), and the tail heads for about 10 ps rather than the 5 ps
  before the step. The ring at slow keeps moving for about 0.5 us after it starts, which the split below also
  shows, and this drift, not the step, now sets both margins at slow.
- The model placed on the transistors' vctrl and vcap drifted away from them at slow, since its ring at the same
  vctrl is 0.04% slower (about 8 ps a period). It read 18.5% on a run that it follows within 8.3% once both
  voltages are shifted by the fitted lock voltage less the transistors' own.

The offline split (benches/split.py) of 41704e2's deck at slow, rerun in ngspice with its saved waveforms, put
the difference of the old start from preset mainly in the detector and filter half: over the first 0.7 us the
filter took up 1.37 times the charge table's charge (1.3 to 1.5 times on the pairs of the first excursion, about
10 uA on the 21 uA pump), and the ring ran 0.07% slower than the fit at the recorded vctrl, decaying over about
0.5 us. After the stretched period both halves followed within a few percent (ring 2.6 ps and filter 1.2 ps RMS,
charge scale 0.955). C2 with the 0.26 pF that ring_control and the pump add on vctrl brought the filter half's
RMS after the step to 0.76 ps. On the waveforms of the clean-clone CI run on fb1924e, the same 0.26 pF took
model_agreement from 8.0 to 5.1% at slow, 8.0 to 6.7% at typical and 12.7 to 11.2% at fast (offline, with the
lock voltages as the bench's log rounds them, which reads 1.1 points low at typical and 0.7 high at fast against
the bench's own figures).
It is not in the fit yet, because it moves the bandwidth rows, which hold by under 1%, and belongs with the
bandwidth spread (tuning_path_lag on the pending list).

The clean-clone CI run on fb1924e took 1562, 1552 and 1686 s for the loop bench at slow, typical and fast (fit
181 to 220 s), with eight simulations on the machine: well inside the 60-minute time-out, and still about 1.7
times the 15 minutes that a machine twice as slow needs. The whole run took 70.7 minutes and 364 CPU-minutes,
most of it in the buffer bench's 33 runs, the model bench with its planted fault, and the loop bench.


The loop corner's 15 minutes stay out of reach at slow with the 20 ps step. Three attempts are recorded above: the
start near lock from a first run of the loop's own deck, the step taken once the start has settled with the run
ended once the step has decayed, and the fit's operating point by source stepping with the separate latency run
dropped. Together they took the slow corner from over 30 minutes to 26 in the clean-clone CI run. The floor
follows from three measured figures. The run needs the ten settled edges, the stretched period and about 48
periods for the step to fall under 2% at slow, so about 59 periods or 1.18 us, and the 20 ps step makes that
about 59,000 steps. Each step cost about 20 ms on the machine of the earlier runs, alone or beside seven other
simulations (41704e2's deck alone took 1728 s for 1.6 us). The machine of the clean-clone CI run on 2a79028 is
faster: a loop run at typical alone on 5f2c0b4 took 888 s for 67,291 steps (13.2 ms a step), and in that CI run
the transistor runs took 13.5 to 15.2 ms a step, so the corners took 17.6 to 19.7 minutes with their fits. The
transistor run alone at slow thus takes 13 to 20 minutes before the fit, by machine. The decay, with a time
constant of 16 periods, follows from the slow corner's low bandwidth (1.20 MHz), which is the subject of the
bandwidth spread, so the loop corner's time is revisited there.

In the clean-clone CI run on a981ed9, with one other simulation beside it for its first minutes, the corners took
1150 s at typical, 1005 s at slow and 1188 s at fast with their fits (15.0, 13.4 and 15.2 ms a step), and in the
run on 39a8ff0, with one or two other simulations beside it throughout, 892, 839 and 929 s (11.7, 11.1 and 11.8 ms a step),
and in the run on 78a476d, with nothing beside it, 940, 867 and 994 s, so the same deck's corner time moves by a third between runs of one machine. The typical and fast corners started
11.3 and 9.8 minutes into the spec stage in those runs, behind the buffer's samples.

Gear integration does not lower the cost of a step. On a 60 ns cut of the loop deck at typical (the deck of a
`signoff sim` loop run at typical on 5f2c0b4, run alone in ngspice), method=gear with maxord=2 took 3333 steps and
48.0 s where the trapezoidal rule took 3095 steps and 43.5 s, so the loop keeps the trapezoidal rule.

The buffer_edge row now reads the duty row's ten mismatch samples a corner instead of three plain runs of its
own, which removes three buffer runs (about 9 CPU-minutes) and judges the edge at the worst sample. The first
version named no corners, and signoff runs a row with samples at typical alone, so the clean-clone CI run on
2a79028 judged the edge at typical only (45.5 ps at worst) where slow is the binding corner. The row now names
the duty row's three corners. The same run's slow and fast samples printed at most 67.0 and 32.1 ps.

## The spine through modes and register writes

The spine carried the VCO while the loop pulled in. select_vco rose on the edge that released preset, and the
divider had counted through the search, so the loop started from any fb phase. The new spine check of the mode
cases read, on the old control logic with the packaged typical fit, a shortest spine half-period of 0.423 of the
target at start (N = 20), 0.428 after the ratio change to 20, 0.400 at the change to 16 and 0.402 after a band
override written while locked. select_vco now rises only on the edge after locked, the divider is held through
the last cycle of each count and let go with preset, and a ratio write while the loop runs restarts it as a
recalibrate. Every mode case and 250 random writes now keep each half-period at 0.500 of the target or more
(logic bench and tests/test_modes.py on the working tree).

The first versions of these cases lost the first fb rise after each divider release, because the time-step model
did not report the fall that divider_reset forces on fb. The model now reports it. The model also counted a whole
N ring cycles from a release to fb's first rise, where the transistor divider rises after a few (2.72 ns after the
release in the loop bench at typical, of which 0.58 ns is the divider's delay). With the divider let go with
preset, that put the first phase error at 18.6 ns in the model. The fit now measures the ring cycles from the
release to the ring edge behind fb's first rise (3.68 at typical, 3.32 at slow and 3.73 at fast, model bench runs
on the working tree), and the first phase error at N = 20 on the typical fit is 4.15 ns. The count moves with the
prescaler's phase at the release by up to two ring cycles, which one fitted number does not follow, so the model's
first error is about 1.4 ns longer than the loop bench's at typical. The model bench's lock_time at N = 20 fell from
4.86 to 4.46 us at typical, 6.04 to 5.76 at slow and 4.62 to 4.28 at fast.

The deliberate test bug that lets select_vco rise before lock failed the spine checks at start and at N = 18 and
20 while the model's first error was 18.6 ns. With the corrected release it overshoots less, and those three stay
above 0.465 (0.475, 0.468 and 0.475). It is still caught by the select_vco checks of every case, by the spine at
the change to 16 (0.455) and by the random case. The lockstep case had reached the CHECK state only by chance in
its random traffic. Once a ratio write restarted the loop, its planned wake searched instead, so a planned
power-down and wake without a ratio write now reaches CHECK.

The band search now takes band 5 for N = 18 at fast, whose count on the fit is 32.3 against 30.2 for band 6, and
locks near vmid (0.591 V). The earlier logic took band 6 at 0.655 V. On band 5 the greatest bandwidth over the
outer window is 5.009 MHz, at vctrl 0.441 V, against the row's 5 (model bench at fast on the working tree). With
the least bandwidth at 1.202 MHz at slow the filter resistor has no room left, so bandwidth_high stands pending
until the bandwidth spread is made smaller.

## The clock mux's synchroniser and the datasheet

The first synchroniser flop's delay against the log of its distance to balance is not one straight line. With the
old flop at typical the master regenerated at about 70 ps a neper (delays 0.3 to 0.48 ns), and the slave, which
takes over once the clock rises, at about 50 ps (0.5 to 0.83 ns). From about 0.85 of a period on the next falling
edge forces the slave and the delay stops growing: at slow every distance of 1e-15 s and closer read 874 to 897 ps.
A fit over a fixed range of distances therefore read 49 to 53 ps for a flop whose master ran at 70 ps. The
mux_sync bench now reads the delay from 1 ps down by half decades, stops at the first delay past 0.8 of a period and
fits at least four points. With that rule the old flop gives 66.0 ps at slow (flop runs of benches/mux_sync.py on
the old clock_mux, outside signoff), against the 75.3 ps of the review's own fit, and would fail mux_sync_tau.

Wider NANDs and keepers in the old flop, with a smaller master_drive, brought its time constant from 53 to 41 ps at
typical and from 66 to 58 ps at slow, and no further, because the keeper's pass gate puts a third node in the
regenerating loop. A clocked inverter in its place, with a wide forward NAND, a minimum clear PMOS and a clear NMOS
twice the data NMOS, gave 43.6 ps at slow with the old second flop and 46.5 ps with two such flops in the mux. The
new flop's balance point then sat 250 to 300 ps ahead of the falling tap edge, outside the bench's first bracket
(250 ps ahead to 200 ps after), and the bench failed with "the bracket holds no balance point", as it should. The
bracket is now 500 ps ahead to 200 ps after the edge, which still holds one falling edge.

The first ring bisection, forty steps of 13 ns runs at a 5 ps step, took 493 s at typical and 540 s at slow. With a
10 ps step, 32 steps and the drop near the first falling edge after 4 ns, the whole bench takes about 320 s at slow.

The power-down bench runs fast devices at 125 C, where they leak most, although the gyrex corners put fast at
-40 C. The deck sets `option temp = 125` before its transient, which overrides the header's temperature for that
analysis, and a behavioural source tied to nothing else reads ngspice's circuit temperature so that the bench fails
unless it ran at 125 C. numpy 2.4 in the venv has no trapz, so the bench uses trapezoid.

In preset vctrl settles within 1 to 2 uV of vmid (pump bench, 0.0012, 0.002 and 0.001 mV at slow, typical and
fast on the working tree of 92e9716). signoff took the 0.002 mV at typical for a figure printed without its unit
prefix and judged nothing, so the pump bench lists preset_err_mv as printed.

## Window comparator bench and hold latch

The comparator bench found each threshold with cross=1 and cross=last, so a comparator with swapped inputs passed
with the same error. The deck now writes vcap, the clock, the four flags and the comparator's current, and
benches/comparator.py checks every flag against vcap's side of its threshold at the start of every ramp and at the
end of the run, with exactly one edge on each of a flag's two ramps, in its own direction, and none elsewhere. The
threshold is the mean of vcap at the falling clock edge that moved the flag and at the edge before, so it is
resolved to half the 2 mV step. The old bench took about 4.3 minutes a corner, most of it in a transient held to
0.1 ns steps over 8.4 us and in about 4000 integral measures of the kickback. The ramps now cross each threshold at
2 mV a cycle with no pause, the transient is 3.44 us with steps of at most 1 ns, and the kickback is read in Python
over every settled ramp cycle, so a run takes 49 to 53 s. With steps of at most 0.1 ns the same deck at typical gave
the same eight thresholds and 0.2254 against 0.2259 fC of kickback (comparator bench on the working tree of
a981ed9, as are the figures below).

Near a threshold both latch nodes dip together before they part, and the hold latch's inverters followed that
dip, so the set-reset latch was briefly set and reset at once and the flag carried a runt (160 ps on inner_high at
fast and hot, outer_high toggling at slow). The inverters now pull up from the other latch node in the NMOS latch,
or down to it in the PMOS latch, so they drive the hold latch only once the two nodes are a threshold apart. A
ramp of 0.02 mV a cycle across each rising threshold (a deck written for the check and not kept) gave runts of 125
to 340 ps on outer_high on three cycles in a row at slow before the change and one clean edge after it, and at
fast_hot every flag gave one clean edge. The new bench caught the old runt at fast_hot but passed the old latch at
slow, where no 2 mV step landed close enough to balance. On the fine ramp at slow, outer_low and inner_low changed
their decision back and forth for two or three cycles within 0.08 mV of their thresholds, with either hold latch.
A 2 mV step puts at most one sample in that band, and the logic reads the flags over consecutive samples.

Five mismatch samples at each corner give 5.49 to 9.49 mV of threshold error at typical, 5.38 to 9.38 mV at slow
and 5.59 to 11.59 mV at fast, where inner_low's rising threshold in sample 4 misses the 10 mV budget. Each
comparator's offset spreads by about 4 mV, and each has 1 to 3 mV of hysteresis. In that sample, four times the
width of the latch devices brought the error to 7.59 mV, but the kickback rose from 0.24 to 0.63 fC and the
comparator's power from 226 to 284 uW. At typical in sample 2, four times the latch width moved outer_low's offset
from -8 to -4 mV and four times the preamplifier's input pair moved it to -6 mV, so the latch sets most of the
spread. The row stood open until the second stage below.

At fast_hot (crossings configuration) the kickback reads 2.42 fC against 0.5 fC. It rises with vcap towards the
outer thresholds, 0.15 to 0.35 fC a cycle near the inner ones, 0.7 to 1.0 fC near 0.2 vdd and 1.5 to 2.4 fC near
0.8 vdd, and the old hold latch gives the same. In outer_high near 0.8 vdd the preamplifier's cascode has only 0.03
to 0.1 V across it, because its gate sits at vdd and its Vgs is small with fast devices at 125 C, so the latch's
swing reaches vcap. The other crossings read 0.209 fC (slow_cold), 0.276 fC (slow_best_passives) and 0.249 fC
(fast_worst_passives). Not fixed yet.

## Window comparator gain ahead of the latch

The latch's offset reached vcap divided by the preamplifier's gain of about 3, which could not grow because each
load must leave the cascode saturated at 0.8 vdd. A second resistor-loaded stage now sits between the cascoded
first stage and the latch, for 12 to 23 in all at typical, slow and fast, and the latch's inputs are half their
former width. With mismatch the worst threshold error went from 9.49, 9.38 and 11.59 mV to 5.49, 5.39 and 5.59 mV at typical, slow and fast, the kickback from 0.228, 0.394 and 0.241 fC to 0.163,
0.185 and 0.180 fC, and the power by 6 to 7 uW, to 231 uW at fast (comparator bench on the working tree of b088206).
The soak capacitors on the first stage trade kickback against lag. Without them 0.45 fC reached vcap, and at 5/2 um
the first stage lagged the bench's 2 mV a cycle ramp enough to cost 2 mV at slow, so they are 2/2 um. The worst
flag is now one comparator about 4 mV low, set by its first stage, its second stage's loads or the ladder, plus 3 to 5 mV of hysteresis
that is mostly this lag. The kickback at fast_hot fell from 2.42 to 1.09 fC and still misses 0.5 fC, because
at that corner the first stage's cascode and the second stage's pair are both near triode. Shorter loads in both
stages gave 0.33 fC there, but three of the thirty mismatch runs with them stopped on a time step too small at xbias.disable,
the trapezoidal fault first seen at fast_worst_passives, so they are not used yet.

The attempts, each with the comparator bench's five mismatch samples on the working tree of b088206 unless named:

1. Four times the latch width (recorded earlier, working tree of a981ed9): 7.59 mV in fast sample 4, but 0.63 fC
   of kickback and 284 uW against 226.
2. A second resistor-loaded stage between the cascoded preamplifier and the latch, its pair 16/1 um, 190 um loads
   and the first stage's current, the latch and soak capacitors unchanged: 3.49 to 5.49 mV at typical, 3.38 to
   5.39 at slow, 3.59 to 5.59 at fast, kickback 0.108 to 0.122 fC, power 218, 195 and 252 uW at typical, slow and
   fast (runs comparator2-2, comparator2-v2-typical, comparator2-v2-slow). The first stage alone has a gain of 2.7 to 4.1, and its load must leave the cascode saturated at 0.8 vdd, so a larger first-stage load was not an
   option.
3. As 2 without the first stage's soak capacitors: 1.59 to 5.59 mV at fast with less hysteresis, but 1.28 to
   1.31 fC of kickback (comparator2-3).
4. As 2 with half the soak capacitors (5/2 um): 3.59 to 5.59 mV and 0.19 fC at fast (comparator2-v5-fast).
5. As 4 with the latch inputs at half width (4/0.26 um): 3.59 to 5.59 mV, 0.119 to 0.120 fC, 244 to 246 uW at
   fast (comparator2-v6-fast).
6. As 5 with 1 um wide first-stage loads of the same resistance: sample 5 at fast stopped with a time step too
   small at xbias.disable at 2215 ns, the trapezoidal fault seen before at fast_worst_passives; samples 1 to 4 gave
   at most 3.59 mV and 0.114 fC (comparator2-v8-fast). The final circuit has the same loads and ran all fifteen
   samples, and the crossing, to the end.
7. As 6 with the second stage at half current and twice the load (0.5 by 380 um), its NMOS pair 8/2 um for more
   Vgs at ff and 125 C: 5.49 mV at typical, 7.39 at slow, 5.59 at fast, 0.089 to 0.100 fC, 199 to 201, 176 to 178
   and 230 to 232 uW (comparator2-v7b-*). The slow corner lost 2 mV to hysteresis.
8. As 7 without soak capacitors: 5.39 mV at slow and 5.59 at fast, but 0.42 to 0.45 fC (comparator2-v9-*). A 2 mV
   step at the input took 8.4 ns to reach half its final value at the first stage and 16 ns at the second at slow
   with the 5/2 um capacitors, and 3.8 and 11 ns without them.
9. Final: as 7 with 2/2 um soak capacitors. 5.49, 5.39 and 5.59 mV, 0.163, 0.185 and 0.180 fC at typical, slow and
   fast (comparator2-final-*, and the same from comparator2-v11-*).
10. As 9 with the second stage back at the first stage's current and 190 um loads, for less lag: 7.39 mV at slow
    (sample 5's outer_high about 2 mV further low, likely the shorter loads' mismatch), 0.21 to 0.23 fC and 190 to
    192 uW (comparator2-v12-slow). Not kept.
11. As 9 with 150 um first-stage loads and 250 um second-stage loads, so that both stages keep 0.12 to 0.15 V
    at ff, 1.14 V and 125 C (total gain 8 to 13 at typical, slow and fast): 5.49 mV and 0.184 fC at typical,
    7.39 mV and 0.198 fC at slow (outer_high of sample 5 again), and 0.478 fC at fast_hot. At fast two of the five
    samples stopped with a time step too small at xbias.disable (at 1795 and 95 ns). Not kept.
12. As 11 with the second-stage loads 1 by 500 um: 5.39 mV and 0.141 fC at slow, 5.59 mV and 0.119 fC at fast,
    1.59 mV and 0.330 fC at fast_hot, but sample 5 at typical stopped with the same fault at 1795 ns, on a falling clock edge. The same deck with method=gear in
    place of trap (a copy run by hand with ngspice, /tmp/c2/gt) ran to the end in 60 s with 5.49 mV and 0.124 fC,
    so the fault is the integration's and not the circuit's. Not kept, because the bench runs with trap and there
    was no time to change it and rerun. It is the better circuit once the bench can run it (comparator2-vA-* and
    comparator2-vB-*).

## Static divider and the prescaler's keeper

The divider was a twisted ring of dynamic TSPC flops whose nodes floated with its clock stopped, and m3 and m2 were
unused. It is now a four-bit static down counter that loads M. Figures are from the divider bench (signoff sim on
the working tree of 7d879d1 for the counter, of b088206 for the keeper).

- The first static counter, six transmission-gate flops with each bit's decrement and load select in one complex
  gate (three in series), counted to 2.1 GHz at typical and to 1.4 GHz at slow in a sweep with a stronger clock
  driver, under the 1.47 GHz row. At slow a flop took about 200 ps from clock to q and each gate about 100 ps, so
  three gates and a flop used the whole period. Splitting the complex gates into two-high ones, reading
  complements from the slave nodes or from inverters behind q, and a pass-gate load select each moved the slow
  limit by no more than one 100 MHz step, since the slave nodes loaded with logic made q later by as much as they
  saved. The count now decodes the borrows into bits 2 and 3 a clk period early on two more flops, like the
  terminal count, so every path is one gate and a pass gate. With a two-inverter clock the 15 fF on clk_b left the
  phases without a full swing above 1.5 GHz at slow; a third clock inverter fixed that. The bench reads 2.15, 1.55
  and 3.1 GHz at typical, slow and fast, so the row holds by 5% at slow, and a flop's clock to q is still the
  larger share of the period.
- A switch-level check of the netlist (each transistor a switch, every state and ratio stepped through, in a
  script written for the check and not kept) found bit 1 written as xor where a down count needs xnor, and bit 2's
  gate with its true and complement inputs swapped. M = 8 and 10 still divided right with either slip and only
  M = 9 read 11 and 13, so the bench counts all three ratios at every frequency.
- The stopped-clock run's stop times were first set with let after an earlier run, and ngspice dropped them with
  that run's plot when the next tran started. They are now set before the first run. A flop's slave port takes the
  parent's net name (count1_slave), so the state probes read the divider's own nets. Each failed measure voids a
  signoff run, so every swept measure is guarded by an edge count from the vectors.
- With the tap stopped low, the prescaler's qb has neither xp4 (its gate is the precharged node, high) nor the xn4
  stack (its gate is clk, low) on, so it floated. At fast devices, 1.26 V and 125 C the prescaler that stopped with
  qb low saw qb rise to 0.99 V within 1.2 us; its output fell and the stage drew 20.0 uA against 44 nA with qb held
  (a copy of the divider deck cut to its stopped-clock run, ngspice at fast on the working tree of b088206). The
  power-down bench reads about 0.4 us after its operating point and missed it. A keeper from out back to qb,
  0.15/0.5 um PMOS and 0.15/0.8 um NMOS, holds qb within 0.3 mV of its rail; the prescaler still counts to 4.18
  GHz at slow against 4.62 without it (prescaler bench at slow), and the prescaler and divider draw 0.451 uA with
  the clock stopped at fast and 125 C. The divider bench now stops two prescalers one period apart and fails the
  row prescaler_hold unless both hold both nodes at their rails; the same cut deck with the old prescaler read 0.

## Loop run time with the static divider

The static divider has 224 transistors against the dynamic one's 65, and the loop deck's cost is set by device
evaluation. The loop bench at typical with it (signoff sim on the working tree of b088206, two to five other
simulations on the machine) took 1112 s for 67,339 steps of its transistor run (16.5 ms a step) and 1248 s with
its fit, against 829 s for 67,294 steps (12.3 ms) and 940 s in the clean-clone CI run on 78a476d, so about 34%
more. It locked at 9.03 ps, with model agreement 10.73% and 4.603 mW. Since the typical and fast loop corners start
behind the buffer's 30 mismatch samples, two changes were made to win the time back. The buffer bench reads duty
and edge over 12 whole cycles instead of 25, which gave the same duty to 0.0001 points and the same edge on
mismatch sample 2 at typical in 84 s against 110 s, and `make test` runs the unit tests beside the signoff runs
instead of ahead of them. They did not make up for the divider: in the clean-clone CI run on 5106521 the typical
and fast loop corners still started 10.2 and 10.4 minutes into the spec stage and took 1509 and 1540 s with eight
simulations on the machine, and the run took 47.6 minutes (ci_wall_time on the open list).

## Ring range over codes on the extracted ring

Each code adds its switched capacitance to a node whose fixed part is everything else: the transistors, the
drawn wiring (16.3 to 17.6 fF a node), the fixed cap_cmim and the bank's off-state capacitance, which is each
unit in series with its switch's drain and bottom-plate wiring. A fit of 1/f at mid vctrl against the three band
bits (residual under 0.8%) gives each bit's capacitance relative to the fixed part: 0.103, 0.217 and 0.453 at fast
on the clean-clone CI run of 78a476d, so the fixed part is about 80 fF a node and bit 0 adds about 10% of it.
Removing the 10 fF fixed capacitor raised code 0 by 16% at fast (1471 to 1703 MHz), so that capacitor is about
14% of the fixed part, a little more than its size because its top-plate strap goes with it.

With f close to 1/C, the largest step is bit 0's at code 0, about the bank's unit over the fixed part, and the
range is about 1 + 7.2 times that step (7.18 at fast, 7.28 at typical, 7.42 at slow in the baseline). A range of
1.9 therefore needs a step of about 12.3%, and the 15% row leaves a window of 1.22 in the ratio of unit to fixed
part over every corner. Weighting the bits above binary would only help a little, because the fitted weights are
already 1 : 2.1 : 4.4, near the 1 : 2 + s : 4 + 4s + s² that makes the first three steps equal.

The spread of that ratio over the corners is set by the cmim corner. The units move by 10% with it, while about
nine tenths of the fixed part (transistors, wiring, the switches' drains) does not, and the 10 fF fixed capacitor
made too small a share of the node to change that. In the baseline, bit 0's step is 10.2 to 10.8% at every
best-capacitor corner and 12.2 to 13.2% at every worst-capacitor corner, and the transistors and temperature
add about 4% on top. The three corners alone span 1.13 (fast has the small cmim, slow the large), which fits the
window. The four crossings span 1.30 (slow_best_passives and fast_hot with the small cmim, fast_worst_passives with
the large cmim and fast transistors), which does not: no sizing of this bank meets ring_range at slow_best_passives
and ring_band_step at fast_worst_passives together. Closing the crossings needs switched capacitance that the rest
of the node follows, for example a bank whose units are MOS gates like most of the node, or a fourth band bit with
the band search's ladder to match, and both change the architecture's ring_core row.

Shorter ring wiring was not drawn. It would help only a little: the wiring is about a fifth of the fixed part, and
it does not follow the cmim corner either, so it moves the centre and not the spread.

- On the extracted ring the range over codes at mid vctrl was 1.776 at fast against 1.9 (clean-clone CI run on
  78a476d), because the drawn wiring adds about 17 fF of fixed capacitance to each node. Not fixed yet. Records of
  the attempts, each drawn in layout/ring_core.py and circuits/ring_core.spice, extracted, and run with the osc bench
  at fast, typical and slow on the working tree of 5106521:
  1. no fixed capacitor: range 1.918, 2.007 and 2.085 at fast, typical and slow, but a largest step of 15.07% at
     slow. The fixed capacitor was about 14% of each node's fixed capacitance, so removing it raised the step by a
     quarter and the range by less, because the top codes keep most of their capacitance;
  2. units of 3.05 um (14.4 fF) with the 10 fF fixed capacitor: range 1.851 at fast, step 13.76% at slow. The
     larger plates also add off-state capacitance, so the step rose by 13% and not the 16% of the unit's area;
  3. with 2, bit 0's capacitor 3.0 um and the fixed capacitor 1.9 um (5.7 fF): range 1.899 at fast, step 14.32% at
     slow. Codes 0 to 1 and 1 to 2 now step alike (13.96 and 14.32% at slow);
  4. with 3, the fixed capacitor 1.65 um (4.3 fF): range 1.914, 2.002 and 2.078 and largest step 12.77, 13.77 and
     14.59% at fast, typical and slow, all inside their rows, with range_low, range_high, band_overlap, drift and the
     ring bench's edge and lifetime still met. At the crossings it misses both ways: range 1.877 at fast_hot and
     1.874 at slow_best_passives, and a step of 15.66% at fast_worst_passives. The step follows the cmim corner
     (12.2 to 12.8% with the best capacitors, 14.6 to 15.7% with the worst), because about nine tenths of each node
     does not, and that spread is wider than the 1.9 range and the 15% step allow together.
- Attempt 4 also passes the ring core's own configuration (DRC, LVS, its two rows and its planted fault, 1377.6
  um2) and the ring bench's edge and lifetime at the three corners, and the model bench at fast and slow with it
  meets every row (bandwidth_low 1.282 MHz at slow, bandwidth_high 4.852 MHz at fast, lock time 5.50 and 4.36 us,
  jitter 6.74 ps at slow), with the band nearest 1 GHz at mid vctrl moving from 0 to 1 at slow (signoff sim on the
  working tree of 5106521 with that change). It is not landed: the loop, the buffer's samples and the other
  benches that load the ring have not run with it, and the layout's pictures and tables are not remade.
