Design review
=============

The plan went through four design reviews: one before any circuit was designed, one while the first loop was built, one after the first loop locked on transistors, and one of the calibrating loop. Each finding is a failing case worked through the plan. The second review's cases came from reading the plan and the specification, and each is checked here by the shortest run or test that shows it where the part exists. The table keeps the case, its severity, the fix, and the test or run that covers it now. Cases whose part is not built yet are listed in signoff/pending, and the rule that the part must follow is written here.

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
     - Model bench, rows jitter and spur: the quantised loop with the TDC edges measured at each corner (doc/model.rst).
   * - DR-2
     - The CN/CR switch points ignored the CKV delay. At ss and 4.8 GHz CN is unsafe until about 0.75 UI and CR until 0.31 UI, so the count reads one low (a 1 UI phase error).
     - serious
     - With the TDC code counted from P0, C = CN + 1 below 0.45 UI, CR from 0.45 to 0.95 UI, CN above 0.95 UI (first 0.40 and 0.90 UI, moved one code later because the tdc decides 8 to 23 ps after REF_B). Counter and sampler flops are own TSPC cells.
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
     - Logic bench cases for band steps, Nr writes, cycle slips and restart (doc/logic.rst), and row lock_hold (model bench, unlock_events) at every corner. The out_buffer's retimed EN holds CLK_OUT until lock.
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
     - Built as refined by R3-7 and R3-8: logic bench cases for 35 mV steps at Nr 12.8, 14 + 2/5 and 19.2, and row lock_hold.
   * - R2-2
     - Start-up measures only the two neighbours of the chosen band. Drift of about 2 % needs a second band step in the same direction, whose offset was never measured.
     - serious
     - A band table, sized by R3-9: the bands b - 3 to b + 3 measured at start-up, the rest extrapolated, and each entry overwritten once the loop has settled in that band.
     - Logic bench drift cases across the whole 165 K range, and row lock_hold.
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

Third review
------------

