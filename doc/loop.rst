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
   predicts.
2. **Real loads.** One run of the whole analog top at fine code 32, with REF running, measures
   the ring's period in its own context over six laps that end before the second REF edge. The
   difference from the dco run at the same code is the extra period of the real loads (the tdc
   and the buffers against the dco runs' stand-ins). It is added to every code's period, and the
   band nearest Nr is chosen with it.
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
18 DCO cycles at 3.6 GHz, with P0 driven through 50 ohm with edges of 0.15 of the period (about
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

The analog top (802 FinFETs in the runs below) and the logic start from the preset codes. RST_N
is released after four REF cycles and the loop runs ten REF cycles after the step, at the 3 ps
maximum step. The bench prints short_count_slips (cycles whose phi_e jumps by more than 0.5 UI,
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

The figures below come from one run of the loop bench at each corner outside CI, on the
schematic (``benches/loop.py --corner C --workers 1 --folder build/dev/loop/C``, two workers at
ff), with the netlists of the redesigned tdc (802 FinFETs in the analog top). The logic library
was rebuilt from changed RTL after the tt run, so ss and ff ran a later build. At ss the library
was rebuilt again while the transistor cycles started, so they did not run (the bench failed on
the missing library), and the short figures and their cost in the ss column come from the
earlier ss run (build/dev/loop/ss_first, 759-FinFET netlists, an earlier band search).
lock_error_ui and step_mismatch_pct come from the settling run (behavioural blocks, the RTL and
the model with the measured edges), the short figures from the ten transistor cycles.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - lock_error_ui (limit 0.05)
     - 0.0135
     - 0.0135
     - 0.0104
   * - step_mismatch_pct (limit 20)
     - 9.41
     - 12.22
     - 4.84
   * - model_lock_error_ui
     - 0.0166
     - 0.0135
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
     - 0.050 (0.200)
     - 0.200 (0.200)
     - 0.150 (0.250)
   * - short_rms_difference_ui
     - 0.126
     - 0.016
     - 0.063
   * - band, fine preset, K_hat (MHz per code)
     - 57, 41.94, -1.514
     - 35, 46.82, -1.786
     - 72, 41.55, -1.373
   * - tdc aperture (UI, mean edge offset from k/20)
     - -0.007
     - -0.026
     - 0.005

The settling run locks to within one TDC step's dither at every corner and follows the model to
within 13 % over the 64 cycles after the step. The ten transistor cycles count without a slip
and correct in the model's direction, but by less: 0.05 UI against 0.20 at tt and 0.15 against
0.25 at ff. At tt the fine code dithers between 36 and 37 as the model's does, so the ring in
the loop runs about 0.03 UI per REF cycle (7.5 MHz) slower than the period law says at that
code. The first tt run, with the earlier netlists (759 FinFETs, build/dev/loop/tt_first),
corrected 0.30 UI against the model's 0.25. The redesigned tdc's pull on the ring at each REF
edge, which the context run's window leaves out, is the likely cause and has not been measured.

Fitted parameters of the settling run:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
   * - period law t0 (ps), tf (ps per unit), tf2 (fs per unit squared)
     - 272.919, 0.11654, -0.0110
     - 271.422, 0.13582, -0.0006
     - 273.349, 0.11070, -0.0868
   * - P0 to CKV lag, rising and falling (ps), CKV edge (ps)
     - 22.4, 24.1, 12.5
     - 26.6, 29.1, 16.9
     - 19.1, 20.5, 9.9
   * - counter clock to Q[0..4] at mid-rail (ps), output edge (ps)
     - 12.0, 11.4, 11.7, 11.7, 9.2, 5.9
     - 15.9, 15.1, 15.4, 15.5, 12.0, 8.1
     - 9.1, 8.6, 8.8, 8.8, 7.2, 4.1

Simulation cost
---------------

CPU minutes of each part (children's user time) on this machine, with the other benches of the
project running beside it. The ten transistor cycles took about 11 ms a Newton iteration here,
against 4.7 ms in the earlier whole run.

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - ss
     - ff
   * - operating point (dco runs and one context run)
     - 1.26
     - 1.37
     - 1.25
   * - tdc edges
     - 3.74
     - 3.27
     - 17.68
   * - counter run
     - 0.46
     - 0.39
     - 1.15
   * - settling run
     - 1.89
     - 1.75
     - 1.74
   * - all but the transistor cycles
     - 7.35
     - 6.78
     - 21.83
   * - ten transistor cycles
     - 14.34
     - 14.54
     - 13.26
   * - whole bench
     - 21.69
     - failed at the transistor cycles
     - 35.09
   * - settling run points, iterations
     - 112,147, 561,365
     - 113,387, 550,869
     - 116,110, 578,897
   * - transistor cycles points, iterations
     - 19,531, 76,679
     - 19,522, 73,829
     - 19,521, 79,165

Everything but the transistor cycles should cost at most about 4 CPU minutes here (10 on a
machine 2.5 times slower). The bench's own runs come to 3.5 to 4.1 minutes. The tdc edge
measurement, three rounds of the tdc bench's bisection, adds 3.3 to 17.7 minutes and keeps the
bench over that budget.

The whole loop on transistors
-----------------------------

``make lock`` runs the bench with ``--whole``: the same operating point and edges, then the whole
loop on transistors for 180 REF cycles at 3 ps, printing its progress, the figures and the plot
below.

The last whole run was made at typical before the two-run method, on the schematic, with
the operating point taken from two runs of the analog top at fine codes 16 and 48 (band 58,
preset 41.74, K_hat -1.505 MHz per code) and the model on the ideal tdc. It gave lock_error_ui =
0.0010 and step_mismatch_pct = 25.5 % (model_lock_error_ui 0.0104). It took 76.8 CPU minutes,
248,210 time points and 975,674 Newton iterations, keeping every node in memory. The transistor
loop held at 0.15 UI for eight cycles where the ideal-tdc model moved on. The cells and the logic
have changed since, and the whole run has not been repeated.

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
