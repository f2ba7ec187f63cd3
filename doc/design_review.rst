Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and got only the requirements and
the plan. Each fault below came with a worked failing case. The plan was fixed for every one, and no limit of
the specification was eased. The last column names the test or run that covers the fault today; "not built
yet" means the part that would carry the check does not exist, and the fault stays on the pending list.

Faults in the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Locked at N = 20 and bypass set, a prescaler clocked after the output mux counts the reference, fb falls
       to 2.5 MHz and vctrl runs to the rail, so the PHY gets about 1.5 GHz when bypass is left.
     - breaks lock in a mode
     - The prescaler is clocked from the buffer's tap, ahead of the mux, so the loop stays closed in bypass.
     - Top level wires the prescaler to tap (loop bench). The logic bench's mode_bypass case holds locked
       through bypass in and out on the time-step model (tests/test_logic.py, test_mode_case_bugs_fail_their_own_checks
       with the deliberate test bug bypass_stops_running), and the same case on the packaged model
       (tests/test_modes.py). The mux bench runs ring, buffer, clock_mux and prescaler through bypass in and
       out on transistors, and its row mux_pulse holds the shortest output pulse at every corner.
   * - 2
     - At slow and locked, four comparator latches kick about 3 fC each into vctrl on every falling reference
       edge, about 5.7 mV of ripple and a spur near -27 dBc.
     - breaks the spur row
     - The comparators sense vcap behind the filter resistor; kickback at most 0.5 fC a cycle.
     - Spur of the loop bench with the comparators clocking. The kickback itself is not covered by a row: the
       comparator bench prints kickback_fc at typical and fast (0.197 and 0.175 fC, signoff sim on the working
       tree of 92e9716), but at slow it stops before the kickback is measured, with outer_high toggling twice on
       its rising ramp (pending: comparator_glitch), so a row at every corner would fail there for the bench's
       sake (pending: comparator_rows).
   * - 3
     - A divider that reloads one clock late (M = 11) locks cleanly at 1.1 GHz, and the edge error alone passes.
     - a binding row passes on a wrong lock
     - lock_error_ps is one reference period unless the prescaler count over the last ten cycles is 10 N/2.
     - tests/test_measure.py, test_lock_error_wrong_ratio_with_aligned_edges and
       test_lock_error_one_prescaler_edge_more_or_less.
   * - 4
     - A ring at -88 dBc/Hz at typical is about -86 at slow, 10.5 to 12.6 ps from the ring alone at a 1.6 to
       2.1 MHz crossover.
     - breaks the jitter row
     - Ring budget -92 dBc/Hz at 1 MHz at slow after extraction, 4 mW of ring power, crossover at least 2 MHz
       at slow.
     - model bench, jitter_ps and the ring's phase noise by source at slow (estimate), drawn in
       doc/phase_noise_slow.png; the estimator's tests in tests/test_noise.py (sinusoidal and triangle-wave
       oscillators, truncated waveforms, lifetime from kicks, jitter integration).
   * - 5
     - Icp from the beta multiplier goes as 1/(mu R^2), so Icp R grows 1.34 to 1.57 times at slow, the
       crossover reaches 3.1 MHz and the sampled margin 49 degrees.
     - breaks the phase-margin row
     - Icp comes from an amplifier forcing a fraction of vdd across rppd, so Icp R follows vdd alone.
     - bias bench (icp_r_v at every corner).
   * - 6
     - With 85% of the ring current fixed and taken from a beta multiplier, the ring drifts 2600 to 4200 ppm/K
       and the hot ramp leaves the outer window.
     - breaks the drift rows
     - iring is a PTAT plus CTAT sum set for a ring drift within 500 ppm/K; adjacent bands at most 15% apart.
     - osc bench (drift_ppm_per_k at every corner); model bench (drift_slips and drift_margin_mv from the
       10 C/ms ramps of the time-step model on the ring's fitted temperature table); the logic bench's
       drift_ramp case for reband_needed.
   * - 7
     - At 1.14 V a strong-inversion replica pair covers vctrl above 0.7 V (NMOS) or below 0.47 V (PMOS), and
       leaves vmid at 0.57 V uncovered.
     - degrades spur and pump match
     - The replica amplifier's input pair runs in weak inversion.
     - pump bench (replica_inner_mv, replica_outer_mv, mismatch_pct).
   * - 8
     - A stale band code is reused after power-down: a ratio change while down, a wake at 125 C on a code
       chosen at -40 C, or a power-down in the middle of the search.
     - breaks lock on wake-up
     - band_valid bit, and a 36-cycle check count on enable, with a full search when invalid or off by more
       than 2.
     - logic bench, cases wake_ratio, wake_hot and wake_mid_search (benches/logic_cases.py).
   * - 9
     - The lock detector sampled the fb count on the edge that lock aligns fb to, so a locked loop raised
       lock_lost.
     - breaks lock indication
     - The Gray-coded count is sampled on the falling reference edge.
     - logic bench, case fb_offset (fb up to 0.5 ns either way, no lock_lost once locked); the planted fault
       sync_rising_edge moves the sampling to the rising edge and must fail it.
   * - 10
     - A NAND mux on the ring's slow edges moves each edge by about 11 ps, 2.2% of the 3% duty budget, and
       the duty row left it out.
     - can break the duty row unseen
     - The mux sits after the buffer's tap, on sharp edges, with a duty error of its own at most 0.5%.
     - buffer bench with clock_mux between tap and drive (duty_cycle, 10 mismatch samples at every corner);
       the mux's own duty error is the row mux_duty_error of the mux bench at every corner.
   * - 11
     - Three closed-loop runs of 125,000 steps, faults rerunning loop rows and 30 mismatch samples came to 40
       to 60 minutes of CI.
     - degrades margin
     - 1.5 us loop runs at 50 steps a ring cycle, no fault on a loop row.
     - step count printed by the loop bench (steps); CI time in each closing note.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - During preset the pump kept pulsing, and vmid was an unbuffered ladder tap, so up pulses through the
       tap's Thevenin resistance pushed vctrl up to 375 mV off vmid while the band search counted.
     - breaks the band search
     - The pump steers both currents into its dummy branch while preset is high, and the ladder runs at about
       100 uA so the tap's resistance is a few kOhm. The model's preset voltage is to be fitted from a bench
       with the real ladder and pump.
     - pump bench, row pump_preset (preset_err_mv at most 10 mV at every corner); the model's preset voltage
       and settling come from the fit's preset run with the real ladder and pump and up pulses arriving
       (benches/fit.py, preset deck).
   * - 13
     - An agreement figure divided by the step passes a model with twice the real loop gain, because most of
       the 1.5 us window is settled.
     - a binding row passes on a wrong model
     - model_error_pct divides the RMS difference by the RMS of the transistors' own phase error over the same
       window.
     - tests/test_metrics.py, test_a_model_with_a_wrong_loop_gain_fails_the_limit, and tests/test_loop.py,
       test_model_error_scores_its_own_trace_zero_and_a_doubled_gain_loop_high; loop bench
       (model_error_pct).
   * - 14
     - Noise at pbias and nbias barely projects onto the limit cycle's velocity, yet it moves the frequency
       directly; four mirror devices add about 9 ps.
     - a binding row passes while the requirement is missed
     - .noise on bias and ring_control to pbias and nbias, times the measured frequency sensitivity, is added
       to the oscillator's phase noise; a test injects noise at the bias.
     - model bench, the bias term of jitter_ps and phase_noise_dbc; tests/test_noise.py
       (test_bias_rate_closed_form, test_bias_rate_against_a_random_walk); walk bench, bias_slope_ratio with
       noise injected at nbias.
   * - 15
     - select_vco reaches the mux's gating latch unsynchronised, so in a locked loop the same bad alignment can
       cut a pulse at every switch into or out of bypass.
     - runt clock in a mode
     - select_vco is synchronised by flip-flops on the VCO's falling edge, the gate closes before the ring
       stops, and it clears asynchronously while the ring is off.
     - clock_mux synchronises select_vco with three flip-flops on the falling VCO edge and clears them and
       its VCO latch once select_vco has been low for 13 to 22 ns. The mux bench switches the selects on
       transistors at every corner, at the aligned phase and at twelve phases across a VCO period (row
       mux_pulse), the mux_sync bench puts select_vco's drop at the first flop's balance point (rows
       mux_sync_tau and mux_sync_pulse, case 40), and the logic bench's mode_bypass case and
       tests/test_modes.py hold lock through bypass in and out.

Cases from the review of the landed design
------------------------------------------

The landed design was reviewed block by block, with testbenches and short checks of the reviewers' own. Cases
that name no test or run below are not built yet and stand on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The divider is a twisted ring of dynamic TSPC flops, not a static-CMOS programmable counter. With enable
       low its dynamic nodes float, and m3 and m2 are unused.
     - a block is not the one specified
     - A static-CMOS down counter loading M, behind the TSPC divide-by-2.
     - circuits/divider.spice counts down from M on eight static flops (four count bits, two borrows decoded a
       clk period early, the terminal count and the retiming flop), each latch closing through a clocked
       inverter; m3 to m0 all load. The divider bench counts M = 8, 9 and 10 at every corner from reset, at
       300 MHz and from power-up without reset (rows divider_count and divider_speed), and stops clk low for
       1.2 us at 125 C with the corner's devices: every flop holds its rail and the count resumes (row
       divider_hold), and the supply current of prescaler and divider is printed for the datasheet. The
       prescaler's qb, which floated with the tap stopped low, has a keeper; two prescalers stopped in opposite
       states hold both rails (row prescaler_hold, which reads 0 on the prescaler without the keeper). The loop
       bench runs the new divider at typical, slow and fast, and locks within 11.6 ps at every corner in the
       clean-clone CI run on 5106521.
   * - 17
     - Loss of lock needed two missed windows in a row. With fb at 65/66 of the reference, 303 cycles slipped
       while locked stayed high, since an error under 1/64 gives isolated 31-count windows.
     - wrong lock indication
     - While locked, one window whose count is not exactly 32 drops lock and raises lock_lost. The outer flag
       keeps its two samples.
     - logic bench, slip_slow (fb at 65/66 of the reference) and fb_edges (one fb edge dropped, then one
       added), with fb_offset still holding lock; tests/test_logic.py, test_new_cases_pass_on_the_rtl and
       test_two_window_loss_rule_lets_slips_and_single_edges_through.
   * - 18
     - Power-down dropped analog_enable one reference cycle before select_vco, and leaving bypass dropped
       select_ref and raised select_vco on the same edge, which gives a 0.3 ns runt through the planned mux.
     - runt clock in a mode
     - The sequencer drops the active select, waits two reference cycles, then raises the other select or
       stops bias, ring and pump. clock_mux interlocks its two gates.
     - logic bench, mode_order (bypass in and out, power-down from lock and from bypass, wake);
       tests/test_logic.py, test_select_order_without_a_break_fails_every_mode_change and the
       test_mode_order tests. clock_mux interlocks its two gates, and the mux bench runs bypass in, bypass
       out and power-down on transistors at every corner with the shortest output pulse as the row mux_pulse.
   * - 19
     - The duty bench always ran band 3, which at slow cannot reach 1 GHz, so duty was read at 894 MHz.
     - a binding figure from an unused operating point
     - Band and vctrl as the loop picks them at 800, 900 and 1000 MHz, failing when more than 1% off.
     - buffer bench: the band that the search picks and the vctrl for 800, 900 and 1000 MHz at each corner
       and mismatch sample, failing when the measuring run is more than 1% off; rows duty_cycle and
       buffer_edge read the worst of the three.
   * - 20
     - The comparator bench found each threshold in either direction, so swapped inputs passed, and it ran no
       mismatch samples.
     - a check that cannot fail on a swapped flag
     - Each flag's edge in its expected direction, its level checked around each ramp, mismatch samples.
     - benches/comparator.py reads every flag against vcap's side of its threshold at the start of each ramp
       and at the end, with one edge on each of its ramps in its own direction and none elsewhere; rows
       comparator_threshold and comparator_kickback over five mismatch samples at every corner (the threshold
       row stands open at fast, signoff/pending); tests/test_comparator.py (test_swapped_flag_fails,
       test_runt_fails, test_stray_edge_fails, test_worst_threshold_in_either_order,
       test_worst_kick_in_either_order, test_known_threshold, test_known_kick, test_garbled_file_fails).
   * - 21
     - At the top of the outer window the ring's gain came half from the extension line of the table.
     - a binding row passes on an overstated gain
     - Gain from the spline's own derivative, one-sided at the table's ends.
     - not built yet (model).
   * - 22
     - The detector gain was held at its lock-point value over the whole window, while the pump current at
       0.8 vdd is 2.5% lower at slow. With 21 the least bandwidth at slow falls to about 1.15 MHz.
     - a binding row passes that would fail
     - Detector gain scaled by the pump current at each vctrl, the spread printed, and the spread itself made
       to shrink.
     - not built yet (model, ring or pump).
   * - 23
     - The agreement run's stimulus was the preset release and a first-edge error set by the prescaler's phase,
       so the row could pass or fail on the start.
     - a binding row that is not reproducible
     - Once settled from preset, the run stretches one reference period by a fixed step, and the model is
       compared on that step alone against the run with every block as transistors.
     - loop bench (phase_step_ps, model_error_pct); tests/test_loop.py, test_agreement_reads_the_step_alone
       and test_stretched_period_refuses_a_run_without_the_planned_step. The offline split of a saved run,
       benches/split.py, with tests/test_split.py (a model-made run reads zero on both halves, a ring 1% off
       shows in the ring half alone and a doubled charge in the filter half alone); its finding is in
       doc/failures.md, and the model fix that it points to (C2 as vctrl is loaded) waits on the bandwidth
       rows (pending: tuning_path_lag).
   * - 24
     - Flicker of separate devices was summed into one group per node and role, so the starving PMOS cancelled
       the starving NMOS.
     - the phase-noise and jitter rows can pass while missed
     - Each device projects on its own and powers add over devices.
     - not built yet (noise estimator).
   * - 25
     - The kicks carried 3 fC and 1.5 fC where the estimator divided by 4 and 2.
     - an estimator figure wrong by a factor
     - The charge is the integral of the pulse applied.
     - not built yet (noise estimator).
   * - 26
     - The white rate dropped the cross term of the direct and amplitude terms.
     - estimator wrong for cyclostationary noise
     - Rate from the total delay, cross term printed.
     - not built yet (noise estimator).
   * - 27
     - The walk check took the node capacitance from the kick itself, so its amplitude term matched by
       construction.
     - a check that cannot fail on what it guards
     - The walk predicted through the model bench's own estimator path at the walk's band.
     - not built yet (walk bench).
   * - 28
     - The bandwidth rows gave the open-loop crossover without saying so.
     - a reader misreads a binding figure
     - Called the crossover everywhere, with the closed-loop -3 dB and peaking beside it in the datasheet.
     - The README and the datasheet call both rows the open-loop crossover; the closed-loop -3 dB and peaking
       are not built yet (model bench figures, datasheet).
   * - 29
     - Clean-clone CI took 77 and 83 minutes: long loop corners, loop corners starting late and a planted
       fault rerunning the model bench at three corners after the rest.
     - landings at risk
     - Each loop corner within 30 minutes with its fit, fits cut to what each bench needs, faults aimed at the
       shortest bench that moves their row.
     - the loop bench's 30-minute time-out in signoff/gyrex.toml; CI wall time in each closing note.
   * - 30
     - Mode changes were held to no pulse shorter than half a period, but ordinary VCO pulses at the landed
       duty are 490 ps, so a correct mux fails that bound.
     - a row that fails a correct design
     - Shortest output pulse, high or low, at least 0.465 of the VCO's period.
     - mux bench at every corner, row mux_pulse (shortest output pulse, high or low, over the VCO's period
       in the same run, at least 0.465); tests/test_pulse.py places runts first and last in a trace.

