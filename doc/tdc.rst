Ring-phase TDC and reference buffer
===================================

Design
------

The tdc resolves the DCO phase in 20 steps with ten samplers, all clocked from the rising edge of
REF_B. Five threshold samplers compare ring node P(i) with a reference VM, so they see the ten
ring edges. Five crossing samplers compare P(i) with P(i+1), so they see the ten interpolated
edges between neighbouring ring edges. Every sampler is the same cell (tdc_sampler), a StrongARM
sense amplifier followed by a hold latch. The outputs T[9:0] hold their value until the next
REF_B rising edge. Code k (0 to 19, counted from P0's rising edge) begins at edge k, and the code
table is unchanged.

The dco's edges are not symmetric. Its rising edges are slower than its falling ones (34 ps
against 25 ps, 20 to 80 %, at tt), so P0 is high for 0.53 of a period at mid-rail, and the two
crossings of neighbouring nodes lie at different heights (0.55 V and 0.15 V at tt) and at
different distances from the middle of their ring edges. Sampled at mid-rail, the ring itself
puts its falling edges about 8 ps late against its rising ones. The level at which the ten ring edges
are evenly spaced is 0.41 V at tt, 0.37 V at ss and 0.45 V at ff, which no inverter threshold
follows (a self-biased inverter moves by about 25 mV over the corners).

VM is therefore set by the ring itself. Five small OTAs in unity gain, one per ring node, drive
VM. Each one pushes current into VM while its node is above VM and pulls it out while it is
below, so VM settles where the nodes are high for half of the period, which is the level where
rising and falling edges sample evenly. The VM-side input is twice the size of the ring-side
one, which lowers VM by about 27 mV. That offset makes up for the sampler's own bias toward
early rising edges. A 30 fF capacitor holds VM against the servo ripple (about 7 mV at tt) and the
kickback of the samplers at every REF_B edge. Every ring node carries the same load: three
sampler inputs and one OTA input.

The crossing samplers decide about 5 ps later than the threshold samplers, because their inputs
cross near a rail, where the StrongARM has little gain. Each group of five therefore has its own
two-inverter clock buffer from REF_B, and the crossing group's buffer has a weaker first stage.
Its clock CKX comes 5.6 ps after the threshold group's CKT at tt, 7.2 ps at ss and 4.6 ps at ff
(50 % points, dco and tdc at fine code 40 with REF edges through the ref_buffer). The skew
grows at ss as the decision time does. Both groups still fire within a few picoseconds of each
other, so their kickback lands on the ring at nearly the same phase.

The crossing samplers get their bypass gate (the VM pin) at VDD. The bypass pair is drawn
slightly unequal (NBYN at 25 nm against 20 nm), so with a strong gate it leans the decision
toward INP. This moves the edge at the high crossing earlier and the one at the low crossing
later, which brings them closer to the middle of their ring edges. The threshold samplers keep
VM on their bypass gate, where the bypass current, and so its lean, is far smaller.

Every ring node carries three sampler inputs, and their gate load must not depend on the half
of REF they are in. While REF_B is low, SP, SN and TAIL sit near VDD, so the pmos inputs have a
channel and the nmos inputs have none. While REF_B is high it is the other way round. Without a
correction the ring ran 0.49 % faster with REF_B held high than held low at ss (0.33 % at tt,
0.23 % at ff), which pulled it by about 10 ps over each high half of REF and put the spur row
over its limit at ss. Each input now carries a 1-fin rvt nmos with drain and source on TAIL,
whose channel forms only while REF_B is high. The difference falls to 0.06 % at ss, -0.02 % at
tt and -0.07 % at ff (ring period of the dco with the tdc at fine code 40, REF_B held high
against held low, twelve periods after 1.2 ns, a comparison run outside the benches). An lvt
dummy of the same size overcorrected to -0.11 % at tt and -0.16 % at ff, and a 2-fin one to
-0.56 % at ss.

SP and SN are precharged to VDD while REF_B is low. Without this, the tail node and the latch
source nodes carry charge from one REF edge to the next, and the edges moved by up to 2 ps
between REF edges one and three DCO periods apart. That comparison has not been repeated with
the precharge in place.

