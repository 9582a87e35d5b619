Ring-phase TDC and reference buffer
===================================

Design
------

The tdc resolves the DCO phase in 20 steps with ten samplers, all clocked from the rising edge of
REF_B. Each ring node P(i) drives one isolating inverter, whose output ISO(i) is the only thing
the samplers and the VM servo see. Five threshold samplers compare ISO(i) with a reference VM,
so they see the ten ring edges. Five crossing samplers compare ISO(i+1) with ISO(i), so they see
the ten interpolated edges between neighbouring ring edges. Every sampler is the same cell
(tdc_sampler), a StrongARM sense amplifier followed by a hold latch. The outputs T[9:0] hold
their value until the next REF_B rising edge. Code k (0 to 19, counted from P0's rising edge)
begins at edge k, and the code table is unchanged.

The inverters flip the polarity, so the sampler inputs are swapped against the ring order: a
threshold sampler takes VM on INP and ISO(i) on INN, and a crossing sampler takes ISO(i+1) on
INP and ISO(i) on INN. T[i] is still 1 while P(i) is high and T[5+i] while P(i) is above
P(i+1), so the decode table, the edge table of the edge search and the benches are unchanged.

The isolating inverters keep two things off the ring. Every REF_B edge kicks the sampler inputs,
by 40 to 60 mV on an isolated node, and the gate load of a sampler input depends on the half of
REF it is in (the nmos inputs have a channel while REF_B is high, the pmos inputs while it is
low). On the ring that load step was a frequency step at REF rate, which lands on row spur. Each
ring node now carries only its inverter's gate (28 pmos and 8 nmos fins), the same on all five
nodes, so the samplers can be sized for offset. Part of the load step still reaches the ring
through the inverter's gate-drain capacitance: the ring gains 1.3 ps over the high half of REF at
tt (model bench), for a REF tone of -50.7 dBc. The ckv_buffer and out_buffer inputs on P0 are
matched by the dummies on P1 to P4 inside the dco, as before.

The inverter delays the edge that the TDC sees by about 15 ps for a rising ring edge and 7 ps
for a falling one (tt). The sampled ring phase is that of the inverter's input, so this delay
comes off the tdc's delay after REF_B. The timing table budgets CKV's lag against this edge, not
against P0.

The dco's edges are not symmetric, and neither are the inverter's, so VM is set by a servo. Five
OTAs in unity gain, one per isolated node, pull VM down while their node is below VM and push it
up while it is above. The isolated nodes swing rail to rail in a few ps, so each OTA works as a
charge pump: VM settles where the up and down charges balance, which sets the share of the
period in which the node is above VM, and the level follows the corner (0.35 V at tt). The
mirror output is drawn smaller than its diode (18 against 48 fins), so VM settles where the node
is high a little over half of the period. That makes up for a lean of the threshold samplers
toward early rising ring edges. From 20/24 to 10/32 the ratio moved the split between rising and
falling ring edges by about 7.5 ps at tt (Tuning). A 60 fF capacitor holds VM against the servo
ripple and the samplers' kickback, which moves it by 20 to 40 mV at every REF edge.

The crossing samplers carry a lean. Each sampler has a 1-fin nmos from SP and one from SN to
TAIL, gated by the pins BYP and BYN. In the crossing samplers BYP is at VDD, which pulls SP while
they decide and leans the decision toward INP. This brings the edges at the crossings near
ground (where only the pmos inputs conduct) and near VDD (where the nmos inputs carry the
decision) together. In the threshold samplers both gates are at VSS, so they have no bypass.

Each group of five samplers has its own two-inverter clock buffer from REF_B, and the crossing
group's buffer has a weaker first stage, so that both groups place their edges at the same
delay after REF_B.

Sampler
-------

The input pairs are sized for offset: 32 lvt nmos fins (about 5 mV sigma at 20 mV/sqrt(fins))
and 8 slvt pmos fins for the crossings near ground, with 8-fin latch pairs. The isolated nodes
move at 30 to 50 mV/ps where the threshold samplers compare them, so 5 mV is 0.1 to 0.2 ps.

===================  ===========  ===========  ====================================================
Device               Flavour      Fins, L      Reason
===================  ===========  ===========  ====================================================
NTAIL                nmos lvt     8, 20 nm     turns the sampler on; a 16-fin tail kicked the
                                               isolated nodes harder
NINP, NINN           nmos lvt     32, 20 nm    input offset about 5 mV sigma, gm above mid-rail
NPINN, NPINP         pmos slvt    8, 20 nm     gm for crossings near ground
NLEANP, NLEANN       nmos lvt     1, 20 nm     lean toward INP (BYP) or INN (BYN); the crossing
                                               samplers turn NLEANP on, the threshold samplers
                                               neither
NLATP, NLATN         nmos lvt     8, 20 nm     regeneration, offset divided by the input gain
NLOADP, NLOADN       pmos lvt     8, 20 nm     regeneration, balanced with the latch nmos
NPREP, NPREN         pmos lvt     1, 20 nm     output precharge
NPRESP, NPRESN       pmos lvt     1, 20 nm     SP and SN precharge, every decision starts from
                                               VDD
NSETP, NSETN         pmos lvt     2, 20 nm     overpower the 1-fin keeper nmos
NKQP/N, NKBP/N       lvt          1, 20 nm     keeper
===================  ===========  ===========  ====================================================

==================  ===========  ===========  =====================================================
Isolating inverter  Flavour      Fins, L      Reason
==================  ===========  ===========  =====================================================
NISP0..4            pmos lvt     28, 20 nm    over three times NISN: raises the level where the
                                              isolated node is high half the time, and holds
                                              the kickback short
NISN0..4            nmos lvt     8, 20 nm     36 fins of gate on every ring node
==================  ===========  ===========  =====================================================

==================  ===========  ===========  =====================================================
Clock buffers (tdc) Flavour      Fins, L      Reason
==================  ===========  ===========  =====================================================
NCTP1, NCTN1        lvt          32, 20 nm    threshold group, first stage large for an early
                                              aperture
NCTP2, NCTN2        lvt          32, 20 nm    drives five tails and precharge devices (CKT)
NCXP1, NCXN1        lvt          15, 20 nm    crossing group, weaker first stage, places the
                                              crossing edges with the ring edges
NCXP2, NCXN2        lvt          40, 20 nm    drives five tails and precharge devices (CKX)
==================  ===========  ===========  =====================================================

==================  ===========  ===========  =====================================================
VM servo (tdc)      Flavour      Fins, L      Reason
==================  ===========  ===========  =====================================================
NMIP0..4            nmos lvt     16, 20 nm    input on the isolated node, sized for matching
NMIN0..4            nmos lvt     16, 20 nm    VM input, matches NMIP
NMLD0..4            pmos lvt     48, 20 nm    mirror diode, sized for matching
NMLO0..4            pmos lvt     18, 20 nm    mirror output, smaller than the diode to set the
                                              servo's duty
NMIT0..4            nmos lvt     1, 40 nm     tail, gate at VDD
C2                  capacitor    60 fF        holds VM against ripple and kickback
==================  ===========  ===========  =====================================================

The tdc has 253 FinFETs (21 per sampler, 25 in the servo, 10 in the isolating inverters and 8
in the clock buffers). The reference buffer has four.

Ports
-----

=================  ==========================================  =================================
Cell               Port order                                  Note
=================  ==========================================  =================================
tdc                VDD VSS REF_B P[4:0] T[9:0]                 as in the block table
tdc_sampler        VDD VSS CK INP INN BYP BYN Q                Q is 1 when INP is above INN,
                                                               BYP and BYN gate the lean
ref_buffer         VDD VSS REF_IN REF_B                        non-inverting
=================  ==========================================  =================================

Reference buffer
----------------

Two lvt inverters (4 and 20 fins a side) drive REF_B as one net to the tdc, the counter sampler
and the logic clock root. The first stage keeps the load on the external source small and
sharpens its 25 ps edge. The second one drives about 15 fF at a fanout near 5.

Measuring the edges
-------------------

The edges are measured on the real dco (mystic_tick/tdc_edges.py, ``measure_edges``). The dco
runs at fine code 40 in the band nearest 3.6 GHz, with its codes from DC rails through its kit
inverters, and its P0 also drives copies of the ckv_buffer and out_buffer input stages. REF_IN
comes from a PWL source with 25 ps ramps behind 50 ohm into the ref_buffer. REF_B is loaded by
ten kit inverters in place of the counter sampler's REF-clocked flops and 5 fF for the logic
clock root, and every T output drives one kit inverter. The tdc has its own supply source, so
its power is read separately.

A timing run comes first. REF_B is held low for 1.5 ns, by which time the ring and the VM
servo have settled, and for 4.5 periods more, over which the dco period, VM and the static
power of the tdc are read. If the period is more than 0.6 % from 3.6 GHz, the band is stepped
and the run repeated. Ten REF edges 1.11 guessed periods apart end the run. They give the delay from
the start of the REF_IN ramp to the REF_B crossing, and the phase by which every REF edge
advances the ring (the kick, 0.0005 to 0.0034 UI). Before the timing run measured these, the
REF edges of a first round landed up to 0.055 UI (15 ps) from their aim at ss, and that round
was mostly lost. Now they land within 0.0042 UI (1.2 ps). With the dco periods of the three
corners (0.2 % short to 0.43 % long against the guess) the ten REF edges leave no gap wider than
0.013 UI between their phases against the 20 edges. At 1.105 periods the ff period put all ten
within 0.004 UI of one phase, the first aperture was 2 ps off, and the loop bench's three rounds
left five edges with 10 ps brackets. Each REF edge counts for every edge within
0.2 UI, as in the search. The one offset from k/20 that puts the fewest of those decisions on
the wrong side is the first estimate of the aperture. Counting only the edges within 0.06 UI
failed at ss once the aperture had grown to 0.086 UI.

Every later run starts from the same initial conditions with VM at its settled value, and
places one REF edge in each DCO period from 0.7 ns on, one for every edge being measured, in
increasing phase. Each REF edge samples all ten samplers, but only the sampler with an edge near
the REF_B phase learns anything, so every edge is found by bisection. Each round places a REF
edge at the middle of the bracket of every edge that is not yet known to 0.0028 UI (0.78 ps),
the bracket being the last sample before the edge and the first after it. An edge whose
bracket is that narrow takes no more REF edges, so the fifth and later rounds are short runs.
A round with more than ten such edges is split between the two workers, and a smaller one runs
as one deck, because every deck pays the 0.7 ns of settling.
The first round aims by the P0 rising edges of the timing run, the REF_B delay and one kick for
every REF edge before the slot. A later round moves each slot by the phase error measured in
the same slot of the round before, so that each slot keeps the kicks before it.

The first bracket is k/20 plus that aperture, +-0.02 UI. Every edge of the earlier nominal
runs lay within 0.018 UI of the mean aperture. A fixed aperture per corner, taken from earlier
runs, was used at first. It was 0.05 UI off at tt once each sampler group had its own clock
buffer, and the search then took 160 REF edges and 18.9 CPU minutes at tt and still ended with
a 2.4 ps bracket. Each end of the bracket stays a guess until a sample falls inside it.
When the bracket closes on an end that is still a guess, that end moves out so that the next
REF edge lands on it, and further each round. When at least 16 of the 20 edges have closed to
three quarters of the span on the same guessed end, the aperture guess itself is off, and that
end moves out by the bracket's width for all of them at once. An edge outside the first bracket
is therefore still found, at the cost of up to four more rounds, and at most eight rounds are
run. The widest final bracket is reported with the edges.

The phase at a REF_B edge is carried from the latest rising edge of any ring node at least
10 ps before it, over at most a fifth of a period, with the period taken from ring edges that no
REF_B edge falls between. The five rising edges are 0.2 UI apart by symmetry. This matters,
because every REF_B edge kicks the ring by up to about 1 ps, and a phase taken across a kick puts
the REF edges after the first up to 3 ps off.

The edge position is the middle of the final bracket. Where the samples of an edge disagree (a
late decision close to the edge), it is placed where the fewest samples are misplaced, and of
several such places in the narrowest gap between two samples. One ff edge needed this, with a
decision 0.2 ps beyond a contrary one; taking the middle one of the tied places, as before,
gave it a 3.15 ps bracket. The aperture is the mean offset of the 20 edges from k/20, and the
spacing errors are the differences of neighbouring edges after it is removed, over the ten
ring edges (row tdc_spacing) and over all 20.

Time step
~~~~~~~~~

Every run uses trap from the initial conditions with a first time step of 0.05 ps and a largest
step of a sixtieth of a period. With the first step at the largest one, trap collapsed at about
60 ps into the ff start-up. The default charge tolerance (chgtol, 10 fC) is far above the charge
of a node of a few fF, so the truncation error hardly limits the step and the largest step
decides it. At ff, a step of 3.7 ps then lands in the middle of the first REF_B edge of a run,
while all ten sampler tails discharge, and no step after it converges ("timestep too small" at
node P1, 1.46 ns into the first run of the search). The singular-matrix warnings before it name
whichever internal node the solver meets first (the drain of a fine varactor, xdco.nf50, in
the signoff run and of a coarse one, xdco.nc1_3, with KLU), so they are a symptom. On that
run the following did not help: KLU, rshunt = 1 Tohm, cshunt = 1 aF, itl4 = 100 and the trap
damping option xmu = 0.45. trtol = 1, chgtol = 1e-16 C and gear each moved the collapse to a
later REF edge. A largest step of 2 ps passed the first REF edge, at the cost of a fine step
everywhere.

A run that collapses is repeated with breakpoints (trap breakpoints). A PWL source that drives
only its own 1 kOhm resistor has a corner every 5 ps from 10 ps before to 50 ps after each
expected REF_B crossing, and from 40 to 160 ps into the start-up, where the plain run at band 71
stopped at ff. ngspice cuts its step after every breakpoint, so the step stays below 2 ps through
the REF_B edges and the sampler decisions and nowhere else. Breakpoints over 20 to 48 ps after
the ramp were not enough: plain ff runs stopped anywhere from 36 to 54 ps after the ramp start,
until the sampler outputs had settled. Every later run of the same measurement starts with the
breakpoints. The timing run does not know the REF_B delay yet, so its windows cover delays of
10 to 30 ps. Should a run with breakpoints collapse as well, it is repeated with a charge
tolerance of 1e-17 C (trap tight), which lets the truncation error set the step everywhere, and
then at a fixed 1 ps step (trap held). On the ff timing deck, gear, xmu = 0.4, itl4 = 100, the
Sparse solver and pivtol or pivrel each stopped at the same 2.856 ns, chgtol = 1e-15 C one REF
edge later, and chgtol = 1e-16 C finished at 89 % of the cost of a tight run. A run with
breakpoints has about 50 % more time points than a plain one and 70 % of those of a tight one.
The bench reports how many runs finished each way.

The step sets the edges to within about 1 ps. On the first ff run of the search, a tight run and
a 1 ps run gave the same ten decisions and phases within 0.0006 UI (0.17 ps). A plain run, with
steps of up to 4.6 ps through a decision, moved decisions near an edge by up to 0.8 ps against a
run with breakpoints (three of ten on the first tt round), and the ring period of a plain run is
about 0.12 % longer than that of a tight one. Whole searches at tt came out as follows: the
ten ring edges within 0.36 ps and all 20 within 0.50 ps with plain runs, 0.71 and 1.71 ps with
breakpoints in every run, and 0.52 and 0.89 ps with mostly tight runs (build/dev runs of
``measure_edges`` outside signoff, schematic, and the clean-clone signoff run of the earlier
search). The spacing figures below therefore carry about 1 ps of numerical uncertainty, which
matters against the 3 ps limit of row tdc_spacing but hardly for the model, where an edge is
13.9 ps wide.

Cost
~~~~

The search was run five ways at each corner, always for the nominal case. The first is the
TDC edges stage of the model bench in the clean-clone signoff run, with the six fixed rounds
from +-0.03 UI used before. The others are ``measure_edges`` alone with two workers outside
signoff. The second and third ran an earlier form of this search, with four REF edges in the
timing run and a fixed aperture per corner, on the netlists of that signoff run and on later
ones in which every sampler input also drives a 1-fin dummy on TAIL. The fourth is the search as
described above but with the tight tolerance after a collapse, on netlists in which each
sampler group also has its own clock buffer. The fifth is the search as described above, on the
same netlists, in the clean-clone signoff run. CPU
minutes are those of the ngspice runs, and the widest brackets are from the present estimate.

==========================================  ========  ========  ========
Nominal search                              tt        ss        ff
==========================================  ========  ========  ========
**Six rounds, clean-clone signoff run**
CPU minutes                                 6.95      7.48      32.4
REF edges                                   120       120       120
Runs trap / tight / held                    13/0/0    13/0/0    2/0/12
Widest final bracket                        0.79 ps   0.59 ps   0.50 ps
**Earlier form, same netlists**
CPU minutes                                 5.27      5.54      14.0
REF edges                                   101       85        91
Rounds                                      7         5         6
Runs trap / tight / held                    15/0/0    11/0/0    0/13/0
Widest final bracket                        0.74 ps   0.73 ps   0.77 ps
Largest edge change against six rounds      0.60 ps   0.44 ps   0.45 ps
**Earlier form, input dummies**
CPU minutes                                 5.34      5.31      13.0
REF edges                                   83        89        90
Rounds                                      5         5         7
Runs trap / tight / held                    11/0/0    12/0/0    0/13/0
Widest final bracket                        0.76 ps   0.77 ps   0.77 ps
**This search, group clock buffers**
CPU minutes                                 11.96     4.71      14.8
REF edges                                   110       81        86
Rounds                                      7         5         6
Runs trap / tight / held                    6/9/0     10/0/0    0/12/0
Widest final bracket                        0.75 ps   0.76 ps   0.76 ps
**Step breakpoints, clean-clone signoff run**
CPU minutes                                 7.31      6.56      9.99
REF edges                                   101       92        92
Rounds                                      7         7         6
Runs trap / breakpoints / tight / held      13/0/0/0  12/0/0/0  0/11/0/0
==========================================  ========  ========  ========

The edges of the same netlists agree with the six-round ones within the two final brackets. The
ss search with the input dummies took two timing runs (bands 35 and 34), which is why the first
band at ss is now 34. With the group clock buffers the edges moved later by 9 to 12 ps at tt and
ff and by 16 ps at ss, and the tt runs now collapse too, so most of them were tight. A group
whose run turns tight lands its next REF edges up to 0.018 UI off, because the ring period of a
tight run differs from that of a default one by about 0.14 %, and those edges take a round more.

Each REF edge costs about one DCO period of simulation (2.4 CPU seconds at tt, twice that in a
tight run) and each edge needs four or five of them. About 85 to 110 REF edges, the timing run
and the settling of every run put the search at 5 CPU minutes at tt and ss where the runs stay
default, and at 12 to 15 where they are tight. A cut to 1 to 2 CPU minutes would need fewer REF
edges per edge than a bisection to 0.78 ps can do with, or a cheaper DCO period.

The signoff bench (benches/tdc.py) runs the nominal case and then 20 fixed seeds, each with a
delvtrand of 20 mV / sqrt(nfin) on every FinFET of the tdc and every sampler in its own subckt
copy. A seed starts from the nominal edges and the REF timing of the nominal first round with a
bracket of +-0.012 UI and at most three rounds, so an edge that stays inside it is known to
about +-0.4 ps, as in the nominal case. The dco is left without mismatch: with it, the seeds
moved the dco by 2 % and the nominal REF timing no longer applied.

Measured figures
----------------

Model bench at each corner (``nice -n 19 python3 benches/model.py --corner X --workers 1``, run
outside CI on the netlists of commit 21aead7, schematic, no mismatch). The ten ring phases and
all 20 phases are the bench's spacing errors, and the delay is -tdc_aperture_ui times the period
of the search.

==============================  =========  =========  =========  =================
Figure                          tt         ss         ff         Limit
==============================  =========  =========  =========  =================
Spacing error, ten ring phases  3.42 ps    3.45 ps    6.33 ps    at most 3 ps
Spacing error, all 20 phases    2.44 ps    3.69 ps    6.59 ps    at most 3 ps
tdc_aperture_ui                 -0.0400    -0.0598    -0.0244    within 1/8 UI
Delay after REF_B 50 %          11.1 ps    16.7 ps    6.8 ps
spur_dbc                        -50.7      -47.6      -52.8      at most -35
jitter_ps                       3.20       3.39       3.63       at most 5
tdc power at 250 MHz REF        149 uW     117 uW     202 uW     0.3 mW
==============================  =========  =========  =========  =================

The tdc power comes from the same searches (the supply source of the tdc while REF_B is held
low, and the charge of each REF edge in the search runs at 250 MHz). Most of it is the isolating
inverters, which switch with the ring.

The tdc now decides 11.1, 16.7 and 6.8 ps after REF_B at tt, ss and ff, against 15.7, 25.6 and
10.1 ps before, because the ring phase that it samples is that of the isolating inverter's input.
The sampler bench's table of delays holds the new figures.

Before this design, the clean-clone CI run of commit d2b2d49 gave 1.06, 1.09 and 2.49 ps over the
ten ring phases and 2.62, 2.16 and 4.75 ps over all 20, with apertures of -0.0554, -0.0913 and
-0.0355 UI, spur -52.5, -54.9 and -51.8 dBc and jitter 3.19, 3.42 and 3.28 ps at tt, ss and ff.
The power bench of that run put the tdc at 0.079 mW at tt.

The errors split by edge kind. At ff the rising ring edges sit about 2.3 ps early and the falling
ones 3.6 ps late, and the crossing edges split by 3.5 ps the same way. At ss the ring edges split
by 2.6 ps the other way and the crossing edges by 2.4 ps. At tt the ring edges split by about
2 ps, and the first edge of the search (k = 0) reads 1.2 ps earlier than the other four rising
ring edges, which sets the 3.42 ps. That edge takes the first REF edge of every run after 0.7 ns
without one, and it reads 3.7 ps early at ss and 0.4 ps at ff (What is not met).

Under mismatch we ran seeds 1 to 4 at tt, each as a whole nominal search with its own timing
run (``measure_edges(folder, seed=N, workers=1)``, schematic, run outside the benches on the
netlists of commit 21aead7). The dco has no mismatch.

=======  ===============  ==============  ===============
Seed     Ten ring phases  All 20 phases   Widest bracket
=======  ===============  ==============  ===============
1        3.35 ps          3.43 ps         0.76 ps
2        4.00 ps          3.75 ps         0.76 ps
3        2.92 ps          4.19 ps         0.75 ps
4        3.63 ps          4.26 ps         0.78 ps
=======  ===============  ==============  ===============

The earlier 2-fin samplers read 3.2 to 6.2 ps over the ten ring phases in four seeds with
brackets of 5 to 7 ps. The seeds now move single edges by 0.7 to 1.1 ps r.m.s. against the
nominal search (3.7 ps at most, a crossing edge of seed 4), about twice the 0.46 ps an edge that
the sizing aimed at, part of it the 0.78 ps resolution of each search. The nominal split between
rising and falling ring edges and edge 0 take the rest.

Tuning
~~~~~~

The sizes were found with edge searches at tt on eight edges (T0, T1, T5 and T6 on and off),
1 to 1.5 CPU minutes each, and then whole searches at each corner:

- With a balanced 10-fin inverter and 24-fin mirrors the ring edges split by 23 ps, and the
  isolated node was high for 0.443 of the period at VM.
- A 28/8 inverter, an 8-fin tail and a 2-fin lean on the crossing samplers left about 11 ps
  between rising and falling ring edges. A lean on the threshold samplers moved them by under
  1 ps, and pmos input pairs of 16 and 24 fins did not help.
- The mirror ratio moved that split by about 7.5 ps at tt from 20/24 to 10/32. At 10/32 the
  whole searches read 0.83, 5.71 and 4.51 ps over the ten ring phases and 1.93, 4.96 and 7.93 ps
  over all 20 at tt, ss and ff (C2 of 30 fF, 2-fin lean), with the ring edges split by 0, +5.7
  and -4.0 ps. The product's 18/48 and 1-fin lean balance tt against ss, and ff is left out.

Power
-----

The tdc has its own supply source in the edge searches. With REF_B held low it drew 132 uW at
tt, 103 uW at ss and 182 uW at ff, most of it in the isolating inverters, which switch with
the ring, and the rest in the servo. Each REF_B edge adds 68 fJ at tt, 57 fJ at ss and 80 fJ at
ff, measured with REF edges one DCO period apart. With a 250 MHz REF the tdc takes 149 uW at tt,
117 uW at ss and 202 uW at ff, against 0.3 mW (model bench searches above). An earlier form of
the tdc, before the sampler dummies and clock buffers, took 72.1 uW at tt in the same
measurement, and the tdc before the isolating inverters took 0.079 mW in the power bench of the
clean-clone CI run of d2b2d49.

What is not met
---------------

- Row tdc_spacing without mismatch: 3.42, 3.45 and 6.33 ps over the ten ring phases and 2.44,
  3.69 and 6.59 ps over all 20 at tt, ss and ff. The split between rising and
  falling ring edges follows the corner: the servo's duty is set by the mirror ratio, while the
  lean toward early rising edges that the ratio makes up for grows from ss to ff. One ratio places the split
  at +5.7, 0 and -4.0 ps at ss, tt and ff (Tuning above), so a fixed ratio cannot hold all three
  within 3 ps. A servo that sets the duty by the samplers' own decisions, or a threshold sampler
  whose lean does not depend on the direction of its input, would be needed.
- The crossing edges split by 0.9, 2.4 and 3.5 ps at tt, ss and ff with the 1-fin lean. The
  lean's effect also follows the corner.
- The REF spacing of the search. Edge 0 takes the first REF edge of every run, after 0.7 ns
  without one, and it reads earlier than the other rising ring edges (1.2 ps at tt and 3.7 ps at
  ss in the model bench). A search with REF edges four DCO periods apart (``measure_edges`` with
  ``slot_periods=4`` at tt, 6.2 CPU minutes, widest bracket 1.39 ps, run outside the benches on
  commit 21aead7) put edge 0 in line with the other rising ring edges (-1.27 against -0.93 to
  -1.23 ps) and read 1.68 ps over the ten ring phases and 2.08 ps over all 20, with an aperture
  of -0.0440 UI (12.2 ps). At ss the same search (4.2 CPU minutes, widest bracket 0.77 ps) read
  3.76 ps over the ten ring phases and 3.11 ps over all 20, with the ring edges split by 3.5 ps
  and an aperture of -0.0719 UI (20.0 ps). A REF edge one period before therefore moves the
  edges by 1 to 1.5 ps and the delay after REF_B by 1.1 ps at tt and 3.3 ps at ss. The
  product's REF edges are 4 ns apart, so the sparse search is the closer picture. The figures of
  the table above and the sampler bench's delays, which come from the model bench, carry this
  bias. ff was not run this way.
- The mismatch row. Seeds 1 to 4 at tt read 2.92 to 4.00 ps over the ten ring phases and 3.43 to
  4.26 ps over all 20, with edges moved by 0.7 to 1.1 ps r.m.s. against the nominal search. No
  seed was run at ss or ff, and the tdc bench was not run.
- The planted sampler fault (tests/faults, INP device at 128 fins against 32) no longer reaches
  row spur: at tt it moves the ring's pull over REF's high half from 1.3 to 2.4 ps and spur from
  -50.7 to -45.2 dBc, and at ss the edge search stops on misplaced samples. None of the wrong
  sizings of the new circuit that we tried reached -35 dBc at tt: isolating inverters at 80 and
  160 nm (-44.6 and -47.7 dBc), at a quarter of their fins (-53.5 dBc) and with ten times the
  nmos (-55.4 dBc). Both input pairs at 128 fins, one input at 320 fins and the inverters at ten
  times their fins stopped the model bench (model bench runs at tt outside CI).
- The previous interface figures of the tdc (REF_B input charge, P input capacitance) were not
  measured again. Each ring node now drives one isolating inverter of 28 pmos and 8 nmos fins.
