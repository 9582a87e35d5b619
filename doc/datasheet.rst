mystic-tick datasheet
=====================

mystic-tick is a phase-domain all-digital PLL for the network-on-chip clock of a switch ASIC. It multiplies a 250 MHz reference by Nr = 12.8 to 19.2 to give 3.2 to 4.8 GHz, on ASAP7 FinFETs at 0.7 V. All loop logic runs on the uniform reference, and nothing is clocked by a retimed reference, so the retimed loop's side spurs cannot arise (Mendel, Vogel and Da Dalt, "A Phase-Domain All-Digital Phase-Locked Loop Architecture Without Reference Clock Retiming", Sections II and III).

The analog blocks are pre-layout. The loop logic is laid out by the stock OpenROAD flow. Every figure below names the run that made it and says whether it comes from the model, the schematic or the logic's layout.

Design rationale
----------------

- **A banded ring instead of an LC tank.** An LC tank needs an inductor, which the ASAP7 kit does not model, and a tuning range of 3.2 to 4.8 GHz over every corner would need a large switched capacitor bank on it. A five-stage inverter ring covers 2.1 to 8.1 GHz at typical with a 7-bit coarse bank of varactor loads, so 37 to 43 bands overlap across the output range at every corner. Its phase noise is set by flicker noise, so the ring uses twice the minimum channel length and is not starved.
- **A ring-phase TDC.** The TDC samples the ring's own ten edges and one interpolated edge between each neighbouring pair, so its step is exactly Tv/20 at every frequency and corner. No gain calibration of the TDC is needed, and xi comes from a 20-entry table. The step of Tv/20 (rather than Tv/10) and the sigma-delta on the fine code keep Nr = 14 + 2/5 from parking the samples in the same place in their bins.
- **Synchronous reference timing.** The variable phase is the count of DCO edges sampled at REF plus xi. A metastability avoidance circuit samples the count on CKV's falling edge as well, and the logic takes that copy (plus one below code 9) wherever the count sampled at REF could still be settling, so the count sampled at REF is used only for TDC codes 9 to 18.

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
     - 263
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
     - 830
     - the blocks above
   * - adpll_core
     - SystemVerilog
     - 44,584 ASAP7 SLVT cells, 4699 um2, after the stock flow (flow bench)
     - clk rst_n T CR CN Nr presets; FC FF EN

The tdc resolves its 20 phases with 10 samplers. Each sampled wave has both of its edges in the period, so T[9:0] carries 20 states.

Pins
----

The IP is the analog top (``spice/mystic_tick_analog.spice``) and the loop logic
(``rtl/adpll.f``, top ``adpll_core``), joined by the nets in the second table. The logic runs on REF_B, the
buffered reference.

============== ====== ======= =====================================================
Pin            Dir    Width   Meaning
============== ====== ======= =====================================================
VDD, VSS       supply 1 each  0.7 V +/- 5 %
REF_IN         in     1       250 MHz reference
CLK_OUT        out    1       3.2 to 4.8 GHz, drives a 50 fF clock-tree root
RST_N          in     1       reset of the logic, active low, asserted at once and released
                              on the second REF_B edge after it rises
reg_addr       in     4       register address
reg_wdata      in     32      register write data
reg_we         in     1       register write, taken at a rising edge of REF_B
reg_rdata      out    32      register read data, follows reg_addr
lock           out    1       phase lock
cal_fail       out    1       calibration failed
============== ====== ======= =====================================================

========= ======= ===================== =============================================
Net       Width   From, to              Meaning
========= ======= ===================== =============================================
REF_B     1       ref_buffer, all       buffered REF, the logic's clock
FC        7       logic, dco            coarse code, binary
FF        64      logic, dco            fine code, thermometer from FF[0]
EN        1       logic, out_buffer     CLK_OUT enable, high in lock
T         10      tdc, logic            sampled ring phases
CR, CN    5 each  counter_sampler,      DCO edge count sampled at REF and on CKV's
                  logic                 falling edge
