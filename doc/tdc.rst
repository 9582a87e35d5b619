Ring-phase TDC and reference buffer
===================================

Design
------

The tdc resolves the DCO phase in 20 steps with ten samplers, all clocked by the rising edge of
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

The crossing samplers get their bypass gate (the VM pin) at VDD. The bypass pair is drawn
slightly unequal (NBYN at 25 nm against 20 nm), so with a strong gate it leans the decision
toward INP. This moves the edge at the high crossing earlier and the one at the low crossing
later, which brings them closer to the middle of their ring edges. The threshold samplers keep
VM on their bypass gate, where the bypass current, and so its lean, is far smaller.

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
NTAIL                nmos lvt     4, 20 nm     fast tail turn-on for a narrow aperture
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
===================  ===========  ===========  ====================================================

==================  ===========  ===========  =====================================================
VM servo (tdc)      Flavour      Fins, L      Reason
==================  ===========  ===========  =====================================================
NMIP0..4            nmos lvt     4, 20 nm     ring input, the same load on every node
NMIN0..4            nmos lvt     8, 20 nm     VM input, twice NMIP for the 27 mV offset
NMLD0..4, NMLO0..4  pmos lvt     2, 20 nm     current mirror
NMIT0..4            nmos lvt     1, 40 nm     tail, gate at VDD, a few uA
C2                  capacitor    30 fF        holds VM against ripple and kickback
==================  ===========  ===========  =====================================================

The tdc has 235 FinFETs (21 per sampler and 25 in the servo). The reference buffer has four.

We tried larger input pairs (8 nmos and 4 pmos fins) against mismatch. Under the same REF
pattern the ring's phase then drifted about 3 ps at every REF edge, some 30 times as fast as
with 2-fin pairs and well over the 1 ps pulling budget, so the input pairs were kept at 2 fins.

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
inverters, and its P0 also drives copies of the ckv_buffer and out_buffer input stages. REF_IN
comes from a PWL source with 25 ps ramps behind 50 ohm into the ref_buffer. REF_B is loaded by
ten kit inverters in place of the counter sampler's REF-clocked flops and 5 fF for the logic
clock root, and every T output drives one kit inverter. The tdc has its own supply source, so
its power is read separately.

A short run with REF_B held low gives the dco period, the settled VM and the time of a P0
rising edge. It runs 1.5 ns before the period is read, by which time the ring and the VM servo
have settled. If the period is more than 0.6 % from 3.6 GHz, the band is stepped and the run
repeated. Every later run starts VM at its settled value and places its first REF edge 0.7 ns
in, because the ring period is steady after two cycles. Each such run places one REF edge in
each DCO period, one for every edge being measured, in increasing phase. Each REF edge samples
all ten samplers, but only the sampler with an edge near the REF_B phase learns anything, so
every edge is found by bisection: each round places its REF edge at the middle of the edge's
bracket, the bracket being the last sample before the edge and the first after it. The REF
times of the next round are moved from the phases measured in the last one.

The phase at a REF_B edge is carried from the latest rising edge of any ring node at least
10 ps before it, over at most a fifth of a period, with the period taken from ring edges that no
REF_B edge falls between. The five rising edges are 0.2 UI apart by symmetry. This matters,
because every REF_B edge kicks the ring by up to about 1 ps, and a phase taken across a kick puts
the REF edges after the first up to 3 ps off.

The edge position is the middle of the final bracket. The aperture is the mean offset of the
20 edges from k/20, and the spacing errors are the differences of neighbouring edges after it
is removed, over the ten ring edges (row tdc_spacing) and over all 20.

Every run starts from the initial conditions with a first time step of 0.05 ps and a largest
step of a sixtieth of a period. With the first step at the largest one, trap collapsed at about
60 ps into the ff start-up (node P1) in every run, at band 71 and 73 alike, and with the small
first step it does not. A run that still stops on a collapsed time step, which happens now and
then when a sampler resolves within a fraction of a picosecond of its edge, is repeated with
gear and then, if that collapses too, with trap at a 1 ps step, which costs about four times as
much. The bench reports how many runs finished each way.

The signoff bench (benches/tdc.py) runs the nominal case with six rounds from a bracket of
+-0.03 UI and then 20 fixed seeds, each with a delvtrand of 20 mV / sqrt(nfin) on every FinFET
of the tdc and every sampler in its own subckt copy. A seed starts from the nominal edges and
REF timing with a bracket of +-0.012 UI and three rounds, so an edge that stays inside it is
known to about +-0.4 ps, as in the nominal case. The dco is left without mismatch: with it, the
seeds moved the dco by 2 % and the nominal REF timing no longer applied.

Measured figures
----------------

All figures below are from the schematic netlists, with the dco at fine code 40. The tt column
is the nominal part of ``python3 benches/tdc.py --corner tt --seeds 10``, taken from its
samples because that run stopped at seed 5 (see below). ``measure_edges`` alone at tt with two
workers gave the same figures in 7.4 CPU minutes, against about 8 before. The ss column is
``measure_edges`` alone at ss with one worker, outside signoff. The ff column is an earlier
``measure_edges`` run with two workers, on the same netlists but before the small first step,
when every run fell back to the 1 ps step. The edge errors are after the aperture is removed,
and each edge is known to within half the widest bracket.

