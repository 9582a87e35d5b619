Loop logic
==========

The loop logic (``adpll_core``) runs on REF_B alone. Every reference cycle it turns the
TDC and counter samples into a variable phase, compares it with the reference phase, and
drives the DCO through a proportional-integral filter and a first-order sigma-delta on the
fine bank. The coarse code is held at its preset. In simulation the RTL is compiled by
Verilator and runs inside ngspice through the ``d_cosim`` code model.

Phase detector
--------------

The reference phase advances by Nr each cycle and the variable phase is read from the
samples:

- ``phi_r[n] = phi_r[n-1] + Nr``, mod 32 UI.
- ``phi_v[n] = C[n] + xi[n]``, with ``xi = (k + 1/2)/20`` rounded to 16 bits.
- ``phi_e[n] = phi_r[n] - phi_v[n]``, wrapped to [-16, 16) UI.

C is picked from the two counter samples by the TDC code, so that the count is never
taken close to a CKV edge:

============ =========================
TDC code k   C
============ =========================
0 to 7       CN + 1 (mod 32)
8 to 17      CR
18, 19       CN
============ =========================

T[i] (i = 0 to 4) switches at frac(0.6 i) UI and T[5+i] at frac(0.6 i + 0.05) UI, which
gives the 20 valid patterns below. An invalid pattern (a bubble from a metastable sampler) is
decoded to the valid pattern at the smallest Hamming distance, and to the lowest k among
equal distances. All zeros decode to 3 and all ones to 1.

==== ============ ==== ============
k    T[9:0]       k    T[9:0]
==== ============ ==== ============
0    0101001011   10   1010110100
1    0101101011   11   1010010100
2    0101101001   12   1010010110
3    0100101001   13   1011010110
4    0100101101   14   1011010010
5    0110101101   15   1001010010
6    0110100101   16   1001011010
7    0010100101   17   1101011010
8    0010110101   18   1101001010
9    1010110101   19   0101001010
==== ============ ==== ============

Loop filter and fine code
-------------------------

The filter is ``OTW[n] = preset_fine - G * (alpha * phi_e[n] + rho * sum(phi_e))`` with
alpha = 2^-4 and rho = 2^-10, in fine codes. Every fine code adds load to the ring, so a
higher code lowers the frequency and the DCO gain K_hat is negative. The core takes
G = 1 / abs(K_hat) and subtracts the filter output. We keep every product exact:

- ``P[n] = -G * phi_e[n]``, a signed integer with an LSB of 2^-23 fine codes.
- ``I[n] = clamp(I[n-1] + P[n], 0, 2^39 - 1)``, LSB 2^-33 fine codes, which is rho
  applied by reading P with a smaller LSB. The clamp keeps the integral inside the fine
  bank (0 to 64 codes), so it never winds up past a rail.
- ``OTW[n] = clamp(floor((I[n] + 64 * P[n]) / 2^25), 0, 16383)``, Q6.8. The factor 64 is
  alpha relative to rho. The floor is toward minus infinity.
- The sigma-delta adds the 8 fractional bits of OTW to an 8-bit accumulator S, and the
  carry is added to the integer part: ``fine[n] = floor(OTW[n] / 256) + carry``.
- ``FF[j] = 1`` for ``j < fine[n]``. The fine code runs from 0 to 64, and 64 sets all 64
  FF bits. The mean fine code therefore equals OTW over the whole range, and no extra
  rail logic is needed.

========================= ========== ===========================================
Quantity                  Format     Notes
========================= ========== ===========================================
Nr                        Q5.16      unsigned, 14.4 is 943718
G                         Q9.7       unsigned magnitude, fine codes per (UI per REF cycle)
phase_offset              Q5.16      mod 32 UI, so a two's complement value works
preset_fine               Q6.8       unsigned
preset_coarse             7 bits     binary, driven onto FC unchanged
phi_r, phi_v              Q5.16      unsigned, wrap at 32 UI
phi_e                     Q5.16      signed, two's complement, 21 bits
P                         Q14.23     signed, 38 bits
I                         Q6.33      clamped to [0, 64)
OTW                       Q6.8       clamped to [0, 63 + 255/256]
S                         Q0.8       sigma-delta accumulator
========================= ========== ===========================================

Timing
------

There is one register stage, and the whole update is combinational between REF_B rising
edges:

- At REF_B rising edge n the samplers capture T, CR and CN and hold them until edge n+1.
- At edge n+1 the core registers ``phi_r[n]``, ``I[n]``, ``S[n]`` and ``fine[n]``, all
  computed from the samples of edge n.
- FF shows ``fine[n]`` from edge n+1 until edge n+2. In co-simulation the outputs move
  20 ps after the REF_B crossing, with 15 ps edges.

So a sample taken at edge n reaches the DCO right after edge n+1, and the loop has exactly
one reference cycle of delay. In co-simulation the sampler outputs must move after the
REF_B crossing seen by the core. This holds because their clock-to-output delay is
positive and every input bridge has the same 1 ps delay.

