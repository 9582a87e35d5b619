Counter and samplers
====================

Design
------

P0 is buffered into CKV by ckv_buffer, two lvt inverters in series. CKV clocks a 5-bit
synchronous counter (tspc_counter) and the five CN flops of counter_sampler. The counter
bits are TSPC flops with the toggle condition folded into the first stage, so every bit
leaves its flop at the same time and no carry ripples after the edge. The carry gates
(T2 to T4) have the whole period to settle before the next edge.

The counter sampler holds two copies of the count for the loop logic:

- CR is Q sampled at REF_B rising.
- CN is Q captured on CKV's falling edge by a falling-edge TSPC flop, then sampled at
  REF_B rising.

The logic picks C = CN + 1 for TDC codes 0 to 8, C = CR for codes 9 to 18 and C = CN for
code 19. CR is then never read near the counter's own transition, which follows P0's rising
edge by the CKV lag plus the settling time. The two switches sit one code later than the
sampler timing alone asks for, because the tdc decides after REF_B (Switch margins in the
product, below).

Every flop is a true single-phase (TSPC) flop of our own. The kit's DFFHQNx1 takes 47 ps and
was not used. The REF_B flops keep their state on dynamic nodes through the 2 ns phases of
REF_B, and no keeper is fitted. The held-output check of the bench covers this at every
corner, and a TSPC divider clocked at 250 MHz at ss (125 C, where leakage is highest) kept
every node at its rail.

Cells
-----

==================  ===============================================  ========
Cell                Port order                                       FinFETs
==================  ===============================================  ========
ckv_buffer          VDD VSS P0 CKV                                   4
tspc_counter        VDD VSS CKV Q[4:0]                               97
counter_sampler     VDD VSS REF_B CKV Q[4:0] CR[4:0] CN[4:0]         165
tspc_dff            VDD VSS CK D Q QB                                11
tspc_tff            VDD VSS CK T TB Q QB                             17
sampler_cnff        VDD VSS CK D QB                                  9
sampler_dff         VDD VSS CK D Q                                   11
==================  ===============================================  ========

tspc_counter is one tspc_dff (bit 0, D tied to its own QB), four tspc_tff and three
NAND-inverter carry gates. counter_sampler is five sampler_cnff, ten sampler_dff and an
inverter on each CN output. All devices are lvt at l=20n.

Sizes
-----

=====================================  =====  ===================================================
Device group                           Fins   Reason
=====================================  =====  ===================================================
ckv_buffer input pmos                  2      the dco copies the input stage as dummy loads on
                                              P1..P4
ckv_buffer input nmos                  3      pulls B down for the rising CKV, which sets the
                                              CKV lag at ss with the doubled wire load
ckv_buffer output pmos                 10     rising CKV clocks the counter
ckv_buffer output nmos                 8      falling CKV only clocks the CN flops, and a smaller
                                              gate on B shortens the first stage
TSPC stage 1 data devices              1      half a period to settle, small load on Q
tspc_tff clock device of stage 1       2      three pmos in series
TSPC stage 2 and 3, counter            4      on the clock-to-output path
counter output inverter                4      Q drives own stage 1, carry gates, both samplers
carry gates                            1 / 2  a whole period to settle (pmos 1, series nmos 2)
CN flop Y pull-up, data device         5      the slow (rising) case of the CN flop
CN flop Y pull-up, clock device        4      same, kept small for CKV
CN flop QB pull-down                   5      falling QB, on the clock-to-output path
REF sampler stage 1 pull-up            2      X must rise before REF_B when D falls
REF sampler Y discharge                2      Y must fall before QB is pulled far down
REF sampler QB pull-up                 2      restores QB after that dip
REF sampler, other devices             1      a REF period to resolve, small load on REF_B
REF sampler output inverter            2      drives a logic input or the CN inverter
=====================================  =====  ===================================================

The clock device of tspc_tff's pull-up sits next to X. It was first placed at VDD, and the
charge left on the branch nodes then reached X whenever T fell while the clock was high, which
lifted X to 0.3 V and made bit 1 toggle on every edge.

The CN flop leaves Q inverted on its dynamic node, and the REF sampler reads that node
directly. An output inverter in the CN flop cost a stage (0.085 UI at ss), so the inversion
was moved behind the REF sampler, where time is plentiful.