========= ======= ===================== =============================================

Registers
---------

The register bus runs on REF_B. A write takes reg_addr and reg_wdata at a rising edge with
reg_we high, and reg_rdata follows reg_addr without a register.

======= ========= ====== ========= ==========================================================
Address Name      Access Reset     Meaning
======= ========= ====== ========= ==========================================================
0       NR        rw     943718    Nr, Q5.16 in bits 20:0. In track it is fed forward at the
                                   next edge and G is rescaled 20 cycles later; a change that
                                   four band steps cannot absorb, or any write outside track,
                                   runs the sequence again on the new Nr
1       LOOP      rw     0xA4      alpha exponent in bits 3:0, rho exponent in bits 7:4
2       REACH     rw     3         R in bits 2:0, a write of 0 gives 1, taken when the band
                                   search starts
3       LOCK_THR  rw     3277      lock threshold on the mean abs(phi_e), Q0.16 (0.05 UI)
4       SLIP_THR  rw     524288    cycle-slip threshold on abs(phi_e), Q5.16 (8 UI)
5       AID_THR   rw     9830      aid threshold, Q0.16 UI per cycle (0.15)
6       CTRL      rw     1         bit 0 restart on loss of lock, and a 1 written to bit 1
                                   restarts the sequence (reads 0)
7       KNOM      rw     7767      nominal ``D / Nr^2`` as Q8.8 of ``(Nr^2 Q10.6)``, from the
                                   typical DCO (K_hat = 2.89e-5 Nr^2 UI per cycle per code)
8       STATUS    ro               bit 0 lock, 1 cal_fail, 2 EN, 7:4 state, 14:8 coarse code
9       FINE      ro               6:0 fine code, 23:8 integral path, signed Q8.8
10      KHAT      ro               D = F16 - F48 over 32 cycles, LSB 2^-16 UI, so
                                   ``K_hat = D / 2^26`` UI per cycle per fine code
11      GAIN      ro               G, Q9.7
12      LOL       ro     0         loss-of-lock count, held at 65535
13      BOOST     rw     98304     abs(phi_e) above which the integral gain is 8 times rho,
                                   Q5.16 (1.5 UI)
