Loop logic
==========

The loop logic (``adpll_core``) runs on REF_B alone. Every reference cycle it turns the
TDC and counter samples into a variable phase, compares it with the reference phase, and
drives the DCO through a proportional-integral filter and a first-order sigma-delta on the
fine bank. After reset a sequencer finds the band, measures the DCO gain and presets the
loop, and in track it steps bands, adds a frequency aid on large frequency steps, follows
Nr writes and watches lock. A preset mode starts the core in track from preset codes, as
the transistor loop bench needs. In simulation the RTL runs inside ngspice through the
``d_cosim`` code model (Verilator), and the logic bench drives it from Python.

Structure
---------

The RTL is one module a file, listed in compile order in ``rtl/adpll.f``, which every
tool reads (Verilator, Icarus, the co-simulation build and the stock flow). Icarus
Verilog 13 evaluates the comparisons of ``state`` with ``StTrack`` on the core's port
connections and in its EN assignment as false, so under Icarus the core never enters track
and EN stays low. Of the RTL, Icarus runs the reset test alone, and every run of the RTL
in track uses Verilator. The power bench's Icarus run is of the flow's netlist, in which
those comparisons are kit cells.

========================= ===================================================================
File                      Contents
========================= ===================================================================
adpll_pkg.sv              number formats, the integral clamp and the sequencer states
adpll_reset_sync.sv       RST_N through two flops on REF_B
adpll_phase_detect.sv     TDC decode table, count selection and phi_v
adpll_registers.sv        register block: Nr with its shadow and fed registers, settings,
                          read-back
adpll_band_table.sv       band frequencies and the 32 band spacings
adpll_sequencer.sv        start-up sequence, start-up multiplier, gain updates, restarts
adpll_loop_filter.sv      phase error, PI filter with the aid and the boost, Nr feed-forward,
                          band steps, sigma-delta, lock detector, table learning
adpll_core.sv             the top, which joins them and drives FC, FF and EN
========================= ===================================================================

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
0 to 8       CN + 1 (mod 32)
9 to 18      CR
19           CN
============ =========================

The switches lie one code later than the counter's timing alone needs, because the tdc
decides 8 to 23 ps after REF_B (Counter and samplers, Switch margins in the product).

T[i] (i = 0 to 4) switches at frac(0.6 i) UI and T[5+i] at frac(0.6 i + 0.05) UI, which
gives the 20 valid patterns below. An invalid pattern (a bubble from a metastable sampler) is
decoded to the valid pattern at the smallest Hamming distance, and to the lowest k among
equal distances. All zeros decode to 3 and all ones to 1. The RTL builds this decode as
a table of all 1024 samples when it is elaborated, so synthesis maps one 10-input function
rather than twenty distance compares in a row.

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
G = 1 / abs(K_hat) and subtracts the filter output. The LOOP register holds both
exponents (4 and 10 after reset), and P enters I as ``P * 2^(10 - rho_exp)`` and OTW as
``P * 2^(10 - alpha_exp)``, both in LSBs of I. We keep every product exact:

- ``P[n] = -G * phi_e[n]``, a signed integer with an LSB of 2^-23 fine codes.
- ``I[n] = clamp(I[n-1] + P[n] + A[n], -2^40, 2^40 - 1)``, LSB 2^-33 fine codes, which
  is rho applied by reading P with a smaller LSB. A[n] holds the frequency aid and the Nr
  feed-forward, and band steps move I by whole band spacings before the clamp. The clamp
  at -128 and +128 codes only bounds the register, because band steps keep I between
  fine codes 12 and 52 in track.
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
preset_coarse             7 bits     binary, FC until the first band step
phi_r, phi_v              Q5.16      unsigned, wrap at 32 UI
phi_e                     Q5.16      signed, two's complement, 21 bits
P                         Q14.23     signed, 38 bits
I                         Q8.33      signed, clamped to [-128, 128)
OTW                       Q6.8       clamped to [0, 63 + 255/256]
S                         Q0.8       sigma-delta accumulator
========================= ========== ===========================================