Sampler
-------

Neighbouring ring nodes cross close to a rail, not at mid-rail, so the cell has three input
paths per side:

- an lvt nmos pair for inputs above mid-rail,
- an slvt pmos pair from the latch source nodes (SP, SN) to TAIL for inputs near ground. The
  pmos on the SP side is driven by INN, so a lower INN discharges SP faster, as a higher INP does,
- two 1-fin bypass nmos gated by the VM pin, which keep a discharge path when a fast ring edge
  turns both input devices off during the evaluation.

The hold latch is a pair of cross-coupled 1-fin inverters set by 2-fin pmos driven by OUTN and
OUTP.

===================  ===========  ===========  ====================================================
Device               Flavour      Fins, L      Reason
===================  ===========  ===========  ====================================================
NTAIL                nmos lvt     8, 20 nm     fast tail turn-on, an early aperture after REF_B
NINP, NINN           nmos lvt     2, 20 nm     gm above mid-rail
NPINN, NPINP         pmos slvt    2, 20 nm     gm for crossings near ground
NBYP                 nmos lvt     1, 20 nm     discharge path when both inputs are off
NBYN                 nmos lvt     1, 25 nm     as NBYP, a little weaker, leans toward INP
NLATP, NLATN         nmos lvt     2, 20 nm     regeneration
NLOADP, NLOADN       pmos lvt     2, 20 nm     regeneration, balanced with the latch nmos
NPREP, NPREN         pmos lvt     1, 20 nm     output precharge
NPRESP, NPRESN       pmos lvt     1, 20 nm     SP and SN precharge, every decision starts from
                                               VDD
NSETP, NSETN         pmos lvt     2, 20 nm     overpower the 1-fin keeper nmos
NKQP/N, NKBP/N       lvt          1, 20 nm     keeper
NDUMP, NDUMN         nmos rvt     1, 20 nm     drain and source on TAIL, the same ring load in
                                               both halves of REF
===================  ===========  ===========  ====================================================

==================  ===========  ===========  =====================================================
Clock buffers (tdc) Flavour      Fins, L      Reason
==================  ===========  ===========  =====================================================
NCTP1, NCTN1        lvt          24, 20 nm    threshold group, first stage large for an early aperture
NCTP2, NCTN2        lvt          16, 20 nm    drives five tails and precharge devices (CKT)
NCXP1, NCXN1        lvt          5, 20 nm     crossing group, weaker first stage for the skew
NCXP2, NCXN2        lvt          20, 20 nm    drives five tails and precharge devices (CKX)
==================  ===========  ===========  =====================================================

==================  ===========  ===========  =====================================================
VM servo (tdc)      Flavour      Fins, L      Reason
==================  ===========  ===========  =====================================================
NMIP0..4            nmos lvt     4, 20 nm     ring input, the same load on every node
NMIN0..4            nmos lvt     8, 20 nm     VM input, twice NMIP for the 27 mV offset
NMLD0..4, NMLO0..4  pmos lvt     2, 20 nm     current mirror
NMIT0..4            nmos lvt     1, 40 nm     tail, gate at VDD, a few uA
C2                  capacitor    30 fF        holds VM against ripple and kickback
==================  ===========  ===========  =====================================================

The tdc has 263 FinFETs (23 per sampler, 25 in the servo and 8 in the clock buffers). The reference buffer has four.

We tried larger input pairs (8 nmos and 4 pmos fins) against mismatch. Under the same REF
pattern the ring's phase then drifted about 3 ps at every REF edge, some 30 times as fast as
with 2-fin pairs and well over the 1 ps pulling budget, so the input pairs were kept at 2 fins.
That drift is the same load difference between the halves of REF, so larger pairs would need
their dummies scaled with them.

Ports
-----