Timing
------

The CKV lag is measured from P0 to CKV at 50 %. Counter settling is measured from CKV rising
to the last crossing of vdd/2 by any Q bit, glitches included. The CN flop's clock to output is
measured from CKV falling to the last crossing of its output node. Each is the worst over 38
cycles, which take the counter through every transition. The lag is given as the least and the
largest value of the run.

=====================================  ==========  ===========  ===========  ===========
Figure (UI)                            Budget      tt           ss           ff
=====================================  ==========  ===========  ===========  ===========
CKV lag, 3.2 GHz                       0.03-0.12   0.054-0.055  0.066-0.068  0.044-0.046
CKV lag, 4.8 GHz                       0.03-0.12   0.073-0.075  0.089-0.092  0.060-0.062
Counter settled after CKV, 3.2 GHz     0.10        0.046        0.063        0.035
Counter settled after CKV, 4.8 GHz     0.10        0.069        0.093        0.053
CN flop clock to output, 4.8 GHz       0.08        0.047        0.062        0.036
=====================================  ==========  ===========  ===========  ===========

These come from the sampler bench in the clean-clone CI signoff run of commit 863cf47
(schematic). At ss and 4.8 GHz the lag is 0.028 UI inside its limit, and 0.021 UI with the
doubled wire load (Doubled wire load below). The lower end of the budget is nearest at ff and
3.2 GHz (0.014 UI). Any added load on CKV must be taken out of the counter or the CN
flops. The counter counts correctly at ss up to 5.5 GHz (settled 0.107 UI after CKV) and at ff
up to 7.75 GHz (0.086 UI).

Sweep
-----

