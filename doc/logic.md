# Control logic

The control logic is synthesisable SystemVerilog in rtl/, clocked by the 50 MHz reference with an active-low
asynchronous reset. The top module is gyrex_control. It starts the analog blocks, picks the band, releases the
loop and then reports lock, loss of lock and drift. The PHY drives it through a plain synchronous register bus on
the reference clock.

| Module | Function |
|---|---|
| gyrex_control | top level and window flag register |
| gyrex_registers | register block |
| gyrex_sequencer | start-up, band check, band search and clock mux selects |
| gyrex_fb_counter | Gray-coded fb counter and its synchroniser |
| gyrex_lock_detector | lock and loss of lock |
| gyrex_drift_monitor | re-band request |

## Start-up and band search

On enable the sequencer raises analog_enable and waits 50 reference cycles (1 us) for the bias. It then holds
preset and divider_reset for 15 more cycles so that vctrl settles at vmid. The divider is released, preset stays
high, and the band is chosen by counting fb edges for 32 reference cycles after 4 settling cycles at each code.

The search is binary over the three band bits and starts at code 4. A count of 32 or more keeps the bit, because
the code is fast enough and the answer is that code or a slower one, while a lower count clears it. After three
steps the two nearest codes are the last code that counted 32 or more and the next slower one. Whichever of the two
counted closer to 32 is kept. When no code reached 32, code 0 has not been counted yet and takes a fourth count. A
final count more than 4 away from 32 sets calibration_failed. The loop then stays in preset and lock is never
claimed. A passing search releases preset and the loop acquires. The divider is held in reset for the last cycle
of every count, so the passing search lets it go on the same edge that releases preset, and the loop starts from
the divider's latency instead of any fb phase. select_vco rises only on the edge after locked is set, so the spine
never carries the VCO while the loop pulls in.

On a wake with a valid code the code is checked by one count of 36 cycles, and the full search runs only when that
count is more than 2 away from 32. With the override bit set the written code is used as it is, with no check or
search. An override written during the search restarts preset on the written code, and one written while the
loop runs is refused: bad_write is set and the band is kept.

## Lock and drift

fb clocks a 4-bit Gray counter in its own domain. Two flip-flops on the falling reference edge bring the count
across. In lock fb rises with the reference, so this sampling edge is half a period away from every count change.
The count is then differenced once a reference cycle.

Lock is asserted after four consecutive 32-cycle windows that each count exactly 32 fb edges with no outer window
flag. While locked, a single window that does not count 32 drops locked at once and sets the sticky lock_lost bit.
The falling-edge read cannot miscount a locked fb, so such a window means a real slip or a lost or extra fb edge.
An outer flag drops lock only when it is seen at two rising edges in a row. After a loss the detector counts good
windows again from zero.

An fb edge reaches the detector three to four cycles after the start of the reference period that holds it,
through the synchroniser and the edge difference, and the status register takes one more. lock_lost therefore
shows at most one window and four cycles (36 cycles, 0.72 us) after the period with a missing or extra edge. A
slowly slipping fb first loses a count where its edges cross the falling reference edge, half a slip before a
whole reference period goes by without an fb edge.

The window flags are taken on the rising edge, half a period after the comparators resolve them. While locked, an
inner flag held for 16 consecutive cycles sets the sticky reband_needed bit. The logic never re-bands by itself,
because a re-band moves the clock and must be timed by the system between refresh windows.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | reference clock |
| reset_n | in | asynchronous reset, active low |
| bus_write, bus_address[2:0], bus_write_data[15:0] | in | register write, taken on the rising edge |
| bus_read_data[15:0] | out | the register at bus_address, combinational |
| fb | in | divider output |
| outer_high, inner_high, inner_low, outer_low | in | window flags, changing after the falling reference edge |
| analog_enable | out | bias, ring, pump and comparators |
| preset | out | vctrl held at vmid, pump steered into its dummy branch |
| divider_reset | out | divider held loaded with fb low |
| band[2:0] | out | band code, 0 fastest and 7 slowest |
| m[3:0] | out | divider ratio M = N/2 (8, 9 or 10) |
| select_vco, select_ref | out | clock mux selects, never high together, both low while powered down |