======= ========= ====== ========= ==========================================================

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
     - 2.17 (2.14)
     - 1.82 (1.79)
     - 2.41 (2.38)
     - dco bench, schematic
   * - band_high (GHz)
     - at least 4.8
     - 8.35 (8.02)
     - 6.02 (5.80)
     - 11.33 (10.83)
     - dco bench, schematic
   * - band_overlap (%)
     - at least 30
     - 63.7 (62.7)
     - 65.6 (65.1)
     - 61.3 (60.2)
     - dco bench, schematic
   * - band_spacing (fine codes)
     - at most 32
     - 23.3 (23.9)
     - 22.0 (22.4)
     - 24.7 (25.4)
     - dco bench, schematic
   * - count_errors, both long carries included
     - 0
     - 0
     - 0
     - 0
     - sampler bench, schematic
   * - count errors over ten mismatch seeds
     - 0
     - 0
     - 0
     - 0
     - sampler bench, schematic
   * - switch margin less the tdc's delay, nominal / worst seed (UI)
     - at least 0
     - 0.149 / 0.141 (0.172 / 0.168)
     - 0.025 / 0.014 (0.105 / 0.094)
     - 0.153 / 0.150 (0.138 / 0.135)
     - sampler bench, schematic
   * - CKV lag over the seeds, 4.8 GHz largest / 3.2 GHz least (UI)
     - 0.03 to 0.12
     - 0.085 / 0.058 (0.077 / 0.052)
     - 0.105 / 0.072 (0.094 / 0.064)
     - 0.070 / 0.047 (0.064 / 0.042)
     - sampler bench, schematic
   * - duty_cycle (%)
     - 45 to 55
     - 51.2 (51.0)
     - 51.0 (50.9)
     - 51.0 (51.3)
     - buffer bench, schematic
   * - duty_cycle over ten mismatch seeds, least / largest (%)
     - 45 to 55
     - 48.9 / 51.8 (49.0 / 51.7)
     - 48.2 / 52.0 (48.3 / 51.8)
     - 49.4 / 51.6 (49.1 / 51.7)
     - buffer bench, schematic
   * - tdc_spacing (ps), worst of ten mismatch seeds, every ring edge bracketed to 0.5 ps
     - at most 3
     - not met: 7.11 (best trial design: 2.36 and 3.78 over seeds 1 and 2 with 8-fin samplers)
     - not met: 8.29
     - not met: 8.70
     - tdc bench, schematic
   * - ten ring phases with no mismatch (ps, about 1 ps numerical uncertainty)
     - -
     - 0.71, all 20: 3.49 (1.52, 2.94)
     - 1.38, all 20: 4.21 (1.09, 2.25)
     - 3.40, all 20: 5.06 (2.23, 4.55)
     - model bench's edge search, schematic
   * - lock_time (us)
     - at most 3
     - 1.12
     - 1.12
     - 1.12
     - model bench, model
   * - bandwidth (MHz), worst of three calibrations and two walks across Nr
     - 2 to 5
     - 3.43 (3.43)
     - 3.33 (3.39)
     - 3.70 (3.70)
     - model bench, model
   * - peaking (dB), same cases
     - at most 2
     - 1.33 (1.34)
     - 1.36 (1.35)
     - 1.34 (1.34)
     - model bench, model
   * - lock_hold (events that take EN down in 131 hold cases, ramps and walks included)
     - 0
     - 0
     - 0
     - 0
     - model bench, model
   * - jitter (ps, estimate)
     - at most 5
     - 3.30 (3.21)
     - 3.52 (3.43)
     - 3.43 (3.27)
     - model bench, model
   * - spur (dBc)
     - at most -35
     - -48.0 (-51.0)
     - -48.8 (-49.1)
     - -57.5 (-57.4)
     - model bench, model
   * - lock_transistors_tt, lock_transistors (UI)
     - at most 0.05
     - 0.0104 (0.0103)
     - 0.0104 (0.0103)
     - 0.0104 (0.0197)
     - loop bench, settling run with behavioural DCO, counter, samplers and tdc fitted at the corner
   * - model_agreement (%)
     - at most 20
     - 13.6 (13.1)
     - 8.1 (8.1)
     - 3.4 (4.8)
     - loop bench, settling run against the model
   * - ten transistor cycles: slips, correction against the model's (UI)
     - 0 slips, right sign
     - 0, 0.250 / 0.250 (0, 0.250 / 0.250)
     - 0, 0.250 / 0.250 (0, 0.200 / 0.200)
     - 0, 0.300 / 0.200 (0, 0.300 / 0.200)
     - loop bench, schematic
   * - logic_bench (failures), logic_reset (unknown outputs)
     - 0, 0
     - 0, 0
     - -
     - -
     - logic bench, RTL against the model, Icarus
   * - power (mW at 3.6 GHz)
     - at most 30 (stretch 20)
     - 5.55 (5.09)
     - -
     - -
     - power bench, analog blocks on the schematic in lock, logic from its stock flow after global routing with the activity of a gate-level lock run
   * - setup_slack (ns), slow and fast corners of the flow, 5 % derate
     - at least 0
     - 0.130
     - -
     - -
     - flow bench, routed logic with extracted parasitics
   * - hold_slack (ns), same corners
     - at least 0
     - 0.015
     - -
     - -
     - flow bench, routed logic with extracted parasitics
   * - route_violations
     - 0
     - 0
     - -
     - -
     - flow bench, the flow's detailed router

