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

Start-up and tracking logic
---------------------------

- **A carry step ran the band stepper away.** The table fill took a measured spacing below zero as 0 and copied the outermost measured pair into every entry beyond it, so with a coarse bit 1.1 steps fast a supply step stepped the coarse code by 36 bands. The fill now takes the mean of the measured spacings beyond the measured bands and holds every entry, measured, filled or learned, at half that mean or more.
- **A learn could not replace an entry far from it.** The learn refused a spacing outside half to twice the entry, which also kept a zero entry for good. The floor at half the mean keeps the integral path's drift out of the table instead, and a learn now replaces any entry.
- **An Nr write during start-up failed the calibration for good.** The new Nr reached the band search or the preset halfway. A write outside track now restarts the sequence on the new Nr.
- **Writes on consecutive edges were fed forward twice.** The feed-forward took the change from the Nr of the reference phase, which a second write reached before the first had moved it. It now takes the change from the Nr already fed, held in its own register.
- **A large Nr hop lost its feed-forward at the integral clamp.** A write that four band steps cannot absorb now starts a calibration with EN low, and no loss of lock is counted.
- **An Nr walk kept the calibration's gain.** The ring's gain per fine code goes as f^2, so a walk from 19.2 to 12.8 left the loop gain at 0.44. G is now rescaled by ``(Nr_cal / Nr)^2`` after every fed write.
- **Supply ramps of 200 to 500 ns lost lock.** The aid acts only on changes above 0.15 UI a cycle, and the type-II loop's error under a frequency ramp reached 12.2 UI at ff and Nr 19.2 over 200 ns in the model. A boost of the integral gain above 1.5 UI of phase error brings the worst ramp under 4 UI.
- **A REACH write mixed two reaches in one calibration** and ran the entry counter past the table. The reach is copied when the band search starts.

Output buffer
-------------

- **The first enable flop glitched at ss.** A TSPC flop has only dynamic nodes, so an intermediate level after EN fell at the sampling edge persisted and one CLK_OUT high phase came out 10 % short. A static master-slave flop with clocked feedback replaced it.
- **Weak keepers could not be overwritten.** Unclocked keepers made weak with a long channel still won against the pass gate. Clocked feedback removed the fight.

TDC
---