Reset and preset
----------------

RST_N is active low and asynchronous. It is not synchronised inside the core, so it must
be released away from a REF_B rising edge. While RST_N is low, FC is preset_coarse and FF
is the thermometer code of the integer part of preset_fine.

Cycle 0 is the first REF_B rising edge with RST_N high, and it registers the samples
taken one edge earlier. In that cycle ``phi_r[0] = phi_v[0] + phase_offset``, so
``phi_e[0] = phase_offset`` (wrapped), the integral starts from
``I[-1] = preset_fine * 2^25`` and S starts from 0. Cycle 0 is otherwise a normal cycle,
so ``phi_e[0]`` enters both paths and ``fine[0]`` is applied right after that edge. From
cycle 1 on the loop runs closed with ``phi_r[n] = phi_r[n-1] + Nr``. FC stays at
preset_coarse and EN is held at 0.

RTL ports
---------

================== ====== ======= ============================================
Port               Dir    Width   Meaning
================== ====== ======= ============================================
clk_i              in     1       REF_B
rst_ni             in     1       asynchronous reset, active low
nr_i               in     21      Nr, Q5.16
gain_i             in     16      G, Q9.7
phase_offset_i     in     21      Q5.16
preset_coarse_i    in     7       coarse code
preset_fine_i      in     14      Q6.8
tdc_i              in     10      T[9:0]
count_ref_i        in     5       CR[4:0]
count_neg_i        in     5       CN[4:0]
coarse_o           out    7       FC[6:0]
fine_o             out    64      FF[63:0], thermometer from FF[0]
en_o               out    1       EN, held at 0
================== ====== ======= ============================================

Co-simulation
-------------

``make cosim`` builds ``build/cosim/adpll_cosim.so`` from ``benches/cosim/adpll_cosim.v``
and ``rtl/adpll_core.sv`` with the ngspice ``vlnggen`` script and Verilator. The rule
fails when the library is missing or when the generated port order differs from the node
order in ``spice/logic_cosim.spice``, because ngspice itself exits 0 when vlnggen fails.

``spice/logic_cosim.spice`` holds the subcircuit. Every bus is listed MSB first:

.. code-block:: spice

   .subckt adpll_logic VDD VSS REF_B T9 .. T0 CR4 .. CR0 CN4 .. CN0 FC6 .. FC0
   + FF63 .. FF0 EN RST_N
   + nr=943718 gain=25600 preset_coarse=64 preset_fine=8192 phase_offset=32768

The settings are subcircuit parameters, given as the integer codes of the formats above
(the defaults are Nr = 14.4, G = 200, coarse 64, fine 32.0 and an offset of 0.5 UI). Every
input (REF_B, RST_N, T, CR, CN) goes through an adc_bridge at vdd/2 and carries 0.6 fF to
VSS, about the charge of a DFFHQNx1 D pin. The outputs are dac_bridges from 0 to vdd. Wire
loads on the port nets belong to the level above.

The model line holds the text ``$ROOT``, which the bench must replace with the absolute
project root before ngspice reads the deck, for example::

   text = (ROOT / "spice/logic_cosim.spice").read_text().replace("$ROOT", str(ROOT))

Note the following when a bench uses the subcircuit:

- A library that fails to load leaves every output at 0 and ngspice still finishes. The
  bench must fail when the log contains ``Cannot open`` or ``failed to load``.
- Use one ``adpll_logic`` instance per ngspice run. The library keeps its output state and
  its trace file in static memory, so a second instance would share them.
- The logic costs about 14 s of CPU per 137,000 time points at two Newton iterations per
  point, mostly in the 94 bridges.

Trace file
----------

Every run writes ``logic_trace.txt`` in the ngspice working directory and flushes every
line. The first line is a header starting with ``#``, and each further line is one
reference cycle from cycle 0 on, as seven integers:

============ ================================================
Column       Content
============ ================================================
cycle        edge that registers the line, 0 at the first with RST_N high
phi_e        signed, LSB 2^-16 UI
k            TDC code after decoding
c            selected count C
fc           FC
fine         fine code applied from this edge, 0 to 64
otw          OTW, LSB 1/256 fine code
============ ================================================

Tests
-----

``tests/test_logic.py`` builds the library and runs two co-simulation cases. Both are
compared cycle by cycle, through the output waveforms and through the trace, with an exact
Python model of the arithmetic above.

- A constant phase error of 0.25 UI, then a step to -1.2 UI, at tt, ss and ff. It checks
  the PI response against hand values, the count selection, the bit order and the
  one-cycle delay.
- A scan through all 1024 TDC patterns with Nr = 14.4, G = 400 and an offset of -0.5 UI.
  The wrapping phase error drives the fine code to both rails (0 and 64).

A deck with a missing library and a garbled trace file must both fail.
