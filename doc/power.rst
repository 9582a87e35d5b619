Power
=====

The power row adds the analog blocks on transistors and the logic from its stock flow, both
at the typical corner with the loop locked at Nr = 14 + 2/5 (3.6 GHz). ``benches/power.py``
makes both parts in one run.

Analog blocks
-------------

The bench finds the band and fine code of 3.6 GHz at the corner as the loop bench does (dco
runs of the bands near the target, then the ring in its loop context), and runs the analog
top at those codes with REF running through its 50 Ohm source and EN high, so CLK_OUT drives
its 50 fF root. Each block has a supply of its own, and the charge each one draws is taken
over two whole REF cycles after the first. The fine code is the preset rounded to a whole
code (one code moves the ring by about 1.5 MHz at typical), and the bench fails when the ring
is more than 1 % away from 3.6 GHz. The two cycles must agree within 5 %, which shows the run
has settled.

The fine code's sigma-delta toggles one control line at REF rate in lock. Its driver is one
kit inverter into the line, which the static codes of this run leave out.

Logic
-----

The logic's part comes from the stock flow's own design after global routing, with the wires
estimated from the global routes. The power bench runs the flow to that point beside the flow
bench, because a second detailed route would need another 13 GB. The switching activity comes
from a lock run, not a default toggle rate:

- The RTL harness of the logic bench locks from reset at Nr = 14 + 2/5 against the model's
  DCO on the typical band law, for 700 REF cycles. Its inputs are kept for every cycle.
- Icarus runs the flow's netlist on those inputs (the kit's cell models, with flip-flops that
  update on the clock edge, so the clock tree's buffers cannot race the data). Its outputs
  must equal the RTL's in every cycle, or the bench fails.
- The last 256 cycles, all in lock, are dumped to a VCD, and OpenROAD reads it onto the routed
  design at the kit's typical libraries of the flow's cells and reports the power.

With OpenROAD's default activity in place of the VCD, the design after global routing read
287 mW, almost all of it in the combinational cells (one run outside CI, on the design of an
earlier setting with ABC's speed script), so the activity of a real run is what makes the
figure.

Results
-------

Power bench at tt in the clean-clone CI run of commit 8509f11:

================= =========
Part              mW
================= =========
dco               0.151
ckv_buffer        0.011
tspc_counter      0.012
counter_sampler   0.009
tdc               0.075
ref_buffer        0.001
out_buffer        0.109
logic             4.720
Total             5.09
================= =========

- The ring ran at 3.5997 GHz (band 56, fine code 38), and the two REF cycles' charges agreed
  within 1.5 %.
- The routed logic equalled the RTL in all 700 cycles, and the VCD annotated all 140,051 pins
  of the design, with none left to a default activity.
- The logic's part is 2.69 mW internal, 1.51 mW switching and 0.52 mW leakage, from the
  kit's typical SLVT libraries. The start-up and tracking changes of that commit added
  0.15 mW to the 4.57 mW of the CI run of 0c03420.
- The bench took 25.7 minutes and 41.8 CPU minutes.

Against the 30 mW limit and the 20 mW stretch row the margin is wide. The logic takes 93 %
of the total, three times its plan, because only SLVT cells close its update in one REF cycle
at the slow corner.
