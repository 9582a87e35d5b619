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

The figures below come from ``benches/dco.py`` on the schematic netlist, with
the tdc load on each node stood in by the input of one kit inverter.

Each corner was run once outside CI with ``benches/dco.py --corner <corner>``,
and the tt corner again under ``signoff sim`` with the same figures. The plot
comes from that signoff run's band table.

=============================  ========  ========  ========  =========
Figure                         tt        ss        ff        Limit
=============================  ========  ========  ========  =========
reach_low_ghz                  2.142     1.797     2.382     <= 3.2
reach_high_ghz                 8.074     5.834     10.906    >= 4.8
overlap_min_pct                62.6      64.9      60.7      >= 30
center_spacing_codes           24.1      22.5      25.8      <= 32
fine step at 3.6 GHz (MHz)     1.50      1.76      1.39      < 2
bands reaching 3.2 to 4.8 GHz  42        37        43
DCO supply power (mW)          0.15      0.09      0.25
=============================  ========  ========  ========  =========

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

``benches/dco.py`` also provides ``measure(corner_header, netlist, fc,
ff_count, folder)``, which returns the frequency in Hz at one code from one
short run.

Note that the first direct operating-point iteration can meet a singular
matrix at the varactors' internal nodes. The bench sets every ring node with
``.ic`` and uses ``noopiter`` so the operating point is found by gmin stepping.
