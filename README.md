# mystic-tick

mystic-tick is a phase-domain all-digital PLL that multiplies a 250 MHz reference to 3.2 to 4.8 GHz for the network-on-chip clock of a switch ASIC. It is built on ASAP7 FinFETs at 0.7 V and is pre-layout. The loop logic runs on the uniform reference REF, and nothing is clocked by a retimed reference, following Mendel, Vogel and Da Dalt, "A Phase-Domain All-Digital Phase-Locked Loop Architecture Without Reference Clock Retiming" (IEEE TCAS-II, 2009), Sections III and IV.

```
 REF_IN -> ref_buffer -> REF_B ------------+----------------+--------------+
                                           v                v              v clk
 +---------+ P[4:0] +-----+ T[9:0]     counter_sampler <- Q[4:0] --+   adpll_core (SystemVerilog)
 |   dco   +------->| tdc +------------------------------------------> phase detector, PI filter,
 | 5-stage |        +-----+            CR[4:0], CN[4:0] ------------> sigma-delta, thermometer
 |  ring   | P0 -> ckv_buffer -> CKV -> tspc_counter ---------------+
 | FC, FF  |<------------------------------ FC[6:0], FF[63:0] <-------------+
 +---------+ P0 -> out_buffer -> CLK_OUT (50 fF clock-tree root) <-- EN ----+
```

The variable phase is the count C of DCO edges plus the fraction xi from a ring-phase TDC, whose 20 phases (the ten ring edges and one interpolated edge between each neighbouring pair) keep its step at exactly Tv/20. A metastability avoidance circuit takes the count sampled on CKV's falling edge when REF lies near CKV's rising edge. The design notes are in doc/.

## Results

Figures at the specification's corners (tt 0.70 V 25 C, ss 0.665 V 125 C, ff 0.735 V -40 C). Each names the bench that made it and whether it comes from the schematic or the model; there is no layout yet. signoff/pending lists every row that is not built or not met.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| band_low (GHz) | at most 3.2 | 2.14 | 1.80 | 2.38 | dco bench, schematic |
| band_high (GHz) | at least 4.8 | 8.07 | 5.83 | 10.91 | dco bench, schematic |
| band_overlap (%) | at least 30 | 62.6 | 64.9 | 60.7 | dco bench, schematic |
| band_spacing (fine codes) | at most 32 | 24.1 | 22.5 | 25.8 | dco bench, schematic |
| count_errors | 0 | 0 | 0 | 0 | sampler bench, schematic |
| duty_cycle (%) | 45 to 55 | 51.1 | 50.9 | 51.3 | buffer bench, schematic |
| lock_transistors_tt (UI) | at most 0.05 | 0.0010 | | | loop bench, schematic |
| model_agreement (%) | at most 20 | 25.5 | not measured | not measured | loop bench, schematic against the model |
| tdc_spacing (ps) | at most 3 | 12.0 (no mismatch) | 12.7 | 8.4 | tdc development bench, schematic, not a signoff bench yet |
| bandwidth (MHz), peaking (dB) | 2 to 5, at most 2 | 3.43, 1.33 | | | model at nominal gain, not yet from block runs |

![Lock transient at tt, loop bench, schematic](doc/img/lock_transient_tt.png)

The fine step at 3.6 GHz is 1.50, 1.76 and 1.39 MHz at tt, ss and ff (dco bench, schematic). The closed loop on transistors at tt took 76.8 CPU minutes (loop bench). The figures above come from the benches run one corner at a time outside CI, and CI's `signoff run` repeats them.

## Building and testing

The project needs ngspice 45 with OSDI and XSPICE, xschem, Verilator, Python 3 with NumPy, SciPy, Matplotlib and pytest (installed by .ci/run into a venv from requirements.txt), the ASAP7 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. Rows that are not met yet are listed in signoff/pending, which CI prints.

```
make          # netlists, co-simulation library, and the typical-corner lock with its plot
make test     # pytest, then signoff run signoff/mystic_tick.toml
```