Each cell gives the figure of the clean-clone CI signoff run of commit a5b2402, the first with the tdc bench in CI (the run of f324beb gave the same figures). In parentheses, the rows from the ten ring phases to model_agreement give the CI run of 5d5368e, before the edge searches took the phase from P0 alone with the analog top's loads on P0; the other rows give the CI runs of 8509f11 and 28c8571, before the junction rule, the four-times ring, the faster tdc clocking, the real loads of the dco and sampler benches and the control lines' noise term. The dco, sampler, buffer, power, logic and flow figures of a5b2402 equal those of 5d5368e. The runs of 5d5368e and later have the circuits of the CI run of d2b2d49, which gave the dco's control drivers the kit's extracted INVx4 in place of the schematic netlist that the design uses (design failures, DCO). tdc_spacing comes from the tdc bench in CI, whose seeds bracket the ten ring edges (TDC design note, Under mismatch). Jitter is an estimate from simulated sensitivities and device noise. The whole loop on transistors at tt (``make lock``) is described in the loop note and was not run again on the present circuits.

The DCO's figure of merit at 1 MHz is -166.0, -165.1 and -165.8 dB at tt, ss and ff with the control lines' term (6.1, 5.6 and 8.3 kT/P), beside -165.2, -163.9 and -166.3 dB for the commonly cited ring line of 7.33 kT/P, with L(1 MHz) of -92.6, -89.5 and -94.6 dBc/Hz at 0.59, 0.35 and 1.00 mW (model bench, same CI run, model estimate). The Loop model note says why the estimate may sit beyond that line.

Margins
-------

The table gives, for every row of the specification that has a figure, its limit and the corner
with the least margin, with the normal wire load (1x) and with every wire load doubled (2x).
Margin is the distance to the nearer bound in the row's unit. The rows at every corner, the
project's own rows and the runs behind each figure are in the wire-load note (doc/wire_loads.rst),
which is written with this table by ``scripts/wire_loads.py``. The crossings of the
specification's ranges are in doc/crossings.rst.

.. include:: margins.rst

The rows that this table predates, at the normal wire load in the clean-clone CI run of
commit 8509f11: power 5.09 mW against 30 mW (24.91 mW of margin), setup slack 0.130 ns and
hold slack 0.015 ns against 0, and no routing violation. The flow extracts the logic's own
wires, and the power bench has not been run with the wire loads doubled. The start-up and
tracking logic of that commit takes one cycle longer to lock (1.116 us at every corner,
1.884 us of margin) and adds the walks across Nr to bandwidth and peaking, which leave the
worst figures as the table gives them. The table was not written again for it.

Power by block
--------------

Power bench at tt, 3.6 GHz in lock, in the clean-clone CI runs of commits d2b2d49, 06a1613 and 5d5368e (equal), with the
figure of the CI run of 8509f11 (first ring, no junctions) beside it. The analog blocks are the
schematic with each block on a supply of its own, the logic is the stock flow's design after
global routing with the activity of a gate-level lock run (power note).

================= ========= ========= ======= =========
Block             Power, mW Before    Share   Plan, mW
================= ========= ========= ======= =========
dco               0.591     0.151     10.6 %  3.0
ckv_buffer        0.012     0.011     0.2 %   0.3
tspc_counter      0.017     0.012     0.3 %   0.3
counter_sampler   0.014     0.009     0.3 %   0.2
tdc               0.079     0.075     1.4 %   0.3
ref_buffer        0.002     0.001     0.0 %   0.1
out_buffer        0.115     0.109     2.1 %   0.6
logic             4.720     4.720     85.0 %  1.5
Total             5.55      5.09              6.3
================= ========= ========= ======= =========

The logic's 4.72 mW splits into 2.69 mW internal, 1.51 mW switching and 0.52 mW leakage, and
is three times its plan. The ring draws a fifth of its plan after the fourfold resize.

Not yet built or not met
------------------------

signoff/pending lists every row, cell and fault of the specification that is not met, with its reason. In short: under mismatch the tdc's ten ring phases sit 7.11, 8.29 and 8.70 ps apart at tt, ss and ff (tdc bench, ten seeds, CI), against 3 ps. With no mismatch they sit 0.71, 1.38 and 3.40 ps apart, and all 20 phases 3.49, 4.21 and 5.06 ps (model bench, CI), so ff misses 3 ps even then.