===================================  =========  =========  =========
Figure (nominal, no mismatch)        tt         ss         ff
===================================  =========  =========  =========
Band, DCO frequency                  56, 3.622  35, 3.609  72, 3.600
                                     GHz        GHz        GHz
VM                                   0.412 V    0.376 V    0.437 V
Aperture after REF_B 50 %            2.29 ps    7.05 ps    -1.35 ps
Spacing error, ten ring phases       0.51 ps    0.81 ps    1.66 ps
Spacing error, all 20 phases         6.52 ps    8.55 ps    7.58 ps
Widest final bracket                 0.79 ps    0.71 ps    0.47 ps
CPU minutes of the measurement       7.4        6.5        33.2
===================================  =========  =========  =========

The ten ring phases are within 1 ps at tt and ss and within 1.7 ps at ff, where the rising ring
edges sit about 1.6 ps earlier than the falling ones. The interpolated edges are not: at every
corner the edges at the high crossing (P(i) rising against P(i+1) falling) come late, and so do
the ones at the low crossing, by less. At tt the edge errors are:

- threshold samplers, rising and falling ring edges: -2.5 to -3.0 ps,
- crossing samplers, high crossings: +3.3 to +3.5 ps,
- crossing samplers, low crossings: +1.9 to +2.1 ps.

At ss the same groups sit at -2.9 to -3.8, +4.5 to +4.9 and +1.6 to +2.0 ps, and at ff at
-2.0 to -3.7, +3.9 and +1.8 to +2.0 ps. About half of the lateness is in the dco's
waveform (the crossings are not midway between the ring edges) and the rest is the slower
decision of a StrongARM whose inputs sit near a rail.

Under mismatch we have four of the 20 seeds, at tt only. They come from the samples of
``python3 benches/tdc.py --corner tt --seeds 10``, which stopped at seed 5: two of its edges (7
and 8) came out at the same phase, and the spacing check refuses a missing code. The figure is
well over the limit:

=======  ===============  ==============  ===============
Seed     Ten ring phases  All 20 phases   Widest bracket
=======  ===============  ==============  ===============
1        5.98 ps          10.83 ps        5.32 ps
2        4.82 ps          12.81 ps        6.24 ps
3        6.22 ps          10.27 ps        6.93 ps
4        3.23 ps          9.20 ps         5.85 ps
=======  ===============  ==============  ===============

Some edges moved by more than the 3.3 ps half-span a seed starts from, and three rounds did not
close their brackets, so single edges in these rows are uncertain by up to half the widest
bracket (up to 3.5 ps). The worst ring spacing is 6.2 ps (seed 3), which even so is far above
3 ps, but seed 4 cannot be told from the limit at this resolution. An earlier run of the same
four seeds read 5.91, 4.53, 7.04 and 3.64 ps. With 2-fin input pairs the input offset is about
20 mV, against ring edge slopes of 12 to 17 mV/ps.

Power
-----

The tdc has its own supply source in the runs. With REF_B held low it draws 69.8 uW at tt,
44.1 uW at ss and 110.4 uW at ff. Each REF_B edge adds 9.0 fJ at tt, 8.4 fJ at ss and
10.0 fJ at ff, measured with REF edges one DCO period apart. With a 250 MHz REF the tdc takes
72.1 uW at tt, 46.2 uW at ss and 112.9 uW at ff, against 0.3 mW.

What is not met
---------------

- All 20 phases within 3 ps. The interpolated edges sit 4 to 6 ps late against the ring edges
  (6.6 ps at tt, 8.7 ps at ss, 7.6 ps at ff). The bypass lean moves the two crossings against each other but
  not both together. A knob that moves the crossing samplers' aperture alone is still needed,
  for example a crossing sampler with its own, faster tail, or a phase interpolator in place of
  the plain crossing.
- The mismatch row: 6.2 ps worst over four seeds at tt for the ten ring phases, 12.8 ps for all
  20, against 3 ps. Meeting it needs input pairs of 8 to 16 fins, and those need the kickback
  kept off the ring (an input buffer or a neutralising charge from the inverted clock), which
  was not done. The other 16 seeds and the ss and ff corners were not run.
- The seed search. A seed starts from the nominal edges with +-0.012 UI and three rounds, which
  does not follow an edge that moved further, so seed brackets stay 5 to 7 ps wide and seed 5
  put two edges at the same phase. A wider start span or more rounds would close them at more
  cost.
- The bench cost. A nominal call costs 7.4 CPU minutes at tt and 6.5 at ss, and a seed about 4
  (about 2 minutes on two workers at tt), against about 1 and well under 1 for a bench of 4 CPU
  minutes a corner. The settling cut and the small first step took the ss call from 8.1 CPU
  minutes. Every REF edge teaches one bit
  about one edge, and every slot of one DCO period costs about 2.6 CPU seconds of dco and tdc,
  so six rounds of 20 slots cost about 5 CPU minutes before any settling. Cutting the rounds
  needs more than one bit from each REF edge.
- The ff cost. With the small first step the ff timing runs start cleanly (bands 73 and 72),
  but the first search run at ff still collapsed at 1.46 to 1.75 ns, in trap and in gear, and
  went on at 1 ps. Just before the collapse ngspice reported a singular matrix at the thermal
  node of a coarse-bank device (xdco.nc4_0), and a 1 Tohm shunt on every node (rshunt) did not
  help. That run was stopped, so the ff column above is the earlier run.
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
