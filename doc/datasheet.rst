mystic-tick datasheet
=====================

mystic-tick is a phase-domain all-digital PLL for the network-on-chip clock of a switch ASIC. It multiplies a 250 MHz reference by Nr = 12.8 to 19.2 to give 3.2 to 4.8 GHz, on ASAP7 FinFETs at 0.7 V. All loop logic runs on the uniform reference, and nothing is clocked by a retimed reference, so the retimed loop's side spurs cannot arise (Mendel, Vogel and Da Dalt, "A Phase-Domain All-Digital Phase-Locked Loop Architecture Without Reference Clock Retiming", Sections II and III).

This is a pre-layout design. Every figure below names the run that made it and says whether it comes from the model or the schematic. No layout exists yet.

Design rationale
----------------

- **A banded ring instead of an LC tank.** An LC tank needs an inductor, which the ASAP7 kit does not model, and a tuning range of 3.2 to 4.8 GHz over every corner would need a large switched capacitor bank on it. A five-stage inverter ring covers 2.1 to 8.1 GHz at typical with a 7-bit coarse bank of varactor loads, so 37 to 43 bands overlap across the output range at every corner. Its phase noise is set by flicker noise, so the ring uses twice the minimum channel length and is not starved.
- **A ring-phase TDC.** The TDC samples the ring's own ten edges and one interpolated edge between each neighbouring pair, so its step is exactly Tv/20 at every frequency and corner. No gain calibration of the TDC is needed, and xi comes from a 20-entry table. The step of Tv/20 (rather than Tv/10) and the sigma-delta on the fine code keep Nr = 14 + 2/5 from parking the samples in the same place in their bins.
- **Synchronous reference timing.** The variable phase is the count of DCO edges sampled at REF plus xi. A metastability avoidance circuit samples the count on CKV's falling edge as well, and the logic takes that copy whenever REF lies within about a quarter of a DCO period of the counter's switching point.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - View
     - FinFETs
     - Ports
   * - dco
     - xschem
     - 125 and 71 kit inverters (142)
     - VDD VSS FC[6:0] FF[63:0] P[4:0]
   * - ckv_buffer
     - xschem
     - 4
     - VDD VSS P0 CKV
   * - tspc_counter
     - xschem
     - 97
     - VDD VSS CKV Q[4:0]
   * - counter_sampler
     - xschem
     - 165
     - VDD VSS REF_B CKV Q[4:0] CR[4:0] CN[4:0]
   * - tdc
     - xschem
     - 192
     - VDD VSS REF_B P[4:0] T[9:0]
   * - ref_buffer
     - xschem
     - 4
     - VDD VSS REF_IN REF_B
   * - out_buffer
     - xschem
     - 30
     - VDD VSS P0 EN CLK_OUT
   * - mystic_tick_analog
     - SPICE
     - 759
     - the blocks above
   * - adpll_core
     - SystemVerilog
     - (not synthesised yet)
     - clk rst_n T CR CN Nr presets; FC FF EN

The tdc resolves its 20 phases with 10 samplers. Each sampled wave has both of its edges in the period, so T[9:0] carries 20 states.

Results
-------

Figures at the specification's corners (tt 0.70 V 25 C, ss 0.665 V 125 C, ff 0.735 V -40 C). Each names the bench that made it and whether it comes from the schematic or the model.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Run
   * - band_low (GHz)
     - at most 3.2
     - 2.14
     - 1.80
     - 2.38
     - dco bench, schematic
   * - band_high (GHz)
     - at least 4.8
     - 8.07
     - 5.83
     - 10.91
     - dco bench, schematic
   * - band_overlap (%)
     - at least 30
     - 62.6
     - 64.9
     - 60.7
     - dco bench, schematic
   * - band_spacing (fine codes)
     - at most 32
     - 24.1
     - 22.5
     - 25.8
     - dco bench, schematic
   * - count_errors
     - 0
     - 0
     - 0
     - 0
     - sampler bench, schematic
   * - duty_cycle (%)
     - 45 to 55
     - 51.1
     - 50.9
     - 51.3
     - buffer bench, schematic
   * - lock_transistors_tt (UI)
     - at most 0.05
     - 0.0010
     - -
     - -
     - loop bench, schematic
   * - model_agreement (%)
     - at most 20
     - 25.5
     - not measured
     - not measured
     - loop bench, schematic against the model
   * - tdc_spacing (ps)
     - at most 3
     - 12.0 (no mismatch)
     - 12.7
     - 8.4
     - tdc development bench, schematic, not a signoff bench yet
   * - bandwidth (MHz), peaking (dB)
     - 2 to 5, at most 2
     - 3.43, 1.33
     - -
     - -
     - model at nominal gain, not yet from block runs

Not yet built or not met
------------------------

signoff/pending lists every row, cell and fault of the specification that is not built or not met, with its reason. In short: the tdc misses its 3 ps spacing limit by a systematic aperture difference between its two sampler kinds, the start-up sequencer, gain normalisation, lock detection, band stepping and registers are not written, the noise, spur and power models are not written, and at ss and ff the loop bench runs only the ten transistor cycles of the two-run method.