## Registers

The register map, its reset values and the rules of the sticky bits and band_valid are in the datasheet
(doc/datasheet.md, Registers).

## Modes

The modes are register writes, listed with their timing in the datasheet (doc/datasheet.md, Modes). Power-down
stops bias, ring and pump, holds the output low and keeps the band code. A ratio written while powered down
clears band_valid, so the next wake runs the full search.

## Mode order

The sequencer drives both clock mux selects and breaks before it makes. select_vco is wanted while the loop runs
with bypass clear, and select_ref while the logic is active (enable set, powerdown clear) with bypass set. A select
that is no longer wanted drops at the next edge. A wanted select rises only once both selects have been low for
two whole reference cycles, so after a fall on edge k the other select rises on edge k + 2 at the earliest. After
reset or a long idle it rises at once.

On power-down the open select drops first. The sequencer then waits in its STOP state, with analog_enable high
and preset and divider_reset as they were, until both selects have been low for two cycles, and only then goes to
OFF and stops bias, ring and pump. With no select open for two cycles it goes to OFF at the next edge. Power-down
keeps the band code. A recalibrate, or a ratio write on its own, while the loop runs drops select_vco and clears
locked on the edge that takes it. preset, divider_reset and N change once select_vco has been low for two cycles,
and the search then runs at the new ratio.

| Change | Control write | select_vco | select_ref | analog_enable |
|---|---|---|---|---|
| bypass in | enable, bypass | falls at 1 | rises at 3 | high |
| bypass out | enable | rises at 3 | falls at 1 | high |
| power-down from lock | enable, powerdown | falls at 1 | low | falls at 3 |
| power-down from bypass | enable, bypass, powerdown | low | falls at 1 | falls at 3 |
| wake | enable | rises with the loop's release | low | rises at 1 |

Edges count from the one that takes the control write. The figures are from the mode_order case.

## Routed block

The logic goes through the kit's stock OpenROAD flow for ihp-sg13g2 ($FLOW_HOME) from flow/config.mk, driven by
flow/bench.py: synthesis with Yosys's slang front end, floorplan, placement, clock tree, routing and the flow's
final reports, with no step of our own in between. The settings follow the flow's known traps on this kit. Timing
is repaired at the slow and fast Liberty corners together (CORNERS = slow fast) with 0.1 ns of setup and hold
margin. The clock tree keeps Liberty's fanout limit of 8 (CTS_CLUSTER_SIZE = 8, CTS_BUF_DISTANCE = 100 um), and its
repair runs after the tree is built, against the SDC read again with propagated clocks (flow/post_cts.tcl). The
tracks sit on the cells' own grid of 0.48 by 0.42 um on Metal1 to Metal5 with a routing layer adjustment of 0.3,
and the rows are filled with filler cells alone, since decaps placed before detailed routing are not clean.

The constraints are in flow/gyrex_control.sdc. The reference is one clock at 50 MHz. fb is timed as a second
clock at its highest, the ring's 2.45 GHz on code 0 at fast with vctrl at vdd over 16, so fb is constrained at
153 MHz (6.53 ns). A 5% derate applies early and late to every cell
and net at both corners.

| Ports or paths | Constraint | Reason |
|---|---|---|
| bus_write, bus_address, bus_write_data, reset_n | input 0.3 to 6.0 ns after the rising reference edge | the PHY's flops on the reference clock |
| bus_read_data | output 0 to 6.0 ns | sampled by the PHY at the next rising edge |
| window flags | input 0.1 to 4.0 ns after the falling reference edge | the comparators decide on the falling edge (0.9 to 1.7 ns after it in the comparator bench at slow near a threshold), and the flags are taken at the next rising edge |
| analog_enable, preset, divider_reset, band, m, select_vco, select_ref | output 0 to 10.0 ns | settled before the falling edge, where the comparators decide and the mux's reference latch opens |
| fb Gray count to its falling-edge sampler | at most 6.53 ns of data path, no hold check | at most one Gray bit in motion when it is sampled |
| reset_n into the fb domain | at most 20 ns of data path, no removal check | divider_reset holds fb low for 65 reference cycles after reset |

