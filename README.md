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

Figures at the specification's corners (tt 0.70 V 25 C, ss 0.665 V 125 C, ff 0.735 V -40 C). Each names the bench that made it and whether it comes from the schematic, the model or a layout. The analog blocks are schematic. The loop logic is laid out by the stock OpenROAD flow, and its slack comes from that layout with parasitics extracted by the flow (OpenRCX). The model's figures take their parameters from schematic block runs made by the same bench at the same corner. Jitter is an estimate from simulated sensitivities and device noise. CI's `signoff run` runs every bench, the tdc bench with ten fixed mismatch seeds at each corner, and the note under the table names the run behind each figure. signoff/pending lists every row that is not met yet.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| band_low (GHz) | at most 3.2 | 2.17 | 1.82 | 2.41 | dco bench, schematic |
| band_high (GHz) | at least 4.8 | 8.35 | 6.02 | 11.33 | dco bench, schematic |
| band_overlap (%) | at least 30 | 63.7 | 65.6 | 61.3 | dco bench, schematic |
| band_spacing (fine codes) | at most 32 | 23.3 | 22.0 | 24.7 | dco bench, schematic |
| count_errors (and both long carries) | 0 | 0 | 0 | 0 | sampler bench, schematic |
| duty_cycle (%) | 45 to 55 | 51.2 | 51.0 | 51.0 | buffer bench, schematic |
| count errors over ten mismatch seeds (3.2 GHz carry 15, 4.8 GHz carries 15 and 31) | 0 | 0 | 0 | 0 | sampler bench, schematic |
| switch margin less the tdc's delay, nominal / worst seed (UI) | at least 0 | 0.149 / 0.141 | 0.025 / 0.014 | 0.153 / 0.150 | sampler bench, schematic |
| CKV lag over the seeds, 4.8 GHz largest / 3.2 GHz least (UI) | 0.03 to 0.12 | 0.085 / 0.058 | 0.105 / 0.072 | 0.070 / 0.047 | sampler bench, schematic |
| duty_cycle over ten mismatch seeds, least / largest (%) | 45 to 55 | 48.9 / 51.8 | 48.2 / 52.0 | 49.4 / 51.6 | buffer bench, schematic |
| tdc_spacing (ps, worst of ten mismatch seeds, every ring edge bracketed to 0.5 ps) | at most 3 | not met: 7.11 | not met: 8.29 | not met: 8.70 | tdc bench, schematic |
| ten ring phases / all 20 phases, no mismatch (ps, about 1 ps numerical uncertainty) | | 0.71 / 3.49 | 1.38 / 4.21 | 3.40 / 5.06 | model bench's edge search, schematic |
| lock_time (us) | at most 3 | 1.12 | 1.12 | 1.12 | model bench, model |
| bandwidth (MHz, worst of three calibrations and two walks across Nr) | 2 to 5 | 3.43 | 3.33 | 3.70 | model bench, model |
| peaking (dB, same cases) | at most 2 | 1.33 | 1.36 | 1.34 | model bench, model |
| lock_hold (events that take EN down in 131 hold cases: drift, steps, 108 supply ramps, Nr writes and walks) | 0 | 0 | 0 | 0 | model bench, model |
| largest abs(phi_e) of the hold cases (UI, against the 8 UI slip threshold) | | 3.40 | 4.10 | 2.85 | model bench, model |
| jitter (ps, estimate) | at most 5 (stretch 4) | 3.30 | 3.52 | 3.43 | model bench, model |
| spur (dBc) | at most -35 | -48.0 | -48.8 | -57.5 | model bench, model |
| lock_transistors_tt, lock_transistors (UI) | at most 0.05 | 0.0104 | 0.0104 | 0.0104 | loop bench, settling run (behavioural DCO, counter, samplers and tdc fitted at the corner) |
| model_agreement (%) | at most 20 | 13.6 | 8.1 | 3.4 | loop bench, settling run against the model |
| ten transistor cycles: slips, sign (correction, model's) | 0, right | 0, right (0.250 UI, 0.250) | 0, right (0.250 UI, 0.250) | 0, right (0.300 UI, 0.200) | loop bench, schematic |
| power (mW at 3.6 GHz) | at most 30 (stretch 20) | 5.55 | | | power bench, analog blocks on the schematic in lock, logic from its stock flow after global routing with a gate-level lock run's activity |
| logic_bench (failures, 346 cases) | 0 | 0 | | | logic bench, RTL against the model |
| logic_reset (unknown outputs) | 0 | 0 | | | logic bench, Icarus |
| setup_slack (ns, worst of the flow's slow and fast corners, 5 % derate) | at least 0 | 0.130 | | | flow bench, routed logic with extracted parasitics |
| hold_slack (ns, same corners) | at least 0 | 0.015 | | | flow bench, routed logic with extracted parasitics |
| route_violations | 0 | 0 | | | flow bench, the flow's detailed router |

All figures come from the clean-clone CI signoff run of commit a5b2402 (SIGNOFF OPEN, every spec item met but tdc_spacing, which is on signoff/pending), and equal those of the run of f324beb, which differs only in running the model bench with four ngspice runs at a time. These are the first CI runs with the tdc bench: ten fixed mismatch seeds a corner on the tdc and the dco, every ring edge of every seed bracketed to 0.5 ps, the phase carried from P0, and the analog top's ckv_buffer, counter path and out_buffer on P0 ([TDC note](doc/tdc.rst), Under mismatch). The model and loop benches' edge searches now carry the same loads and take the phase from P0 alone. With both changes (no run split them) the ten ring phases with no mismatch now read 0.71, 1.38 and 3.40 ps at tt, ss and ff against 1.52, 1.09 and 2.23 ps in the CI run of 5d5368e, and the model's jitter and spur moved with the edges (3.21, 3.43 and 3.27 ps and -51.0, -49.1 and -57.4 dBc in that run). The circuits are those of the CI run of d2b2d49: junction areas on every FinFET, the DCO's ring, banks and drivers four times larger, the tdc's faster clock buffers and sampler tails, the real next stages on the dco and sampler benches, and the control lines' noise in the jitter estimate. The dco, sampler, buffer, power, logic and flow figures equal those of 5d5368e, and the logic and flow figures those of the CI run of 8509f11, whose logic is the same. The nominal ring and 20-phase figures come from one edge search a corner, whose runs differ by up to about 1 ps. The run of a5b2402 passed (exit 0, 556 tests, SIGNOFF OPEN with 41 of 42 spec items and faults 4 of 4, the tdc fault's spur at -33.9, -32.7 and -34.6 dBc) in 59.4 minutes on 8 cores (spec 50.8, faults 7.8), against the 60 minutes that CI is held to and the 45.0 of 5d5368e. The run of f324beb passed as well but took 62.0 minutes (spec 53.7, faults 7.3): the extra model runs slowed the flow bench to 47 minutes, so the model bench is back at two runs at a time (commit ca62ad3, the configuration of a5b2402). CI is therefore at its limit, and a run on another machine of 8 cores may take longer than 60 minutes. The tdc bench added 90 CPU minutes (28.1, 26.1 and 35.3 at tt, ss and ff in the run of a5b2402), and the model and loop benches' edge searches about 1 to 2 CPU minutes a corner each. The flow bench (132 CPU minutes, 44.5 minutes of wall time at normal priority) sets the spec check's length, and the whole run used about 450 CPU minutes, 7.6 of the 8 cores on average, so CI has little room left until the logic shrinks. The other benches took, in CPU minutes a corner: model 11.2 to 12.5, loop 11.2 to 12.6, sampler 14.5 to 15.7, dco 3.0 to 3.3, buffer 0.4, and power 38 and logic 1.7 once.

Power is 5.55 mW at tt, 0.83 mW of it in the analog blocks (the dco 0.59 mW) and 4.72 mW in the logic (its leakage 0.52 mW), against 30 mW and the stretch row's 20 mW ([power note](doc/power.rst), CI runs of d2b2d49, 06a1613 and 5d5368e, which agree). The logic's share is three times the plan's 1.5 mW. The logic has 44,584 cells after the stock flow, and the routed block holds setup and hold at both of the flow's corners with no routing violation ([flow note](doc/flow.rst)).

The DCO's ring, banks and control drivers are four times their first size, so the ring's noise fell by about 6 dB and the jitter estimate meets the stretch row at every corner. The estimate holds every device on a ring node and the control lines' driver noise through the banks' measured tuning gain. Its figure of merit is -166.0, -165.1 and -165.8 dB at tt, ss and ff (6.1, 5.6 and 8.3 kT/P) beside the commonly cited inverter-ring line of 7.33 kT/P (-165.2, -163.9 and -166.3 dB), which rests on long-channel assumptions, so we read it as a warning line ([model note](doc/model.rst), Noise paths and figure of merit, CI run of 5d5368e, model estimate from schematic block runs). Every FinFET carries source and drain junctions from one rule on the kit's fin and gate pitch (spice/junctions.spice).

The loop logic holds lock through register writes in every state of its sequence, Nr written on consecutive edges, hops and walks across Nr, carry steps in the binary coarse bank and 35 mV supply ramps of 100 ns to 1 us at every corner ([logic note](doc/logic.rst), Tracking and Logic bench). Supply ramps too slow for the frequency aid are followed by an eightfold integral gain above 1.5 UI of phase error, which brings their worst peak from about 12 UI to 3.5 UI in the model.

The margins of every row with the normal and with every wire load doubled are in the datasheet's margin table ([doc/datasheet.rst](doc/datasheet.rst), Margins) and, row by row and corner by corner, in [doc/wire_loads.rst](doc/wire_loads.rst). The block benches were also run at the four crossings of the specification's ranges (ss at 0.665 V and -40 C, ff at 0.665 V and 125 C, and passives against transistors), where every gating row was met ([doc/crossings.rst](doc/crossings.rst)). The sampler and buffer benches run ten fixed mismatch seeds at every corner. The margin table, the doubled-load report and the crossings predate the junction rule and the four-times ring, and were not run again on the present circuits.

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

![DCO tuning curves at tt, dco bench, schematic (`benches/dco.py --corner tt --plot` on commit c3ac61f, run outside CI on the circuits of the CI run of d2b2d49, reach 2.17 and 8.35 GHz as there)](doc/img/dco_tuning_tt.png)

![Lock from reset at tt, model bench, model (`make` on a fresh clone of commit 9cd731b outside CI, present circuits, the edge search before it took the phase from P0, lock at 1.116 us as in the CI runs of 5d5368e and a5b2402)](doc/img/lock_from_reset_tt.png)

![Phase noise by source at tt with the control lines' term, model bench, model estimate (`benches/model.py --corner tt --plot` on commit c3ac61f outside CI, jitter 3.25 ps against 3.24 ps in the CI run of 06a1613, the same drivers in both, and 3.21 ps in that of 5d5368e, whose band law runs on the analog top)](doc/img/phase_noise_tt.png)

The ten transistor cycles correct exactly as far as the model at tt and ss, and two TDC steps (0.10 UI) more at ff. Before the tdc samplers carried a device that gives the ring the same load in both halves of REF, the REF edge pulled the ring by 7 ps at tt and 10 ps at ss a REF cycle, and the loop corrected 0.05 UI against the model's 0.20 at tt.

The whole loop on transistors at tt (`make lock`, 180 REF cycles, schematic, present circuits, logic before the start-up and tracking changes of 8509f11, which do not act in its preset-mode cycles and leave the settling run's figures unchanged) locked to 0.0104 UI with the normal and with every wire load doubled (step mismatch against the model 18.5 and 17.2 %, about 140 CPU minutes each). doc/loop.rst has the two-run method, these runs and the CPU cost.

![Lock transient at tt, whole loop on transistors (`make lock`, normal wire load, commit 7710852), schematic](doc/img/lock_transient_tt.png)

![The loop logic routed by the stock OpenROAD flow, metals M3 to M7, 107 um square (flow bench in the clean-clone CI run of commit 8509f11, drawn from its GDS by scripts/routed_png.py)](doc/img/routed_logic.png)

## Release

`signoff run signoff/mystic_tick.toml --release` was run once on commit 0c03420, in the clean clone of its CI run. Its last line was `SIGNOFF FAIL mystic_tick-normal (not signed off): 1 passed; failed: spec`, exit code 1, after 50 minutes. The spec check met 39 of its 40 items and failed tdc_spacing, which is open on signoff/pending and may not stand at a release. The four faults were caught. The IP is not released: the TDC's mismatch row stays open (signoff/pending). The junction areas, the real loads of the dco and sampler benches, the analog top in the model and loop benches' frequency runs and the control lines' noise path came after that run. No release run was made on the later logic.

## Building and testing

The project needs ngspice 45 with OSDI and XSPICE, xschem, Verilator, Icarus Verilog for the reset test and the power bench's run of the routed netlist, a C++ compiler, Python 3 with its venv module (the Debian package python3-venv), the ASAP7 kit under `$PDK_ROOT`, the OpenROAD flow scripts under `$FLOW_HOME` with OpenROAD and Yosys (read_slang built in), KLayout's Python module for the picture of the routed logic, and the sign-off command `signoff`, which judges every figure against the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. Rows that are not met yet are listed in signoff/pending, which CI prints.

`make test` starts every bench run of the sign-off at once (`signoff run -j 24`). Every bench runs niced but the two that run the logic's stock flow (flow and power), whose stages follow one another for 20 to 30 minutes, so they take the cores first. `make` and `make test` set up Python themselves. They first make a venv in build/venv with NumPy, SciPy, Matplotlib and pytest from requirements.txt, and make it again whenever that file changes (`make venv` does only this step). Every Python step and every signoff run of the Makefile finds the venv's python3 first on its PATH.

```
make          # netlists, co-simulation libraries, and the model's lock from reset at tt with its plot
make lock     # the whole loop on transistors at tt, 180 REF cycles (about 140 CPU minutes); WIRE_LOAD=doubled for the doubled wire load
make tdc      # the tdc under mismatch, all 20 edges of 20 seeds at every corner (80 to 110 CPU minutes a corner); CI runs 10 seeds on the ring edges
make test     # pytest, then signoff run signoff/mystic_tick.toml
make crossings   # the block benches at the four crossings of the specification's ranges, doc/crossings.rst
make wire-loads  # the whole signoff run again with every wire load doubled, doc/wire_loads.rst and the datasheet's margin table
make flow        # the logic through the stock OpenROAD flow alone, about 30 minutes on 8 cores
make routed-png  # the picture of the routed logic from make flow, with PYTHON_EXE set to a Python with klayout
```
