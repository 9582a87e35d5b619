Design failures
===============

Each failure met while building the first loop, with its cause and the fix that stands in the tree now.

Loop and co-simulation
----------------------

- **The loop ran away from lock.** Every fine code adds load to the ring, so a higher code lowers the frequency and the measured gain K_hat is negative. The first logic multiplied phi_e by an unsigned G, which closed the loop with positive feedback. The core now takes G = 1 / abs(K_hat) and subtracts the filter output, and the model does the same.
- **XSPICE read bus names as vectors.** After subcircuit expansion a net named ``T[9]`` lands inside an XSPICE bracket list and the bridge line no longer parses. The nets between the analog top and the logic carry no brackets (``T9``, ``FF63``).
- **vlnggen took the Verilator options as its own** and exits 0 when the build fails. The make rule puts ``--`` before ``vlnggen`` and checks the library and its port order itself.
- **ngspice's d_cosim glue builds 32-bit masks,** so a vector over 32 bits is corrupted. The wrapper splits its inputs into five vectors and its outputs into three.
- **ngspice aborted with a double free on the first $fopen.** The glue deletes Verilator's simulation context after setup, and file calls go through it. The wrapper sets the thread context again before the trace file is opened.
- **A library that fails to load leaves every output at 0, and ngspice still finishes.** Every bench that uses the logic fails on ``Cannot open`` or ``failed to load`` in the log.
- **The closed loop's operating point was singular at the varactor nodes.** A FinFET with drain, source and bulk on one node leaves its thermal node without a DC path. The loop and block benches start the transient with ``uic`` from set ring-node voltages.
- **The behavioural counter never counted.** ngspice node names are case-insensitive, so the internal ``q0`` and the port ``Q0`` were one net. The internal nets were renamed.

Output buffer
-------------

- **The first enable flop glitched at ss.** A TSPC flop has only dynamic nodes, so an intermediate level after EN fell at the sampling edge persisted and one CLK_OUT high phase came out 10 % short. A static master-slave flop with clocked feedback replaced it.
- **Weak keepers could not be overwritten.** Unclocked keepers made weak with a long channel still won against the pass gate. Clocked feedback removed the fight.

TDC
---

- **An nmos-input sampler stalled on the interpolated edges.** Neighbouring ring nodes cross near a rail (about 0.13 V and 0.55 V), where an nmos pair carries almost no current. The samplers use slvt pmos inputs and two small bypass devices so that the latch always finishes.
- **Kickback moved the mid-rail reference** and skewed rising against falling ring edges by 11 ps. A 10 fF capacitor on VM brought that to 4.4 ps.

DCO
---

- **A short varactor gave too little range.** In ASAP7 the off-state (fringe and overlap) capacitance of a 20 nm device is about half of its gate capacitance, so the load only swings by two to one. The coarse varactors use a 140 nm channel, which gives the 3.8 to 1 band range.
- **A series-switch load was dropped on paper.** Its floating mid node carries a wire load in series with the load, which breaks the binary weights at the major carries.
- **The operating point was singular at the varactors' internal nodes.** The dco bench sets all five ring nodes (P4 at mid-rail) and skips the operating-point iteration (``noopiter``).
- **"Timestep too small" at ff on the start-up edge** with a 6.7 ps maximum step. The step is capped at 4 ps.
- **reach_low read fine code 48 of every band** instead of the slowest one. The figure was fixed and a test holds it.

Counter and samplers
--------------------

- **Bit 1 toggled on every edge.** Charge left on the internal pull-up node reached X while the clock was high. The clock device was moved next to X.
- **The counter settled in 0.148 UI at ss.** Stages 2 and 3 and the output inverter were widened and the stage-1 inputs cut to one fin, so Q carries less load. It now settles in 0.092 UI.
- **The CN flop took 0.103 UI at ss.** The REF sampler now reads the CN flop's internal node, and the inverter moved behind the REF sampler (0.063 UI).
- **The extra clock load pushed the CKV lag over 0.12 UI.** The precharge and CN clock devices were cut to one fin and the buffer's output stage set to 14 fins.
- **ngspice would not solve the starting point** with the TSPC nodes floating, because the kit's models add no minimum conductance. Timing runs start from ``uic``, and the sweeps add 10 GOhm from every node to ground with source stepping only.
- **Transients stopped on "timestep too small" at the end of a P0 edge at ff.** Neither gear integration nor the tolerance options helped. The sampler bench holds the maximum step to 2 ps and reruns a position that still stops at 1 ps.

Closed loop on transistors
--------------------------

- **The whole loop stopped on "timestep too small" with a 5.5 ps maximum step** (1/50 of a DCO period), a few nanoseconds into the run. The DCO alone runs at that step. With the TSPC counter on the ring it stops at 4 ps and runs at 3 ps, so the loop bench holds the step to 3 ps.
- **The preset from the dco bench was 53 MHz off in the loop.** The dco bench loads each ring node with a kit inverter input as a stand-in for the tdc, which loads it less. The loop bench now measures the gain and the preset on the whole analog top with static codes and a running REF, and moves one band when the preset falls outside fine codes 8 to 56.

Continuous integration
----------------------

- **The first clean-clone run timed out the dco and sampler benches.** They run niced beside the typical loop, which holds one core for about 80 minutes, and with every corner's workers at once they did not finish inside their 15- and 20-minute limits. The limits are now 45 and 60 minutes, still well inside the loop's own span.
- **The dco bench raised on the planted half-weight coarse bit at ss.** The folded band law put in-range bands far from the bisection's prediction, and the search that grew one band per round gave up. It now widens by doubling steps up to the whole coarse code, so a broken band law is reported by its figures rather than by a crash.