Start-up sequence
-----------------

After reset the sequencer runs the steps below with the loop open, and the DCO settles for
two cycles after every code change before the frequency is counted. A frequency is the sum
of the phase steps ``phi_v[n] - phi_v[n-1]`` (mod 32 UI) over 8 or 32 cycles, compared
with 8 or 32 times Nr.

=================== ============ ======================================================
Step                REF cycles   What happens
=================== ============ ======================================================
Reset               4            Coarse code 64, fine code 32, EN low
Band search         7 x 10       Successive approximation on the coarse code, MSB first,
                                 at fine code 32. A band as fast as Nr or faster keeps
                                 its bit, so the search ends on the slowest band that
                                 reaches Nr
Band table          (2R+1) x 10  Frequency at fine code 32 of bands b-R to b+R around
                                 the band b of the search, the window moved inside 0 to
                                 127
Band choice         1            The band whose frequency is nearest Nr (R3-6)
Gain normalisation  2 x 34       Frequency at fine codes 16 and 48, 32 cycles each
Divide              16           ``G = floor(2^33 / (F16 - F48))``, one quotient bit a
                                 cycle, and the mean measured spacing
                                 ``M = (F[b-R] - F[b+R]) / 2R`` on the multiplier
Preset              1            ``I = 16 + 32 (F16 - 32 Nr) / (F16 - F48)`` fine codes
Table fill          33           Band spacings in fine codes, ``(F[c] - F[c+1]) G / 8``,
                                 then M in fine codes
Track               from 263     phi_r aligned to phi_v, loop closed, lock and EN
=================== ============ ======================================================

With R = 3 the core enters track 263 cycles (1.05 us) after reset. R is copied from the
REACH register when the band search starts and the copy is used until the next start, so a
write of REACH during a calibration takes effect at the next one. The trial codes of the
search never pass below a band already found too slow, so a count that comes out lower
than that slow band's count can only be an alias of a frequency above 31 cycles per REF
cycle (7.75 GHz). Such a trial is taken as too fast. This holds for any frequency below 32
plus the slow band's count in cycles per REF cycle, far beyond the DCO's fastest band.

Calibration fails, raising cal_fail and leaving the DCO at coarse 64 and fine 32 with EN
low, in these cases:

- No band of the table reaches Nr: the fastest band of the table is slower than Nr or the
  slowest is faster.
- ``D = F16 - F48`` is outside 0.25 to 4 times the nominal ``((Nr^2) * KNOM)`` (both in
  the units of D, see the KNOM register), or D is at most 2^17, where G would not fit Q9.7.
- The preset lies outside fine codes 8 to 56.

A failed calibration stays failed until the restart bit or NR is written, or RST_N falls.

Tracking
--------

In track every cycle runs the filter above, and the total code, the integral path with
the aid and the feed-forward added, is checked against fine codes 12 and 52. Above 52 the
coarse code steps one band slower and the integral path drops by that band's spacing.
Below 12 the coarse code steps one band faster and the integral path rises by the
spacing. Up to four steps are taken in the same cycle and any rest in the next, because
the aid's largest correction (about 135 codes at Nr = 12.8 with the typical law) can need
six. We tried one step a cycle, and six of the 36 logic bench cases then fail (the
supply_35mv and drift_165k warm cases exceed 4 UI or see the aid fire back), so four
steps stay. The spacing sums for one to four steps either way depend only on the band and
the table, and the total code is summed for all nine outcomes (stay, one to four up, one
to four down) in parallel, as described under Timing.

The spacing table holds 32 entries, for the band pairs from 16 below to 15 above the
chosen band. The table fill writes the 2R measured pairs from their frequencies, and every
other entry takes the mean measured spacing M. No entry is written below M / 2, because a
binary coarse bank can have a carry step whose pair measures near zero or below (R4-1).
Bands beyond the 32 entries step by M. After a single band step the entry of the pair
crossed is overwritten once the loop has settled (R3-9). The learn ends at the first
16-cycle block, among the four that follow the block of the step, that is settled in one
of two ways:

- it passes the lock test, or
- its sum of phi_e differs from the previous block's by less than 16 times LOCK_THR, so
  phi_e has stopped moving.

The distance between the total code before the step and the integral path at the end of
that block is the new spacing, so the learn measures the step just taken and not where
the loop happens to settle under drift (R4-14). It replaces the entry whatever the entry
held, but never with less than M / 2. A learn with no settled block in those four is
dropped, and so is one across the ends of the table. Any further band step also drops
it. The entry is written one edge after the block ends. A band step
in that cycle reads the new value through a bypass, so the table behaves as if it were
written at once.

The four-block limit and the floor keep the integral path's drift out of the table. A
fast temperature ramp holds phi_e just above the lock threshold, so blocks seldom pass
while it lasts. Without a limit a learn opened late in a 165 K ramp ended about 2000
cycles later, after the ramp had stopped and the integral path had drifted 17 codes, and
the table's last entry took 4.5 codes instead of about 22. The logic bench case
drift_165k_fast_cool_slow_law reproduces this on the slow law. In a steady ramp phi_e is
constant, so the steady-block test still lets the table learn during the ramp, with at
most 80 cycles of drift in the learned spacing (under a tenth of a band at 3.6 GHz).

The frequency aid tells a frequency step from a phase step by the change of phi_e,
``d[n] = phi_e[n] - phi_e[n-1]``:

- It fires when d[n] and d[n-1] have the same sign and the smaller of the two exceeds the
  AID_THR register (0.15 UI per cycle). The smaller one is the estimate.
- The estimate times G goes into the integral path at once, across bands through the
  table, and the aid is blocked for the next cycle, whose sample still shows the old
  frequency.
- For 15 cycles after a firing it may not fire the other way, so the PI loop's own pull-in
  and the aid's own correction never make it fire back (R3-7).

A phase step changes phi_e once and the next change has the other sign, so 0.5 and 1 UI
steps never fire it.

A supply ramp changes phi_e by less than AID_THR each cycle, so the aid stays silent, and
the type-II loop's error under a frequency ramp, ``(df/dt) / wn^2``, reached 12.2 UI for
35 mV over 200 ns at Nr 19.2 in the plant model on the ff law fitted to the dco bench's
figures, a run outside the benches (Models below, R4-7, R4-15). While abs(phi_e) of the last
cycle is above the BOOST register (1.5 UI), the integral path takes P shifted by
``rho_exp - 3`` in place of ``rho_exp``, eight times the integral gain, which is a
damping of 0.35 and still a stable loop. Lock, the aid and the proportional path are
unchanged, and in lock phi_e never comes near 1.5 UI, so the bandwidth, peaking, jitter
and spur figures are those of the plain loop. The decision comes from the phi_e register,
so it adds nothing to the path from the samples. With the boost the largest abs(phi_e)
of the model's hold cases, a ramp at every corner, is 3.25, 3.49 and 3.39 UI at tt, ss and
ff (model bench, clean-clone CI run of 8509f11, measured band laws), against the 8 UI slip
threshold.

A write of NR goes to the shadow register. What follows depends on the state:

- Outside track, and in the failed state, the sequence restarts from reset on the new Nr
  (R4-2).
- In track, at the next edge ``G (Nr_fed - Nr_shadow)`` is added to the integral path and
  Nr_fed takes the shadow, and one edge later the reference phase takes Nr_fed, which is
  when the fed-forward code first reaches the samples. Nr_fed is the Nr whose
  feed-forward is in the integral path, so writes on consecutive edges are each fed once,
  and a write that lands on a feed edge is fed at the next (R4-3).
- A feed-forward larger than ``4 M + 20`` fine codes, what four band steps bring back to
  the middle of the fine range, is not fed. The sequence restarts on the new Nr instead,
  with EN low and no loss of lock counted, so CLK_OUT never carries the excursion (R4-5).
  With the typical law a write of 0.5 at Nr 12.8 asks for about 105 codes against 114 and
  is fed, and a hop between the ends of Nr restarts.
