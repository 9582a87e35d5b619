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

Figures at the specification's corners (tt 0.70 V 25 C, ss 0.665 V 125 C, ff 0.735 V -40 C). Each names the bench that made it and whether it comes from the schematic, the model or a layout. The analog blocks are schematic. The loop logic is laid out by the stock OpenROAD flow, and its slack comes from that layout with parasitics extracted by the flow (OpenRCX). The model's figures take their parameters from schematic block runs made by the same bench at the same corner. Jitter is an estimate from simulated sensitivities and device noise. CI's `signoff run` runs every bench but the tdc bench, and the note under the table names the run behind each figure. signoff/pending lists every row that is not met yet.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| band_low (GHz) | at most 3.2 | 2.14 | 1.79 | 2.38 | dco bench, schematic |
| band_high (GHz) | at least 4.8 | 8.02 | 5.80 | 10.83 | dco bench, schematic |
| band_overlap (%) | at least 30 | 62.7 | 65.1 | 60.2 | dco bench, schematic |
| band_spacing (fine codes) | at most 32 | 23.9 | 22.4 | 25.4 | dco bench, schematic |
| count_errors (and both long carries) | 0 | 0 | 0 | 0 | sampler bench, schematic |
| duty_cycle (%) | 45 to 55 | 51.0 | 50.9 | 51.3 | buffer bench, schematic |
| count errors over ten mismatch seeds (3.2 GHz carry 15, 4.8 GHz carries 15 and 31) | 0 | 0 | 0 | 0 | sampler bench, schematic |
| switch margin less the tdc's delay, nominal / worst seed (UI) | at least 0 | 0.172 / 0.168 | 0.105 / 0.094 | 0.138 / 0.135 | sampler bench, schematic |
| CKV lag over the seeds, 4.8 GHz largest / 3.2 GHz least (UI) | 0.03 to 0.12 | 0.077 / 0.052 | 0.094 / 0.064 | 0.064 / 0.042 | sampler bench, schematic |
| duty_cycle over ten mismatch seeds, least / largest (%) | 45 to 55 | 49.0 / 51.7 | 48.3 / 51.8 | 49.1 / 51.7 | buffer bench, schematic |
| tdc_spacing (ps) | at most 3 | not met: 2.36 and 3.78 over seeds 1 and 2 with 8-fin trial samplers; the present samplers' seeds unresolved | not run | not run | tdc bench, schematic |
| ten ring phases / all 20 phases, no mismatch (ps, about 1 ps numerical uncertainty) | | 1.53 / 1.87 | 1.13 / 3.03 | 2.08 / 2.99 | model bench's edge search, schematic |
| lock_time (us) | at most 3 | 1.12 | 1.12 | 1.12 | model bench, model |
| bandwidth (MHz, worst of three calibrations and two walks across Nr) | 2 to 5 | 3.44 | 3.40 | 3.66 | model bench, model |
| peaking (dB, same cases) | at most 2 | 1.33 | 1.34 | 1.33 | model bench, model |
| lock_hold (events that take EN down in 131 hold cases: drift, steps, 108 supply ramps, Nr writes and walks) | 0 | 0 | 0 | 0 | model bench, model |
| largest abs(phi_e) of the hold cases (UI, against the 8 UI slip threshold) | | 3.25 | 3.49 | 3.39 | model bench, model |
| jitter (ps, estimate) | at most 5 (stretch 4) | 3.66 | 4.50 | 3.42 | model bench, model |
| spur (dBc) | at most -35 | -54.0 | -49.6 | -48.5 | model bench, model |
| lock_transistors_tt, lock_transistors (UI) | at most 0.05 | 0.0104 | 0.0135 | 0.0135 | loop bench, settling run (behavioural DCO, counter, samplers and tdc fitted at the corner) |
| model_agreement (%) | at most 20 | 6.3 | 7.2 | 4.8 | loop bench, settling run against the model |
| ten transistor cycles: slips, sign (correction, model's) | 0, right | 0, right (0.250 UI, 0.250) | 0, right (0.200 UI, 0.200) | 0, right (0.300 UI, 0.200) | loop bench, schematic |
| power (mW at 3.6 GHz) | at most 30 (stretch 20) | 5.09 | | | power bench, analog blocks on the schematic in lock, logic from its stock flow after global routing with a gate-level lock run's activity |
| logic_bench (failures, 346 cases) | 0 | 0 | | | logic bench, RTL against the model |
| logic_reset (unknown outputs) | 0 | 0 | | | logic bench, Icarus |
| setup_slack (ns, worst of the flow's slow and fast corners, 5 % derate) | at least 0 | 0.130 | | | flow bench, routed logic with extracted parasitics |
| hold_slack (ns, same corners) | at least 0 | 0.015 | | | flow bench, routed logic with extracted parasitics |
| route_violations | 0 | 0 | | | flow bench, the flow's detailed router |

All figures but tdc_spacing (tdc bench, outside CI) come from the clean-clone CI signoff run of commit 8509f11 (SIGNOFF OPEN, 39 of 40 spec items met, tdc_spacing open, faults 4 of 4). The clean-clone CI run of 28c8571, which changes only the benches' priorities and job count, gave every figure again and took 53.2 minutes on 8 cores (bench runs 43.2, faults 9.1). The analog figures equal those of the earlier clean-clone CI runs of 863cf47 and 0c03420, whose circuits are the same. The TDC edges of runs with short and with long steps through the sampler decisions differ by up to about 1 ps (TDC design note, Time step), so the no-mismatch spacing figures move by that much from one way of running the search to another.

Power is 5.09 mW at tt, 0.37 mW of it in the analog blocks and 4.72 mW in the logic (its leakage 0.52 mW), against 30 mW and the stretch row's 20 mW ([power note](doc/power.rst)). The logic's share is three times the plan's 1.5 mW, because the flow needs SLVT cells to close the loop update in one REF cycle at the slow corner. The logic has 44,584 cells after the stock flow, and the routed block holds setup and hold at both of the flow's corners with no routing violation ([flow note](doc/flow.rst)).

The loop logic holds lock through register writes in every state of its sequence, Nr written on consecutive edges, hops and walks across Nr, carry steps in the binary coarse bank and 35 mV supply ramps of 100 ns to 1 us at every corner ([logic note](doc/logic.rst), Tracking and Logic bench). Supply ramps too slow for the frequency aid are followed by an eightfold integral gain above 1.5 UI of phase error, which brings their worst peak from about 12 UI to 3.5 UI in the model.

The margins of every row with the normal and with every wire load doubled are in the datasheet's margin table ([doc/datasheet.rst](doc/datasheet.rst), Margins) and, row by row and corner by corner, in [doc/wire_loads.rst](doc/wire_loads.rst). The block benches were also run at the four crossings of the specification's ranges (ss at 0.665 V and -40 C, ff at 0.665 V and 125 C, and passives against transistors), where every gating row was met ([doc/crossings.rst](doc/crossings.rst)). The sampler and buffer benches run ten fixed mismatch seeds at every corner.

The margin table, as the datasheet gives it: the corner with the least margin and the margin to the nearer bound, with the normal wire load (1x) and with every wire load doubled (2x). The 1x and 2x columns of the rows above power come from scripts/wire_loads.py on the runs it names (normal: clean-clone CI of 863cf47; doubled: signoff run -D wire_load=doubled of 7710852). The power and flow rows are from the CI run of 8509f11 at the normal wire load only. The flow extracts the logic's own wires, and no doubled run of the power bench was made. The logic of 8509f11 locks one cycle later (1.116 us, 1.884 us of margin); the table was not written again for it.

| Row | Limit | Worst 1x | Figure 1x | Margin 1x | Worst 2x | Figure 2x | Margin 2x |
|---|---|---|---|---|---|---|---|
| band_low | at most 3.2 GHz | ff | 2.379 | 0.8215 | ff | 2.371 | 0.8288 |
| band_high | at least 4.8 GHz | ss | 5.797 | 0.9969 | ss | 5.668 | 0.8679 |
| band_overlap | at least 30 % | ff | 60.2 | 30.2 | ff | 60.11 | 30.11 |
| band_spacing | at most 32 | ff | 25.44 | 6.563 | ff | 25.5 | 6.503 |
| count_errors | at most 0 | tt | 0 | 0 | tt | 0 | 0 |
| duty_cycle | 45 to 55 % | ff | 51.27 | 3.73 | ff | 51.11 | 3.89 |
| lock_time | at most 3 us | tt | 1.108 | 1.892 | tt | 1.108 | 1.892 |
| bandwidth | 2 to 5 MHz | ff | 3.657 | 1.343 | ff | 3.637 | 1.363 |
| peaking | at most 2 dB | ss | 1.34 | 0.66 | ss | 1.331 | 0.669 |
| lock_hold | at most 0 | tt | 0 | 0 | tt | 0 | 0 |
| jitter | at most 5 ps | ss | 4.503 | 0.497 | ss | 4.37 | 0.63 |
| spur | at most -35 dBc | ff | -48.5 | 13.5 | ff | -48.2 | 13.2 |
| lock_transistors_tt | at most 0.05 UI | tt | 0.0104 | 0.0396 | tt | 0.0103 | 0.0397 |
| lock_transistors | at most 0.05 UI | ss | 0.0135 | 0.0365 | ff | 0.0135 | 0.0365 |
| model_agreement | at most 20 % | ss | 7.17 | 12.83 | tt | 8.09 | 11.91 |
| logic_bench | at most 0 | tt | 0 | 0 | tt | 0 | 0 |
| logic_reset | at most 0 | tt | 0 | 0 | tt | 0 | 0 |
| power | at most 30 mW | tt | 5.09 | 24.91 | | | |
| setup_slack | at least 0 ns | tt | 0.1295 | 0.1295 | | | |
| hold_slack | at least 0 ns | tt | 0.0149 | 0.0149 | | | |
| route_violations | at most 0 | tt | 0 | 0 | | | |

![DCO tuning curves at tt, dco bench, schematic (`benches/dco.py --corner tt --plot` on commit 0c03420, run outside CI on the circuits of the signoff run)](doc/img/dco_tuning_tt.png)

![Lock from reset at tt, model bench, model (`benches/model.py --corner tt --plot` on commit 6e6cd21, run outside CI on the netlists of the signoff run, jitter 3.66 ps and spur -54.0 dBc as there)](doc/img/lock_from_reset_tt.png)

![Phase noise by source at tt, model bench, model estimate (`benches/model.py --corner tt --plot` on commit 6e6cd21, run outside CI on the netlists of the signoff run, jitter 3.66 ps and spur -54.0 dBc as there)](doc/img/phase_noise_tt.png)

The ten transistor cycles correct exactly as far as the model at tt and ss, and two TDC steps (0.10 UI) more at ff. Before the tdc samplers carried a device that gives the ring the same load in both halves of REF, the REF edge pulled the ring by 7 ps at tt and 10 ps at ss a REF cycle, and the loop corrected 0.05 UI against the model's 0.20 at tt.

The whole loop on transistors at tt (`make lock`, 180 REF cycles, schematic, present circuits, logic before the start-up and tracking changes of 8509f11, which do not act in its preset-mode cycles and leave the settling run's figures unchanged) locked to 0.0104 UI with the normal and with every wire load doubled (step mismatch against the model 18.5 and 17.2 %, about 140 CPU minutes each). doc/loop.rst has the two-run method, these runs and the CPU cost.

![Lock transient at tt, whole loop on transistors (`make lock`, normal wire load, commit 7710852), schematic](doc/img/lock_transient_tt.png)

![The loop logic routed by the stock OpenROAD flow, metals M3 to M7, 107 um square (flow bench in the clean-clone CI run of commit 8509f11, drawn from its GDS by scripts/routed_png.py)](doc/img/routed_logic.png)

## Release

`signoff run signoff/mystic_tick.toml --release` was run once on commit 0c03420, in the clean clone of its CI run. Its last line was `SIGNOFF FAIL mystic_tick-normal (not signed off): 1 passed; failed: spec`, exit code 1, after 50 minutes. The spec check met 39 of its 40 items and failed tdc_spacing, which is open on signoff/pending and may not stand at a release. The four faults were caught. The IP is not released: the TDC's mismatch row, the benches' stand-in loads of the tdc, the junction areas of the schematics and the control lines' noise path into the DCO estimate stay open (signoff/pending). No release run was made on the later logic.

## Building and testing

The project needs ngspice 45 with OSDI and XSPICE, xschem, Verilator, Icarus Verilog, a C++ compiler, Python 3 with its venv module (the Debian package python3-venv), the ASAP7 kit under `$PDK_ROOT`, the OpenROAD flow scripts under `$FLOW_HOME` with OpenROAD and Yosys (read_slang built in), KLayout's Python module for the picture of the routed logic, and the sign-off command `signoff`, which judges every figure against the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. Rows that are not met yet are listed in signoff/pending, which CI prints.

`make test` starts every bench run of the sign-off at once (`signoff run -j 24`). Every bench runs niced but the two that run the logic's stock flow (flow and power), whose stages follow one another for 20 to 30 minutes, so they take the cores first. `make` and `make test` set up Python themselves. They first make a venv in build/venv with NumPy, SciPy, Matplotlib and pytest from requirements.txt, and make it again whenever that file changes (`make venv` does only this step). Every Python step and every signoff run of the Makefile finds the venv's python3 first on its PATH.

```
make          # netlists, co-simulation libraries, and the model's lock from reset at tt with its plot
make lock     # the whole loop on transistors at tt, 180 REF cycles (about 140 CPU minutes); WIRE_LOAD=doubled for the doubled wire load
make tdc      # the tdc under mismatch, 20 seeds at every corner (about 80 CPU minutes a corner)
make test     # pytest, then signoff run signoff/mystic_tick.toml
make crossings   # the block benches at the four crossings of the specification's ranges, doc/crossings.rst
make wire-loads  # the whole signoff run again with every wire load doubled, doc/wire_loads.rst and the datasheet's margin table
make flow        # the logic through the stock OpenROAD flow alone, about 30 minutes on 8 cores
make routed-png  # the picture of the routed logic from make flow, with PYTHON_EXE set to a Python with klayout
```