Cases from the review of the loop run's step and the mode order
---------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - The model in the loop bench starts from the run's vcap at the divider's release and holds preset about
       21.6 ns, where the transistors hold it 5.5 ns, so at slow its vcap lets go 1.6 mV off and the start's
       mismatch scores about 7 of the 8.09 points of model_agreement.
     - a binding row that moves with the start, not with the step's response
     - The model starts at the stretched edge from the run's own vctrl, vcap and edge error, and the bench fails
       when the ten edge errors before the step are not within 10 ps of each other.
     - loop bench: the model is placed on the stretched period's first edge (TimeStepLoop.place) from the
       run's vctrl, vcap and edge error, and the run fails when the ten edge errors up to that edge spread more
       than 10 ps (start_spread_ps); tests/test_loop.py, test_agreement_does_not_move_with_the_start (vcap
       1.6 mV off and fb 0.3 ns late at the start leave the figure within 5%),
       test_agreement_reads_the_step_alone and test_settled_start_takes_the_ten_edges_up_to_the_step;
       tests/test_timestep.py, test_a_placed_loop_follows_the_running_one.
   * - 32
     - The lock rows read the step's tail. At slow the last ten cycles still decay from 9.4 to 2.6 ps, and on a
       loop at a 1.21 MHz crossover they would read about 63 ps with the step.
     - a binding row that a correct design can fail
     - The bench fails, with its figure, when the step's response over the last ten cycles has not decayed below
       a stated fraction of the step, and the run's length or step is set from the slowest corner's decay.
     - loop bench: step_tail_pct, the largest distance of the last ten cycles' edge errors from the settled
       error before the step, fails the run above 2% of the step, and the run lasts 52 periods after the
       stretched one, from the decay at slow; offset_ps is the mean of the same ten cycles;
       tests/test_loop.py, test_step_tail_is_the_largest_distance_from_the_settled_error and
       test_a_decaying_tail_scores_its_share_of_the_step.
   * - 33
     - The logic bench's slip_slow check had no lower bound, so a detector that raised lock_lost before any
       count was missed passed.
     - a check weaker than its name
     - lock_lost must come no earlier than four cycles after the first count that takes no fb rise, and within
       two windows and four cycles of the first period with no fb rise.
     - logic bench, slip_slow (lock_lost_after_missed_count); tests/test_logic.py,
       test_early_loss_fails_the_slip_lower_bound with the deliberate test bug early_loss.