- After every fed write G is rescaled to ``G_cal (Nr_cal / Nr_fed)^2``, because the gain
  per fine code of a load-tuned ring goes as f^2 (R4-13). The start-up multiplier forms
  ``Nr_cal^2 G_cal`` and ``Nr_fed^2`` from the upper 13 bits of each Nr, and a 17-bit
  restoring divide gives the new G, held at 65535. G changes 20 edges after the feed, and
  a later feed restarts the update. Until then the feed-forward uses the G before it, which
  is about 4 % off for a write of 0.5 at Nr 12.8.

Lock is set at the end of a 16-cycle block whose sum of abs(phi_e) is below 16 times
LOCK_THR, and EN follows lock in track. A loss of lock is declared when abs(phi_e) exceeds
SLIP_THR (8 UI) or when a band step would leave coarse codes 0 to 127. It clears lock and
EN, counts one event when lock was set, and restarts the whole sequence when CTRL bit 0 is
set. Without restart the loop stays in track and lock returns through the block test.

Registers
---------

The register bus runs on REF_B. A write takes reg_addr_i and reg_wdata_i at a rising edge
with reg_we_i high. reg_rdata_o follows reg_addr_i without a register.

The register map is in the datasheet (Registers).

The state field counts 0 reset, 1 search, 2 table, 3 choice, 4 and 5 normalisation at
fine codes 16 and 48, 6 divide, 7 preset, 8 table fill, 9 track and 10 failed.

Timing
------

The loop has one register stage, and its whole update is combinational between REF_B
rising edges. The stock flow closes it in one 4 ns cycle at the slow corner with SLVT cells
(Logic flow note), so no register stage was added and the aid's one-cycle block still
matches the loop delay (R4-10, R4-12):

- At REF_B rising edge n the samplers capture T, CR and CN and hold them until edge n+1.
- At edge n+1 the core registers ``phi_r[n]``, ``I[n]``, ``S[n]`` and ``fine[n]``, all
  computed from the samples of edge n.
- FF shows ``fine[n]`` from edge n+1 until edge n+2. In co-simulation the outputs move
  20 ps after the REF_B crossing, with 15 ps edges.

So a sample taken at edge n reaches the DCO right after edge n+1, and the loop has exactly
one reference cycle of delay. In co-simulation the sampler outputs must move after the
REF_B crossing seen by the core. This holds because their clock-to-output delay is
positive and every input bridge has the same 1 ps delay.

Only the path from T, CR and CN through the phase detector and the filter to the code
registers has to fit in one cycle. Everything that does not depend on the samples is
formed from flip-flops, or registered one edge ahead:

======================== ================================================================
Register                 Holds
======================== ================================================================
ref_q                    ``phi_r + Nr`` for the coming cycle, so phi_e is one subtraction
product_q                ``P[n-1]``, so ``-G * d[n] = P[n] - P[n-1]`` needs no multiplier
delta_product_q          ``-G * d[n-1]``, the aid's other candidate
band_index_q             coarse code minus the chosen band plus 16, the table index
preset_error_q           ``F16 - 32 Nr`` for the preset step
fill_difference_q        ``F[c] - F[c+1]`` of the next table fill entry
learn_write_q, settled_q the learned table entry, written one edge late
======================== ================================================================

None of these changes what the core does, and the logic bench compares it with the
unchanged model every cycle. The datapath is arranged as follows:

- ``-G * phi_e`` leaves the multiplier as a carry-save pair. The sign of phi_e is folded
  into a constant, so both rows are non-negative and can be shifted left by ``15 - rho``
  and ``15 - alpha`` and inverted without a carry chain. The sums run on the total code
  times 32, and dropping those five bits afterwards gives exactly the floors of the
  right-shifted products.
- The aid only fires when d[n] has the sign of d[n-1], so its tests compare d[n] with
  d[n-1] and with the threshold directly, and its correction is ``P[n] - P[n-1]`` (plus
  G times 32 UI when d wraps) or the registered ``-G * d[n-1]``.