flow/bench.py then reads the routed block in OpenROAD sessions of its own (flow/report.tcl), one Liberty corner
at a time, with the flow's extracted parasitics. It prints the routing DRC violations, the antenna violations and
the unrouted nets, each on its own line and summed as violations, the worst setup and hold slack at slow and at
fast, the spread of the Gray bits' arrivals at their sampling flops (clock latency included), and the power at
typical Liberty with both clocks at 50 MHz, as in lock. A flow that stops early, a report that is missing or a
line that it cannot read fails the bench. check_setup must be clean at both corners.

| Figure | Value |
|---|---|
| cells, fillers and taps excluded | 1018 |
| core area | 15134 um2 at 40% utilisation |
| routing DRC, antenna and unrouted | 0, 0, 0 |
| worst setup slack, slow and fast | 2.556 ns, 3.288 ns |
| worst hold slack, slow and fast | 0.186 ns, 0.109 ns |
| Gray bits' arrival spread, slow and fast | 0.116 ns, 0.052 ns |
| power at typical and 50 MHz | 0.704 mW |
| flow run time on one core | 233 s |

These figures come from the flow bench in the clean-clone CI run of commit 9c74209, where the flow took 233 s, and
`signoff sim signoff/gyrex.toml flow` on 8d2b482 gave the same.
The worst setup path is the release of reset_n into the falling-edge sampler of the Gray count, which has half a
reference period after the input's 6 ns. The worst hold paths at fast run from register to register inside the
reference domain, held at about the flow's 0.1 ns hold margin. The power takes the inputs toggling in 10% of reference cycles, with OpenSTA propagating that
activity through the logic. The 123 flip-flops and the clock tree draw 90% of it, which is over the plan's 0.4 mW
budget for the logic (signoff/pending, logic_power_budget). The timing sessions read the one parasitic
extraction that the flow makes with its rules at nominal, at both Liberty corners.

![routed logic](logic_routed.png)

## Python model of the logic

model/control.py is the same logic in Python, one class per module, clocked once a reference cycle: it takes the
bus pins, the fb rises of the period that the edge ends and the window flags, and returns the outputs that the RTL
gives after that edge. model/device.py closes it around the time-step loop model as the register-level model of
the whole PLL (the class Gyrex), which an integrator drives by register writes, reads and runs. The mode cases
(mode_ratio, mode_bypass and mode_powerdown, with their checks) are written once in model/modes.py over a harness
that either steps the Python model or drives the RTL in Icarus, so the same sequences and checks run on the
packaged model in tests/test_modes.py and on the RTL in the logic bench. The lockstep case keeps the two equal.

## Verification

| Command | What it runs |
|---|---|
| `make logic-synth` | every module synthesised alone with Yosys, failing on any latch, logic loop or error |
| `python3 -m benches.logic reset` | the Icarus reset test, which prints unknown_outputs |
| `python3 -m benches.logic bench` | the cocotb cases around the time-step model on the corner's fit, which prints failures |
| `python3 -m flow.bench` | the stock OpenROAD flow from rtl/ to the routed block, then its violations, slack, power and size |

The reset test drives every input unknown while reset is held, then enables the loop with fb running, and counts
the outputs that were ever unknown from the first clock edge in reset.

The cocotb bench drives the reference as a clock. At each rising edge the logic's new outputs set the controls
of the time-step model, whose step over the coming period gives the fb edges and the window flags that are then
replayed into the logic. Each case checks itself and the bench prints the number of failed checks. Every mode case
also judges the clock spine from the first select_vco rise: each half-period must reach 0.465 of the target period
1/(N x 50 MHz), locked must never be high while the VCO is more than 1% off N times the reference, select_vco must
rise only with locked high, and the selects must never be high together. The model gives the VCO's phase only at
the divider's edges, so each fb half-period that overlaps a select_vco period stands for N VCO half-periods of its
mean length.