The sampler bench drives P0 from a pulse source with edges of 0.15 of a period behind
1 kOhm, and REF_IN through the ref_buffer cell. REF_B drives the counter sampler, the logic's
clock root pin (0.6 fF, as the logic's netlist in the loop bench has it) and the tdc's two
group clock buffers (REF_B load, below). Every CR and CN bit drives a kit inverter as its
logic input. The TDC code is taken from the REF_B 50 % crossing against P0's last rising
edge, and the tdc's samplers are not simulated.

Each REF position is its own short transient. The counter is preset through .ic so that the
second P0 edge makes the chosen carry (4 to 5, 15 to 16 or 31 to 0), and REF_B is swept in 1 ps
steps from 0.5 to 1.5 UI after the first edge. The three sweeps run at 3.2 and 4.8 GHz, with
312 and 208 positions each, which gives 1560 positions at each corner. The bench also checks
that CR and CN hold between two REF_B edges 4 ns apart (held_errors).

Every position runs the same circuit until its REF edge, so the bench does not simulate that
part once per position. One shared run per sweep holds REF low, takes the counter through
P0's edges and writes the state of every node. Each group of eight positions then starts
again from a time point of that run 2 ps before the group's first REF edge. Every node
outside the transistors is set with .ic, P0 continues as a PWL copy of its pulse, and REF
moves as before. With every node held, the operating point of a restart converges directly in
a few iterations.

A position is read as soon as its sample has resolved. REF_B crosses mid-rail 23 to 30 ps after
the REF source edge starts, and for most positions the last CR or CN bit reaches its rail 49,
63 and 41 ps after it at tt, ss and ff. The bench watches 30 nodes: the ten CR and CN bits and
the dynamic and output nodes of the ten REF flops. The first group of each sweep runs the whole
window of 78 ps from the REF source edge and gives the latest time at which a watched node is
more than 10 % of vdd from a rail. The later groups pause 4 ps after that time, which came to
55, 69 and 48 ps at tt, ss and ff. A position whose watched nodes are then all within 10 % of a
rail is read there, and any other resumes to the whole window. After the run the bench checks
again that every position either ended with its watched nodes at a rail or reached the whole
window, and fails otherwise. The 157 to 206 positions a corner that ran the whole window are
printed as sweep_positions_full_window.

The switch margins come from the same sweeps. cr_settle is the distance from the last
position where CR still differs from CN + 1 to the k = 9 switch (1.45 UI in the sweep).
cn_valid is the distance from the last position where CN differs from CR to the k = 19 switch
(0.95 UI). cr_hold is the time from the k = 19 switch until CR takes the new count after the
next edge. Each is the least over the three carries.

=====================================  ===========  ===========  ===========
Figure                                 tt           ss           ff
=====================================  ===========  ===========  ===========
count_errors, each of the six sweeps   0            0            0
margin cr_settle, 3.2 / 4.8 GHz (UI)   0.327/0.275  0.287/0.221  0.357/0.315
margin cn_valid, 3.2 / 4.8 GHz (UI)    0.319/0.269  0.284/0.216  0.346/0.304
margin cr_hold, 3.2 / 4.8 GHz (UI)     0.125/0.158  0.146/0.184  0.112/0.138
held_errors                            0            0            0
Positions that ran the whole window    127          151          112
CPU minutes, whole bench with seeds    18.1         18.2         19.3
=====================================  ===========  ===========  ===========

The figures come from the sampler bench in the clean-clone CI signoff run of commit 863cf47
(schematic), with the present switch points and the 3-fin input pull-down of ckv_buffer. The
CPU minutes include the ten mismatch seeds and the timing runs. The Timing table above comes
from the same run.

Runs of the bench outside signoff on a loaded machine took 45.6, 47.7 and 44.4 time points a
position at tt, ss and ff, against 51.2, 57.9 and 46.5 with the 2 ps step and the
default tolerance, and in side-by-side runs of single sweeps the new restarts took 1 % fewer
Newton iterations at tt, 10 % fewer at ss and 23 % fewer at ff, where no position collapses
any more. The margins moved by at most 0.005 UI against the earlier bench. With the earlier
bench, every figure equalled that of a bench with a fixed 78 ps window to the last digit shown,
and so did every CR and CN value of the 1560 positions at each corner.

The fixed-window bench took 23.3, 23.6 and 26.7 CPU minutes at tt, ss and ff in a clean-clone
signoff run, and 22.8, 22.8 and 26.2 in runs of the bench on this machine. The early read cut
the mean from 63 time points a position to 51.2, 57.9 and 46.5 at tt, ss and ff, so ss, whose
samples resolve last, gained least.

The cost is set by the deck and the step. A sweep deck holds 298 FinFETs: 97 in the counter,
165 in counter_sampler, 4 each in ckv_buffer and ref_buffer, 20 in the logic-input inverters and
8 in the tdc's clock buffers. At tt a time point takes about 12 ms, 3.3 Newton iterations of about
11 us a FinFET, and device evaluation is close to 90 % of the analysis time. Every restart
also pays about 0.1 s for its operating point and first steps, about 2 CPU minutes over the
1560 positions. A restart runs with a charge tolerance of 0.1 fC and a largest step of 3 ps,
so the truncation error shortens the step at the P0 and REF_B edges. With the default 10 fC,
which is more than the charge of a node, the error never acted and the step had to be held to
2 ps. That saved up to 23 % of the Newton iterations at ss and ff but hardly any at tt. At
0.3 fC some tt restarts collapsed, and with a 4 ps step a resumed ff position put a 3 V spike
on REF_B. Restarts driven by B sources, which place no breakpoints, took 27 % fewer points at tt
but collapsed at the REF_B edge of many positions. Looser reltol, vntol and abstol saved at
most 7 % of the iterations. Each corner also spends
about 2 to 3 CPU minutes in its timing runs (4450 time points at 4.8 GHz, tt). The
1560 positions therefore cost about 17 CPU minutes at tt with this deck, against a budget of
about 4 a corner. Ideal sources or fewer loads would change what the sweep measures. We did
not put several positions in one transient, because the REF flops would hold the count of the
position before and kick back onto the counter. Full copies of the circuit in one deck would
cost as much per time point as separate runs, because device evaluation dominates.

With the 2 ps step and the default charge tolerance, 40 ff positions in 21 groups stopped on a
timestep too small at the end of a P0 edge and ran again at a 1 ps step. With the tighter
tolerance none stops at any corner, and the 1 ps retry stays for a position that does.

REF_B load
----------

REF_B carries what it drives in the analog top, less the tdc's ten samplers. The bench
copies from the tdc netlist every device from REF_B down to the sampler instances, with the
wire loads of their nets: the first stages of the two group clock buffers (6 and 3 fins a
side), the second stages (16 and 20 fins a side) and the group clocks CKT and CKX. Beside
them REF_B drives the ten REF flops of counter_sampler and the logic's clock root pin. The
earlier bench stood one inverter of 40 n and 20 p fins in for the tdc, the gate load of ten
samplers that REF_B no longer drives, and had no clock root pin.

The whole tdc, its P0 on the bench's P0 and P1 to P4 from four more pulse sources at the
ring's phases, cost 2.6 CPU minutes in the ss timing runs at 3.2 and 4.8 GHz, against 0.8
with the clock buffers alone and 1.0 with the stand-in, so a whole bench would take more
than 30 CPU minutes a corner.
In those runs the samplers on CKT and CKX moved REF_B's 50 % crossing by 0.04 ps and its
20 to 80 % rise by 0.1 ps (29.97 against 30.00 ps after the REF source edge, rise about
8.7 ps in both). The stand-in put the crossing at 30.77 ps and the rise at 11.7 ps (ss,
timing runs outside CI, schematic).

=====================================  ===============  ===============
Figure (stand-in / present)            tt               ss
=====================================  ===============  ===============
count_errors, six sweeps               0 / 0            0 / 0
count_errors_seeds, three sweeps       0 / 0            0 / 0
seed_window_escapes                    0 / 0            0 / 0
switch_margin, product (UI)            0.1544 / 0.1531  0.0428 / 0.0418
seed_switch_margin, product (UI)       0.1463 / 0.1500  0.0274 / 0.0307
CKV lag, 3.2 GHz (UI)                  0.0596-0.0612    0.0734-0.0754
CKV lag, 4.8 GHz (UI)                  0.0809-0.0834    0.0995-0.1025
CKV lag over the seeds, 3.2 GHz (UI)   0.0579-0.0635    0.0719-0.0778
CKV lag over the seeds, 4.8 GHz (UI)   0.0788-0.0854    0.0979-0.1049
held_errors                            0 / 0            0 / 0
Positions that ran the whole window    127 / 125        1560 / 1560
Seed positions run                     384 / 384        440 / 448
CPU minutes, whole bench with seeds    13.05 / 12.43    12.12 / 12.68
=====================================  ===============  ===============

The present column comes from ``signoff sim signoff/mystic_tick.toml sampler --corner
<corner>`` at commit 13bc987 and the stand-in column from ``python3 benches/sampler.py
--corner <corner> --workers 1`` at commit 33f4f2c outside CI, both on the schematic with the
junction rule. The CKV lags are the same in both to the last digit shown, because REF_B
does not reach CKV. The margins move by at most 0.004 UI, inside the spread of the seeds,
and every project row is met. ff was not run.

Mismatch seeds
--------------

The sampler bench also runs ten fixed seeds (1 to 10) at every corner. In each seed every
FinFET of ckv_buffer, tspc_counter, counter_sampler and ref_buffer has its own threshold shift
(delvtrand), drawn with a sigma of 20 mV divided by the square root of its fin count. Each
instance gets its own copy of its subckt, so the ten REF flops and the five CN flops all
differ. The kit inverters of the logic inputs and the tdc's clock buffers stay nominal.

A whole sweep per seed would cost about 17 CPU minutes, so a seed runs REF only where a count
can change. We take every position at which CR or CN changes in the nominal sweep of the same
corner, and the seed runs the two positions on either side of each change in the same 1 ps
steps, with the same shared start and restarts. A seed position runs the whole 78 ps window
without an early check, because near a change the flops resolve late and a check that resumes
costs more than it saves. When the first or last position of a window differs from the nominal
sweep, the change has moved past it, and the window grows by two positions on that side and
runs again, up to four times. A change still outside its window is counted in
seed_window_escapes. Between the windows we take CR and CN to hold the values that the window
ends share with the nominal sweep, so the count errors and switch margins of a seed come from its
windows.
Across a gap the count check compares C + xi less the TDC steps that REF has moved, which is the
same at every position of a correct sweep and reduces to count_errors where there is no gap.

Each seed runs three sweeps: carries 15 and 31 at 4.8 GHz (the project rows) and carry 15 at
3.2 GHz. Carry 15 holds the three changes that set the switch margins: CR bit 4 rising first
(cr_hold), CR bits 0 to 3 falling last (cr_settle) and CN bit 0 rising (cn_valid). Carry 31 adds
every CR bit falling. A seed's CKV lag is measured at the first P0 edge of each of its shared
runs.

The window width only sets the cost, because a change that moves further is followed by the
widening. Against the nominal sweep of the same run, the switch margins of the ten seeds moved
with a standard deviation of 0.9 to 1.7 ps at tt, 1.2 to 2.2 ps at ss and 0.7 to 1.3 ps at ff,
and by 2.3, 3.6 and 2.1 ps at most. Of the 30 seed sweeps, 21 widened once and one twice at tt,
18 once and six twice at ss, and 15 once at ff. The least nominal margin is 0.124 UI (39 ps,
cr_hold at ff and 3.2 GHz), several times the largest move.

The seeds do not cover positions outside their windows, which are judged on the nominal sweep
only, carry 4 at either frequency, carry 31 at 3.2 GHz, the held check over 4 ns, the counter
settling and CN clock to output over 38 cycles, or the counter at its highest frequency.

=====================================  =============  =============  =============
Figure, ten seeds                      tt             ss             ff
=====================================  =============  =============  =============
count_errors_seeds, three sweeps       0              0              0
seed_window_escapes                    0              0              0
Least cr_settle, 3.2 / 4.8 GHz (UI)    0.322/0.264    0.283/0.205    0.352/0.308
Least cn_valid, 3.2 / 4.8 GHz (UI)     0.317/0.261    0.278/0.207    0.343/0.300
Least cr_hold, 3.2 / 4.8 GHz (UI)      0.122/0.151    0.139/0.177    0.109/0.132
CKV lag, 3.2 GHz (UI)                  0.0518-0.0573  0.0639-0.0698  0.0420-0.0473
CKV lag, 4.8 GHz (UI)                  0.0707-0.0771  0.0870-0.0941  0.0582-0.0641
Seed positions run                     378            410            358
=====================================  =============  =============  =============

The figures come from the clean-clone CI signoff run of commit 863cf47 (schematic), whose CPU
minutes are in the Sweep table. With the 2-fin input pull-down of ckv_buffer, earlier runs put
the CKV lag of seeds 2 and 5 at ss and 4.8 GHz at 0.1225 and 0.1216 UI, beyond the 0.12 UI of
the Timing table, and the spread of the switch margins given above comes from those runs.

Switch margins in the product
-----------------------------

The bench takes k from REF_B itself, but the tdc decides 11.1, 16.7 and 6.8 ps after REF_B's
50 % crossing at tt, ss and ff (Ring-phase TDC and reference buffer, Measured figures). In the
product every code switch therefore falls that much earlier in REF than in this bench, so
cr_settle and cn_valid shrink by the delay and cr_hold grows by it. The bench prints these
product margins from a table of the three delays, converted to UI at each frequency, and names
the entry it used (the process under a run at other conditions). The delays were measured with
the dco near 3.6 GHz and are taken as the same in ps at 3.2 and 4.8 GHz. We have not simulated
the sampler and the tdc together.

With the junction rule the counter path slowed (counter settling 0.125 UI at ss and 4.8 GHz,
over the 0.10 UI of the timing table) and the tdc's delay grew, so the least margin at ss fell
to a nominal 0.025 UI and 0.014 UI over the seeds, both at cr_settle and 4.8 GHz (clean-clone
CI run of commit d2b2d49, schematic). The margins of that run:

=====================================  ===========  ===========  ===========
Product margin (UI), CI of d2b2d49     tt           ss           ff
=====================================  ===========  ===========  ===========
tdc delay, 3.2 / 4.8 GHz               0.050/0.075  0.082/0.123  0.032/0.049
cr_settle, 3.2 / 4.8 GHz               0.247/0.155  0.160/0.025  0.302/0.234
cn_valid, 3.2 / 4.8 GHz                0.236/0.149  0.156/0.029  0.292/0.228
cr_hold, 3.2 / 4.8 GHz                 0.187/0.245  0.241/0.327  0.153/0.199
Least                                  0.149        0.025        0.153
Least, seeds                           0.141        0.014        0.150
=====================================  ===========  ===========  ===========

The tables below predate the junction rule.

With the earlier switches at codes 8 and 18, the product cr_settle at ss and 4.8 GHz came to
a nominal -0.0003 UI and a least seed value of -0.012 UI, so both switches moved one code
(0.05 UI) later. This takes 0.05 UI from cr_hold, and in the product the delay adds 0.026 to
0.111 UI back.

=====================================  ===========  ===========  ===========
Product margin (UI)                    tt           ss           ff
=====================================  ===========  ===========  ===========
tdc delay, 3.2 / 4.8 GHz               0.046/0.070  0.074/0.111  0.026/0.039
cr_settle, 3.2 / 4.8 GHz               0.280/0.206  0.214/0.110  0.331/0.276
cn_valid, 3.2 / 4.8 GHz                0.273/0.200  0.210/0.105  0.320/0.265
cr_hold, 3.2 / 4.8 GHz                 0.172/0.228  0.220/0.295  0.138/0.176
Least                                  0.172        0.105        0.138
Least, seeds                           0.168        0.094        0.135
Least, 2-fin ckv_buffer pull-down      0.169        0.050        0.150
Least, seeds, same                     0.158        0.039        0.143
Least, switches at codes 8 and 18      0.119        -0.0003      0.193
Least, seeds, codes 8 and 18           0.108        -0.012       0.187
=====================================  ===========  ===========  ===========

The first six rows come from the clean-clone CI signoff run of commit 863cf47 and the others
from the earlier runs named above, judged from their records. The delay is the mean offset of the 20 tdc edges, while
the margins depend on the edges of codes 9 and 19 alone. Neighbouring edges differ from their
nominal spacing by up to 3 ps (0.014 UI at 4.8 GHz) at ss and ff, and the product margins do
not include an offset of a single edge. The least product margin, 0.105 UI (22 ps) at ss and
4.8 GHz, is about six times the largest move of a seed in the earlier runs.

The k = 9 switch also lies 0.05 UI closer to the next change of CN, after CKV's falling edge
near 1.5 UI, which the sweep does not reach. CN changes at the same phase in every period, so
that distance is 0.5 UI less the cn_valid of a sweep. It is 0.154 UI or more in the nominal
sweeps of the clean-clone CI run of commit 863cf47 (ff, 3.2 GHz), and it was 0.155 UI or more
in the seeds of the earlier runs. The tdc delay adds to it in the product.

Doubled wire load
-----------------

The wire loads are pre-layout estimates, so the sampler bench also runs with every cwire
doubled to 0.30 fF (wire-load note). With the earlier sizes it failed at ss. In the 4.8 GHz
sweep through the 15 to 16 carry, the REF flop of CR bit 0 was still between logic levels at
the end of the window for five positions at k = 8, where the logic then read CR. The CKV lag and
the counter settling had grown by only 0.008 and 0.022 UI. Most of the loss was in the REF
flop. When D falls, X is charged through two 1-fin pmos in series, and with 0.3 fF on A and X
this took about 20 ps at ss. REF_B then cut X off at about 0.5 V, and Y kept discharging
through the 1-fin stack for the rest of the window.

The REF flop's stage 1 pull-up, its Y discharge and its QB pull-up are now 2 fins each. The
faster Y also shortens the dip on QB while the clocked pull-down and the falling Y overlap,
and it closes the flop sooner against a rising D, so cr_hold grew as well. REF_B carries 60 fins
of the ten flops instead of 40. Most of the CKV lag is the first stage of ckv_buffer, whose
2-fin nmos pulls B down against the gates of the output stage, while the rising CKV edge that
clocks the counter comes from the output pmos. The output stage went from 14 fins each to a
10-fin pmos and an 8-fin nmos, and the slower falling CKV edge is made up in the CN flop, whose
Y pull-up data device and QB pull-down went to 5 fins. A 6-fin counter output inverter gained
only 0.001 UI of settling and was not kept.

The supply power of the timing run at ss and 4.8 GHz, over 16 periods between the REF edges,
went from 38.5 to 37.5 uW with the normal load and from 49.7 to 48.6 uW with the doubled load.
This is the whole supply of the bench with REF_B quiet, mostly ckv_buffer, the counter and the
CN flops, and it does not include the REF flops' switching at 250 MHz.

=====================================  ===========  ===========  ===========  ===========
Figure at 4.8 GHz (UI)                 ss, doubled  ss, doubled  ss           ss
                                       earlier      now          earlier      now
=====================================  ===========  ===========  ===========  ===========
count_errors                           failed       0            0            0
margin cr_settle                       0.005        0.095        0.111        0.151
margin cn_valid                        0.038        0.109        0.130        0.166
margin cr_hold                         0.216        0.262        0.232        0.253
CKV lag                                0.125-0.127  0.115-0.118  0.116-0.119  0.105-0.109
Counter settled after CKV              0.114        0.116        0.092        0.094
CN flop clock to output                0.082        0.078        0.063        0.062
held_errors                            0            0            0            0
=====================================  ===========  ===========  ===========  ===========

These margins are judged at the earlier switches (codes 8 and 18) and without the tdc's
decision delay. The earlier normal-load figures are those of the clean-clone signoff run of
the Sweep section's first table, and the others come from runs of the sampler bench outside
signoff (schematic). The earlier doubled-load margins come from the carry-15 sweep alone, with
the unresolved bits split at vdd/2, because the whole bench stops at the first unresolved bit.
At ss with the doubled load the counter settles 0.016 UI past its budget of 0.10 UI. Every
position also runs the whole window, because QB of a REF flop falls through the 1-fin clocked
stack, and the CR bits came within 10 % of vdd of their rail only about 75 ps after the REF
source edge. The figures of the present switches, with the delay taken off, are those of the
signoff runs in the wire-load note.

With these sizes the doubled-load sampler runs of commit 48bd36a still put the CKV lag of the
ten mismatch seeds at ss and 4.8 GHz at 0.1210 UI, over the 0.12 UI budget, while every count
and margin held. The input pull-down of ckv_buffer, which drives the 18 fins of the output
stage, then went from 2 to 3 fins, and the dco's copies of it on the other ring nodes with it.
Timing runs of the sampler bench outside signoff put the nominal lag at ss doubled at 0.0994
UI (0.1176 with 2 fins, and 0.0889 with 4), and at ff with the normal load and 3.2 GHz, the
lower end of the budget, at 0.0439 UI (0.0537 with 2 fins). The doubled-load signoff run of
commit 7710852, which has these sizes, gives the following (schematic).

=====================================  ===========  ===========  ===========
Figure, doubled load (UI)              tt           ss           ff
=====================================  ===========  ===========  ===========
CKV lag at 4.8 GHz, nominal            0.078-0.080  0.097-0.099  0.063-0.066
CKV lag at 4.8 GHz, ten seeds          0.076-0.082  0.095-0.102  0.061-0.068
Counter settled at 4.8 GHz             0.083        0.116        0.060
CN flop clock to output at 4.8 GHz     0.056        0.078        0.040
Least product switch margin, nominal   0.168        0.048        0.142
Least product switch margin, seeds     0.160        0.037        0.139
Count errors, nominal and seeds        0            0            0
=====================================  ===========  ===========  ===========

The counter still settles 0.016 UI past its 0.10 UI budget at ss with the doubled load, and
the count errors and switch margins, which that budget serves, hold.

Simulation notes
----------------

- The OSDI transistors add no gmin, so the operating point of a deck with TSPC flops does not
  converge. The sweep decks add a 10 GOhm shunt on every node, and the shared runs go
  straight to source stepping. The timing decks start from uic instead.
- The counter's dynamic nodes are preset with .ic, which only holds through an operating
  point. With uic the first step disturbs the floating QB nodes through the device
  capacitances and the preset is lost.
- At ff the transient stops on a timestep too small at the end of a P0 edge when the maximum
  step is T/50 and the charge tolerance is the default. The timing and shared runs hold the
  step to 2 ps, the restarts set it by a 0.1 fC charge tolerance up to 3 ps, and a position that
  still stops is run again at 1 ps.
- A transient paused with stop when and resumed starts its step again small, which costs about
  four time points, so each position pauses only once, at its check time.
- The CN flop's first node (X) floats while CKV is low and its D is high, so the preset holds it
  too. Left to the operating point it came out high in seed 1 at tt, and CN bit 3 then read 0
  until the first CKV fall.
