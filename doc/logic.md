# Control logic

The control logic is synthesisable SystemVerilog in rtl/, clocked by the 50 MHz reference with an active-low
asynchronous reset. The top module is gyrex_control. It starts the analog blocks, picks the band, releases the
loop and then reports lock, loss of lock and drift. The PHY drives it through a plain synchronous register bus on
the reference clock.

| Module | Function |
|---|---|
| gyrex_control | top level, window flag register and clock mux selects |
| gyrex_registers | register block |
| gyrex_sequencer | start-up, band check and band search |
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
claimed. A passing search releases preset and the loop acquires.

On a wake with a valid code the code is checked by one count of 36 cycles, and the full search runs only when that
count is more than 2 away from 32. With the override bit set the written code is used as it is, with no check or
search.

## Lock and drift

fb clocks a 4-bit Gray counter in its own domain. Two flip-flops on the falling reference edge bring the count
across. In lock fb rises with the reference, so this sampling edge is half a period away from every count change.
The count is then differenced once a reference cycle.

Lock is asserted after four consecutive 32-cycle windows that each count exactly 32 fb edges with no outer window
flag. Loss of lock needs two samples in a row, either two windows that do not count 32 or two cycles with an outer
flag. It clears locked and sets the sticky lock_lost bit, and the detector starts counting good windows again.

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
| select_vco, select_ref | out | clock mux selects, both low while powered down |

## Registers

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | control | 0 enable, 1 powerdown, 2 bypass, 3 recalibrate (write only, self-clearing) | 0 |
| 1 | ratio | 1:0 ratio code, 0 for N = 16, 1 for 18, 2 for 20 | 2 |
| 2 | band | 3 override, 2:0 code | 0x4 |
| 3 | status | 0 locked, 1 lock_lost, 2 reband_needed, 3 calibration_failed, 4 bad_write, 5 band_valid, 6 outer_low, 7 inner_low, 8 inner_high, 9 outer_high | 0 |
| 4 | band_used | 2:0 code in use | 4 |

The loop runs while enable is set and powerdown is clear. lock_lost, reband_needed, calibration_failed and
bad_write are sticky and are cleared by writing 1 to them. A ratio write of any value above 2 is refused: it sets
bad_write and changes nothing else. band_valid is set by a passing search or by a write to the band register with
override set, and cleared by a ratio write, by recalibrate and at the start of a search, so a failed search leaves
it clear.

## Modes

| Mode | Writes |
|---|---|
| start | ratio, then control = enable |
| ratio change | ratio, then control = enable, recalibrate |
| bypass in and out | control = enable, bypass, then control = enable |
| power-down | control = enable, powerdown |
| wake | control = enable |

Power-down stops bias, ring and pump, holds the output low and keeps the band code. A ratio written while powered
down clears band_valid, so the next wake runs the full search.

## Verification

| Command | What it runs |
|---|---|
| `make logic-synth` | every module synthesised alone with Yosys, failing on any latch, logic loop or error |
| `python3 -m model.logic reset` | the Icarus reset test, which prints unknown_outputs |
| `python3 -m model.logic bench` | the cocotb cases around the time-step model on the corner's fit, which prints failures |

The reset test drives every input unknown while reset is held, then enables the loop with fb running, and counts
the outputs that were ever unknown from the first clock edge in reset.

The cocotb bench drives the reference as a clock. At each rising edge the logic's new outputs set the controls
of the time-step model, whose step over the coming period gives the fb edges and the window flags that are then
replayed into the logic. Each case checks itself and the bench prints the number of failed checks.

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

The drift ramp runs at 5.5 C/us, about 550 times the specification's 10 C/ms, so that it fits a short run. It
starts from a band override whose lock point lies inside the inner window and crosses an inner threshold over
the ramp, chosen from the fit.

## Results

The logic bench was run by `signoff sim signoff/gyrex.toml logic --corner typical` on the typical fit of the
schematic blocks. All 130 checks of the nine cases passed. The fit took 289 s of CPU and the cases 15 s.

| Ratio | Band | Edge error within 50 ps from | locked from |
|---|---|---|---|
| 16 | 6 | 4.66 us | 6.68 us |
| 18 | 5 | 4.44 us | 6.04 us |
| 20 | 4 | 4.96 us | 6.68 us |

Times run from the enabling write and include the bias wait, preset and search. locked rises at least four
32-cycle windows after preset is released, so it trails the edge error by 1.3 to 2 us. The ramp case locked at
code 2 and N = 20 at -40 C with vctrl at 0.469 V, and reband_needed rose 13 us into the ramp to 125 C as vctrl
passed 0.42 V. The reset test reads 0 unknown outputs.

The ramp case needs a ring drift large enough for some code to cross an inner threshold between -40 and 125 C
with 20 mV to spare. The typical fit's ring drifts +432 ppm/K and its best code leaves 49 mV. With that drift
scaled to one half the best code still leaves 27 mV, but at 0.35 of it no code is left, and the case then fails
its set-up check.
