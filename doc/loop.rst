Closed loop on transistors
==========================

The loop bench (benches/loop.py) runs the whole loop with every analog block as transistors and the logic co-simulated in ngspice through Verilator. It is one command bench with every block in its cell list, run once for each corner.

Method
------

1. **Band.** Short runs of the dco alone at fine code 32 find by bisection the band nearest Nr = 14 + 2/5 (3.6 GHz).
2. **Gain and preset.** Two runs of the whole analog top with static codes and a running REF measure the frequency at fine codes 16 and 48. They give K_hat (Hz per fine code, negative because every code adds load), G = f_ref / abs(K_hat), and the fine code that the two points interpolate for Nr. A preset outside fine codes 8 to 56 moves one band and measures again. The whole top is used because the tdc and buffers load the ring differently from the dco bench's stand-ins (53 MHz at typical).
3. **Transistor loop.** The analog top and the logic start from the preset codes. RST_N is released after four REF cycles, and the first sample places the reference phase 0.5 UI ahead of the variable phase. The run lasts 180 REF cycles after that step. The logic writes phi_e for every cycle.
4. **Model.** The quantised time-domain model (mystic_tick/model.py) runs the same step with the measured K_hat, G and preset, starting from the DCO phase of the loop's first sample.

The bench prints lock_error_ui (the largest 16-cycle mean of abs(phi_e) over the last 32 of the 180 cycles) and step_mismatch_pct (the r.m.s. difference of the two phi_e traces over the 64 cycles after the step, divided by the r.m.s. of the model's phi_e over the same cycles).

At ss and ff the bench runs steps 1 and 2 and then only ten REF cycles of the transistor loop, which show the count (short_count_slips, cycles whose phi_e jumps by more than 0.5 UI) and the sign of the correction (short_correction_ui, the fall of phi_e over the ten cycles, against the model's). The settling run of the two-run method, with behavioural oscillator and counter fitted to the corner, is not in the bench yet, so lock_error_ui and step_mismatch_pct are not measured at those corners.

Simulation cost
---------------

The analog top holds 759 FinFETs, 71 of them pairs in kit inverters with their extracted parasitics, and the logic adds 94 XSPICE bridges. ngspice stops on "timestep too small" at the TSPC counter's edges when the maximum step is above 3 ps, so the loop runs at 3 ps, below the 5.6 ps that 50 points a DCO period would give. That is about 250,000 time points at about 3.9 Newton iterations each.

Measured on this machine, one ngspice thread a run, with other benches running beside it for part of the time:

.. list-table::
   :header-rows: 1

   * - Run
     - Time points
     - Newton iterations
     - CPU minutes
   * - tt, 180 REF cycles, whole loop
     - 248,210
     - 975,674
     - 76.8
   * - ss, ten REF cycles
     - not recorded
     - not recorded
     - 5.8
   * - ff, ten REF cycles
     - not recorded
     - not recorded
     - 6.2

The tt run above kept every node in memory (8 GB at the end). The bench now saves one node only. A three-cycle tt run saved that way took 15.2 ms a time point, against 17.9 ms for a 4 ns run that kept every node, so the figure above is an upper bound for the bench as it stands.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - lock_error_ui (limit 0.05)
     - 0.0010
     - not measured
     - not measured
   * - step_mismatch_pct (limit 20)
     - 25.5
     - not measured
     - not measured
   * - model_lock_error_ui
     - 0.0104
     - 
     - 
   * - short_count_slips
     - 0
     - 0
     - 0
   * - short_correction_ui (model)
     - 0.200 (0.250)
     - 0.200 (0.200)
     - 0.200 (0.250)
   * - band, fine preset, K_hat (MHz per code)
     - 58, 41.74, -1.505
     - 36, 48.04, -1.786
     - 73, 38.75, -1.378

The figures come from one run of the loop bench at each corner outside CI, on the schematic. The transistor loop locks to within one TDC step and then dithers between 0 and -0.05 UI, so its held error is smaller than the model's. Over the first 64 cycles it reads 25.5 % against the model, above the 20 % limit: it holds at 0.15 UI for eight cycles where the model moves on, which points at the tdc's systematic spacing error (8 to 13 ps, doc/tdc.rst) that the model leaves out.

.. image:: img/lock_transient_tt.png
