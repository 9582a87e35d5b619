DCO
===

Design
------

The DCO is a five-stage ring of plain lvt inverters. Every ring node carries
the same coarse load bank and one fifth of the fine bank, and every bank bit is
an nmos_lvt varactor whose gate sits on a ring node and whose source and drain
are tied to a control line. A kit inverter (INVx4_ASAP7_75t_R) turns each FC or
FF bit into its control line, so a 1 on the input pulls the control line low.
The varactor channel then inverts while the ring node is high and adds its gate
capacitance. With the control line at VDD the channel never forms and only the
overlap and fringe capacitance is left.

We found that the ASAP7 fringe capacitance is about half of the gate
capacitance of a 20 nm device, so a short varactor only swings its load by a
factor of two. The coarse varactors are drawn with a 140 nm channel, which
raises the inversion part against the fixed fringe part and gives the 3.8 to 1
band range. The fine varactors are short (30 nm) to keep the fine step small.

The ring, both banks and the drivers are four times the first sizing (a 12-fin
ring, 1-fin units and INVx1 drivers). Current and capacitance grew together on
every node, so the ring's noise fell by about 6 dB at the same frequency, and
the band law kept its spacing and fine step. Only the loads that the cell does
not own stayed as they were (the tdc on every node, the buffers on P0, the
dummies and the wire loads). They are now a smaller share of each node, so the
bands moved up, by 3 to 5 % at the slow end and about 14 % at the fast end.

A series switch with a floating mid node was tried first and dropped. Every
internal net carries a wire load, and on the small bits that load sits in
series with the varactor and breaks the binary weights at the major carries.

Ports
-----

====================  =====  =========================================================
Port                  Dir    Function
====================  =====  =========================================================
VDD, VSS              inout  supply
FC[6:0]               in     binary coarse code, 1 adds load on all five ring nodes
FF[63:0]              in     thermometer fine code, bit j adds one unit on P(j mod 5)
P[4:0]                inout  ring nodes, P(i+1) is the inverse of P(i) one stage later
====================  =====  =========================================================

Sizes
-----

===================  =================  ======  ==============================================================
Devices              Model              L       Fins and reason
===================  =================  ======  ==============================================================
ring, 5 x 2          nmos/pmos_lvt      40 nm   48 per side, four times the first ring for 6 dB less phase
                                                noise. Twice the minimum length against flicker noise
coarse bit b, 5 x    nmos_lvt           140 nm  4 x 2^b per node, binary weight. Four times the first bank, so
                                                the band spacing in fine codes holds
fine bit j           nmos_lvt           30 nm   4, four times the first unit, so the fine step stays near
                                                1.5 MHz at 3.6 GHz