Cases from the review of the modes, the routed logic and the main job
---------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - On a machine slower than the one its figures came from, each loop corner hit the 30-minute time-out
       (fit 5 to 6 minutes, transient over 24), and the typical and fast corners started about 25 minutes late
       behind the buffer's 30 mismatch samples.
     - CI and the main job fail on an ordinary machine
     - The run starts near lock from a first short run of the same deck, takes the step once the start has
       settled and ends once the step has decayed; the fit's first operating point goes straight to source
       stepping; the buffer's samples cost less.
     - loop bench: fit_s, transient_s, cpu_s and steps printed at every corner; CI wall time, CPU time and each
       loop corner's time in each closing note. Each corner within 15 minutes and the loop corners starting
       first are not met yet (pending: loop_corner_time, loop_start_order).
   * - 35
     - select_vco rises on the edge that releases preset, so the spine sees the VCO pulling in, up to 18% fast.
     - an over-speed clock on the spine in an ordinary start
     - select_vco only once locked is set; the divider held in reset through the last cycle of each count and
       let go with preset.
     - logic bench: every mode case checks each spine half-period against 0.465 of 1/(N x 50 MHz) from the
       first select_vco rise, and that select_vco rises only with locked high; tests/test_control.py,
       test_select_vco_rises_on_the_edge_after_locked and
       test_divider_held_for_the_last_cycle_of_each_count_and_released_with_preset; tests/test_modes.py,
       test_spine_holds_at_start_after_each_ratio_change_and_at_wake; tests/test_logic.py,
       test_random_writes_catch_each_spine_bug with the deliberate test bug spine_before_lock.
   * - 36
     - A ratio write alone, while locked, changes N under a running spine with locked high.
     - a wrong clock with a status that says locked
     - A ratio write while running acts as recalibrate: select_vco drops first, locked clears at once, and N,
       preset and the search follow once select_vco has been low for two cycles.
     - logic bench, mode_ratio_write and mode_random_writes; tests/test_control.py,
       test_ratio_write_or_recalibrate_while_locked_drops_the_spine_first; tests/test_modes.py,
       test_ratio_write_alone_acts_as_recalibrate; tests/test_logic.py with the deliberate test bug
       ratio_write_while_running.
   * - 37
     - A band override while locked moves the band under a running spine.
     - an over-speed clock on the spine from one register write
     - An override written while the loop runs is refused with bad_write, and band and override are kept.
     - logic bench, mode_band_override and mode_random_writes; tests/test_control.py,
       test_override_refused_while_running_and_taken_otherwise; tests/test_modes.py,
       test_band_override_while_locked_is_refused; tests/test_logic.py with the deliberate test bug
       override_while_running.
   * - 38
     - The packaged model's bus aliases addresses and data.
     - an integrator's bug turned into silent state changes
     - Addresses outside 0 to 4 and data outside 16 bits raise ValueError and change nothing; a corner file
       that is not UTF-8 or holds a string for a number raises FitError naming the file and the field; the
       package ships the typical, slow and fast fits of one model bench run.
     - tests/test_device.py (test_write_refuses_an_address_outside_the_map,
       test_write_refuses_data_outside_16_bits, test_read_refuses_an_address_outside_the_map,
       test_refused_writes_leave_a_locked_pll_running); tests/test_corners.py
       (test_a_file_that_is_not_utf8_names_the_file_and_the_field,
       test_a_string_where_a_number_belongs_names_the_file_and_the_field, test_each_shipped_corner_locks_at_n_20);
       make package.
   * - 39
     - The datasheet describes an older design.
     - an integrator reads figures of a design that no longer exists
     - Figure tables written from one signoff run by a committed generator.
     - doc/datasheet.py writes every figure table of the datasheet from one signoff run's folders, names the
       run, says not run with the reason where no row runs a bench at a corner, and fails on a missing figure,
       log or folder or a garbled report (tests/test_datasheet.py: test_swapped_corners_swap_their_cells,
       test_sampled_rows_give_their_worst_sample_in_both_orders,
       test_a_missing_garbled_or_twice_printed_figure_fails, test_a_garbled_report_fails,
       test_mux_rows_are_picked_up_by_name). Rows pump_preset (case 12) and
       powerdown_current (benches/powerdown.py, tests/test_powerdown.py). The kickback has no row (case 2),
       and the page's tables are filled from the closing run (pending: datasheet_one_run).
   * - 40
     - The clock mux's first synchroniser flop resolves slowly for the time it is given.
     - runt clock in a mode, rarely
     - A third flop and a faster first flop.
     - clock_mux's first two flops close each latch through a clocked inverter, and a third flop drives the
       VCO latch. The mux_sync bench fits the first flop's time constant to its delay against the log of the
       distance to balance (row mux_sync_tau at slow, at most 56 ps) and bisects select_vco's drop onto the
       balance point of a falling tap edge on the ring, buffer, mux and prescaler (row mux_sync_pulse at slow,
       at least 0.465 of a period); tests/test_mux_sync.py (test_known_time_constant,
       test_delay_falling_towards_balance_fails, test_resolved_points_stop_at_the_first_forced_delay,
       test_bisection_closes_on_the_balance_point, test_bracket_without_the_balance_point_fails,
       test_swapped_outcome_fails, test_shortest_pulse, test_garbled_run_fails).
   * - 41
     - The mux bench froze in ngspice on a corner of the reference's PWL source, so the synchroniser's case
       was left out.
     - a check left out for a simulator stall
     - The transient in pieces with a count guard, and the select-phase sweep in the bench.
     - The reference is a pulse source with real edges, every transient of the mux bench runs in 10 ns pieces
       that must each end within 2000 time points or fail naming the piece, and twelve sweep runs raise and
       drop select_vco at VCO phases from 0.05 to 0.95 ns after the aligned reference edge, each judged by
       mux_pulse at every corner; tests/test_pulse.py (test_worst_point_is_picked_wherever_it_sits,
       test_worst_of_aligned_run_and_sweep, test_gate_left_open_at_the_end_fails,
       test_missing_sweep_point_fails, test_garbled_sweep_point_fails, test_empty_or_garbled_sweep_list_fails).

Case from the review of the bandwidth claim
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 42
     - The bandwidth rows were claimed over the outer window; at its bottom the transistors' ring gain falls far
       below the fit.
     - a false claim
     - Rows stated at the lock points, as the model's crossover.
     - README, datasheet; open list (ring_gain_at_ends).