- The band offsets are a multiple of 2^30 in these units. The low 30 bits of the total
  are summed once, and the high bits, the threshold tests and the fine code are summed
  for all nine band-step outcomes and both clamps before the step count is known. The
  sigma-delta sum ``OTW + S`` is formed with every candidate too.
- The Nr feed-forward product and its limit come from the fed, shadow, G and mean
  flip-flops, the boost decision from the phi_e register, and the nearest-band choice is a
  tree of pairwise compares.

Reset and preset
----------------

RST_N is active low. It resets the core at once, and its rising edge passes two flops on
REF_B (``adpll_reset_sync``) before it releases the core, so RST_N may rise at any time
against REF_B. Every flip-flop has a reset value, and the reset test checks that no output
or register read-back is unknown after it.

With preset_i low the core runs the start-up sequence. With preset_i high it starts in
track once after reset, with the preset pins in place of the sequence's results: while
RST_N is low, FC is preset_coarse and FF is the thermometer code of the integer part of
preset_fine. Cycle 0 is the third REF_B rising edge after RST_N rises, the first after the
synchroniser releases the core, and it registers the samples taken one edge earlier. In that cycle ``phi_r[0] = phi_v[0] + phase_offset``, so
``phi_e[0] = phase_offset`` (wrapped), the integral starts from
``I[-1] = preset_fine * 2^25``, S starts from 0, and nr_i and gain_i are taken into the
Nr and G registers. Cycle 0 is otherwise a normal cycle, so ``phi_e[0]`` enters both paths
and ``fine[0]`` is applied right after that edge. From cycle 1 on the loop runs closed with
``phi_r[n] = phi_r[n-1] + Nr``. Band steps use a spacing of 24 fine codes for every band
until a calibration fills the table, and a restart always runs the whole sequence.

A 0.5 UI step at a preset near fine code 32 neither steps a band nor fires the aid, so in
preset mode the core follows the arithmetic of the first loop (``mystic_tick.model.Logic``)
exactly. The logic bench checks this over 180 cycles.

RTL ports
---------

================== ====== ======= ============================================
Port               Dir    Width   Meaning
================== ====== ======= ============================================
clk_i              in     1       REF_B
rst_ni             in     1       asynchronous reset, active low
preset_i           in     1       start in track from the preset pins
nr_i               in     21      Nr, Q5.16, preset start only
gain_i             in     16      G, Q9.7, preset start only
phase_offset_i     in     21      Q5.16, preset start only
preset_coarse_i    in     7       coarse code, preset start only
preset_fine_i      in     14      Q6.8, preset start only
tdc_i              in     10      T[9:0]
count_ref_i        in     5       CR[4:0]
count_neg_i        in     5       CN[4:0]
reg_addr_i         in     4       register address
reg_wdata_i        in     32      register write data
reg_we_i           in     1       register write enable
reg_rdata_o        out    32      register read data
coarse_o           out    7       FC[6:0]
fine_o             out    64      FF[63:0], thermometer from FF[0]
en_o               out    1       EN, lock in track
lock_o             out    1       lock
cal_fail_o         out    1       calibration failed
================== ====== ======= ============================================

Co-simulation
-------------

``make cosim`` builds ``build/cosim/adpll_cosim.so`` from ``benches/cosim/adpll_cosim.v``
and the files of ``rtl/adpll.f`` with the ngspice ``vlnggen`` script and Verilator. The wrapper
ties preset_i high and leaves the register bus idle, so the core starts in track from the
settings and keeps its register defaults. The rule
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
cycle        edge that registers the line, 0 at the first after the synchroniser
phi_e        signed, LSB 2^-16 UI
k            TDC code after decoding
c            selected count C
fc           FC before this edge
fine         fine code applied from this edge, 0 to 64
otw          OTW, LSB 1/256 fine code
============ ================================================

Models
------

``mystic_tick/logic.py`` is the bit-exact twin of the RTL. ``Logic(preset=None)`` steps
one REF_B edge with ``cycle(tdc_word, count_ref, count_neg, write=None)``, where write is
an (address, data) bus write at that edge, and ``read(address)`` and ``outputs()`` give
the read-back and the FC and fine code shown after the edge. ``PresetLogic(G, fine_preset,
Nr, phase_offset, coarse)`` has the call shape of ``model.Logic``: ``cycle(k, cr, cn)``.

