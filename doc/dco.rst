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

The figures below come from ``benches/dco.py --corner <corner>`` on the
schematic netlist, outside signoff, with the tdc load on each node stood in by
the input of one kit inverter. The earlier columns are the earlier bench's
runs, which gave every code its own long ngspice run. The plot comes from an
earlier signoff run at tt.

=============================  ===============  ===============  ===============  =========
Figure (earlier / now)         tt               ss               ff               Limit
=============================  ===============  ===============  ===============  =========
reach_low_ghz                  2.142 / 2.142    1.797 / 1.797    2.382 / 2.382    <= 3.2
reach_high_ghz                 8.074 / 8.074    5.834 / 5.834    10.906 / 10.906  >= 4.8
overlap_min_pct                62.6 / 62.7      64.9 / 65.1      60.7 / 58.8      >= 30
center_spacing_codes           24.1 / 24.0      22.5 / 22.4      25.8 / 25.7      <= 32
fine step at 3.6 GHz (MHz)     1.50 / 1.50      1.76 / 1.75      1.39 / 1.36      < 2
bands reaching 3.2 to 4.8 GHz  42 / 42          37 / 37          43 / 43
DCO supply power (mW)          0.15 / 0.15      0.09 / 0.09      0.25 / 0.25
CPU minutes, now               11.1             10.5             12.3
=============================  ===============  ===============  ===============  =========

The earlier bench ran 183 codes at tt, each its own ngspice run of 8.6 to 16
CPU seconds, or about 34 CPU minutes a corner. The new runs take 184 codes in
eleven ngspice runs. The CPU minutes include every ngspice run and the
bench itself, on a machine shared with other runs.

Every row keeps its limit with a wide margin at every corner. At tt and ss
every figure is within the scatter of the earlier method. At ff the least
overlap falls from 60.7 to 58.8 % and the fine step from 1.39 to 1.36 MHz.
Both come from bands with FC[6] set, which at -40 C still run 100 to 540 ppm
slow after 1.5 laps, by different amounts at different fine codes. We ran the
earlier method again on the worst ff pairs:

==========================  ================  ================
ff pair                     earlier method    frequency runs
==========================  ================  ================
79 and 80, overlap (%)      60.69             58.80
79 and 80, spacing (codes)  25.32             25.66
71 and 72, overlap (%)      59.89             61.24
71 and 72, spacing (codes)  25.57             25.56
==========================  ================  ================

The earlier method's own run of pair 71 and 72 (59.89 %) lies below the least
overlap of its full run (60.7 %), so its scatter is about 1 % as well. With
2.5 laps of settling, pair 79 and 80 at ff gave 60.57 % and 25.30 codes, within
0.12 of the earlier method, at about a third more CPU time. The bench still
settles for 1.5 laps, and the ff table above comes from that.

The power is taken from the DCO supply at the measured code nearest 3.6 GHz.
The ss corner is about 1.39 times slower than typical and the ff corner about
1.35 times faster, so both reach figures keep a wide margin.

.. image:: img/dco_tuning_tt.png

Bench
-----

The bench drives the codes from DC rails through the kit inverters, loads P0
with the ckv_buffer and out_buffer input stages and every node with a kit
inverter input and a wire load. It brackets the bands with runs at fine code
32, then measures every band that reaches 3.2 to 4.8 GHz at fine codes 0, 16,
48 and 63. The band centre is taken halfway between codes 16 and 48. The band
table is written to ``band_table.csv`` in the run folder.

Frequency runs
--------------

Every frequency comes from ``mystic_tick/dco_runs.py``, which other benches
use as well. Each code is its own transient from the same ``.ic`` start, and
the codes of a batch run one after another in one ngspice run, the code
sources changed with ``alter`` between transients. The batch is split in order
over the workers.

- A transient lasts 1.5 laps to settle and 1.3 laps to measure, sized from a
  guess of the frequency (the band law interpolated from the bracketing runs,
  and 8 GHz or 2.5 GHz for the end bands 0 and 127).
- The period is the mean of every whole lap of every ring node, rising and
  falling, that starts after the settling time. Each crossing is placed by a
  cubic through the four nearest samples. On the 4 ps grid a straight line
  misplaces an edge by up to 0.1 ps and the cubic by about 0.01 ps, so one lap
  gives the period to about 5e-5.
- A code whose own period shows that it settled for less than 1.35 laps (a
  guess more than a tenth too fast) runs again with a longer transient.
- The step is the smaller of 4 ps and a fiftieth of the guessed period, as
  before. The four end codes keep the 2.5 ps step the reach figures were
  measured with.

The earlier bench gave each code 0.3 ns plus 6.5 guessed periods at 0.8 of the
guess and took the mean of its last four P0 periods, about nine laps a code.
The new runs take 2.8 laps. A cold ring does not settle at once: the first lap
runs about 0.25 % slow, and codes with FC[6] set still run about 2e-4 slow
after 1.5 laps. We have not isolated the cause, and the large FC[6] control
line charging through its kit inverter would fit. We compared both methods at tt on bands 55, 56 (the worst pair) and
67, 68 (FC[6] set).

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

``benches/dco.py`` still provides ``measure(corner_header, netlist, fc,
ff_count, folder)``, the earlier single-code run, for the loop bench.

Note that the first direct operating-point iteration can meet a singular
matrix at the varactors' internal nodes. The bench sets every ring node with
``.ic`` and uses ``noopiter`` so the operating point is found by gmin stepping.