=================  ==========================================  =================================
Cell               Port order                                  Note
=================  ==========================================  =================================
tdc                VDD VSS REF_B P[4:0] T[9:0]                 as in the block table
tdc_sampler        VDD VSS CK INP INN VM Q                     Q is 1 when INP is above INN,
                                                               VM gates the bypass pair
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
inverters. P0 drives the blocks that the analog top places on it: the ckv_buffer with the
counter and the counter samplers on CKV, and the out_buffer with EN high and 50 fF on CLK_OUT.
Their instance lines and wire loads are taken from the analog top, so the run follows the
product. REF_IN comes from a PWL source with 25 ps ramps behind 50 ohm into the ref_buffer. REF_B
drives the counter samplers and 5 fF for the logic clock root, and every T output drives one
kit inverter. The tdc has its own supply source, so its power is read separately.

The real counter path on P0 costs about half as much again as the 2-fin copies of the buffer
inputs that stood in for it (nominal search at tt, 2.9 against 1.9 CPU minutes), and its runs
have not collapsed at tt.

A timing run comes first. REF_B is held low for 1.5 ns, by which time the ring and the VM
servo have settled, and for 4.5 periods more, over which the dco period, the fraction of the
period for which P0 is high, VM and the static power of the tdc are read. If the period is more than 0.6 % from 3.6 GHz, the band is stepped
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

The phase at a REF_B edge is carried from P0's latest edge at least 10 ps before it, over at
most about 0.57 UI. A rising edge of P0 is phase 0 and a falling edge is phase d, where d is
the fraction of the period for which P0 is high, and both d and the period come from the quiet
ring of the timing run (d is 0.529 at tt). The other ring nodes are not used. An earlier form
carried the phase from the latest rising edge of any node, as if the five rising edges sat
0.2 UI apart. Under mismatch on the ring they do not, and a threshold sampler on node P(i)
then moves with the very edge it was timed from, which hid the ring's own mismatch. No ring
period of a round is free of kicks, because a REF edge falls in every period, so the period is
not read from the round itself. Every REF_B edge kicks the ring (0.00048 UI, 0.13 ps, at tt),
and a carry that spans the falling REF_B edge of the slot before takes up to that error.

The edge position is the middle of the final bracket. Where the samples of an edge disagree (a
late decision close to the edge), it is placed where the fewest samples are misplaced, and of
several such places in the narrowest gap between two samples. One ff edge needed this, with a
decision 0.2 ps beyond a contrary one; taking the middle one of the tied places, as before,
gave it a 3.15 ps bracket. The aperture is the mean offset of the measured edges from k/20 (the ten ring edges alone in CI), and the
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

Bench under mismatch
~~~~~~~~~~~~~~~~~~~~

The tdc bench (benches/tdc.py) runs the nominal search and then fixed seeds 1 to 10 in CI, at
every corner, and seeds 1 to 20 under ``make tdc``. Each seed puts a delvtrand of
20 mV / sqrt(nfin) on every FinFET under the tdc and under the dco (the ring, the banks and the
dummy buffer inputs), and every subckt placed inside them gets its own copy. The dco's control
drivers are kit cells and are left alone, because they only hold their lines at a rail.

A seed takes its own timing run, starting the band search at the nominal band, because the
ring's mismatch moves its period, VM and P0's high fraction. It keeps the nominal REF_B delay
and kick, so its timing run stops after the quiet ring. Its search then starts from the
nominal edges +-0.04 UI (+-11 ps) and bisects for at most ten rounds, until every edge lies
between two samples at most 0.5 ps apart. Six halvings take the 0.08 UI span to 0.35 ps. The
later rounds let a guessed end that the samples close on move out once, and close the few edges
whose REF edges landed off target. They carry few edges, so each costs a few DCO periods. A seed that leaves
any edge wider than 0.5 ps, or stops, has no figure, and the bench then prints no spacing
figure and fails. The bench prints each seed's widest bracket and the widest over the seeds
(seed_bracket_ps, row tdc_seed_bracket), so the figure comes from brackets no wider than that.
In CI (``benches/tdc.py --seeds 10 --edges ring``) the nominal search and every seed bracket
only the ten ring edges (k = 0, 2, ... 18), which are the phases of row tdc_spacing, so a round
is one deck of ten REF edges. The gaps between neighbouring ring edges do not depend on the
common aperture, so the figure is the one the whole search gives. All 20 edges are bracketed by
``make tdc`` (twenty seeds) and by the bench without ``--edges ring``. The CI run therefore
prints no figure over all 20 phases, and the model bench's nominal search gives them with no
mismatch. With a nominal search of all 20 edges, the seeds' ring edges alone took 60 to
62 REF edges and 2.2 to 3.8 CPU minutes a seed, and 32.4 CPU minutes for the bench (``signoff
sim signoff/mystic_tick.toml tdc --corner tt``, the code of commit 1debcbb, schematic, with
eight other ngspice runs on the machine), against 119 to 122 REF edges and 36.5 CPU minutes for
all 20.
The seeds run five at a time (three in the runs of this note before make tdc at ss and ff), each round of a seed in decks of at most ten REF edges, one
after the other. Each deck places its slots from the REF times and phases of the same deck in
the round before. The nominal search keeps its 0.78 ps resolution, because it only places the
seeds' first span.