``mystic_tick/plant.py`` closes the loop around it at REF rate. ``BandLaw`` holds the
frequency of each band at fine codes 16 and 48, linear in fine units, with bands beyond the
measured ones extrapolated from the outermost measured spacing in period, and relative
temperature and supply coefficients. ``BandLaw.typical()``, ``slow()`` and ``fast()`` fit a
period law to the tt, ss and ff figures of the dco bench (reach, fine step), with the
plan's drift coefficients until the model bench measures them. ``simulate()`` runs the
DCO, counter and TDC (ideal or measured edges) with temperature ramps, supply steps and
ramps, Nr writes (scheduled, or from a ``writer`` that sees the logic's state) and phase
steps, ``lock_time_us()`` gives the time from reset until the 16-cycle mean of abs(phi_e)
stays below 0.05 UI, and ``unlock_events()`` counts the events that take EN down over the
lock_hold cases. A loss of lock and a recalibration after an Nr write both count. The
cases, 131 at each corner, are at Nr 12.8, 14 + 2/5 and 19.2:

- a 60 K ramp over 200 us toward the farther end of -40 to 125 C,
- 35 mV supply steps both ways, and Nr writes of +/-0.05,
- 35 mV supply ramps of either sign over 100 ns, 200 to 500 ns in 20 ns steps and 1 us,
- 165 K from either end over 200 us, then a 35 mV step the same way,
- and, once at each corner, a walk of Nr from 12.8 to 19.2 and one back, in writes of 0.5
  held 400 cycles each (``walk_events()``).

``walk_gain()`` returns the band law's K where a walk ends and the G the logic holds then,
from which the model bench prints the bandwidth and peaking after each walk.

The model bench (clean-clone CI run of 8509f11, measured band laws and TDC edges) counts
no event in the 131 cases at any corner. The largest transients are 3.25, 3.49 and 3.39 UI
at tt, ss and ff, each a -35 mV ramp over 100 or 200 ns, against the 8 UI slip threshold.
After the walks the bandwidth is 3.42 to 3.48 MHz and the peaking 1.31 to 1.33 dB. A run of the plant model outside the benches,
on period laws fitted to the dco bench's figures at tt, ss and ff with the supply
coefficients of the model bench's clean-clone CI run of 0c03420, peaks at 3.30, 4.00 and
2.65 UI with the boost and at 9.9, 9.6 and 12.2 UI without it, the ramps always the worst
cases.

Logic bench
-----------

``benches/logic.py`` (signoff bench ``logic``) builds the harness with ``make logic``
(Verilator, ``benches/logic/logic_harness.sv`` and a ctypes shim), closes the RTL's loop
around the plant model each REF cycle, and compares the RTL's state (state, counters, codes,
integral path, phases, sigma-delta, G, Nr, band tables, lock, cal_fail, loss-of-lock count
and every register read-back) with the model every cycle. Every case carries that
comparison as a check and adds its own:

================================== =======================================================
Case                               Checks beyond the cycle-by-cycle comparison
================================== =======================================================
lock from reset, 13 Nr             Nr 12.8, 14 + 2/5, 19.2 and ten Nr from seed 20261: no
                                   cal_fail, lock within 3 us, EN only in lock, settled,
                                   preset inside fine codes 16 to 48
nr_sweep                           Nr in 0.5 MHz steps across two band intervals around
                                   3.6 GHz (139 points): preset inside 16 to 48 (R3-6)
cal_fail_slow_table                tests/cases/logic_band_table_slow.csv, no band reaches
                                   Nr: cal_fail, no lock, EN low
cal_fail_flat_table                tests/cases/logic_band_table_flat.csv, K_hat an eighth
                                   of nominal: cal_fail, no lock, EN low
phase_step_0.5_ui, phase_step_1.0  steps both ways in lock: aid never fires (R3-7), lock
                                   and EN held, settled
