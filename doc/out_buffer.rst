Output buffer
=============

Design
------

The output buffer takes ring node P0 and drives the clock-tree root (50 fF) from
CLK_OUT. It contains an input inverter, a retiming flop for EN, a NOR gate and a
two-stage taper. All devices are lvt with l=20n.

The input inverter (2 fins each side) gives the buffer its own copy of the clock,
clock_b, which is the inverse of P0. The dco places the same inverter as a dummy
on P1 to P4, so its size must not change. The NOR gate passes the clock when the
retimed enable is asserted, and CLK_OUT is low while EN is low.

EN comes from the REF domain and is asynchronous to P0. We sample it with a static
master-slave flop on the rising edge of clock_b, which is the falling edge of P0.
The NOR output is held low by clock_b for the next half period, so the flop output
can change, or resolve from a metastable state, without reaching CLK_OUT. It must
only settle before P0 rises again (about 100 ps at 4.8 GHz). CLK_OUT therefore
starts with a full high phase and stops after a full high phase, whatever the
phase of EN.

The flop uses transmission gates with clocked feedback, so no keeper fights a
write. The master is opened by clock_late, two inverters after clock_b, while the
slave is closed by clock_b and clock. This orders the two at the falling edge of
clock_b and avoids a race through both latches while the NOR passes the clock.

Ports
-----

========  =========  =================================================
Port      Direction  Function
========  =========  =================================================
VDD       supply     0.7 V
VSS       supply     ground
P0        input      ring node, one inverter of 2 fins each side
EN        input      clock enable, asynchronous, active high
CLK_OUT   output     gated clock into the 50 fF tree root, low when off
========  =========  =================================================

Sizes
-----

==============================  ==================  =======================================
Stage                           Fins (n / p)        Reason
==============================  ==================  =======================================
Input inverter                  2 / 2               load copied by the dco dummies
clock, clock_late inverters     1 / 1               drive four pass gates, delay only
Flop pass gates and inverters   1 / 1               half a period to settle
NOR gate                        4 / 8, p in series  fan-out of about 5 from the input stage
Drive inverter                  8 / 8               fan-out of about 5 from the gate
Output inverter                 40 / 44             fan-out of about 5 into 50 fF
==============================  ==================  =======================================

The buffer has 30 FinFETs and 12 wire loads. The weight of the taper is in the fin
count, which costs nothing in simulation time.

Measured figures
----------------

The buffer bench drives P0 from a five-stage ring of lvt inverters (4 fins each
side), with a load per stage tuned to 4.8 GHz, or to 3.6 GHz for the power figure.
Every ring node carries a dummy of the input inverter, and P0 carries one more for
the ckv_buffer. EN comes from a kit inverter fed by a pulse source with 20 ps edges
behind 200 ohm. Duty cycle is taken at vdd/2 over the cycles between 1.5 ns and
4.5 ns with EN high. EN then toggles every 6 1/32 periods, so its rising and its
falling edges each fall at 16 phases of the clock, 1/16 UI apart.

========================  =======  =======  =======
Figure                    tt       ss       ff
========================  =======  =======  =======
Ring frequency (GHz)      4.815    4.800    4.794
P0 duty cycle (%)         49.68    49.71    49.68
CLK_OUT duty cycle (%)    51.05    50.89    51.27
Clock stops (of 16)       16       16       16
EN glitches               0        0        0
Power at 3.6 GHz (uW)     109.0    109.6    107.8
Input capacitance (fF)    0.233    0.207    0.273
========================  =======  =======  =======

These are the buffer bench runs at each corner, outside signoff
(``benches/buffer.py --corner <corner>``, schematic). The bench prints its CPU
minutes (ngspice and its own), 0.63, 0.72 and 0.60 at tt, ss and ff with the
mismatch seeds below, because each of its runs is a few nanoseconds of a small
circuit. A longer
run at ss with EN stepping through 40 phases also showed no glitch. Power includes the
50 fF load. The input capacitance is the charge drawn by P0 over one rising edge
at 3.6 GHz, divided by vdd.

Under mismatch
--------------

The duty_cycle row is judged on the nominal buffer. The bench also runs ten fixed
seeds (1 to 10) at every corner, in which each of the 30 FinFETs of out_buffer
gets its own threshold shift drawn from delvtrand = N(0, 20 mV/sqrt(nfin)). The
ring, its dummies and the kit inverter stay nominal. Each seed reuses the ring
load tuned for the nominal run and takes the CLK_OUT duty cycle over the same
window with EN high. Up to three seeds run at once. The bench prints the least
and the greatest duty cycle over the seeds as duty_pct_seeds_min and
duty_pct_seeds_max.

=============================  =======  =======  =======
Figure                         tt       ss       ff
=============================  =======  =======  =======
CLK_OUT duty, nominal (%)      51.05    50.89    51.27
Least over 10 seeds (%)        48.97    48.29    49.12
Greatest over 10 seeds (%)     51.67    51.77    51.70
=============================  =======  =======  =======

These come from the same runs as the table above. The tt run under
``signoff sim`` gave the same figures. The kit's BSIM-CMG model takes delvtrand
as an instance parameter and rejects an unknown one. At Vgs = 0.35 V and
Vds = 0.7 V a one-fin nmos_lvt draws 6.6 uA nominal, 11.1 uA with delvtrand =
+50 mV and 3.1 uA with -50 mV, so a positive value lowers the threshold. With
the sigma set to zero the seed run gives 51.06 % at tt, and with five times the
sigma seeds 1 to 3 spread from 39.6 % to 51.9 %.

Notes
-----

* A glitch is a runt (an excursion from the lower or upper quarter of the supply
  that returns without reaching the other) or a high or low phase more than 10 %
  shorter than its median. A window of EN low in which the clock did not stop also
  counts as one.
* A first version used a true single-phase clock flop. At ss, EN falling at the
  sampling edge left its dynamic nodes at an intermediate level, and one high
  phase of CLK_OUT came out 10 % short. That flop has no regeneration, so we
  replaced it with the static flop.
* The ring's operating point does not converge at ff (-40 C), so the bench starts
  the transient from alternating node voltages. With only a wire load on the dummy
  inverter outputs, the ff run also stopped on a too small timestep. The dummies
  now drive 1 fF, about the load on the buffer's own first-stage output.