The first CI-style run at ff (``signoff sim signoff/mystic_tick.toml tdc --corner ff``, commit
ff03045, schematic) put each round of a seed in one deck of 20 REF edges. There a REF edge
missed its target by about 0.1 ps in the deck's first ten slots but by 0.5 to 0.9 ps in slots
15 to 19, so every seed used all eight rounds and six of the ten ended with an edge bracketed
0.51 to 1.02 ps wide. The bench failed, as it must, and printed no figure. At tt the misses
stayed near 0.1 ps in every slot. A seed's round is now split into decks of at most ten REF
edges, as the nominal search's are, for about 2.5 DCO periods of settling more a deck. With
that alone (commit cabf48b, stopped after five seeds) seeds 2 and 4 still ended at 0.93 and
0.57 ps, because slot n of both decks was placed from whichever deck had run it last. The two
decks put their REF edges at different ring phases, so the kicks before slot n differ between
them, and slots 6 to 9 of one deck missed by 0.8 to 1.0 ps in three rounds running. Each deck
now keeps its own record.

An earlier form started each seed from +-0.012 UI with three rounds and the nominal REF timing,
without mismatch on the dco. Its edges moved by about 1.9 ps sigma, so its brackets ended 12 to
14 ps wide and its figures (2.7 to 15.3 ps over seeds 1 to 10 at tt) placed no single edge.

Measured figures
----------------

