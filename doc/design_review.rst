Design review
=============

The plan went through two design reviews, one before any circuit was designed and one while the first loop was built. Each finding is a failing case worked through the plan. The second review's cases came from reading the plan and the specification, and each is checked here by the shortest run or test that shows it where the part exists. The table keeps the case, its severity, the fix, and the test or run that covers it now. Cases whose part is not built yet are listed in signoff/pending, and the rule that the part must follow is written here.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - At Nr = 14 + 2/5 the fraction is exactly four steps of a Tv/10 TDC, so the samples sit at the same place in their bins every cycle. Device noise cannot dither a 28 ps step, and the loop limit-cycles across a bin (about 9 ps of jitter and spurs near -34 dBc).
     - serious
     - A Tv/20 TDC (the ten ring edges and one interpolated edge between each neighbouring pair, still normalised to Tv) and a first-order sigma-delta on the fine code's fractional bits at REF rate.
     - The TDC and the sigma-delta are built (doc/tdc.rst, doc/logic.rst). The jitter and spur rows, which judge the quantised loop, are pending until the noise model is written.
   * - DR-2
     - The CN/CR switch points ignored the CKV delay. At ss and 4.8 GHz CN is unsafe until about 0.75 UI and CR until 0.31 UI, so the count reads one low (a 1 UI phase error).
     - serious
     - With the TDC code counted from P0, C = CN + 1 below 0.40 UI, CR from 0.40 to 0.90 UI, CN above 0.90 UI. Counter and sampler flops are own TSPC cells.
     - Sampler bench, row count_errors, every corner.
   * - DR-3
     - A 117-cycle transistor run gives lock_error_ui of 0.051 UI on a sound, noiseless loop, against 0.05 UI.
     - serious
     - The loop runs 180 REF cycles after the 0.5 UI step.
     - Loop bench, rows lock_transistors_tt (met at tt, 0.0010 UI over cycles 148 to 179), lock_transistors and model_agreement (pending).
   * - DR-4
     - With the coarse code frozen, about 5 mV of supply or 8 to 15 K of warming runs the fine bank to a rail. An Nr write of 0.05 forced a restart whose band trials reached CLK_OUT.
     - serious
     - Band stepping in track mode, Nr writes fed forward into the integral path, loss of lock only on a cycle slip or a missing neighbour band, and a glitch-free EN on out_buffer.
     - The out_buffer's retimed EN is built. Band stepping, Nr feed-forward and lock detection are not built yet (pending logic-band-stepping, logic-lock, and row lock_hold).
   * - DR-5
     - Plain fmin/fmax rows pass while calibration fails at the ends of Nr, and an overlap of exactly 30 % puts band centres 45 codes apart.
     - serious
     - Reach rows (fastest band at fine code 16, slowest at 48), band centres at most 32 fine codes apart, and bands of 2.1 to 7.5 GHz at typical with a 7-bit coarse code.
     - DCO bench, rows band_low, band_high, band_overlap and band_spacing, every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - A 35 mV supply step moves the ring by about 180 MHz (0.72 UI per REF cycle). With alpha = 2^-4 and rho = 2^-10 the phase error passes the 4 UI loss-of-lock threshold within about 10 cycles, before the integral path moves far enough to start a band step.
     - serious
     - Rule for the tracking logic: a frequency-aid step estimates the frequency error from the change of phi_e per cycle and corrects the coarse and integral codes at once, across several bands, and band steps are triggered from the total code rather than the integral path alone.
     - Not built yet (pending logic-band-stepping and row lock_hold).
   * - R2-2
     - Start-up measures only the two neighbours of the chosen band. Drift of about 2 % needs a second band step in the same direction, whose offset was never measured.
     - serious
     - Rule for the sequencer: at start-up, measure the mid-code frequency of every band that drift over the full supply and temperature range can reach (about 20 bands at 10 cycles each fit in the 3 us limit).
     - Not built yet (pending logic-sequencer and row lock_hold).
   * - R2-3
     - step_mismatch_pct divided the r.m.s. difference by the full 0.5 UI step, so a loop with twice or half the model's gain read 14 % or 19 % and passed the 20 % limit.
     - serious
     - The figure divides the r.m.s. difference over the 64 REF cycles after the step by the r.m.s. of the model's phi_e over the same cycles. The review's two cases then read about 42 % and 57 %.
     - tests/test_figures.py holds both cases. Loop bench, row model_agreement.
   * - R2-4
     - One sweep of REF across a DCO period samples only one counter transition, so a slow long carry (15 to 16, 31 to 0) is never sampled.
     - serious
     - The sampler bench repeats the sweep with the swept period containing the 15 to 16 carry and the 31 to 0 carry, at 3.2 and 4.8 GHz and every corner, and adds the errors into count_errors.
     - Sampler bench, row count_errors.
