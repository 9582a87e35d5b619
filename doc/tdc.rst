Ring-phase TDC and reference buffer
===================================

Design
------

The tdc resolves the DCO phase in 20 steps with ten samplers, all clocked by the rising edge of
REF_B. Five threshold samplers compare ring node P(i) with a mid-rail voltage VM, so they see the
ten ring edges. Five crossing samplers compare P(i) with P(i+1), so they see the ten interpolated
edges midway between neighbouring ring edges. Every sampler is the same cell (tdc_sampler), a
StrongARM sense amplifier followed by a hold latch, so both kinds share one aperture. The outputs
T[9:0] hold their value until the next REF_B rising edge.

VM comes from one self-biased inverter (input tied to output) of the same flavour and P/N ratio
as the buffer inputs on the ring. It follows the ring's switching threshold over the corners. A
10 fF capacitor holds VM, because the kickback of ten samplers otherwise pulls it down at every
REF_B edge. Without it we measured rising ring edges 11 ps early against falling ones at tt.

Each ring node sees exactly three sampler inputs (the + input of its threshold and crossing
samplers and the - input of the crossing sampler before it), so all five nodes carry the same
load.

Sampler
-------

Neighbouring ring nodes cross close to a rail, not at mid-rail. At tt with the bench ring we see
the falling-rising crossing at about 0.13 V and the rising-falling one at about 0.55 V. A plain
nmos-input StrongARM has no gain at 0.13 V. In the first cut it stalled with both outputs
between the rails for 150 ps. The cell therefore has three input paths per side:

- an lvt nmos pair for inputs above mid-rail,
- an slvt pmos pair from the latch source nodes (SP, SN) to TAIL for inputs near ground. The
  pmos on the SP side is driven by INN, so a lower INN discharges SP faster, as a higher INP does,
- two 1-fin bypass nmos gated by VM, which keep a discharge path when a fast ring edge turns
  both input devices off during the evaluation. They also resolve the threshold samplers when
  P(i) leaves the window mid-decision.

The hold latch is a pair of cross-coupled 1-fin inverters set by 2-fin pmos driven by OUTN and
OUTP. It costs six devices instead of eight for a NAND SR latch.

===================  ===========  =====  =====================================================
Device               Flavour      Fins   Reason
===================  ===========  =====  =====================================================
NTAIL                nmos lvt     4      fast tail turn-on for a narrow aperture
NINP, NINN           nmos lvt     2      gm above mid-rail, same gate as the buffer inputs
NPINN, NPINP         pmos slvt    2      gm for crossings near ground
NBYP, NBYN           nmos lvt     1      discharge path when both inputs are off
NLATP, NLATN         nmos lvt     2      regeneration
NLOADP, NLOADN       pmos lvt     2      regeneration, balanced with the latch nmos
NPREP, NPREN         pmos lvt     1      precharge has the whole low phase
NSETP, NSETN         pmos lvt     2      overpower the 1-fin keeper nmos
NKQP/N, NKBP/N       lvt          1      keeper
NMIDP, NMIDN (tdc)   lvt          2      VM, same sizes as the buffer input stage
===================  ===========  =====  =====================================================

All devices are drawn at l=20n. The tdc has 192 FinFETs (19 per sampler and two for VM). The
reference buffer has four.

Ports
-----

=================  ==========================================  =================================
Cell               Port order                                  Note
=================  ==========================================  =================================
tdc                VDD VSS REF_B P[4:0] T[9:0]                 as in the block table
tdc_sampler        VDD VSS CK INP INN VM Q                     Q is 1 when INP is above INN
ref_buffer         VDD VSS REF_IN REF_B                        non-inverting
=================  ==========================================  =================================

Reference buffer
----------------

Two lvt inverters (4 and 20 fins a side) drive REF_B as one net to the tdc, the counter sampler
and the logic clock root. The first stage keeps the load on the external source small and
sharpens its 25 ps edge. The second one drives about 15 fF at a fanout near 5.

Interface figures
-----------------

===============================================  ============  =================================
Figure                                           Value         Condition
===============================================  ============  =================================
REF_B input charge of the tdc, as a capacitance  3.2 fF        tt, rising edge
P(i) input of the tdc, as a capacitance          0.32 fF       tt, rising edge, REF_B low
REF_B 20-80 % rise time                          13.8 ps       tt, full REF_B load
REF_B 20-80 % rise time                          20.7 ps       ss
REF_B 20-80 % rise time                          10.0 ps       ff
T levels                                         rail to rail  held until the next REF_B edge
===============================================  ============  =================================

The bench loads REF_B with ten kit inverters in place of the counter sampler's REF-clocked flops
(0.6 fF each) and the logic clock root with 5 fF. Each T output drives one kit inverter.

Measured figures
----------------

The development bench (benches/blocks/tdc_check.py) drives P[4:0] from a plain five-stage lvt
ring with 6.2 fF per node, and REF_IN from a 25 ps pulse behind 50 ohm. The REF period is
(1 + 0.618) ring periods, so 400 samples spread evenly over the ring period. Theta is taken at the
REF_B 50 % crossing from the P0 50 % crossings. At ff the transient step is held at 2 ps,
because a longer one collapses on REF_IN after its edge at -40 C. The bench ring is not tuned per
corner, so it runs at 2.18 GHz at ss and 5.74 GHz at ff. The aperture delay is the mean shift of
the 20 sampled edges, and the code check is made after it is removed. T valid is measured from
REF_B rising (50 %) to the last T transition of the worst sample.

===================================  =========  =========  =========
Figure (run tdc_check, 400 samples)  tt         ss         ff
===================================  =========  =========  =========
Bench ring frequency                 3.52 GHz   2.18 GHz   5.74 GHz
Aperture delay after REF_B 50 %      10.0 ps    13.3 ps    7.5 ps
Worst code error, raw                2          1          2
Worst code error, aperture removed   1          1          1
Bubbles (words not in the table)     0          0          0
Worst spacing error, nominal         12.0 ps    12.7 ps    8.4 ps
T valid after REF_B, worst           101 ps     128 ps     77 ps
===================================  =========  =========  =========

The spacing error is systematic and repeats every four edges. At tt the mean edge errors are:

- threshold samplers, rising ring edges: -4.7 ps,
- crossing samplers, crossings near 0.55 V: +4.6 ps,
- threshold samplers, falling ring edges: -0.3 ps,
- crossing samplers, crossings near 0.13 V: +0.3 ps.

The same pattern holds at ss (-5.1, +6.4, -0.7, -0.7 ps) and ff (-4.3, +3.6, +0.5, +0.3 ps).

The decision time of the StrongARM depends on the input common mode, so crossings near the top
rail resolve at a different point of the REF_B edge than those near ground. This is well above
the 3 ps target and must be reduced before mismatch seeds are worth running. Candidates are a
sharper REF_B, a stronger tail so the aperture is set by the edge and not by the input level,
and balancing the slvt pmos pair against the nmos pair.