| Case | Checks |
|---|---|
| lock | lock at N = 16, 18 and 20, locked within 10 us of enable, edge error settled within 50 ps |
| ratio_change | a ratio write with recalibrate while locked, locked again within 10 us |
| slow_reference | a reference too slow for any band sets calibration_failed, and locked never rises |
| fb_offset | fb 0.5 ns late, 0.5 ns early, then random within 0.5 ns either way each cycle, with no lock_lost |
| wake_ratio | ratio changed from 16 to 20 while powered down |
| wake_hot | band chosen at -40 C, wake at 125 C |
| wake_mid_search | power-down during the search, then a plain wake that keeps its code |
| drift_ramp | a temperature ramp over 30 us raises reband_needed while lock holds |
| refused_writes | ratio codes 3 and up set bad_write and leave every register as it was, idle and locked, and bypass in and out keeps lock |
| slip_slow | after lock, fb at 65/66 of the reference, lock_lost no earlier than four cycles after the first count that takes no fb rise and within two windows and four cycles of the first period with no fb edge, and locked never claimed again |
| fb_edges | one fb edge dropped while locked, then after a new lock one 2 ns fb pulse added, each giving lock_lost within one window and four cycles and a new lock within 10 us |
| mode_order | bypass in and out, power-down from lock, wake, bypass in and power-down from bypass, with the selects never high together, two cycles from one select's fall to the other's rise or to the fall of analog_enable, and select_vco rising only with analog_enable high |
| mode_ratio | from lock at N = 20, ratio changes to 16, 18 and 20 in turn, each locked again within 10 us of the ratio write, m following the write, band_valid cleared by the ratio write and set again by the passing search |
| mode_bypass | bypass in and out while locked, with the edges of the mode order table and locked high in every status sample throughout, no lock_lost and no slip of the model |
| lockstep | model/control.py clocked beside the RTL on the same bus pins, fb rises and window flags for about 6000 cycles (start, bypass, power-down, a ratio write while down, failed searches, fb edits, random window flags and 3000 cycles of random register writes from a fixed seed), every output equal on every cycle, every sequencer state and status bit reached |
| mode_ratio_write | from lock at N = 20, a ratio write to 16 with no recalibrate: select_vco and locked fall on the first edge, preset, divider_reset and N change on the third, band_valid is cleared and the search runs, locked again within 10 us |
| mode_band_override | from lock at N = 20, band = override or 0: bad_write set, band and override kept, locked held with no lock_lost and no slip |
| mode_random_writes | 250 legal and illegal writes at random times from a fixed seed, with idle gaps of 1 to 900 periods |
| mode_powerdown | at N = 18, power-down keeping the band code valid with select_vco falling two cycles before analog_enable, a wake whose 36-cycle check counts within 2 of 32 and keeps the code with no search, and a second wake, after a valid code two steps away was written while powered down, whose check count is off by more than 2 and runs the full search |

The slip_slow and fb_edges cases edit the fb that the logic sees in the harness, while the model loop runs on in
lock. slip_slow replaces it with a free-running fb at 65/66 of the reference, continuing from the last fb edge, as
from a ring running 1/66 slow that the loop cannot pull back. A locked fb that rises a few picoseconds ahead of its
reference edge leaves the first period of the slow fb empty with no slip, so the search for the first period with
no fb edge starts at the slow fb's first rise. fb_edges removes one rise and its fall, and later adds a pulse three
quarters into a reference period, where fb is low, a quarter period from either reference edge.

A slowly slipping fb first loses a count where its rise crosses the falling reference edge at which the Gray
count is sampled, before a whole reference period goes by without an fb rise, so slip_slow takes its lower bound
from that count. The synchroniser, the edge difference, the detector and the status register put lock_lost four
cycles after that edge at the earliest, and a detector that raises lock_lost before a count is missed fails the
case. mode_powerdown checks the wake's count from the fb rises that the logic saw, between 1.5 and 33.5 periods
after the divider's release, against the sequencer's choice to keep the code or search.

Each case of the logic bench has a deliberate test bug in tests/cases/ that makes it fail, applied by
tests/test_logic.py to a copy of rtl/. Each of these patches, and the planted fault sync_rising_edge, also makes
the lockstep case report outputs that differ from the Python model.