R3-1 to R3-5 came from reading the netlists, benches, waveforms and notes of the first loop. R3-6 to R3-10 came from a reviewer who had only the specification and the changed plan, working concrete cases through a noiseless REF-rate loop model. Each case was checked against the plan's own numbers before the plan was changed.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - The tdc's rising ring edges sat 4.7 ps early and the crossings near 0.55 V 4.6 ps late (12.0, 12.7 and 8.4 ps worst spacing error at tt, ss and ff with no mismatch), so the 20-phase TDC behaved like a 10-phase one and DR-1's limit cycle returned.
     - serious
     - A mid-rail reference set by a servo to where the ring's edges are evenly spaced, crossing samplers leaned to balance the two crossings, and a clock buffer for each group of five samplers that clocks the crossing group about 5 ps later (doc/tdc.rst).
     - tdc bench, row tdc_spacing (20 seeds at every corner) and its 20-phase figure; the model bench measures the same edges at every corner. With no mismatch the ten ring phases meet 3 ps at every corner (0.36, 0.77 and 2.32 ps), and all 20 phases read 0.50, 2.74 and 3.54 ps at tt, ss and ff (model bench in the clean-clone signoff run with step breakpoints; 0.89, 2.99 and 3.00 ps in the run before with the tight tolerance, about the search's numerical uncertainty apart), so ff has no margin over all 20. The row under mismatch is not met yet (signoff/pending).
   * - R3-2
     - The model's ideal TDC hid the transistor loop's steps: model_agreement read 25.5 % at tt.
     - serious
     - The loop and model benches measure the TDC edges at their corner, and the quantised model decodes the sampled bits at those edges.
     - Loop bench, row model_agreement at every corner.
   * - R3-3
     - The typical transistor loop took 76.8 CPU minutes on one machine and over three hours on a slower one under CI's load.
     - serious
     - Both lock rows are judged by the specification's two-run method at every corner, tt included. The whole loop is ``make lock``.
     - Loop bench, rows lock_transistors_tt, lock_transistors, transistor_count_slips and transistor_correction_sign. The last whole run is recorded in doc/loop.rst.
   * - R3-4
     - ``make`` ran the whole transistor loop, 80 minutes with no sign of progress.
     - minor
     - ``make`` builds and runs the model's lock from reset at tt with its plot. ``make lock`` keeps the transistor loop, and long runs print the REF cycle they are on.
     - The README's commands on a clean clone.
   * - R3-5
     - A ring at 0.15 mW might put L(1 MHz) near -81 dBc/Hz and take the jitter margin.
     - serious
     - Measure L(f) by the ISF and .noise first, and resize the ring if the DCO term costs the jitter row its margin.
     - Model bench, row jitter and the phase-noise plot. With the whole estimate (control lines and every device on a ring node) the first ring gave L(1 MHz) of -86.7, -83.8 and -88.5 dBc/Hz and 3.85, 4.52 and 3.68 ps at tt, ss and ff (model bench on commit 1cf8f98, outside CI), so the ring, its banks and its drivers were made four times larger. L(1 MHz) is now -92.6, -89.5 and -94.6 dBc/Hz and jitter 3.21, 3.43 and 3.27 ps (clean-clone CI run of 5d5368e, model estimate).
   * - R3-6
     - A plain band search ends on one fixed side of Nr, so the preset can fall at fine code 56 and calibration fails for an ordinary Nr.
     - serious
     - After the band table, the band whose mid-code frequency is nearest Nr is chosen.
     - Logic bench, Nr swept in 0.5 MHz steps across two band intervals (139 points): every preset lies within fine codes 16 to 48.
   * - R3-7
     - A two-cycle mean fired the frequency aid on a 0.5 UI phase step and made it fire back on its own correction.
     - serious
     - The aid takes the smaller of two consecutive same-sign changes of phi_e, fires above 0.15 UI per cycle, and is blocked for the loop-delay cycle after it fires. A 15-cycle hold against firing the other way was added when the logic bench showed a fire-back at Nr = 19.2.
     - Logic bench, 0.5 and 1 UI phase steps both ways (the aid never fires), and the preset-mode step compared with the model over 180 cycles. Row model_agreement.
   * - R3-8
     - With the fine code clipping, the PI loop alone holds only about 0.23 UI per cycle, and a 35 mV step is 0.72 to 0.96 UI per cycle.
     - serious
     - The aid of R3-7, and loss of lock at 8 UI instead of 4.
     - Logic bench, 35 mV steps at Nr 12.8, 14 + 2/5 and 19.2. Row lock_hold.
   * - R3-9
     - A band table covering the whole drift does not fit in 3 us, and a short one declares loss of lock after a warm-up from a cold calibration.
     - serious
     - Bands b - 3 to b + 3 measured at start-up, the rest extrapolated from the outermost measured spacing, each entry overwritten with the settled integral path.
     - Logic bench, drift across the whole 165 K range from either end and then a 35 mV step the same way, and a fast ramp whose last learn completes after it. Rows lock_hold and lock_time. A learn must settle within four lock blocks or is dropped (doc/failures.rst).
   * - R3-10
     - At a 3 ps maximum step the whole loop cannot come below about 38 CPU minutes.
     - serious
     - The two-run method in CI (R3-3). The cause of the 3 ps cap was searched and is recorded.
     - doc/failures.rst (the clocked TSPC stages' stack node). The loop bench prints its devices, points and CPU minutes.

Review of the calibrating loop
------------------------------

Three reviewers read the logic, the model and noise, and the circuits, and ran their cases on the logic bench's own machinery, the model and small ngspice decks. R4-12 to R4-16 came from a reviewer with only the specification and the changed plan. The logic cases below are run by the logic bench (``benches/logic.py``), which compares the RTL with the model every cycle, and by the model bench's row lock_hold at every corner. Cases that belong to the oscillator and TDC work stay open, and signoff/pending lists them.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - A binary coarse bank whose bit 6 is 1.1 band steps fast makes the pair (63, 64) measure -2.3 codes. Clamped to 0 and copied into the extrapolated entries, it lets a 35 mV step run the coarse code from 61 to 97 and lose lock.
     - serious
     - The table fill extrapolates with the mean spacing measured at start-up, and no measured, filled or learned entry is taken below half that mean. Bands outside the 32 entries step by the mean.
     - Logic bench, cases carry_bit5 and carry_bit6: bit 5 or bit 6 of the coarse code 1.1 steps fast, with the carry inside the table, at its outermost pair and just beyond it, lock from reset and every lock_hold case (steps, ramps, warm-ups). tests/test_logic_model.py checks the fill and the floor on a crafted table.
   * - R4-2
     - An Nr write during start-up left calibration failed for good.
     - serious
     - A write outside track, or in the failed state, runs the sequence again on the new Nr.
     - Logic bench, cases nr_write_in_STATE_to_12.8 and _19.2 for every state of the sequence and for the failed state (Nr 8, below every band, then a write).
   * - R4-3
     - Writes on consecutive edges were fed forward twice, and a ramp of one write a cycle reached 2.75 to 3.5 UI.
     - serious
     - The feed-forward is G times the difference from the Nr already fed, held in its own register, and a write that lands on the feed edge is fed at the next one.
     - Logic bench, cases nr_writes_consecutive (+0.05 then +0.10 one edge apart, below 0.1 UI) and nr_write_ramp (twenty writes of +0.005, below 0.25 UI, no aid) at Nr 12.8, 14 + 2/5 and 19.2.
   * - R4-4
     - A REACH write during calibration mixed the old and the new reach, wrapped the entry counter and made the model raise IndexError.
     - serious
     - REACH is copied when the band search starts, and only the copy is used until the next start.
     - Logic bench, seeded_writes_1 to 10: random writes to every register in every state, RTL and model in step, no exception in the model, every register and state pair written. The Icarus reset test runs 2000 cycles of random samples and writes with no unknown output.
   * - R4-5
     - At Nr 19.2 a write of 12.8 asked for +601 codes of feed-forward against the +/-128 clamp, and lock was lost.
     - serious
     - A write whose feed-forward exceeds four mean band spacings plus 20 codes (what four band steps bring back to the middle of the fine range) starts a new calibration with EN low and no loss-of-lock count.
     - Logic bench, cases nr_hop 12.8 to 19.2, 19.2 to 12.8, 14 + 2/5 to 12.8 and to 19.2: no loss of lock counted, EN only in lock, relock within 3 us, abs(phi_e) below 1 UI while EN is high.
   * - R4-6
     - The DCO noise estimate leaves out the control lines' noise through the banks' tuning gain, and its FOM beats the ring's commonly cited 7.33 kT/P.
     - serious
     - Every device on a ring node and the control-line path go into the estimate, with the FOM printed beside the limit.
     - The model bench measures each control line's tuning gain on the ring and its driver's noise by .noise, adds the lines' FM noise to the ring's, and holds every device on a ring node in the frozen-stage deck (Loop model note). It prints dco_fom_db beside dco_fom_line_db and the multiple of kT/P. With the ring, banks and drivers four times larger, L(1 MHz) is -92.7, -89.5 and -94.5 dBc/Hz at tt, ss and ff, the lines alone -101.8, -99.1 and -100.4, and the FOM -166.1, -165.1 and -165.6 dB against the line's -165.2, -163.9 and -166.3 dB (6.0, 5.6 and 8.6 kT/P), model bench on commit c3ac61f outside CI, model estimate from schematic block runs. Tests of the line path on a known gain and driver noise are in tests/test_noise.py.
   * - R4-7
     - A 35 mV supply ramp over 400 ns peaked at 8.1 UI at ss and lost lock. A ramp changes phi_e by less than the aid's threshold each cycle.
     - serious
     - The integral gain rises eightfold while the last phase error is above 1.5 UI (the BOOST register), so the type-II loop follows the ramp. The largest abs(phi_e) of all hold cases, a ramp at every corner, is then 3.25, 3.49 and 3.39 UI at tt, ss and ff against the 8 UI slip threshold (model bench, clean-clone CI run of 8509f11), where the ramps reached up to 12.2 UI without the boost (plant model on fitted laws, a run outside the benches).
     - Row lock_hold at every corner: 35 mV ramps of either sign over 100 ns, 200 to 500 ns in 20 ns steps and 1 us at Nr 12.8, 14 + 2/5 and 19.2 (108 cases). The logic bench runs the same ramps on the carry laws.
   * - R4-8
     - The threshold samplers' bypass pair and small input pairs put the TDC spacing near 2.5 ps sigma a gap.
     - serious
     - Samplers sized for offset, servo mirrors sized for matching, a stronger ring and isolating inverters.
     - Open, with row tdc_spacing in signoff/pending. The stronger ring is in the product. The rest was tried as a fourth design (commit 3f0fae0, not in the product): its seeds read 2.92 to 4.00 ps at tt, but with no mismatch its ring phases sat 3.42, 3.45 and 6.33 ps apart, and the sampler fault no longer reached row spur (TDC design note, What is not met).
   * - R4-9
     - The tdc bench's brackets end 12 to 14 ps wide, so its figure carries no information.
     - serious
     - Brackets of 0.5 ps or the seed fails, mismatch on the ring too, phase from P0, and the bench in CI.
     - The tdc bench runs in CI at every corner with seeds 1 to 10, each from +-0.04 UI around the nominal edges, and rows tdc_seeds and tdc_seed_bracket hold every ring edge of every seed to a 0.5 ps bracket. It carries phase from P0, puts mismatch on the dco as well and loads P0 with the analog top's ckv_buffer, counter path and out_buffer. In CI the seeds bracket the ten ring edges of the row; ``make tdc`` brackets all 20 edges of twenty seeds. Tests recover known edge offsets within 0.2 ps, for all 20 edges and for the ring edges alone, and fail an unresolved seed (tests/test_tdc_edges_search.py, tests/test_tdc_edges.py).
   * - R4-10
     - The loop update did not fit one REF cycle at the slow corner with RVT cells.
     - serious
     - The stock flow closes the update in one cycle with SLVT cells, so no register stage is added.
     - Rows setup_slack and hold_slack (flow bench, slow and fast corners with a 5 % derate).
   * - R4-11
     - The kit's cards default the junction areas and perimeters to zero, so no drain or source junction is simulated.
     - serious
     - One stated rule gives every FinFET its junction areas and perimeters, and every row is rerun.
     - Every FinFET of the cells, of the kit inverter's copy and of the benches' own devices carries the rule of spice/junctions.spice. A test deck reads one ring device's and one kit device's drain capacitance against the rule (tests/test_junctions.py), and every row is rerun by CI.
   * - R4-12
     - With an extra register stage the aid's one-cycle block would let it fire back.
     - serious
     - No stage was added (R4-10), so the aid's block of one cycle still matches the loop delay.
     - Logic bench supply-step, ramp and Nr-write cases on the RTL as it is.
   * - R4-13
     - A walk of Nr in writes of 0.5 left G at the calibration frequency, giving 1.74 MHz and 2.37 dB after a walk to 12.8.
     - serious
     - G follows Nr on every fed write as ``G_cal (Nr_cal / Nr)^2``, from three products on the start-up multiplier and a 17-bit divide over 20 cycles.
     - Logic bench, cases nr_walk 12.8 to 19.2 and back: no loss of lock, bandwidth and peaking from the final G and the law's K (3.42 and 3.43 MHz, 1.33 dB). Model bench, rows bandwidth and peaking include both walks at every corner, and lock_hold counts them.
   * - R4-14
     - Under one-way drift a learn taken where the loop settles reads near zero.
     - serious
     - A learn measures the step just taken (the total code before the step against the settled integral path after it), and the floor's mean comes from start-up only.
     - Logic bench, drift_165k warm and cool at three Nr, then a 35 mV step: every learned entry within 20 % of the band law (6 % at worst) and none below half the mean.
   * - R4-15
     - Ramps just longer than the aid acts on peak worst (9.5 UI at 340 ns at Nr 19.2, ss), and three ramp lengths miss them.
     - serious
     - The hold cases sweep 200 to 500 ns in 20 ns steps beside 100 ns and 1 us.
     - Row lock_hold at every corner (R4-7).
   * - R4-16
     - An isolating inverter on P0 would move the TDC's zero against CKV and eat the switch margins.
     - serious
     - The timing table budgets CKV's lag behind the edge the TDC sees, and the sampler bench runs count_errors through the real tdc.
     - Open (signoff/pending, sampler-through-tdc). The product has no isolating inverter, so the failing case does not arise yet. The sampler bench takes the TDC code from the REF_B phase against P0 and subtracts the tdc's decision delay from a table; it does not simulate the tdc. With junctions the tdc decided 35 ps after REF_B at ss and its edges left the model's 1/8 UI check, so its clock buffers' first stages and sampler tails were enlarged (Design failures, TDC), and the sampler bench's table of tdc delays was measured again (15.7, 25.6 and 10.1 ps at tt, ss and ff).

