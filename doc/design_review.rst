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
     - Top level wires the prescaler to tap (loop bench). The bypass case itself: not built yet (clock_mux,
       logic).
   * - 2
     - At slow and locked, four comparator latches kick about 3 fC each into vctrl on every falling reference
       edge, about 5.7 mV of ripple and a spur near -27 dBc.
     - breaks the spur row
     - The comparators sense vcap behind the filter resistor; kickback at most 0.5 fC a cycle.
     - comparator bench (kickback_fc); spur of the loop bench with the comparators clocking.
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
     - logic bench, cases wake_ratio, wake_hot and wake_mid_search (model/logic_cases.py).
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
     - not built yet (clock_mux); the buffer bench runs without it for now.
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
     - pump bench (preset_err_mv); the model's preset voltage and settling come from the fit's preset run
       with the real ladder and pump and up pulses arriving (model/fit.py, preset deck).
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
     - select_vco is synchronised by two flip-flops on the VCO's falling edge, the gate closes before the ring
       stops, and it clears asynchronously while the ring is off.
     - not built yet (clock_mux, logic).
