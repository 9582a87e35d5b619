Closed loop
===========

The loop bench (benches/loop.py) checks that the loop reaches and holds lock at each corner. The
whole loop on transistors with the logic co-simulated takes over an hour at typical, so CI judges
lock by two shorter runs at every corner, typical included:

- a **settling run** of 180 REF cycles, in which the oscillator, its buffer, the counter, the
  counter samplers and the tdc are behavioural blocks fitted to transistor runs made at the same
  corner in the same command, and
- **ten REF cycles on transistors**, the whole analog top started from the preset codes, which
  show that the counter counts and that the first corrections have the model's sign.

The whole 180-cycle loop on transistors stays a make target (``make lock``, the bench's
``--whole`` mode). Its last result is recorded below.

Both runs close the loop through the RTL, co-simulated in ngspice through Verilator, and start
from preset codes with the reference phase placed 0.5 UI ahead of the variable phase at the
first sample.

Operating point
---------------

The bench finds the operating point at Nr = 14 + 2/5 (3.6 GHz) the way calibration would, from
block runs at its corner:

1. **Band.** dco runs (mystic_tick/dco_runs.py, several codes to a run) at fine code 32 sweep the
   coarse codes 24, 48, 72 and 96 and then the three codes around the band that the sweep
   predicts. The sweep's run windows are sized from the dco bench's band law of the corner
   (``plant.BandLaw.typical``, ``slow`` and ``fast``), which lies within 0.2 % of the sweep's
   results at every corner.
2. **Loop context.** One run of the whole analog top at fine code 32, with REF running, measures
   the ring's period in its own context over six laps that end before the second REF edge. The
   difference from the dco run at the same code, which carries the same analog top with REF
   held low and EN high, is the extra period of that context (-0.169 ps at tt, band 59, loop
   bench outside CI on commit e6db244). Until that commit the dco runs used stand-ins for the
   tdc and the buffers, and this difference held their loads as well. It is added to every code's period, and the
   band nearest Nr is chosen with it. Without the counter and the counter samplers the run gave
   278.7530 ps against 278.7568 ps at tt, band 57, in 29 instead of 37 CPU seconds, but the
   model bench's pulled run stopped at ff without them (doc/model.rst), so this run keeps the
   whole top as well. At ff it can still stop on a collapsed time step at the REF edge (it did
   in the clean-clone signoff run at band 72), so a stopped run is repeated with breakpoints
   every 2 ps over 80 ps from the REF edge (a PWL source that drives only its own resistor),
   and with a charge tolerance of 1e-17 C only if it stops again. That tolerance moved the ff
   context period by 0.064 % against the dco runs and the preset by 1.7 fine codes. The bench
   prints context_run_breakpoints and context_run_tight. Ten transistor cycles that stop on a
   collapsed step are repeated at a 2 ps step (short_run_short_step), and with the tight
   tolerance only if they stop again (short_run_tight).
3. **Period law.** dco runs at fine codes 16, 32 and 48 of the band give a quadratic period law
   in the number of fine units, moved by the extra period. The preset is the fine code that the
   law's points at 16 and 48 interpolate for Nr, and G = 1 / abs(K_hat) with K_hat from the same
   two points, as the logic's normalisation finds them. A preset outside fine codes 8 to 56 moves
   one band.

Settling run
------------

.. list-table::
   :header-rows: 1

   * - Block
     - View
     - Fitted from
   * - dco
     - behavioural (spice/behavioural/dco_behav.spice)
     - the period law above: t0 + tf n + tf2 n^2 for n fine units
   * - ckv_buffer
     - behavioural (ckv_buffer_behav.spice)
     - lag from P0 to CKV at mid-rail, rising and falling, and the CKV edge, from the counter run
   * - tspc_counter
     - behavioural (tspc_counter_behav.spice)
     - clock-to-output delay of each bit and the output edge, from the counter run
   * - counter_sampler
     - behavioural (counter_sampler_behav.spice)
     - not fitted (5 ps clock to output)
   * - tdc
     - behavioural (tdc_behav.spice)
     - the 20 measured edges: each sampler bit is high between its two edges
   * - ref_buffer
     - transistors
     - 
   * - logic
     - RTL through Verilator
     - 