The present tdc, with junction areas, the larger first stages of the group clock buffers and
8-fin sampler tails, on the four-times dco (model bench's edge search in the clean-clone CI runs
of commits a5b2402 and f324beb, equal, schematic, no mismatch, with the phase carried from P0
and the analog top's ckv_buffer, counter path and out_buffer on P0):

===================================  =========  =========  =========
Figure (nominal, no mismatch)        tt         ss         ff
===================================  =========  =========  =========
Aperture after REF_B 50 % (UI)       -0.0545    -0.0878    -0.0352
Spacing error, ten ring phases       0.71 ps    1.38 ps    3.40 ps
Spacing error, all 20 phases         3.49 ps    4.21 ps    5.06 ps
===================================  =========  =========  =========

The earlier search took each REF edge's phase from the latest rising edge of any ring node and
placed the five rising edges 0.2 UI apart, and P0 carried a 2-fin copy of the buffer inputs. It
read 1.52, 1.09 and 2.23 ps over the ten ring phases and 2.94, 2.25 and 4.55 ps over all 20, with
apertures of -0.0564, -0.0909 and -0.0399 UI (CI runs of 06a1613 and 5d5368e). The two
searches differ both in the phase reference and in P0's loads, and no run split the change
between them. Under mismatch a reference taken from the other ring nodes moves with their
mismatch, which is why the phase now comes from P0 alone (Design failures, TDC).

The apertures that the sampler bench subtracts (15.7, 25.6 and 10.1 ps) come from edge searches
on the first ring outside CI (commit 0e726fe), where the apertures were -0.0568, -0.0917 and
-0.0366 UI. With the junctions and the first clock buffers the aperture at ss was 35 ps
(-0.127 UI, Design failures, TDC). The table below predates the junction rule.

All figures below are from the schematic netlists with the sampler dummies and the group clock
buffers, the dco at fine code 40, and ``measure_edges`` with two workers, run on its own at each
corner outside signoff (build/dev runs, edges placed by the estimator in
mystic_tick/tdc_edges.py). The edge errors are after the aperture is removed, and each edge is
known to within half the widest bracket.

===================================  =========  =========  =========
Figure (nominal, no mismatch)        tt         ss         ff
===================================  =========  =========  =========
Band, DCO frequency                  56, 3.617  34, 3.617  72, 3.591
                                     GHz        GHz        GHz
VM                                   0.409 V    0.374 V    0.440 V
Aperture after REF_B 50 %            14.5 ps    23.1 ps    8.1 ps
Spacing error, ten ring phases       0.52 ps    1.18 ps    1.68 ps
Spacing error, all 20 phases         0.89 ps    2.99 ps    3.00 ps
Widest final bracket                 0.75 ps    0.76 ps    0.76 ps
REF edges                            110        81         86
CPU minutes of the measurement       12.0       4.7        14.8
===================================  =========  =========  =========

The aperture grew by 9 to 16 ps with the clock buffers, which the logic does not see: it is a
fixed delay between REF and the sampled phase. Before the buffers the crossing edges sat 4 to 6
ps late against the ring edges (all 20 phases 6.52, 8.55 and 7.58 ps at tt, ss and ff). Now, at
ss, the edges of one crossing sampler sit 1.5 to 1.9 ps early and the ring's rising edges up to
1.4 ps late. At ff the ring's rising edges sit 1.1 to 1.5 ps early and the crossings after them
1.4 to 1.6 ps late. The runs at tt and ff needed the tight charge tolerance in 9 and 12 of
their runs, which is why they cost more than the ss run.

The model bench's search in the clean-clone signoff run with step breakpoints, on the same
netlists, gave 0.36, 0.77 and 2.32 ps over the ten ring phases and 0.50, 2.74 and 3.54 ps over
all 20 at tt, ss and ff, with apertures of -0.053, -0.084 and -0.031 UI from k/20. Its tt and
ss runs were all plain and its ff runs all had breakpoints, where the runs of the table above
were mostly tight at tt and ff. The spacing figures of the two differ by up to 0.4, 0.4 and
0.6 ps at tt, ss and ff, which is within the numerical uncertainty of the search (Time step above), so neither set
shows ff to be inside 3 ps over all 20 phases.

Under mismatch
~~~~~~~~~~~~~~

The tdc bench with seeds 1 to 10 (``python3 benches/tdc.py --corner C --seeds 10``, commit
ff03045, schematic, tt with one worker and ss with two, outside signoff) gave the figures
below. Every edge of every seed was bracketed to 0.5 ps, and every run was plain trap. These
runs placed each round of a seed in one deck of 20 REF edges, before the two changes above,
which came from the ff runs. Their brackets met the limit, so their figures stand.

======  ==========================  ==========================  ===================
Seed    Ten ring phases (tt / ss)   All 20 phases (tt / ss)     Widest bracket (ps)
======  ==========================  ==========================  ===================
1       3.43 / 3.53 ps              5.51 / 5.29 ps              0.42 / 0.44
2       3.19 / 4.14 ps              5.87 / 5.82 ps              0.50 / 0.39
3       4.19 / 4.05 ps              7.44 / 7.14 ps              0.49 / 0.45
4       4.34 / 4.86 ps              7.86 / 6.97 ps              0.48 / 0.43
5       6.23 / 5.87 ps              7.37 / 6.78 ps              0.45 / 0.39
6       6.92 / 7.59 ps              7.60 / 7.86 ps              0.49 / 0.43
7       4.93 / 5.09 ps              4.22 / 4.49 ps              0.46 / 0.42
8       5.97 / 6.63 ps              9.57 / 8.84 ps              0.44 / 0.39
9       7.49 / 8.18 ps              8.85 / 8.78 ps              0.43 / 0.41
10      3.32 / 3.76 ps              6.75 / 6.83 ps              0.43 / 0.43
Worst   7.49 / 8.18 ps (seed 9)     9.57 / 8.84 ps (seed 8)     0.50 / 0.45
======  ==========================  ==========================  ===================

==================================  =========  =========
Run                                 tt         ss
==================================  =========  =========
Nominal band, DCO frequency         59, 3.581  36, 3.615
                                    GHz        GHz
Nominal ten ring / all 20 phases    1.36 /     1.64 /
                                    3.31 ps    4.21 ps
P0 high fraction                    0.529      0.517
Seed bands                          57 to 59   36, 37
Rounds a seed                       6 or 7     6
REF edges a seed                    119 to 122 120
CPU minutes, nominal                3.0        3.6
CPU minutes a seed                  3.0 to 3.7 2.9 to 3.6
CPU minutes, whole bench            36.5       35.7
==================================  =========  =========

The row is missed by more than twice its limit at both corners, and the worst seed is the same
(seed 9), so the figure is the circuit's and not the search's. Against the nominal edges, the
seeds' edges moved by 2.0 ps sigma at tt and 2.1 ps at ss, at most 7.5 ps, inside the 11 ps
half-span they start from. The gaps between neighbouring ring edges spread by 3.2 and 3.4 ps
sigma, nominal errors included, against about 2.55 ps expected from the samplers' offset
alone (design review, R4-8). These spreads come from the runs' recorded samples, placed by
``edge_estimates`` outside the bench. The nominal figures differ from those of the model bench's search above because P0 now carries the
real counter path and the phase is taken from P0 (1.36 against 1.06 ps over the ten ring
phases at tt).

At ff, seeds 1 to 10 with all 20 edges and up to ten rounds (``python3 benches/tdc.py --corner
ff --seeds 10``, the code of commit 1debcbb, three workers, schematic, outside signoff) all
closed: every edge within 0.50 ps after eight or nine rounds, 8.61 ps over the ten ring phases
(seed 9) and 11.01 ps over all 20 (seed 8), with the nominal search at 3.40 and 5.06 ps. It
took 63.9 CPU minutes, 58.6 of them in the seeds (4.6 to 6.8 a seed, 120 to 135 REF edges).

The same seeds bracketing the ten ring edges alone, as CI runs them, gave:

==================================  =========  =========  =========
Ring edges alone, seeds 1 to 10     tt         ss         ff
==================================  =========  =========  =========
Worst ten ring phases (seed)        7.11 (9)   8.29 (9)   8.70 (9)
Best seed                           3.20       3.40       3.93
Widest bracket                      0.50 ps    0.44 ps    0.50 ps
Rounds a seed                       6 or 7     6          6 to 9
REF edges a seed                    59 to 62   60         60 to 73
CPU minutes a seed                  2.2 to 3.8 1.9 to 2.4 2.4 to 3.4
CPU minutes, whole bench            32.4       26.5       34.7
==================================  =========  =========  =========

These runs took the nominal search over all 20 edges (``signoff sim signoff/mystic_tick.toml
tdc --corner tt`` and ``--corner ff`` and ``python3 benches/tdc.py --corner ss --seeds 10
--edges ring``, the code of commit 1debcbb, schematic, three workers, with eight to ten other
ngspice runs on the machine). The worst seed is seed 9 at every corner, and the ring figures
agree with those of the runs over all 20 edges within 0.4 ps at every corner.

The clean-clone CI runs of commits a5b2402 and f324beb, whose nominal search also brackets the
ring edges alone, gave the same worst figures (7.11, 8.29 and 8.70 ps, seed 9, widest brackets
0.50, 0.44 and 0.50 ps) for 28.1, 26.1 and 35.3 CPU minutes in the run of a5b2402.

``make tdc``'s command (``python3 benches/tdc.py --corner C --seeds 20 --folder build/tdc_C``,
schematic, run corner by corner outside make and outside signoff: tt on the code of commit
1debcbb with three workers, ss and ff side by side on that of ca62ad3 with five) bracketed all
20 edges of seeds 1 to 20 within 0.50 ps at every corner:

==================================  ==============  ==============  ==============
make tdc, seeds 1 to 20             tt              ss              ff
==================================  ==============  ==============  ==============
Ten ring phases, best (seed)        1.93 ps (17)    2.60 ps (17)    2.44 ps (11)
Ten ring phases, worst (seed)       7.11 ps (9)     8.28 ps (9)     8.61 ps (9)
Seeds inside 3 ps                   1 of 20         1 of 20         2 of 20
All 20 phases, best / worst         4.16 / 11.38    4.20 / 11.41    6.00 / 12.34
Widest bracket                      0.50 ps         0.49 ps         0.50 ps
Rounds a seed                       6 to 8          6 or 7          8 to 10
CPU minutes                         92.7            82.6            106.8
==================================  ==============  ==============  ==============

Seeds 1 to 10 read within 0.11 ps of CI's ring-edge runs at tt and ss and within 0.45 ps at ff
(where the rounds differ most), and seed 9, the worst of CI's ten, is the worst of the twenty at
every corner. The worst over all 20 phases is seed 15 at every corner.

Power
-----

The tdc has its own supply source in the runs. With the samplers before the dummies and clock
buffers and REF_B held low, it drew 69.8 uW at tt,
44.1 uW at ss and 110.4 uW at ff. Each REF_B edge adds 9.0 fJ at tt, 8.4 fJ at ss and
10.0 fJ at ff, measured with REF edges one DCO period apart. With a 250 MHz REF the tdc takes
72.1 uW at tt, 46.2 uW at ss and 112.9 uW at ff, against 0.3 mW. These figures were not
measured again with the present tdc.