| Patch | Fails |
|---|---|
| two_window_loss | slip_slow and fb_edges: loss of lock needs two windows again |
| early_loss | slip_slow's lower bound: lock_lost at the first window end after lock |
| select_order | mode_order: selects swapped on one edge, analog_enable stopped early |
| ratio_keeps_band_valid | mode_ratio: band_valid stays set through a ratio write |
| bypass_stops_running | mode_bypass: locked falls on a bypass write |
| powerdown_clears_band_valid | mode_powerdown: power-down loses band_valid, so the wake searches |
| spine_before_lock | every mode case's select_vco check, the spine at the ratio change to 16, and mode_random_writes: select_vco rises with preset's release |
| ratio_write_while_running | mode_ratio_write and mode_random_writes: N changes under a running spine with locked high |
| override_while_running | mode_band_override and mode_random_writes: the band moves under a running spine with locked high |

The drift ramp runs at 5.5 C/us, about 550 times the specification's 10 C/ms, so that it fits a short run. It
starts from a band override whose lock point lies inside the inner window and crosses an inner threshold over
the ramp, chosen from the fit.

## Results

The figures below come from the logic bench at typical in the clean-clone CI run of commit 5106521, on the model
fitted to schematic blocks and the extracted ring core. All 395 checks of its nineteen cases passed. The fit took
423 s of CPU and the cases 31 s. The lockstep case clocked the Python model beside the RTL for 6453 cycles with no
output different, and reached every sequencer state.

| Ratio | Band | Edge error within 50 ps from | locked from |
|---|---|---|---|
| 16 | 4 | 4.76 us | 6.68 us |
| 18 | 3 | 4.64 us | 6.68 us |
| 20 | 2 | 4.46 us | 6.04 us |

Times run from the enabling write and include the bias wait, preset and search. locked rises at least four
32-cycle windows after preset is released, so it trails the edge error by 1.2 to 2.0 us. In the ramp case
reband_needed rose 10.5 us into the ramp, and the reset test read 0 unknown outputs.

| Case | lock_lost seen | Locked again |
|---|---|---|
| slip_slow | 58 cycles after fb slowed, 8 before the first period with no fb edge (66) | never, as intended |
| fb_edges, edge dropped | 26 cycles after the period that held the edge | 3.06 us after it |
| fb_edges, pulse added | 28 cycles after the period that held the pulse | 3.10 us after it |

The mode changes came on the edges given in the table of the mode order section, and the wake in mode_order
raised select_vco 263 cycles after the control write, on the edge after locked. Times below run from the ratio
write or the waking control write. The same mode cases on the packaged model with its committed typical fit
(tests/test_modes.py) give the same figures.

| Case | Figures |
|---|---|
| mode_ratio, to 16, 18 and 20 | edge error within 50 ps after 3.80, 3.68 and 3.50 us, locked after 5.72, 5.72 and 5.08 us |
| mode_ratio_write, to 16 | select_vco and locked fell at edge 1, preset, divider_reset and N changed at edge 3, locked after 5.72 us |
| mode_band_override | refused with bad_write, band kept, locked held |
| mode_bypass | the edges of the mode order table, locked high throughout |
| mode_powerdown, first wake | check count 33, code 3 kept with no search, locked after 5.24 us |
| mode_powerdown, second wake | code 5 written while down, check count 27, search over codes 4, 2 and 3, locked after 7.40 us |
| mode_random_writes | 251 writes over 67,860 periods, 22 select_vco windows, shortest spine half-period 499.9 ps at N = 20, largest frequency error with locked high 0.01% |
| slip_slow | first count with no fb rise 33 cycles after fb slowed, lock_lost seen at 58, first empty period at 66 |

The shortest spine half-period in every other mode case is 0.500 of its target (500 ps at N = 20, 555.6 ps at
N = 18), the VCO on frequency whenever select_vco is high.

The ramp case needs a ring drift large enough for some code to cross an inner threshold between -40 and 125 C
with 20 mV to spare. The typical fit's ring drifts about +430 ppm/K and its best code leaves 29 mV. With that
drift scaled to one half no code is left, and the case then fails its set-up check.