preset_step_0.5_ui                 preset start: phi_e equals ``model.Logic`` over 180
                                   cycles, no aid, no band step
supply_35mv, 3 Nr                  +35 mV then -35 mV: no loss of lock, abs(phi_e) below
                                   4 UI, aid fires and never fires back (R3-8)
drift_165k, warm and cool, 3 Nr    165 K over 200 us from either end, then 35 mV the same
                                   way: no loss of lock, below 4 UI, at least 5 bands
                                   stepped, at least 3 table entries rewritten (R3-9)
nr_write, 3 Nr                     +0.05 then back: no loss of lock, below 0.1 UI
slip_restart, slip_no_restart      10 UI phase kick: one event, lock and EN low until
                                   relock within 3 us, band search only with restart set
drift_165k_fast_cool_slow_law      slow law, 165 K cooling over 120 us from 125 C, then
                                   +35 mV: no loss of lock, below 4 UI, at least 3 table
                                   entries rewritten
run_off_top, run_off_bottom        preset start at band 124 or 3 and a 165 K ramp toward
                                   the end: one event at band 127 or 0, restart, EN low
registers_reach5_restart           REACH 5 and other thresholds written, restart command
carry_bit5, carry_bit6             every code with bit 5 (or 6) set 1.1 band steps fast, so
                                   the pair across the carry measures -0.1 steps (R4-1).
                                   Calibrated bands 31, 34 and 35 (61, 64 and 66) put the
                                   carry inside the table, at its outermost pair and just
                                   beyond it. Lock from reset, and every lock_hold case
                                   of the model (steps, writes, 36 ramps, warm-ups) at
                                   that Nr: no loss of lock, below 4 UI, EN held, settled
nr_write_in_STATE, 2 Nr            a write of 12.8 or 19.2 in each of the ten states of the
                                   sequence from reset at 14 + 2/5, and in the failed state
                                   after a start at Nr 8 (below every band): Nr taken, no
                                   cal_fail, no loss of lock counted, EN only in lock, lock
                                   within 3 us of the write, settled (R4-2)
nr_writes_consecutive, 3 Nr        +0.05 then +0.10 one edge apart: below 0.1 UI, no aid
                                   (R4-3)
nr_write_ramp, 3 Nr                twenty writes of +0.005, one a cycle: below 0.25 UI, no
                                   aid (R4-3)
nr_hop, 4 hops                     12.8 to 19.2, 19.2 to 12.8, 14 + 2/5 to either end: as
                                   nr_write_in_STATE, and abs(phi_e) below 1 UI while EN is
                                   high (R4-5)
nr_walk, 2 walks                   12.8 to 19.2 and back in writes of 0.5, 400 cycles apart:
                                   no loss of lock, below 1 UI, EN held, and bandwidth 2 to
                                   5 MHz and peaking under 2 dB from the final G and the
                                   law's K (R4-13)
drift_165k (added checks)          every learned entry within 20 % of the band law's
                                   spacing, none below half the start-up mean (R4-14)
seeded_writes, 10 seeds            6000 cycles from reset with writes of random data to
                                   random registers, an unwritten register and state pair
                                   taken at once with probability 0.6: no exception in the
                                   model (R4-4)
seeded_writes_coverage             every one of the 14 registers written in every one of
                                   the 11 states over the ten seeds
================================== =======================================================

The same bench compiles ``benches/logic/reset_tb.sv`` with ``iverilog -g2012``. It
releases RST_N 1000, 100, 10 and 1 ps before and after a REF_B edge, in both starts, then
runs 2000 cycles of random samples and register writes, and counts unknown bits on every
output and every register read-back after each step.

Run of this change (``python3 benches/logic.py --folder /tmp/x/logic``, RTL and plant
model): 346 cases, 2002 checks, failures = 0, no listed miss, unknown_outputs = 0 over
2085 reset checks, 1.75 CPU minutes. The walks end at 3.42 and 3.43 MHz with 1.33 dB on
the typical law, and the drift cases' learned entries lie within 6 % of the law. Listed
misses go in ``tests/cases/logic_misses.txt``. The deliberate fault
``tests/faults/logic_band_step_wrong_way.patch`` makes the upward band step go the wrong
way.