What is not met
---------------

- All 20 phases within 3 ps, and the ten ring phases within 3 ps at ff, with no mismatch. With
  the phase carried from P0 they read 3.49, 4.21 and 5.06 ps over all 20 and 0.71, 1.38 and
  3.40 ps over the ten ring phases (CI runs of a5b2402 and f324beb, Measured figures). The skew between the
  sampler groups follows the corners only roughly (5.6, 7.2 and 4.6 ps). At ff the threshold
  samplers see the ring's rising edges about 3 ps early against its falling ones: edges 0, 4,
  8, 12 and 16 sit 2.7 to 3.4 ps early and edges 2, 6, 10, 14 and 18 within 0.4 ps, with the
  crossing edges 1.3 to 1.9 ps late (the tdc bench's nominal search over all 20 edges at ff,
  code of commit 1debcbb, outside CI). The servo's fixed input ratio, which sets VM's offset,
  centres the two kinds of ring edge at tt (within 1.2 ps there) but not at ff.
- The mismatch row. Four designs have been tried. The first-cut samplers read 12.0 ps with no
  mismatch. The samplers with the servo-set mid-rail reference read 6.2 ps worst over four
  seeds at tt, before the dummies and clock buffers. The present 2-fin samplers were run with
  seeds 1 to 10 at tt (``benches/tdc.py --corner tt --seeds 10``, schematic, run outside CI), and
  read 2.7 to 15.3 ps over the ten ring phases, but every seed ended with brackets 12 to 14 ps
  wide, so these figures do not place single edges. The third design took the input pairs to 8
  fins with the dummies, bypass pair and tail scaled with them (a patch in a separate tree, not
  in the product). With no mismatch it put the ten ring phases within 1.50, 2.69 and 2.71 ps at
  tt, ss and ff. Run through the whole nominal search for each seed (1 to 2 ps brackets,
  12 to 14 CPU minutes a seed), seeds 1 and 2 read 2.36 and 3.78 ps at tt. In seed 2 the two
  edges of one threshold sampler split by 2.7 ps, about 19 mV, which the 8-fin pairs alone do
  not explain, so the unscaled 2-fin latch and load pairs carry part of the offset. The scaled
  dummies also left the ring 0.55 to 0.60 % slower with REF_B high at every corner, and no rvt
  dummy size balanced all three corners within the 0.07 % of the 2-fin samplers. With 8-fin
  pairs the dco reaches 4.824 GHz at band 0, fine code 16, ss (5.782 GHz with the 2-fin pairs),
  so larger pairs would also need a stronger ring.