- **An nmos-input sampler stalled on the interpolated edges.** Neighbouring ring nodes cross near a rail (about 0.13 V and 0.55 V), where an nmos pair carries almost no current. The samplers use slvt pmos inputs and two small bypass devices so that the latch always finishes.
- **Kickback moved the mid-rail reference** and skewed rising against falling ring edges by 11 ps. A 10 fF capacitor on VM brought that to 4.4 ps.
- **The mid-rail reference could not follow the ring.** The dco's edges are uneven at mid-rail (P0 is high for 0.53 of a period at tt), and the level where the ring edges are evenly spaced is 0.41, 0.37 and 0.45 V at tt, ss and ff. A self-biased inverter moves only about 25 mV over the corners. VM is now set by five small OTAs, one per ring node, that hold VM where the nodes are high half the time.
- **Wider input pairs pulled the ring.** Input pairs of 8 fins would cut the samplers' offset, but their kickback moved the ring by about 3 ps at every REF edge. The pairs stay at 2 fins, so the mismatch row is not met yet.
- **Scaled dummies overcorrected the load.** With 8-fin input pairs and 4-fin rvt dummies the ring ran 0.55 to 0.60 % slower with REF_B high at every corner. Dummies of 2 and 3 fins, and a mixed rvt and sram pair, each balanced one corner only. The product keeps the 2-fin pairs.
- **An 8-fin seed still read 3.78 ps.** The 2-fin latch and load pairs behind the larger inputs keep part of the offset (about 19 mV in seed 2 at tt).
- **The tdc bench's seed search left 12 to 14 ps brackets** and printed its figure from their middles. It started every seed from the nominal edges with a 0.012 UI span and three rounds, while the edges moved by about 1.9 ps sigma. A seed now starts from +-0.04 UI and bisects for up to eight rounds until every edge is bracketed to 0.5 ps, and a seed that does not get there fails the bench.
- **REF pulled the ring by 10 ps at ss.** The samplers' pmos inputs have a channel while REF_B is low and the nmos inputs while it is high, so the ring ran 0.49 % faster over each high half of REF (model bench at ss: pull_rising_ps 10.1, spur -32.8 dBc). The ring's phase advance ramped from the rising REF edge to the falling one, so this was a load change and not a kick. A 1-fin rvt nmos on each input, drain and source on TAIL, evens the load (model bench at ss, build/dev run: pull_rising_ps 1.39, spur -49.2 dBc).
- **The crossing samplers decide 4 to 6 ps late.** A lean (VDD on the crossing samplers' bypass gate, NBYN at 25 nm) balances the two crossings against each other but does not remove their common lateness against the ring edges. Two-inverter clock buffers, one for each group of five samplers, now clock the crossing group 5.6 ps after the threshold group at tt (7.2 at ss, 4.6 at ff). A buffer on the crossing group alone could not be made shorter than 11 ps at tt, because of REF_B's own edge, and it overshot: the crossing edges then came 3 ps early, and the ring edges scattered over 5.4 ps.
- **Sampler memory between REF edges.** Without a precharge of the StrongARM's source nodes, an edge moved by up to 1.8 ps between REF edges one and three DCO periods apart. Two 1-fin pmos now precharge SP and SN.
- **Edge measurement across a REF kick.** Phase measured across a REF edge put every later edge up to 3 ps off. The phase is now carried from an edge of P0 at least 10 ps before REF_B.
- **The phase taken from the nearest ring node hid the ring's mismatch.** It assumed the five rising edges 0.2 UI apart, so a threshold sampler on P(i) was timed from the node it samples, and a node moved by mismatch moved its own reference with it. The phase is now carried from P0's rising and falling edges only, with the period and P0's high fraction from the quiet ring of the timing run.
- **The ring's rising edges sample 3 ps early at ff.** With the phase carried from P0 and the analog top's loads on P0, the nominal search puts the threshold samplers' rising-edge decisions 2.7 to 3.4 ps early against the falling ones at ff, so the ten ring phases read 3.40 ps with no mismatch (0.71 at tt). The servo's fixed input ratio sets one offset of VM for every corner. Not fixed: the fourth design's duty-set servo, with one mirror ratio, split them by 5.7 ps at ss and -4.0 ps at ff, and the row stays on signoff/pending.
- **The seeds' P0 load was a 2-fin copy** of the buffer inputs, where the product has the ckv_buffer's 3-fin pull-down and the counter behind it. The edge runs now place the analog top's ckv_buffer, counter, counter samplers and out_buffer, which costs about half as much again a run at tt.
- **Seed brackets at ff stayed up to 1.02 ps wide after eight rounds.** With a seed's round in one deck of 20 REF edges, the REF edges in the deck's last five slots missed their targets by 0.5 to 0.9 ps at ff (about 0.1 ps at tt), so the bisection could not close. A seed's round is now split into decks of at most ten REF edges. Split in two, slot n of each deck was still placed from the other deck's run, whose REF edges sit at other ring phases and kick the ring differently, and missed by up to 1 ps. Each deck now keeps its own REF record.
- **Mismatch seeds ran on the wrong band.** A seed took the default band instead of the nominal run's, so the dco ran 2 % off. A seed now starts its own band search at the nominal run's band, because mismatch on the ring moves its period too.
- **Edge search runs stopped at 1.46 ns at ff** on "timestep too small" at P1, in trap and in gear, so every run fell back to a 1 ps step. ngspice's default charge tolerance (10 fC) is far above the charge of fF nodes, so only the largest step limits the step, and it can land in the middle of REF_B's edge while all ten sampler tails discharge. A run that stops was repeated with chgtol 1e-17, which shortens every step of the run and about doubles its cost. It is now repeated with step breakpoints every 5 ps from 10 ps before to 50 ps after each REF_B crossing, which hold the step below 2 ps only there, and the rest of that measurement starts with them. Breakpoints over 20 to 48 ps after the ramp were not enough, because plain ff runs stopped anywhere from 36 to 54 ps after it, until the sampler outputs settled. KLU, rshunt, cshunt, itl4 and xmu did not help, and trtol 1 or chgtol 1e-16 only moved the stop later.
- **Band 71 at ff stopped about 89 ps into the plain start-up** of the edge search. The breakpoints also cover 40 to 160 ps of every start-up.
- **The ten timing REF edges sat on one phase at ff.** At 1.105 periods apart, the ff period (0.43 % longer than the guess) put all ten within 0.004 UI of one phase, so the first aperture was 2 ps off and the loop bench's three rounds left five edges with 10 ps brackets. They are now 1.11 periods apart, which leaves no gap wider than 0.013 UI at any corner.
- **A largest step of a thirtieth of a period (9.3 ps)** stopped the tt start-up of the edge search after 1.5 CPU seconds, so it stays at a sixtieth.
- **With junctions the TDC decided 35 ps after REF_B at ss.** Every edge of the model bench's search sat 0.07 to 0.13 UI early (edge 12 at -0.126 UI), past the model's check of 1/8 UI, and the loop bench stopped at ss. The clock buffers took 17 ps of it and the StrongARM's integration the rest. The sampler bench still subtracted the 23.1 ps measured before the junctions, so it printed a switch margin of 0.027 UI at ss where the true delay gave about -0.004 UI over the seeds. The threshold group's first stage grew from 6 to 32 fins, the crossing group's from 3 to 7, and the sampler tails from 4 to 8 fins, which brings the aperture to 15.7, 25.6 and 10.1 ps at tt, ss and ff (edge searches outside CI on commit 0e726fe, schematic). The sampler bench's table of delays now holds these figures.
- **First-round REF edges landed up to 15 ps off**, because the REF_B delay and the ring's kick at each REF edge were guessed. The timing run now ends with ten REF edges that measure both, and the aperture, which moved by 9 to 16 ps with the group clock buffers.
- **Isolating inverters turned the VM servo into a charge pump.** The isolated nodes swing rail to rail in a few ps, so each OTA pushes or pulls its whole tail current and VM settles where the charges balance, not where the node is high half the time. With a balanced 10-fin inverter and 24-fin mirrors the node was high for 0.443 of the period at VM, and the ring edges split by 23 ps between rising and falling (fourth design, edge search at tt outside the benches). A skewed inverter and a mirror output smaller than its diode set the servo's duty instead, but one ratio could not centre tt, ss and ff together (TDC design note, What is not met).
- **The isolating inverters took the spur fault's mechanism away.** The planted fault of the sampler input pairs pulls the ring through the samplers' load step, which the inverters keep off the ring, so with them it moved spur only to -45.2 dBc at tt. The fourth design was not taken, and the fault stays as it is with the product's tdc.
- **A whole seed search on the nominal start left 0.5 to 1 ps brackets at ff.** With one deck of 20 REF edges a round, the last slots landed 0.5 to 0.9 ps off target, and decks that took their slot records from another deck missed by up to 1 ps. The reworked bench splits a round into decks of at most ten REF edges, each placed from its own history, and allows ten rounds.

DCO
---

- **A short varactor gave too little range.** In ASAP7 the off-state (fringe and overlap) capacitance of a 20 nm device is about half of its gate capacitance, so the load only swings by two to one. The coarse varactors use a 140 nm channel, which gives the 3.8 to 1 band range.
- **A series-switch load was dropped on paper.** Its floating mid node carries a wire load in series with the load, which breaks the binary weights at the major carries.
- **The operating point was singular at the varactors' internal nodes.** The dco bench sets all five ring nodes (P4 at mid-rail) and skips the operating-point iteration (``noopiter``).
- **"Timestep too small" at ff on the start-up edge** with a 6.7 ps maximum step. The step is capped at 4 ps.
- **reach_low read fine code 48 of every band** instead of the slowest one. The figure was fixed and a test holds it.
- **A code changed inside a running ring settled slowly** (a coarse step over a lap, a fine step most of a lap). Each code in a batched dco run has its own transient, set by ``alter`` between runs.
- **Codes with FC[6] set still run 100 to 540 ppm slow after 1.5 laps at ff,** which moved the ff overlap from 60.7 to 58.8 %. With 2.5 laps the worst ff pair reads 60.6 % again, at a third more CPU time. The bench keeps 1.5 laps and the figure stays far inside its limit.
- **The ff overlap read 1.2 % low.** On a 4 ps step the lap period of a 3.4 GHz band wobbles by about 200 ppm with the time grid's phase, half a fine code. The dco bench runs codes in range on a 3 ps step (about 40 ppm).
- **The dco bench's operating point failed with the analog top on the ring.** The TSPC flops leave nodes floating and the tdc's dummy devices have drain and source on one node, and with gmin stepping, source stepping or both the first or a later code failed. A start from ``uic`` ran 7 % fast over the first lap. A warm-up run from ``uic`` now gives the state of every load node where the ring passes its ``.ic`` pattern, and every code's operating point holds the loads there.

- **INVx1 drivers bounced the four-times banks.** With the ring and banks four times larger and the drivers left at INVx1, the varactors' RF current moved their lines, and the band spacing at ss read 25.6 codes against 22.0 with INVx4 drivers (dco bench at ss, outside CI). The drivers are INVx4.
- **The kit's extracted INVx4 cost 2.5 times the CPU of a dco run.** Its netlist draws each finger with its own parasitic network. The drivers are copied from the kit's schematic netlist instead, two devices each, and the dco bench went back to the cost of the INVx1 drivers.
- **CI still ran the extracted INVx4.** The Makefile built the schematic copy, and the standalone benches used it, but the sign-off configuration named INVx4_ASAP7_75t_R with no netlist of its own, so sign-off gave every dco deck the kit's extracted cell. The model bench took 20.5 CPU minutes at tt in the clean-clone CI run of d2b2d49 and 6.1 under ``signoff sim`` once the configuration named the built netlist (06a1613). The 20 to 22 minutes had been put down to the load of the CI run, which a run alone beside eight busy cores does not bear out (6.2 against 5.5 idle). The figures of the d2b2d49 run come from the extracted drivers.

Junctions
---------

- **No drain or source junction was simulated.** The kit's BSIM-CMG cards give no junction geometry and the model's instance defaults are zero, so every FinFET ran without its junction capacitance (a 4-fin drain at 0.7 V read 0.045 fF). One rule now gives every device its areas and perimeters from the kit's 27 nm fin pitch and 54 nm gate pitch (spice/junctions.spice), and the same 4-fin drain reads 0.166 fF. At ss the top band fell from 5.83 to 5.25 GHz.

Counter and samplers
--------------------

- **Bit 1 toggled on every edge.** Charge left on the internal pull-up node reached X while the clock was high. The clock device was moved next to X.
- **The counter settled in 0.148 UI at ss.** Stages 2 and 3 and the output inverter were widened and the stage-1 inputs cut to one fin, so Q carries less load. It now settles in 0.092 UI.
- **The CN flop took 0.103 UI at ss.** The REF sampler now reads the CN flop's internal node, and the inverter moved behind the REF sampler (0.063 UI).
- **The extra clock load pushed the CKV lag over 0.12 UI.** The precharge and CN clock devices were cut to one fin and the buffer's output stage set to 14 fins.
- **ngspice would not solve the starting point** with the TSPC nodes floating, because the kit's models add no minimum conductance. Timing runs start from ``uic``, and the sweeps add 10 GOhm from every node to ground with source stepping only.
- **Transients stopped on "timestep too small" at the end of a P0 edge at ff.** Neither gear integration nor the tolerance options helped. The sampler bench holds the maximum step to 2 ps and reruns a position that still stops at 1 ps.
- **Sampler restarts read the wrong node voltages.** The sweep positions restart from one shared run's saved state, and the ``.ic`` values were first shifted by one column (the time column), which gave wrong counts. The columns were fixed and the restarts checked against the earlier runs from time zero.
- **Sweep restarts stopped on "timestep too small" at P0 with a 4 ps largest step**, even at tt, in trap, in gear at 3 ps and with xmu 0.3 or 0.4. The step stays at 2 ps.
- **A seed's shared run failed at the ss_cold crossing** (ss, 0.665 V, -40 C, cap_scale 1.15, seed 4, 3.2 GHz). Source stepping met a singular matrix at a REF flop's QB on its way and then completed, and the run finished, but the bench read the warning as a failed run. A singular matrix inside a source or gmin stepping that completes is no longer read as a failure.
- **A restart cannot skip its operating point.** ngspice's .ic refuses the OSDI devices' internal nodes, so each restart keeps the operating point of its shared state.
- **A REF flop stayed between levels with the wire loads doubled.** At ss and 4.8 GHz the REF flop of CR bit 0 charged X through two 1-fin pmos in series for about 20 ps, REF_B cut it off near 0.5 V, and CR bit 0 was unresolved at the end of the window where the logic read CR. The flop's stage 1 pull-up, Y discharge and QB pull-up went to 2 fins.
- **The CKV lag left its budget with the wire loads doubled** (0.127 UI at ss and 4.8 GHz). The 2-fin first stage of ckv_buffer drove 28 fins of output gates. The output stage went to 10 p and 8 n fins, and the CN flop's Y pull-up data device and QB pull-down to 5 fins for the slower falling CKV. This replaces the 14-fin output stage of the entry above.
- **The CKV lag over the mismatch seeds still left its budget with the wire loads doubled** (0.1210 UI at ss and 4.8 GHz after the mend above). The 2-fin pull-down of the buffer's first stage, which sets the rising CKV, drove the 18 fins of the output stage. It went to 3 fins, and the dco's copies of it on the other ring nodes with it, which took the nominal lag at ss doubled from 0.1176 to 0.0994 UI and at ff and 3.2 GHz (the lower bound) from 0.0537 to 0.0439 UI (sampler timing runs outside CI).

Loop logic
----------

- **The switch points did not allow for the tdc's decision delay.** The tdc decides 8 to 23 ps after REF_B's crossing, so in the product every code switch comes that much earlier in REF than in the sampler bench, and cr_settle at ss and 4.8 GHz came to -0.0003 UI (-0.012 UI in the worst mismatch seed). Both switches moved one code later (CR for codes 9 to 18, CN for code 19), and the sampler bench prints every margin with the delay taken off.
- **Band steps lost codes at the integral clamp.** The frequency aid's largest correction (about 135 fine codes at Nr = 12.8) ran the integral path into its clamp in the middle of a chain of band steps. The integral path is now signed with a range of +/-128 fine codes, and the steps beyond four a cycle are taken in the next cycle.
- **The frequency aid fired back at Nr = 19.2** on the PI loop's own pull-in after a 35 mV step (+0.15 UI after -0.95 UI). After it fires, the aid may not fire the other way for 15 cycles.
- **Loss of lock counted every cycle above 8 UI** while unlocked (23 events for one slip). The count now rises only when lock was set.
- **A band-table learn recorded a drift.** In the model bench's lock-hold case of the whole 165 K range followed by +35 mV at Nr = 14 + 2/5, the ramp holds phi_e near -0.06 UI, above the lock threshold, so the last band step's learn completed only after the ramp, when the integral path had drifted 17 codes. It wrote 4.5 fine codes (6.3 at ss) into the table's last entry in place of about 22, and at the supply step the aid's band steps fell short and phi_e passed 8 UI at ss. A learn must now settle within four 16-cycle blocks, on a block that passes the lock test or whose phi_e sum has stopped moving, or it is dropped, and no learned spacing is taken below half the mean measured at start-up. A logic bench case holds the slip.
- **The aid's path and the TDC decode were too slow for 250 MHz.** A synthesis outside the flow put the worst path at 13.1 ns at SS. The nearest-pattern decode became a table built at elaboration, terms that do not depend on the cycle's sample are registered a cycle ahead, the filter product stays in carry-save form, and the band-step outcomes are summed in parallel, which gives 8.63 ns unsized. Timing is still open.
- **A serial chain of band steps gave a 515-cell path, and seven multipliers 46,000 cells.** The steps are worked out in parallel, and one multiplier is shared.

Noise and spur model
--------------------

- **.noise of the whole analog top had no operating point** with the ring nodes held. The first iteration meets a singular matrix at the varactors' internal nodes, gmin stepping failed after about 15 s a point, and the noise deck ran only the stage that drives P0. Without the counter and its samplers, which sit on no ring node, gmin stepping completes in about 2 s a point, but it failed at 2 of 40 points at ff after about 130 s each, and source stepping alone ran for 37 CPU minutes at ff without finding the first point. Each point now takes its operating point from a 1 ns transient of the held circuit (``optran``), about 1 s a point at every corner, and runs again with stepping if that fails.
- **The DCO estimate left out a noise path and most devices on the ring nodes.** The kit inverters that drive the coarse and fine lines put 5.8 nV/√Hz (line held low) and 6.6 nV/√Hz (line held high) of thermal noise on their lines at tt, and a coarse line held low tunes the ring by 3.5 GHz/V (FC[5] at tt) to 6.2 GHz/V (FC[6] at ff). That frequency modulation is invisible to a frozen ``.noise`` point, which sees a varactor only as a capacitance, and it reads -95.9, -97.8 and -94.2 dBc/Hz at 1 MHz at tt, ss and ff, 0.5, 0.2 and 1.4 dB on the total (model bench at each corner on commit 1cf8f98, outside CI). The frozen deck also held only the stage that drives P0, so the varactors, the line drivers, the tdc and servo inputs, the buffer inputs and the wire load added capacitance but no noise. The estimate beat the commonly cited ring limit of 7.33 kT/P by 1.0 to 1.5 dB (design review, R4-6). The model bench now measures each driver group's tuning gain in a transient of the ring by moving the group's own rail by 5 mV, takes each line's noise from ``.noise`` of the dco with its ring nodes held, and adds the frequency-modulation term. The frozen deck is now the analog top with every device on P0. With both in, the estimate sits 0.8 and 1.3 dB beyond the line at tt and ss and 0.8 dB above it at ff (Loop model, Noise paths and figure of merit).
- **ISF kicks landed in pairs on the same phase** when the ring ran 0.4 % off its guessed period with kicks 1.15 periods apart. The kicks are now 1.382 periods apart (the golden ratio), which spreads them evenly.
- **The model bench found no dco under signoff.** Its noise run expanded the cells' include lines only when the netlist text held no subckt, and signoff's netlist carries the kit inverter inline beside the includes, so the dco's ring stage was never read. The include lines are now always expanded. The bench had run only on its own before, never under signoff.
- **Jitter read 5.60 ps at tt on the first tdc,** whose interpolated edges sat in pairs (R3-1). The redesigned tdc gives 4.47 ps.
- **The ISF from 12 kicks depended on which phases the kicks hit.** At tt the first 12 kicks of a 20-kick run gave Γ_dc -0.0022 rad/fC and L(10 kHz) -44.8 dBc/Hz, the last 12 gave -0.0047 and -43.2. The kicked run now has 20 kicks, fitted with six harmonics.
- **The ff reference ring period ripples by about ±30 fs** every 6.9 cycles, as the 2.78 ps largest step beats against the period. The reference run now stops with the pulled run and its crossings are continued by a line through them, which is off by up to 95 fs at ff (4 fs at tt). A crossing more than 0.1 ps off the line fails the run. At ff this moves L(10 kHz) by 0.23 dB and Γ_rms by 0.4 % against a reference run over the whole kicked run.
- **Ring runs with a 5.6 ps largest step stopped at tt** on a singular matrix at the dco varactor nodes, in trap and gear, so the 3 ps cap stays.
- **The hold cases left the temperature range.** They were centred on the corner's temperature, so the ss cases warmed to 207.5 °C and the ff cases cooled to -122.5 °C, past the -40 and 125 °C runs that measure the law's temperature coefficient. The doubled-load run lost lock at ss, Nr = 19.2, at the hot end that the specification never reaches. The cases now run from the corner's temperature to the ends of -40 to 125 °C.

Closed loop on transistors
--------------------------

- **The whole loop stopped on "timestep too small" with a 5.5 ps maximum step** (1/50 of a DCO period), a few nanoseconds into the run. The DCO alone runs at that step. With the TSPC counter on the ring it stops at 4 ps and runs at 3 ps, so the loop bench holds the step to 3 ps.
- **Why the TSPC stages cap the step (R3-10).** The clocked TSPC stages stop ngspice on "timestep too small" with Newton never converging, even at 1e-23 s steps. Three FinFETs reproduce it: the TSPC Y stage, a clocked pmos precharge over an nmos stack with the clocked device at the bottom, stops at a 10 ps step and runs at 7, 5 and 3 ps. It runs at 10 ps when the clocked device is at the top of the stack, when the precharge is a resistor, with 1.5 fF on the stack node, with 5 fF on the clock node, or with the upper gate at 0.5 V. The ckv_buffer alone runs at 20 ps, with the counter it stops at 5 ps, and counter plus samplers stop even at 3 ps after 5.2 ns, while the counter driven straight from 50 ohm runs at 5 ps. Nothing of the following helped: gear integration, reltol 1e-4 or 1e-2, abstol 1e-10 with vntol 1e-4, vntol 1e-3 with reltol 1e-2, gmin 1e-9, rshunt 1e9, itl4 200 or 1000, trtol 1, xmu 0.4. chgtol 1e-16 let the counter alone run at 5 ps, but not with the samplers. Copies of the counter and sampler netlists with 1.5 fF more on the stack nodes M2 and M3 ran at 3 and 5 ps but still stopped at 10 ps, and with 3 fF they stopped at 7 and 10 ps. The cause is the stack node of the clocked stages, which has no capacitance of its own in the schematic. The cells are unchanged: the extra capacitance slows the flops and has not been tried in the whole loop, so `make lock` still runs at 3 ps.
- **The settling run stopped on "timestep too small"** at 10 and 20 ps with the ckv_buffer on transistors. The ckv_buffer is behavioural in the settling run, fitted from the counter run at the corner.
- **The behavioural DCO's port PHASE merged with its internal node phase,** because ngspice names are case-insensitive, which left the matrix singular. The port is RING_PHASE.
- **The counter fit run stopped on "timestep too small" at 2 ps at ff.** It retries at 1 ps and then 0.5 ps.
- **A coincident pair of TDC edges threw away the whole edge measurement.** At ff the first tdc put edges 3 and 4, and 7 and 8, on the same place, and the spacing check raised inside the measurement.
- **The preset from the dco bench was 53 MHz off in the loop.** The dco bench then loaded each ring node with a kit inverter input as a stand-in for the tdc, which loads it less. The loop bench now measures the gain and the preset on the whole analog top with static codes and a running REF, and moves one band when the preset falls outside fine codes 8 to 56.

Continuous integration
----------------------

- **The ff transistor cycles slowed by a factor of four after the counter path was resized.** With the new ckv_buffer output stage, REF flops and CN flops, the loop bench's ten transistor cycles at ff took about 94,000 time points and 57 CPU minutes with the doubled load, against about 16,800 points and 13 CPU minutes at tt and ss. The plain 3 ps run stopped on "timestep too small" 3.25 ns in (3.54 ns after the CKV buffer change below, and after five REF cycles with the doubled load), each time in the step where a CN flop's QB fell through its 5-fin pull-down, and the run was then repeated with the tight charge tolerance. A 1 TOhm or 10 GOhm shunt on every node, gear integration, itl4 100, abstol 1e-14 with vntol 1e-7 and chgtol 1e-15 each stopped it again, on a collapsed step or a singular matrix, between 3.5 and 32 ns, while a 2 ps step ran the ten cycles in 25,354 time points, with or without the 1 TOhm shunt (runs outside CI at ff with the normal load and the operating point found before the buffer change). A collapsed run is now repeated at 2 ps before the tight tolerance. In the clean-clone CI run of commit 863cf47 the plain run stopped in the first REF cycle and the 2 ps run took 25,342 time points, and the ff transistor cycles 13.6 CPU minutes in all. That CI run took 39.9 minutes.
- **The first clean-clone run timed out the dco and sampler benches.** They run niced beside the typical loop, which holds one core for about 80 minutes, and with every corner's workers at once they did not finish inside their 15- and 20-minute limits. The limits are now 45 and 60 minutes, still well inside the loop's own span.
- **The dco bench raised on the planted half-weight coarse bit at ss.** The folded band law put in-range bands far from the bisection's prediction, and the search that grew one band per round gave up. It now widens by doubling steps up to the whole coarse code, so a broken band law is reported by its figures rather than by a crash.
- **A planted fault could catch nothing.** The circuit fault for the spur row ran against a row that failed at ss without it, so signoff refused it. The row is met now that the ring sees the same load in both halves of REF, and the fault moves it to -22.4 dBc at tt.
- **The loop bench stopped at ff in its context run** on a collapsed time step at the REF edge (REF_IN, 7.5 ps after the ramp), after the tdc's clock buffers sharpened the edges that REF_B drives. It was repeated with a charge tolerance of 1e-17 C, but that tolerance moved the context period by 0.064 % against the dco runs that it is compared with, so the extra period read 0.427 ps instead of 0.605 ps and the ff preset moved by 1.7 fine codes. The run is now repeated with breakpoints every 2 ps over 80 ps from the REF edge, and with the tight tolerance only if it still stops. Breakpoints are not in the first run, because they move the tt period by 0.011 ps and the preset by 0.09 fine codes.
- **The clean-clone CI took 60.4 minutes** on this machine, against 60: 33 minutes of bench runs, where the loop at ff waits for a slot behind the sampler bench's three corners (23 minutes each), and 26 minutes of faults, where the spur fault reruns the model bench and its TDC edge search at ff needs the tight tolerance in every run. The edge search and the loop's context run now repeat a collapsed run with step breakpoints instead of the tight tolerance, which brought the next clean-clone CI to 57.9 minutes (32 minutes of bench runs, 24 of faults). The loop at ff still starts about 11 minutes in and takes about 20, and the spur fault's model bench at ff about 24, so the margin is small.

Logic flow
----------

- **The TDC decode table stopped synthesis.** Yosys turns the 1024-entry table of 5-bit codes into a ROM of 5120 bits, over the flow's 4096-bit limit for memories. The ROM maps to gates, so the limit is raised to 8192.
- **ABC stalled on the Kogge-Stone adder map.** With the flow's default map of carry lookahead units, the fast ABC pass inside Yosys's synth ran for over 6 CPU minutes on one call and was stopped. The map is left out (``SYNTH_OPERATIONS_ARGS = -booth``), and synthesis takes about 4 minutes.
- **Full-adder cells chained into ripple carries.** With the flow's adder map on the kit's full-adder cells, the worst path (from the tdc samples to the fine code) ran through three carry chains of 25 to 40 full adders each. At the slow corner the synthesised netlist missed timing by 4.32 ns with RVT cells and by 1.26 ns with SLVT cells. Without the map, ABC builds the adders itself: -0.50 ns with RVT and +0.45 ns with SLVT before placement, so the flow uses SLVT cells and no adder map.
- **A constraint meant for the register bus caught an output.** ``get_ports reg_*`` took ``reg_rdata_o`` as an input with a delay. The register bus inputs are now named one by one.
- **A second detailed route would not fit beside the first.** The detailed router took 13 to 15 GB for the logic, so the power bench, which runs its own flow beside the flow bench, stops after global routing and estimates the wires from the global routes.