Synthesis
---------

``make logic-synth`` runs ``yosys -p 'read_slang $(RTL_SOURCES); synth -top
adpll_core'`` on the files of ``rtl/adpll.f`` with ``check -assert``, ``stat`` and
``ltp -noff``, and fails on a latch. On the split RTL with the changes above it maps the
core to 38,889 generic cells without a latch, and the longest topological path is 241
cells deep. Timing is judged by the stock flow (flow note), not by these figures.

The paragraphs below record an earlier timing study, before the stock flow ran. For timing
we map the core to the ASAP7 RVT standard cells at the SS corner with yosys
(``synth -flatten``, ``dfflibmap``, ``abc -D 4000``) and run OpenSTA on the netlist as
mapped, with a 4 ns REF_B clock and no sizing, buffering or derate. The table gives the
same script on the RTL before this change and on this change (run ``r9_final`` under
``build/dev/timing/runs``, scripts ``s.ys`` and ``sta_path.tcl``):

======================== ========== ========== ==================================
Netlist                  Cells      Area um2   Worst setup arrival at SS
======================== ========== ========== ==================================
before this change       24,415     2,522      13.1 ns (T to the fine code)
after this change        33,903     3,366      8.63 ns (state to S)
======================== ========== ========== ==================================

The path from T arrives at 8.49 ns, or 8.62 ns with the 0.13 ns input delay of T, CR and
CN at ss. The target for this netlist is 3.0 ns, so that the flow's sizing and the 5 % derate fit in the
4 ns period, and it is not met. The cells grew by 39 %, mostly the nine parallel band-step
sums, the carry-save rows and a third multiplier for the Nr feed-forward.

A large part of the remaining delay sits in a few unbuffered nets with fanouts of 50 to
240, each costing 0.4 to 1 ns in the unsized netlist: the preset select, the aid's
choice, which gates the aid rows, and the band-step choice, which selects among the nine
sums. The rest is the decode, the phase subtraction, the multiplier rows, the carry-save
sums and one carry chain in each sum. As a diagnostic only, the same RTL mapped with
ABC's own buffering and gate sizing added to the script (``buffer -p; upsize; dnsize``
after ``&nf``, run ``r9_buffered``) gives 35,917 cells, 3,489 um2 and a worst arrival of
4.31 ns, T to the fine code, still above the 3.8 ns that the derate leaves. The next steps
are to register the aid's decision one cycle later, which the plan's timing of the aid
does not allow as written, and to duplicate the high-fanout selects in flip-flops.

Tests
-----

``tests/test_logic.py`` builds the co-simulation library and runs three co-simulation
cases, compared cycle by cycle, through the output waveforms and through the trace, with
the logic model in preset mode.

- A constant phase error of 0.25 UI, then a step to -1.2 UI, at tt, ss and ff. It checks
  the PI response against hand values, the count selection, the bit order and the
  one-cycle delay.
- A scan through all 1024 TDC patterns with counts that slip the loop, so the sequencer
  restarts and runs its band search on the scan.
- A held phase error of -1 UI, then +1 UI, which drives the fine code to 64 and then to 0
  while the band steps.

A deck with a missing library and a garbled trace file must both fail.
``tests/test_logic_model.py`` checks the model against ``model.Logic``, the aid's estimate,
blocking and hold, phase steps, the Nr feed-forward, writes on consecutive edges, the
recalibration limit both ways, restarts on writes outside track, the copy of REACH, the
gain update after a write against ``G_cal (Nr_cal / Nr)^2``, the boost at and below its
threshold, the table fill's mean and floor on a table with a negative pair, the learn's
floor, the registers, the nearest-band choice in both orders, the three calibration
failures and an aliasing band search. ``tests/test_plant.py`` checks the band law, the
samplers, the lock time, the hold cases and their count, the walk's writes, and that a
supply ramp over one cycle equals a step one cycle later and moves phi_e the right way.