- The fourth design (commit 3f0fae0 on a branch, not in the product) put one isolating inverter
  (28 pmos and 8 nmos fins) on each ring node ahead of the samplers, threshold samplers with
  32-fin input pairs, 8-fin latches and no bypass pair, and a servo whose mirror output (18
  fins) is smaller than its diode (48 fins), so that VM sits where the isolated nodes are high
  the right share of the period. Under mismatch its edges moved 0.7 to 1.1 ps r.m.s., against
  3.2 to 6.2 ps for the present samplers, and seeds 1 to 4 at tt read 2.92 to 4.00 ps (whole
  searches with 0.75 to 0.78 ps brackets, dco without mismatch). With no mismatch, however,
  the ten ring phases sat 3.42, 3.45 and 6.33 ps apart at tt, ss and ff (model bench outside
  CI), because the isolated nodes cross VM in a few ps and the servo sets VM by the balance
  of its charge, not by the node's duty. One mirror ratio that split the rising and falling
  edges by 0 ps at tt left 5.7 ps at ss and -4.0 ps at ff. Spur and jitter stayed met at
  every corner (-50.7, -47.6 and -52.8 dBc, 3.20, 3.39 and 3.63 ps) and the tdc drew 149 uW at
  tt. The planted fault of the input pairs no longer reached row spur (-45.2 dBc at tt with a
  128-fin input), because the inverters keep the samplers' load step off the ring, and none of
  the wrong sizings tried reached -35 dBc. The design was not taken: its nominal spacing is
  worse than the product's at every corner, and the fault that guards spur needs another
  mechanism with it.
- The bench cost. In CI the tdc bench took 28.1, 26.1 and 35.3 CPU minutes at tt, ss and ff
  (2.5 to 3.5 for the nominal search of the ring edges, 2.3 to 3.2 a seed), about 90 in all,
  and CI then took 59.4 minutes on 8 cores against its 60 (clean-clone CI run of a5b2402). A
  run with the model bench at four ngspice runs at a time took 62.0 (f324beb), because the
  flow bench slowed to 47 minutes under the extra runs. A seed needs about 60 REF edges (six halvings of the ten ring edges from +-0.04
  UI), one or two timing runs, and up to three more rounds at ff, where REF edges land off
  their targets, at about 1.3 CPU seconds a DCO period with the counter path on P0. The whole
  run used 7.6 of the 8 cores on average, so there is little room left for more seeds or for
  all 20 edges in CI until the logic's flow bench shrinks.
- The latch read. We tried placing each REF edge from the latch differential v(OUTP) - v(OUTN)
  of the deciding sampler, read at a fixed delay after REF_B's crossing. A REF phase scan at tt
  (17 REF edges about 0.2 ps apart across one edge) showed that its zero moves with the read
  delay. For a crossing sampler it is within 0.15 ps of the decision at 12.5 to 25 ps, but for
  a threshold sampler it sits 1.4 ps late at 12.5 ps and 0.2 ps late at 20 ps, because the
  input keeps moving during the evaluation. At 20 ps the differential saturates at about 1 ps
  from the edge. A search that placed REF edges from the 20 ps zero and closed the brackets by
  decisions agreed with the bisection within 0.56 ps on every edge at tt. It took 140 REF edges
  and 9.6 CPU minutes for a 1.2 ps widest bracket, against 120 REF edges and 0.8 ps for the
  bisection, because a REF edge lands up to 0.9 ps from its target when the slot layout changes
  between rounds. It was not kept. Both runs were scripts outside the benches. A
  one-round interpolation would need a read that is linear over the bracket and has no offset
  against the decision, for example the decision time of the latch, which was not tried.
- The previous interface figures of the tdc (REF_B input charge, P input capacitance) were not
  measured again. Each ring node now also drives one 4-fin servo input.
