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

RESULTS_TABLE

## Building and testing

The project needs ngspice 45 with OSDI and XSPICE, xschem, Verilator, Python 3 with NumPy, SciPy, Matplotlib and pytest (installed by .ci/run into a venv from requirements.txt), the ASAP7 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. Rows that are not met yet are listed in signoff/pending, which CI prints.

```
make          # netlists, co-simulation library, and the typical-corner lock with its plot
make test     # pytest, then signoff run signoff/mystic_tick.toml
```