The counter run puts the ckv_buffer, the tspc_counter and the counter_sampler on transistors for
17 DCO cycles at 3.6 GHz, with P0 driven through 50 ohm with edges of 0.15 of the period (about
the behavioural ring's), so bit 4 switches once. The tdc edges come from the tdc measurement
(mystic_tick/tdc_edges.py) with three bisection rounds, which place each edge to about 0.006 UI.
Edge 9 is measured twice, so that the measurement does not run the tdc bench's spacing check,
which refuses two edges that coincide. An earlier tdc netlist put two pairs of edges together at
ff, and the settling run must take the tdc as it is, with codes that never occur. The
behavioural tdc reads the oscillator's phase, so its edges sit exactly where they were measured.

The bench prints the view of every block and every fitted parameter. The run uses a 10 ps
maximum step (4 FinFETs, 130 XSPICE instances, about 112,000 time points). The ckv_buffer is
behavioural as well, because on transistors it stopped the settling run on "timestep too small"
at 10 and 20 ps, while at 5 ps the run took about 3 CPU minutes. The behavioural dco sums its
fine units in proportion to their voltage, so a code step follows the logic's output ramp.

Ten transistor cycles
---------------------

The analog top (822 FinFETs in the runs below) and the logic start from the preset codes. The
logic takes its first sample after two REF cycles, in which the ring starts and the samplers
fill: RST_N rises half a nanosecond before the first REF edge, so that the logic's reset
synchroniser releases the core after the second. The loop runs ten REF cycles after the step,
at the 3 ps maximum step. The bench prints short_count_slips (cycles whose phi_e jumps by more than 0.5 UI,
0 expected), short_sign_ok (1 when the fall of phi_e over the ten cycles has the model's sign),
short_correction_ui and short_model_correction_ui (that fall in the loop and in the model), and
short_correction_difference_ui and short_rms_difference_ui (the loop against the model's first
ten cycles).

Model
-----

The model's step response (mystic_tick/model.py) runs the logic's bit-exact twin in preset mode
(mystic_tick/logic.py) with the same preset, G and period law. It samples the DCO phase with the
measured tdc edges: each of the ten sampler bits switches at its own two edges and the word goes
through the logic's decoder, so an edge that is misplaced moves the code boundaries as in the
circuit. The settling run's model starts from the DCO phase of the run's first sample, and the
transistor run's from the middle of the first sample's code.

Results
-------

The figures below come from the loop bench in the clean-clone signoff run of the commit that
repeats a collapsed run with step breakpoints (schematic, 830 FinFETs in the analog top, with the
tdc samplers' load-evening devices and clock buffers). At ff the context run needed the
breakpoints. lock_error_ui and step_mismatch_pct come from the settling run (behavioural
blocks, the RTL and the model with the measured edges), the short figures from the ten
transistor cycles.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - lock_error_ui (limit 0.05)
     - 0.0135
     - 0.0104
     - 0.0073
   * - step_mismatch_pct (limit 20)
     - 7.24
     - 7.02
     - 4.79
   * - model_lock_error_ui
     - 0.0135
     - 0.0104
     - 0.0104
   * - short_count_slips
     - 0
     - 0
     - 0
   * - short_sign_ok
     - 1
     - 1
     - 1
   * - short_correction_ui (model)
     - 0.250 (0.250)
     - 0.200 (0.250)
     - 0.250 (0.200)
   * - short_rms_difference_ui
     - 0.000
     - 0.039
     - 0.035
   * - band, fine preset, fitted K (MHz per code)
     - 57, 23.65, -1.504
     - 35, 26.31, -1.760
     - 72, 26.81, -1.374
   * - tdc aperture (UI, mean edge offset from k/20)
     - -0.054
     - -0.083
     - -0.031
   * - CPU minutes: without the transistor cycles, transistor cycles
     - 8.67, 13.26
     - 8.63, 12.48
     - 11.58, 12.54

The settling run locks to within one TDC step's dither at every corner and follows the model to
within 8 % over the 64 cycles after the step. The ten transistor cycles count without a slip and
correct as far as the model at tt and within one TDC step (0.05 UI) of it at ss and ff, where the
first sample falls next to a bin edge. On the netlists before the tdc samplers' added devices
they corrected 0.05 UI against the model's 0.20 at tt, because the REF edge pulled the ring. The
ff preset moved from 28.51 to 26.81 fine codes against the run that repeated the context run
with the tight charge tolerance, because that tolerance had moved the context period by 0.064 %
against the dco runs. The TDC edge search is most of the cost beside the transistor cycles
(5.05, 4.87 and 7.57 CPU minutes at tt, ss and ff).

In the clean-clone CI runs of commits a5b2402 and f324beb, whose edge searches take the phase
from P0 alone with the analog top's loads on P0, lock_error_ui read 0.0104 at every corner and
step_mismatch_pct 13.56, 8.05 and 3.37 at tt, ss and ff. The ten transistor cycles slipped no
count and corrected 0.250, 0.250 and 0.300 UI against the model's 0.250, 0.250 and 0.200. The
bench took 11.2, 11.2 and 12.6 CPU minutes.

In a run outside CI at tt, the same operating point and edges with RST_N released after four
REF cycles, as before, gave 0 slips and a correction of 0.200 UI against the model's 0.200
(r.m.s. difference 0.022 UI) in 13.1 CPU minutes and 19,522 time points, against 10.9 minutes
and 16,852 points with two. The first sample falls at another phase of the TDC step, which
moves both corrections alike.

Fitted parameters of the settling run (same signoff run):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
   * - period law t0 (ps), tf (ps per unit), tf2 (fs per unit squared)
     - 275.039, 0.11654, -0.0110
     - 274.219, 0.13582, -0.0006
     - 274.724, 0.11060, -0.0851
   * - P0 to CKV lag, rising and falling (ps), CKV edge (ps)
     - 22.4, 24.1, 12.5
     - 26.6, 29.2, 16.9
     - 19.2, 20.6, 10.1
   * - counter clock to Q[0..4] at mid-rail (ps), output edge (ps)
     - 12.2, 11.4, 11.7, 11.7, 9.2, 5.9
     - 16.1, 15.1, 15.5, 15.5, 12.0, 8.1
     - 9.3, 8.7, 8.9, 8.9, 7.3, 5.0

Simulation cost
---------------

CPU minutes of each part (children's user time) on this machine, with the other benches of the
project running beside it, so a part's figure varies by about 15 % from run to run. "Before" is
the clean-clone signoff run of the bench before the changes below.

.. list-table::
   :header-rows: 1

   * - Part
     - tt, before and now
     - ss
     - ff
   * - operating point (dco runs and one context run)
     - 1.36, 1.01
     - 1.07, 1.06
     - 1.29, 0.99
   * - tdc edges
     - 3.7, 4.38
     - 4.0, 3.78
     - 16.4, 8.80
   * - counter run
     - 0.35, 0.31
     - 0.40, 0.49
     - 1.16, 0.43
   * - settling run
     - 1.55, 1.65
     - 1.61, 1.87
     - 1.63, 1.99
   * - all but the transistor cycles
     - 6.96, 7.35
     - 7.08, 7.19
     - 20.48, 12.21
   * - ten transistor cycles
     - 14.0, 10.85
     - 13.3, 11.47
     - 12.8, 12.68
   * - transistor cycles points, iterations
     - 19,531 before, 16,852, 66,118
     - 19,522 before, 16,846, 63,666
     - 19,521 before, 16,836, 68,444

The changes:

- The ten transistor cycles release RST_N after two REF cycles instead of four, which takes
  8 ns off the 58 ns run (14 % of its time points).
- The counter run is 17 DCO cycles instead of 18. At ff the 18-cycle run stopped on "timestep
  too small" at 2 ps after 5.2 ns and ran again at 1 ps. The 17-cycle run ends at 5.0 ns and
  passes at 2 ps, with clock-to-output delays within 0.2 ps of the 1 ps run.
- The band sweep's windows come from the corner's band law instead of a lower bound over the
  corners, so they are no longer 1.2 to 1.7 times as long as needed at tt and ff.

Counting the tdc edges at 1.5 minutes, all but the transistor cycles would come to 4.5, 4.9
and 4.9 minutes at tt, ss and ff, against a budget of about 4 here (10 on a machine 2.5 times
slower). The settling run (1.7 to 2.0) and the operating point (about 1.0) are the largest
parts left, and the transistor cycles still take 11 to 13 CPU minutes a corner.

The whole loop on transistors
-----------------------------

``make lock`` runs the bench with ``--whole``: the same operating point and edges, then the whole
loop on transistors for 180 REF cycles at 3 ps, printing its progress, the figures and the plot
below.

Both wire loads were run from commit 7710852, whose circuits and logic are those of the
present tree (the CKV buffer's 3-fin input pull-down, the count switches at codes 9 and 19), at
tt on a machine shared with other runs, schematic, from the same operating-point search as the
loop bench:

=============================  ==============  ==============
Figure                         normal          doubled
=============================  ==============  ==============
band, preset (fine codes)      56, 37.60       55, 40.13
lock_error_ui                  0.0104          0.0104
step_mismatch_pct              18.52           17.20
model_lock_error_ui            0.0104          0.0135
time points                    249,813         249,898
CPU minutes, whole loop        143.5           140.0
=============================  ==============  ==============

Neither run repeated its step. In the normal run the loop falls from the 0.5 UI step in TDC
steps of 0.05 UI to 0 by REF cycle 26, overshoots to -0.10 UI, where it holds from about cycle
43 to 75 while the model on the measured tdc edges mostly sits at -0.05 UI, stays at -0.05 UI
from about cycle 93, and moves between 0 and -0.05 UI from about cycle 135. lock_error_ui is the
largest 16-cycle mean of the error's magnitude over the last 32 cycles, against the 0.05 UI of
the lock rows. The plot below is the normal run. The earlier whole run, with the first logic
and tdc, locked to 0.0010 UI in 76.8 CPU minutes.

.. image:: img/lock_transient_tt.png

Time step cap
-------------

The transistor runs keep a 3 ps maximum step because ngspice stops on "timestep too small"
above it. We traced the stop to the TSPC flops' clocked stages with short runs (one ngspice
thread, 10 ns or less, tt):

- The ckv_buffer alone, its output loaded only by wire, runs at 20 ps. Adding the tspc_counter
  on CKV stops the run at 5 ps on the first CKV edges, with the trouble reported at the node that
  drives the clock (P0, or the buffer's internal node when P0 is an ideal source). With the
  counter_sampler beside it the run stops even at 3 ps after 5 ns. The counter driven straight
  from a 50 ohm source runs at 3 and 5 ps and stops at 10 ps.
- Three FinFETs reproduce it: a pmos precharge and an nmos evaluate device with the same clock
  (40 ps edges through 50 ohm), the evaluate device at the bottom of a two-device stack whose
  upper device is held on. That is the Y stage of every TSPC flop in the counter and the
  counter samplers. It stops at 10 ps and runs at 7, 5 and 3 ps. It runs at 10 ps when the
  clocked device is at the top of the stack, when the precharge device is replaced by a
  resistor, when the stack's middle node carries 1.5 fF instead of 0.15 fF, when the clock node
  carries 5 fF, or when the upper device's gate is at 0.5 V instead of 0.7 V. With 0.01 fF from
  the precharged node to VDD the trouble moves to VDD.
- Newton does not converge at any step, down to 1e-23 s (1,414 iterations at the last point),
  so this is not truncation error. method=gear, reltol 1e-4 and 1e-2, abstol 1e-10 with vntol
  1e-4, gmin 1e-9, rshunt 1e9, itl4 200 and 1000, trtol 1 and xmu 0.4 all stop at the same point.
  chgtol 1e-16 let the counter alone run at 5 ps but not with the counter_sampler, nor the
  three-device stage at 10 ps. The gate charge of one nmos_lvt swept through Vds = 0 at fixed
  gate voltage shows no step.
- Copies of the tspc_counter and counter_sampler netlists with 1.5 fF added on the stack nodes
  M2 and M3 of their four flop cells let the counter with its samplers run at 3 and 5 ps (it
  stopped at both before). It still stops at 10 ps, and with 3 fF at 7 and 10 ps.
- The bench's own counter run stopped once at ff at 2 ps after 5.2 ns. It now steps down to 1
  and then 0.5 ps when ngspice reports "timestep too small".

Our reading is that the precharge device, sitting at Vds = 0 when its gate switches, and the
lightly loaded stack node leave a solution that Newton cannot reach once a long step has carried
the clock edge's feedthrough across the rail. About 1.5 fF on the stack nodes would let the
transistor loop run at 5 ps, about 144,000 points for 180 cycles instead of 240,000. It slows
the flops, and neither the cells nor the whole loop have been changed or run that way.
