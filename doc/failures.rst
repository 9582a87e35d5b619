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