dummy inputs, 8 x 2  nmos/pmos_lvt      20 nm   2 (3 on the ckv copy's nmos), copies of the ckv_buffer and
                                                out_buffer inputs on P1 to P4, unchanged
control drivers      INVx4_ASAP7_75t_R  kit     one per FC and FF bit, 71 in all. Four times INVx1, so a
                                                line's bounce and noise voltage fall as its bank grows
===================  =================  ======  ==============================================================

A control line tunes the ring by the share of the node that its varactors hold,
which the common factor leaves unchanged. Its driver's output conductance grew by
four, so the thermal noise that the driver puts on the line, and the frequency
noise that the line passes to the ring, fell by 6 dB with the ring's own.

With INVx1 drivers on the larger banks the RF current of the varactors bounced the
lines, and the band spacing at ss read 25.6 codes against 22.0 with INVx4 (dco bench at ss,
``signoff sim`` on commits d71d40c and 5ee1721, schematic, outside CI).

The cell holds 125 FinFETs of its own and 71 kit inverters (142 FinFETs). The drivers are
copied from the kit's schematic netlist, two 12-fin devices each. The kit's extracted
netlist draws every finger of INVx4 with its own parasitic network, and with it every dco
run cost 2.5 times the CPU. The wire load of each control line stands in for the driver's
own wiring, as for the cells of the project. The ring is not starved. Its supply power at 3.6 GHz is 0.59 mW at tt (0.35 mW at
ss and 1.01 mW at ff) against a 3 mW budget, where the first ring drew 0.15 mW.

The kit inverters hold each control line at a rail with no DC current, so their
noise on a line is thermal only. With the first ring and its INVx1 drivers that was
5.8 nV/√Hz on a line held low and 6.6 nV/√Hz on one held high at tt, and through the
coarse bits that are set it frequency-modulated the ring: at the 3.6 GHz preset FC[5]
tuned the ring by 3.46 GHz/V at tt, and FC[6] by 6.23 GHz/V at ff, where the lines added
1.4 dB to L(1 MHz) (runs on commit 1cf8f98, schematic, outside CI). The model bench
measures these gains and the drivers' noise at every corner and adds the term to the
DCO's phase noise (Loop model, Control lines). The figures of the present ring and
drivers are in the Loop model note, Noise paths and figure of merit.

Every FinFET carries source and drain junctions by the rule of spice/junctions.spice
(each side an unshared diffusion nfin x 27 nm wide and 34 nm long). The figures of the
present bench (Loads and Measured band figures below) are made with the rule, and the
earlier tables further down were made before it.

Every internal net (control lines and dummy outputs) carries one
{cwire*cap_scale} wire load. The ring nodes and inputs are ports and take their
wire load from the level above.

Band plan
---------

The ring period is close to linear in load, so the coarse and fine steps both
grow with the square of the frequency and the band spacing in fine codes stays
near constant across the band. One coarse LSB on five nodes is 20 to 24 fine
codes at typical, so the 63 fine codes span about three coarse steps and
neighbouring bands overlap by about two thirds.

Loads
-----

The dco bench loads the ring as the analog top does. Its deck places the analog top's
netlist around the dco, so every ring node carries the tdc (three sampler inputs and one VM
servo input), and P0 also carries the ckv_buffer and out_buffer inputs, whose copies on P1
to P4 sit inside the dco cell. CKV drives the tspc_counter and the five CN flops of
counter_sampler, and CLK_OUT drives 50 fF with EN high. REF_IN comes from a source behind
50 ohm through the ref_buffer, and REF_B also drives the counter sampler and the logic's
clock root pin. Every T, CR and CN output carries a 0.6 fF logic pin, and every net of the
top its wire load, as in the loop bench. The ring nodes keep the one wire load each that
the analog top gives them. The dco has a supply source of its own, so the power figure is
the dco's alone.

REF is held low. A code's transient lasts 0.3 to 1.6 ns, well inside one 2 ns half of the
250 MHz REF, and a REF edge inside it would kick the ring in the middle of the laps being
measured. The samplers load the ring differently in the two halves. With REF_B high the ring
ran 390 ppm faster at code (0, 16) and 550 ppm faster at code (127, 48) than with REF_B low
(ss, single transients outside CI, schematic). Held low, the bench measures the slower half,
so band_high is judged on the slower ring. The product runs on the mean of the two halves,
about 200 to 280 ppm (half a fine code) above the bench, so band_low reads that much low,
against a margin of 0.86 GHz or more. The phase kick of each REF edge (Ring-phase TDC and
reference buffer, Measuring the edges) is not in these figures.

With these loads the operating point of a code cannot be relied on. The TSPC flops leave
nodes floating, and the tdc's dummy devices have drain and source on one node. At tt code
(127, 48) failed with gmin stepping, with source stepping and with both, where other codes
converged by source stepping alone. A start from uic instead ran 7 % fast over the first
lap at ss and was still about 400 ppm off after 1.5 laps. The bench therefore makes one
warm-up run from uic at code (64, 32) and takes the state of every load node at the last
time point after 1 ns where P4 falls through mid-rail, which is the phase of the ring's own
.ic pattern. Every code's operating point holds the loads at that state and converges by
gmin stepping, as the dco's alone does. The dco's own nodes and the ring are left to the
operating point. At ss the codes (0, 16), (127, 48) and (40, 32) also found an operating
point by source stepping alone, and against those runs the held start moved their
frequencies by +5.9, -0.2 and +0.5 ppm (single transients outside CI, schematic). The
warm-up run costs about 10 CPU seconds.

Measured band figures
---------------------

The present dco (the four-times ring and banks, INVx4 drivers from the kit's schematic
netlist, junctions) with the real loads of the Loads section, in the clean-clone CI run of
commit 06a1613 (dco bench, schematic). The earlier CI run of d2b2d49 gave the drivers the
kit's extracted INVx4 (design failures, DCO), which moved no figure by more than 0.04 codes,
0.02 % or 0.001 GHz and took 8.6 to 9.1 CPU minutes a corner:

=============================  ========  ========  ========  =========
Figure                         tt        ss        ff        Limit
=============================  ========  ========  ========  =========
reach_low_ghz                  2.173     1.824     2.413     <= 3.2
reach_high_ghz                 8.349     6.021     11.328    >= 4.8
overlap_min_pct                63.66     65.64     61.31     >= 30
center_spacing_codes           23.25     22.03     24.67     <= 32
fine step at 3.6 GHz (MHz)     1.499     1.752     1.375     < 2
DCO supply power (mW)          0.589     0.357     1.008
CPU minutes                    3.20      2.97      3.10
=============================  ========  ========  ========  =========

Against the first ring with junctions and the same real loads (2.089, 1.741 and 2.337 GHz of
reach_low, 7.270, 5.226 and 9.895 GHz of reach_high, from the Loads runs below) the slow end
lost 0.08 GHz of its margin at every corner and the fast end gained 0.8 to 1.4 GHz. The slow
end still keeps 0.79 GHz or more, and the fast end at ss, the tightest figure, gained most of
all. The tables that follow record the earlier runs.

The figures below come from ``signoff sim signoff/mystic_tick.toml dco --corner
<corner>`` on the schematic netlists with the junction rule, with the tdc load
on each node stood in by the input of one kit inverter. The first ring is the
run of commit 33f4f2c and the four-times ring the run of commit 68cbf98, both
on this machine with the bench's four workers held to two cores.

=============================  ===============  ===============  ===============  ==Figure (first / four times)    tt               ss               ff               Limit
=============================  ===============  ===============  ===============  =========
reach_low_ghz                  2.092 / 2.174    1.742 / 1.825    2.342 / 2.414    <= 3.2
reach_high_ghz                 7.333 / 8.371    5.252 / 6.031    10.005 / 11.373  >= 4.8
overlap_min_pct                63.86 / 63.50    65.64 / 65.53    62.02 / 61.64    >= 30
center_spacing_codes           23.13 / 23.31    22.05 / 22.11    24.30 / 24.49    <= 32
fine step at 3.6 GHz (MHz)     1.516 / 1.501    1.780 / 1.753    1.382 / 1.374    < 2
bands reaching 3.2 to 4.8 GHz  42 / 42          38 / 38          44 / 43
DCO supply power (mW)          0.152 / 0.590    0.094 / 0.354    0.257 / 1.009
law_residual_codes             0.09 / 0.17      0.23 / 0.11      0.09 / 0.31
codes run                      37 / 28          29 / 27          28 / 32
CPU minutes                    1.29 / 3.28      0.89 / 3.28      0.95 / 3.91
=============================  ===============  ===============  ===============  =========

Every row keeps its limit with a wide margin at every corner. The fine step,
the least overlap and the spacing move by less than the scatter of one pair
(about 0.4 codes and 1 %), as the common factor intends. The power grew by 3.8
to 3.9 times.

The fast end gained 1.04, 0.78 and 1.37 GHz of margin, and the slow end lost
0.08, 0.08 and 0.07 GHz of its 1.1, 1.46 and 0.86 GHz. Keeping the fine step
and the spacing fixes the fine unit, the coarse unit and the ring current, so
the slow end can only come back by a constant load on every node (an always-on
varactor, for instance). That load lowers the fast end by the same share or
more. With the period linear in load, a constant load of about nine coarse LSBs
(the need at ss) would bring reach_low back to the first ring's at every corner
and take reach_high to about 7.0, 5.21 and 9.1 GHz, below the first ring's at
every corner. This was not run. The four-times ring keeps the larger margin at
the tight end (ss, 4.8 GHz).

The fastest band at tt now lies at 8.37 GHz, above the 7.5 GHz of the first
ring and above the 7.75 GHz up to which the 5-bit count is unambiguous. The
band search takes a trial count below that of a band already found too slow as
too fast, and its trials stay near Nr, as at ff, where the first ring already
reached 10 GHz.

The power is taken from the DCO supply at the measured code nearest 3.6 GHz.

.. image:: img/dco_tuning_tt.png

The plot comes from ``python3 benches/dco.py --corner tt --folder
build/dev/dco/tt --workers 2 --plot doc/img/dco_tuning_tt.png`` at commit
68cbf98, outside signoff.

Phase noise
-----------

The model bench estimates the ring's phase noise from the impulse sensitivity
function of charge kicks and the ``.noise`` of the stage that drives P0, in
block runs of the schematic analog top. These are estimates from simulated
sensitivities and device noise, not measurements. Every column is a run of
``signoff sim signoff/mystic_tick.toml model --corner <corner>``. At tt the
rings were compared at commits 33f4f2c and 68cbf98 and the larger ring run again
after the tdc's clock buffers and sampler tails were resized for the junction
rule (commit 2c3a7fc). At ss the bench stopped on its TDC edge check before that
change, so the rings were compared with it, at commits 0e726fe and 2c3a7fc. The
kick charge grew with the ring (0.4 to 1.6 fC), so it stays the same share of
the node's charge swing.

=============================  ==========  ==========  ==========  ==========  ==========
Model bench                    tt, first   tt, four    tt, four    ss, first   ss, four
                               33f4f2c     68cbf98     2c3a7fc     0e726fe     2c3a7fc
=============================  ==========  ==========  ==========  ==========  ==========
ring band, fine code           52, 38      59, 30      59, 30      28, 38      37, 28
ring frequency (GHz)           3.592       3.600       3.600       3.595       3.601
isf_gamma_rms_rad_per_fc       0.0397      0.0099      0.0099      0.0651      0.0163
dco_l_1mhz_dbc                 -87.4       -93.3       -93.3       -84.1       -90.0
dco_l_10mhz_dbc                -107.4      -113.4      -113.4      -104.1      -110.0
dco_flicker_corner_khz         15.4        16.5        16.5        0.5         2.4
FOM at 1 MHz (dB)              -166.7      -166.7      -166.7      -165.5      -165.6
jitter_dco_ps                  2.24        1.11        1.11        3.27        1.64
jitter_tdc_ps                  3.02        2.97        2.95        3.01        2.94
jitter_ps                      3.77        3.18        3.16        4.45        3.36
spur_dbc                       -51.9       -53.8       -52.7       -51.0       -54.6
pull_spur_250mhz_dbc           -51.9       -63.0       -63.1       -51.0       -61.7
lock_time_us                   1.116       1.116       1.116       1.116       1.116
bandwidth_mhz                  3.388       3.412       3.412       3.366       3.381
peaking_db                     1.344       1.336       1.336       1.350       1.346
unlock_events                  0           0           0           0           0
CPU minutes                    5.75        13.98       14.49       7.06        17.20
=============================  ==========  ==========  ==========  ==========  ==========

L(1 MHz) fell by 5.9 dB at both corners and the FOM stayed where it was, as a
pure scaling should. The FOM takes the power from the dco bench at 3.6 GHz. The
plan's -90 dBc/Hz is now met at tt and reached without margin at ss. The
jitter estimate falls from 4.45 to 3.36 ps at ss, inside the 4 ps stretch row, and the quantised loop
is now its larger part. The pulling tone at 250 MHz fell by about 11 dB, because
the same tdc kick moves a four times larger node, so the worst spur is now a
loop tone (36.6, 13.4 and 46.2 MHz in the three runs of the larger ring). The
model bench was not run at ff.

The same runs measure the tdc's edges on the ring (nominal, no mismatch).

=============================  ==========  ==========  ==========  ==========  ==========
TDC edges on the ring          tt, first   tt, four    tt, four    ss, first   ss, four
                               33f4f2c     68cbf98     2c3a7fc     0e726fe     2c3a7fc
=============================  ==========  ==========  ==========  ==========  ==========
tdc_spacing_error_ps           0.34        1.71        1.06        1.63        1.09
tdc_spacing_error_all_ps       2.60        3.36        2.62        2.07        2.16
=============================  ==========  ==========  ==========  ==========  ==========

With the first tdc the larger ring split the ten ring phases by polarity at tt,
its rising edges sampled about 1.1 ps earlier than its falling edges where the
first ring's two means sat 0.1 ps apart. With the resized tdc the split at tt is
0.5 ps, and at ss the larger ring's ring phases lie closer than the first
ring's. P0's edges themselves did not change (20 to 80 % rise 31.5 and 31.6 ps,
fall 23.9 and 24.2 ps at 3.6 GHz in the tt reference ring runs), so the change
lies in how the samplers meet the stiffer node, which was not looked into
further. The tdc bench under mismatch (row tdc_spacing) was not run.

Bench method (first ring, before the junction rule)
----------------------------------------------------

The figures below come from ``python3 benches/dco.py --corner <corner>
--folder build/dev/dco/<corner> --workers 2`` on the schematic netlist of the
12-fin ring before the junction rule,
outside signoff, with the tdc load on each node stood in by the input of one
kit inverter. The earlier column is the earlier bench, which measured every
=======
The present figures come from ``signoff sim signoff/mystic_tick.toml dco --corner <corner>``
at commit 5342822 (schematic), run with two workers. The stand-in column is the bench of
commit 33f4f2c, whose ring nodes each carried one kit inverter input for the tdc and whose
P0 carried two 2-fin inverter inputs for the buffers, run outside CI with ``python3
benches/dco.py --corner <corner> --folder build/dev/dco/<corner> --workers 2`` (schematic,
junction rule in both).

=============================  ================  ================  ================  =========
Figure (stand-in / present)    tt                ss                ff                Limit
=============================  ================  ================  ================  =========
reach_low_ghz                  2.093 / 2.089     1.743 / 1.741     2.343 / 2.337     <= 3.2
reach_high_ghz                 7.349 / 7.270     5.265 / 5.226     10.027 / 9.895    >= 4.8
overlap_min_pct                63.89 / 63.93     65.65 / 65.66     62.01 / 62.24     >= 30
center_spacing_codes           23.11 / 23.08     22.04 / 22.03     24.29 / 24.15     <= 32
fine step at 3.6 GHz (MHz)     1.519 / 1.507     1.787 / 1.769     1.385 / 1.375     < 2
bands reaching 3.2 to 4.8 GHz  42 / 42           38 / 38           44 / 43
DCO supply power (mW)          0.152 / 0.152     0.094 / 0.093     0.256 / 0.258
codes run                      29 / 28           29 / 28           35 / 29
CPU minutes                    0.82 / 4.73       0.96 / 4.65       0.97 / 4.75
=============================  ================  ================  ================  =========

Every row keeps its limit with a wide margin at every corner. The real loads slow the ring
by 0.1 to 0.2 % at the slow end of the range and by 0.7 to 1.3 % at the fast end, where the
added load is a larger share of the node. The overlap and spacing move by less than the
scatter of one pair (about 0.4 codes and 1 %). At ff one band fewer reaches the range.

Earlier stand-in figures
------------------------

The figures below were made before the junction rule and before the real loads, with
``python3 benches/dco.py --corner <corner> --folder build/dev/dco/<corner> --workers 2``
on the schematic netlist, outside signoff, with the tdc load on each node stood in by the
input of one kit inverter. The earlier column is the earlier bench, which measured every
band reaching the range at fine codes 0, 16, 48 and 63 on a 4 ps step, also
run outside signoff.

=============================  ===============  ===============  ===============  =========
Figure (earlier / now)         tt               ss               ff               Limit
=============================  ===============  ===============  ===============  =========
reach_low_ghz                  2.142 / 2.142    1.797 / 1.797    2.382 / 2.382    <= 3.2
reach_high_ghz                 8.074 / 8.074    5.834 / 5.834    10.906 / 10.906  >= 4.8
overlap_min_pct                62.70 / 62.63    65.05 / 65.05    58.80 / 59.97    >= 30
center_spacing_codes           23.97 / 23.95    22.42 / 22.43    25.66 / 25.63    <= 32
fine step at 3.6 GHz (MHz)     1.495 / 1.496    1.749 / 1.752    1.360 / 1.371    < 2
bands reaching 3.2 to 4.8 GHz  42 / 42          37 / 37          43 / 44
DCO supply power (mW)          0.151 / 0.150    0.091 / 0.091    0.255 / 0.253
codes run                      184 / 26         164 / 35         187 / 29
CPU minutes                    11.1 / 2.11      10.5 / 2.64      12.3 / 1.92
=============================  ===============  ===============  ===============  =========

Signoff's clean-clone run of the earlier bench took 12.8, 11.4 and 13.0 CPU
minutes at tt, ss and ff. The CPU minutes include every ngspice run and the
bench itself.

Every row keeps its limit with a wide margin at every corner. At tt and ss
every figure moves by less than the scatter of one pair (about 0.4 codes and
1 %). At ff the least overlap rises from 58.80 to 59.97 %. The earlier figure
came from bands 79 and 80 on the 4 ps step, on which the lap period of a
3.4 GHz band wobbles by about 200 ppm with the phase of the time grid. A long
run of the earlier method gave that pair 60.69 % and bands 71 and 72 59.89 %
and 25.57 codes, and the new figures (59.97 % and 25.63 codes) come from bands
71 and 72. A trial run of the bench that measured two groups for each figure
also took bands 79 and 80 and gave them 59.9 % and 25.65 codes. The ff band count grows by one because the 3 ps step runs about
1.7e-3 faster than the 4 ps step at ff (band 80 against a 2 ps run: -1225 ppm
on 4 ps, +460 ppm on 3 ps, +200 ppm on 2.5 ps), which lifts fine code 0 of band
87 from 3.1986 GHz to just above 3.2 GHz.

The ss corner was about 1.39 times slower than typical and the ff corner about
1.35 times faster.

Bench
-----

The bench drives the codes from DC rails through the kit inverters, and the ring
carries the analog top (Loads). Every figure comes from transistor runs of
these codes. A band law only chooses which bands to run.

1. Codes (0, 16) and (127, 48) give the reach figures, on a 2.5 ps step.
2. Runs at fine code 32 bracket the bands whose centre meets 3.2, 4.0 and
   4.8 GHz. The search spans those bands and one more at either end.
3. Every fifth band of the span runs at fine code 32, and the band nearest
   3.6 GHz at fine codes 0 and 63.
4. The band law is fitted to every band measured in the span. The centre period
   is a constant plus one weight for each coarse bit that is set, and the
   period of one fine code is a straight line in the centre period.
5. The law orders the bands of the span by frequency. Neighbour pairs are
   grouped by the coarse bits in which they differ, so the carries into bit 2
   form one group. Under the law every pair of a group has the same coarse
   step, and its spacing drifts only with the fine gain along the range, so
   the worst pair of a group is its first or its last. The first and last pair
   of the group with the largest mean spacing, and of the group with the least
   mean overlap, are measured at fine codes 0 and 63.
6. The law is fitted again with the new bands, and steps 5 and 6 repeat until
   the law names no band that has not been measured.
7. A band that the law puts within one fine code of 3.2 or 4.8 GHz gets that
   fine end measured, so the band count does not hang on the law.

The overlap and spacing figures are the worst over every measured pair that
the law puts next to each other in frequency. Fine codes 16 and 48 of a
measured band are taken from its period, which is linear in the fine code
between 0 and 63 because every fine unit adds the same load. On the earlier
bench's tables, codes 16 and 48 taken this way from codes 0 and 63 lay within
2e-5 r.m.s. of the measured ones at tt (6e-6 at ss, 1e-4 at ff on the 4 ps
grid), with a mean offset of at most 1.2e-5, so a band centre moved by 0.04
fine codes r.m.s. at tt. The band centre is the mean of codes 16 and 48 as before.

If a measured centre lies more than one fine code off the law, the law is not
trusted, and every band of the span runs at fine codes 0 and 63 with every
neighbour pair counted. The largest offset is printed as
``law_residual_codes``. It was 0.17, 0.11 and 0.31 fine codes at tt, ss and
ff in the four-times ring's runs, about the code-to-code scatter of the runs. On the earlier
``law_residual_codes``. It was 0.09, 0.10 and 0.15 fine codes at tt, ss and
ff in the present runs, about the code-to-code scatter of the runs. On the earlier
bench's tables the spacing within a group rises smoothly with the band at tt
and ss (the carries into bit 2 at tt from 23.28 codes at band 43 to 23.87 at
band 67), so the ends of a group hold its worst pair. At ff the same tables
scatter by about 0.5 codes from pair to pair, which is the 4 ps grid's wobble.

==================================  ======  ======  ======
Counts of the four-times ring runs  tt      ss      ff
==================================  ======  ======  ======
codes run                           28      27      32
bands run at fine codes 0 and 63    6       6       6
pairs in the figures                2       3       2
ngspice batches                     6       6       9
==================================  ======  ======  ======

Each code takes 2.8 laps on a 3 ps step, about 260 time points at 3.6 GHz,
with 707 FinFETs in the deck (125 in the cell, 568 in its 71 kit drivers, 10
in the tdc stand-ins and 4 in the buffer inputs). That is about 7 CPU seconds a
code on this machine, retries and the bench included, against 2 to 3 with the
first ring's INVx1 drivers.
Counts of the present runs          tt      ss      ff
==================================  ======  ======  ======
codes run                           28      28      29
bands run at fine codes 0 and 63    6       6       6
pairs in the figures                2       3       3
ngspice batches                     6       7       7
==================================  ======  ======  ======

Each code takes 2.8 laps on a 3 ps step, about 260 time points at 3.6 GHz,
with 830 FinFETs in the deck (267 in the dco and its kit drivers, 263 in the
tdc, 97 in the counter, 165 in the counter sampler, 30 in out_buffer and 4 each
in ckv_buffer and ref_buffer). That is about 10 CPU seconds a code on this
machine, retries, the warm-up run and the bench included, against 2 seconds
with the 281 FinFETs of the stand-in deck.

The measured bands are written to ``band_table.csv`` in the run folder, at
fine codes 0 and 63 only.

The planted half-weight FC[5] (the dco_fc5_half_weight fault) was run in a
copy of the tree with the patch applied and the netlists rebuilt. The first
ring's columns come from the bench outside signoff before the junction rule,
and the four-times ring's column (64 fins on bit 5 in place of 128) from
``signoff sim signoff/mystic_tick.toml dco --corner tt`` in a copy of commit
68cbf98. The four-times ring was not run at ss or ff with the fault.

=============================  ===============  ===============  ===============  ===============
Half-weight FC[5]              tt, four times   tt, first ring   ss, first ring   ff, first ring
=============================  ===============  ===============  ===============  ===============
center_spacing_codes           381.4            385.8            22.39            400.9
overlap_min_pct                -610             -619             65.12            -663
codes run                      22               21               32               28
CPU minutes                    2.96             1.70             2.42             1.87
=============================  ===============  ===============  ===============  ===============

At tt and ff the gap between bands 63 and 64 lies in the range and fails both
rows. At ss bands 32 to 47 fell back onto bands 16 to 31 and no gap reached the
range, as with the earlier bench (22.39 codes).

Frequency runs
--------------

Every frequency comes from ``mystic_tick/dco_runs.py``, which the loop and model
benches use as well. All three run the dco in the analog top (``Product``) with REF held
low, whose load nodes start from one warm-up run a supply and temperature. The loop and
model benches ran a stand-in deck until commit e6db244 (one kit inverter input on
every node and two 2-fin inverter inputs on P0). Each code is its own transient from the same ``.ic`` start, and
the codes of a batch run one after another in one ngspice run, the code
sources changed with ``alter`` between transients. The batch is split in order
over the workers.

- A transient lasts 1.5 laps to settle and 1.3 laps to measure, sized from a
  guess of the frequency (the band law, or the bracket runs interpolated, and
  8 GHz or 2.5 GHz for the end codes).
- The period is the mean of every whole lap of every ring node, rising and
  falling, that starts after the settling time. Each crossing is placed by a
  cubic through the four nearest samples.
- A code whose own period shows that it settled for less than 1.35 laps (a
  guess more than a tenth too fast) runs again with a longer transient.
- The dco bench runs every code on a 3 ps step, and the two end codes on
  2.5 ps. The other benches keep the default, the smaller of 4 ps and a
  fiftieth of the guessed period.

A cold ring does not settle at once. On the first ring the lap period decayed to its own with a
time constant of about 0.3 laps on band 40 at tt and about 0.45 laps on
band 70 at tt and band 80 at ff, both with FC[6] set. The FC[6] bands
therefore still run about 100 to 540 ppm slow after 1.5 laps,
by amounts that differ from code to code. Starting from a snapshot of the
running ring instead of the rails was tried at tt on bands 40 and 70. It
turned the sign of the settling error and cut it by about three after 2.6
laps. It was not tried at ss or ff and is not used. We compared the per-code runs with the
earlier method (0.3 ns plus 6.5 guessed periods, the mean of the last four P0
periods) at tt on bands 55, 56 (the worst pair) and 67, 68 (FC[6] set).

==========================  ================  ================
Bands 55 and 56, tt         earlier method    frequency runs
==========================  ================  ================
frequency difference        reference         -67 to +119 ppm
center spacing (codes)      23.87             23.97
overlap (%)                 62.76             62.70
==========================  ================  ================

==========================  ================  ================
Bands 67 and 68, tt         earlier method    frequency runs
==========================  ================  ================
frequency difference        reference         -277 to -93 ppm
center spacing (codes)      23.99             23.87
overlap (%)                 63.14             62.72
==========================  ================  ================

The earlier method reads one crossing grid of P0 only, and its four-period mean
moves by about 1e-4 with the grid's phase. The spacing and overlap of a pair
therefore carry about 0.4 codes and 1 % of scatter in either method.

``dco_runs`` gives:

==================================================  ==========================================
Call                                                Returns
==================================================  ==========================================
``frequencies(codes, folder, vdd=None, temp=None,   frequencies in Hz, one a code
workers=1, guess_hz=None, step=None)``
``measure(header, netlist, codes, folder,           frequencies in Hz and DCO supply power in W
guess_hz=None, step=None, workers=1,
product=None)``
==================================================  ==========================================

With ``product=Product()`` the deck carries the analog top with REF held low, and the
netlist must hold ``PRODUCT_CELLS``. The warm-up run is made once for each header and
kept in the ``Product``.

A code is ``(coarse_code, fine_count)`` with a fine count of 0 to 64
thermometer units. ``frequencies`` takes the header and the cell netlists from
``mystic_tick/spice.py``, so it runs under signoff and alone. ``vdd`` and
``temp`` replace the corner's for sensitivity runs. Without ``guess_hz`` every
transient is sized for 4 GHz and slower codes run again.

Note that the first direct operating-point iteration can meet a singular
matrix at the varactors' internal nodes. The bench sets every ring node with
``.ic`` and uses ``noopiter`` so the operating point is found by gmin stepping.
With the analog top the load nodes are held as well (Loads).
