DCO
===

Design
------

The DCO is a five-stage ring of plain lvt inverters. Every ring node carries
the same coarse load bank and one fifth of the fine bank, and every bank bit is
an nmos_lvt varactor whose gate sits on a ring node and whose source and drain
are tied to a control line. A kit inverter (INVx1_ASAP7_75t_R) turns each FC or
FF bit into its control line, so a 1 on the input pulls the control line low.
The varactor channel then inverts while the ring node is high and adds its gate
capacitance. With the control line at VDD the channel never forms and only the
overlap and fringe capacitance is left.

We found that the ASAP7 fringe capacitance is about half of the gate
capacitance of a 20 nm device, so a short varactor only swings its load by a
factor of two. The coarse varactors are drawn with a 140 nm channel, which
raises the inversion part against the fixed fringe part and gives the 3.8 to 1
band range. The fine varactors are short (30 nm) to keep the fine step small.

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

==================  ===============  =====  ===================================================
Devices             Model            L      Fins and reason
==================  ===============  =====  ===================================================
ring, 5 x 2         nmos/pmos_lvt    40 nm  12 per side, reaches the 7.5 GHz top band with all loads
coarse bit b, 5 x   nmos_lvt         140 nm 2^b per node, binary weight
fine bit j          nmos_lvt         30 nm  1, sets the fine step near 1.5 MHz at 3.6 GHz
dummy inputs, 8 x 2 nmos/pmos_lvt    20 nm  2, copies of the ckv_buffer and out_buffer inputs on P1 to P4
control drivers     INVx1_ASAP7_75t_R kit   one per FC and FF bit, 71 in all
==================  ===============  =====  ===================================================

The cell holds 125 FinFETs of its own and 71 kit inverters (142 FinFETs). The
ring is not starved, because the supply power at 3.6 GHz is about 0.15 mW
against a 3 mW budget.

The kit inverters hold each control line at a rail with no DC current, so their
noise on a line is thermal only (5.8 nV/√Hz on a line held low and 6.6 nV/√Hz on
one held high at tt). Through the coarse bits that are set it frequency-modulates
the ring: at the 3.6 GHz preset FC[5] tunes the ring by 3.46 GHz/V at tt, and
FC[6] by 6.23 GHz/V at ff, where the lines add 1.4 dB to L(1 MHz). The model
bench measures these gains and adds the term to the DCO's phase noise (Loop
model, Control lines), from the runs on commit 1cf8f98 (schematic, outside CI).

Every FinFET carries source and drain junctions by the rule of spice/junctions.spice
(each side an unshared diffusion nfin x 27 nm wide and 34 nm long). The measured band
figures below were made before the rule. A signoff run of the dco bench at ss with the
rule (``signoff sim signoff/mystic_tick.toml dco --corner ss``, schematic) gave 1.742 and
5.252 GHz of reach, 65.64 % least overlap and 22.05 codes of spacing.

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

Measured band figures
---------------------

The figures below come from ``python3 benches/dco.py --corner <corner>
--folder build/dev/dco/<corner> --workers 2`` on the schematic netlist,
outside signoff, with the tdc load on each node stood in by the input of one
kit inverter. The earlier column is the earlier bench, which measured every
band reaching the range at fine codes 0, 16, 48 and 63 on a 4 ps step, also
run outside signoff. The plot comes from a signoff run of that earlier bench at tt.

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

The power is taken from the DCO supply at the measured code nearest 3.6 GHz.
The ss corner is about 1.39 times slower than typical and the ff corner about
1.35 times faster, so both reach figures keep a wide margin.

.. image:: img/dco_tuning_tt.png

Bench
-----

The bench drives the codes from DC rails through the kit inverters, loads P0
with the ckv_buffer and out_buffer input stages and every node with a kit
inverter input and a wire load. Every figure comes from transistor runs of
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
``law_residual_codes``. It was 0.30, 0.26 and 0.24 fine codes at tt, ss and
ff, about the code-to-code scatter of the runs. On the earlier
bench's tables the spacing within a group rises smoothly with the band at tt
and ss (the carries into bit 2 at tt from 23.28 codes at band 43 to 23.87 at
band 67), so the ends of a group hold its worst pair. At ff the same tables
scatter by about 0.5 codes from pair to pair, which is the 4 ps grid's wobble.

==================================  ======  ======  ======
Counts of the runs above            tt      ss      ff
==================================  ======  ======  ======
codes run                           26      35      29
bands run at fine codes 0 and 63    5       10      5
pairs in the figures                3       7       2
ngspice batches                     6       8       8
==================================  ======  ======  ======

Each code takes 2.8 laps on a 3 ps step, about 260 time points at 3.6 GHz,
with 281 FinFETs in the deck (125 in the cell, 142 in its 71 kit drivers, 10
in the tdc stand-ins and 4 in the buffer inputs). That is 4 to 5 CPU seconds a
code on this machine, retries and the bench included.

The measured bands are written to ``band_table.csv`` in the run folder, at
fine codes 0 and 63 only.

The planted half-weight FC[5] (the dco_fc5_half_weight fault) was run in a
copy of the tree with the patch applied and the netlists rebuilt, the same way
as above.

=============================  ===============  ===============  ===============
Half-weight FC[5]              tt               ss               ff
=============================  ===============  ===============  ===============
center_spacing_codes           385.8            22.39            400.9
overlap_min_pct                -619             65.12            -663
codes run                      21               32               28
CPU minutes                    1.70             2.42             1.87
=============================  ===============  ===============  ===============

At tt and ff the gap between bands 63 and 64 lies in the range and fails both
rows. At ss bands 32 to 47 fall back onto bands 16 to 31 and no gap reaches the
range, as with the earlier bench (22.39 codes).

Frequency runs
--------------

Every frequency comes from ``mystic_tick/dco_runs.py``, which other benches
use as well. Each code is its own transient from the same ``.ic`` start, and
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

A cold ring does not settle at once. The lap period decays to its own with a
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
guess_hz=None, step=None, workers=1)``
==================================================  ==========================================

A code is ``(coarse_code, fine_count)`` with a fine count of 0 to 64
thermometer units. ``frequencies`` takes the header and the cell netlists from
``mystic_tick/spice.py``, so it runs under signoff and alone. ``vdd`` and
``temp`` replace the corner's for sensitivity runs. Without ``guess_hz`` every
transient is sized for 4 GHz and slower codes run again.

Note that the first direct operating-point iteration can meet a singular
matrix at the varactors' internal nodes. The bench sets every ring node with
``.ic`` and uses ``noopiter`` so the operating point is found by gmin stepping.
