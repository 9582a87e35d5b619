Loop model
==========

The loop model in ``mystic_tick.model`` has two parts, and ``mystic_tick.noise`` and ``mystic_tick.spur`` add the phase noise and the spurs on top of them. The linear part gives the z-domain transfer functions, the bandwidth and the peaking. The quantised part runs the loop one REF cycle at a time with the logic's own integer arithmetic, so its phase-error trace can be laid over a co-simulated trace cycle for cycle.

Linear loop
-----------

Every phase is in UI of the DCO period and every time index is a REF cycle. The DCO phase at REF edge n+1 is the phase at edge n plus the DCO cycles per REF cycle of the code that was applied between the two edges. The code computed from the sample at edge n is registered at edge n+1, so it first moves the phase sampled at edge n+2.

K is the change of DCO cycles per REF cycle for one fine code. Every fine code adds load to the ring, so K is negative. The logic holds G = 1/|K_hat| as an unsigned number and filters -phi_e with alpha = 2^-4 and rho = 2^-10. The open-loop gain is

.. math::

   L(z) = -K G \left(\alpha + \frac{\rho}{1 - z^{-1}}\right) \frac{z^{-2}}{1 - z^{-1}}

and the response from reference phase to DCO phase is H(z) = L/(1 + L). The phase error responds with 1/(1 + L). In the continuous-time limit, the loop has a natural frequency of sqrt(-K G rho) f_ref and a damping of alpha sqrt(-K G) / (2 sqrt(rho)), which is 1.0 at -K G = 1.

Results of the model at -K G = 1 and f_ref = 250 MHz (run: model):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Natural frequency
     - 1.24 MHz
   * - -3 dB bandwidth, one REF cycle of loop delay
     - 3.43 MHz
   * - Peaking, one REF cycle of loop delay
     - 1.33 dB
   * - -3 dB bandwidth and peaking without the delay
     - 3.20 MHz, 1.26 dB
   * - Least phase error after a 0.5 UI step
     - -0.072 UI at cycle 60
   * - First cycle from which every 16-cycle mean of abs(phi_e) stays below 0.05 UI
     - 102 (112 with the loop gain 10 % low)
   * - lock_error_ui, linear and quantised
     - 0.014 UI, 0.013 UI
   * - step_mismatch_pct against the linear loop, twice and half the gain
     - 44 %, 57 %

The continuous-time ζ = 1 loop gives 3.09 MHz. The register between the phase detector and the DCO adds phase lag near crossover, which raises the discrete bandwidth to 3.43 MHz. Both lie inside the 2 to 5 MHz row.

Quantised loop
--------------

``step_response`` follows the loop logic cycle for cycle and uses its integer formats:

- Phases are unsigned Q5.16 and wrap at 32 UI. Nr is truncated to Q5.16.
- The TDC code k gives xi = (k + 1/2)/20, rounded to Q0.16. C is CN + 1 for k below 9, CR for k from 9 to 18 and CN for k of 19.
- The first sample places phi_r at phi_v plus the phase step, so phi_e of cycle 0 equals the step.
- The integral path holds -G times the sum of phi_e in fine codes with 33 fractional bits, starts at the fine preset, and is clamped to 0 to 64 codes.
- OTW is the integral minus 2^6 times G phi_e on the same scale, truncated to Q6.8 and clamped to 0 to 64 - 2^-8.
- A first-order sigma-delta adds the carry of the 8 fractional bits, so the fine code runs from 0 to 64.

The DCO is given either by a linear law around the preset (n_preset cycles per REF cycle at the preset, K per code) or by a table of cycles per REF cycle for fine codes 0 to 64. The samplers are ideal: they resolve the DCO phase at the REF edge to Tv/20, and the counter words follow the count of P0 rising edges.

Figures
-------

``mystic_tick.figures`` reduces a phase-error trace, one value per REF cycle with cycle 0 the first sample after the step:

- ``lock_error_ui`` is the largest 16-cycle mean of abs(phi_e) over cycles 148 to 179 of a 180-cycle run. The 17 windows start at cycles 148 to 164.
- ``step_mismatch_pct`` is the r.m.s. difference of two traces over cycles 0 to 63, divided by the r.m.s. of the model's trace over the same cycles, in %. The design review's own cases read 40.7 % (twice the gain) and 54.9 % (half the gain).

A trace that is shorter than needed or holds a NaN raises an error.

Phase noise and jitter
----------------------

ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter and phase noise below are estimates from simulated sensitivities and device noise. No run shows random jitter by itself.

The DCO's phase noise follows the impulse sensitivity function (ISF) method of Hajimiri and Lee. ``mystic_tick.blocks`` runs the whole analog top (all leaf cells, 830 FinFETs) at the band and fine code that calibration reaches for Nr = 14 + 2/5, with REF held low through 50 Ω.

We tried the ring runs without the counter and the counter samplers (560 FinFETs), which cost 22 to 28 % less a time point. On the netlists built at 16:48 UTC (tt, band 57, fine code 28) they gave the same ring frequency (3.6095 GHz), the same Γ_dc and Γ_rms to four digits and a rising pull of 7.066 against 7.052 ps. On the netlists built at 22:37 UTC, with the tdc's own sampler clock buffers, the pulled run without them stopped at ff on "timestep too small" at the REF rising edge, while the whole top ran. Without the counter samplers REF_B carries less load and switches faster into the tdc's clock buffers, and that edge is what pulls the ring, so the ring runs keep the whole top with every block loaded by its next stage. A pulled run that stops on a collapsed time step is repeated alone with breakpoints every 2 ps over 80 ps after each REF edge (a PWL source that drives only its own resistor), which hold the step short there. Breakpoints are not in every pulled run, because they move the rising pull by 0.06 ps at tt. If a run still stops, all four are repeated with a charge tolerance of 1e-17 C, because that tolerance moves the ring period by about 0.1 % and the figures compare the runs with each other. The bench prints ring_runs_breakpoints and ring_runs_tight.

Γ and the device noise come from three transients and a set of ``.noise`` points (a fourth transient measures the control lines, below):

- The reference run has no stimulus and runs as long as the pulled run (3.7 ns). The kicked run adds 20 charge kicks of 1.6 fC (about 5 % of the node's charge swing, 0.4 fC on the 12-fin ring of the results below) into P0, 1.382 periods apart so that their phases spread evenly over the cycle (8.1 ns). The advance of every ring edge over the reference, averaged between kicks, gives the phase each kick leaves. Divided by the kick charge it is Γ(x)/q_max in rad per coulomb, so q_max never has to be estimated separately.
- Past its end the reference is continued: each node's crossings from the first kick on are fitted by a line, and a crossing more than 0.1 ps off it fails the run. The line holds the crossings within 3.4 fs at tt and 2.6 fs at ss. At ff the period ripples by about ±30 fs every 6.9 cycles (the 2.78 ps step beating against the period), and against a reference run over the whole kicked run the continuation moved L(10 kHz) by 0.23 dB and Γ_rms by 0.4 % (schematic ring runs outside signoff).
- ``noise.fourier_fit`` fits six harmonics to the 20 samples. Γ_dc and Γ_rms are the mean and the r.m.s. of the fit. With 12 kicks and four harmonics, as before, Γ_dc and L(10 kHz) depended on which phases the kicks hit (at tt Γ_dc -0.0022 rad/fC on the first 12 kicks of a 20-kick run and -0.0047 on the last 12). Γ_rms moved by 1.2, 1.0 and 1.8 % at tt, ss and ff from 12 to 20 kicks, L(1 MHz) by at most 0.21 dB and L(10 kHz) by up to 1.1 dB.
- The analog top is frozen at 40 points of the reference run's cycle, its five ring nodes held by sources at their voltages there, and ``.noise`` gives the current into P0 at each point. Every device with a terminal on P0 is in the deck, each with its own load behind it: the stage that drives P0 and the one that P0 drives, the coarse and fine varactors on P0 with their lines, line drivers and line wire loads, the tdc's three sampler inputs and servo input on P0, the ckv_buffer and out_buffer inputs, and P0's wire load. A device that drives another ring node sends its noise into that node's source, and P0's own copy of it is counted at P0. The counter and the counter samplers hang from CKV behind the ckv_buffer and are left out, which moved the current into P0 by less than 1e-5 (tt, band 57, fine code 28, 8 points, outside CI). With the ring held, the first operating-point iteration meets a singular matrix at the varactors' internal nodes. Each point therefore takes its operating point from a 1 ns transient of the held circuit in 10 ps steps (``optran``), at about 1 s a point, and a point where that fails runs again with gmin and then source stepping. Outside CI the transient's points matched stepped points within 0.1 % up to 10 GHz at tt, ss and ff, and a 5 ns transient within 1.5e-5. Gmin stepping took about 2 s a point and failed at 2 of 40 points at ff after about 130 s each, and source stepping alone ran for 37 CPU minutes at ff without finding the first point. The bench prints the retried points as noise_points_retried.
- ``noise.split_noise`` fits S(x, f) = F(x)/f + W(x) to each point up to 400 MHz. The loads' share of the current grows above that: against the driving stage alone, the whole top gave the same density within 0.1 % up to 316 MHz, 2.4 to 3.9 % more at 3.2 GHz and 4.8 to 8.1 % more at 10 GHz (tt, band 57, fine code 28, four bias points, outside CI). ``noise.harmonic_white`` therefore replaces W by a weighed density: W for the ISF's mean and the density at n f0 (less its 1/f part) for the ISF's harmonic n, weighed by the ISF's power in each harmonic. This gives W back for a white spectrum and the ISF's harmonic sum for one that is the same at every point, and it assumes that the two can be separated in between. The weighed density is 1.9 % (tt), 1.3 % (ss) and 1.5 % (ff) above W, that is 0.06 to 0.08 dB of L(f).
- With Γ in rad per coulomb, the one-sided phase spectrum of one node is S_φ(f) = [mean(Γ√F)²/f + mean(Γ²W)] / (2πf)², and every one of the five nodes adds the same. L(f) is half of it. The first term is the 1/f³ part and the second the 1/f² part. P0 carries the buffers' inputs where P1 to P4 carry the dco's dummy copies of them, and P0 carries as many fine varactors as its neighbours give or take one, so the nodes differ only by their fine loads.

Control lines
~~~~~~~~~~~~~

Every FC and FF bit drives its control line through a kit inverter inside the dco, whose cell the bench reads from the dco netlist (INVx4_ASAP7_75t_R now, from the kit's schematic netlist). The driver's channel noise moves its line, the line tunes the ring through its varactors, and so the ring is frequency modulated. A frozen ``.noise`` point sees a varactor only as a capacitance and misses this path. The bench measures it in three steps:

- Tuning gain. A fourth ring run, the tuned run, holds a copy of the dco (``dco_tuned``) in which every driver group has a rail of its own, its VSS pin for a group whose lines are low (input high, varactor on) and its VDD pin for one whose lines are high. From the first kick's time on, one group after another has its rail moved 5 mV towards mid-rail for 3.5 periods. A line through the advance over the reference over the last 2 periods of each window gives the frequency shift, and K = Δf / Δrail in Hz/V. Each coarse bit is a group of its own because the weights differ, and the fine lines form two groups, the lines held low and the lines held high. The rail step is what the driver's channel noise amounts to at low offsets: the line has no DC load, so the driver's noise acts as a voltage in series with its channel, as a move of its rail does. In the corner runs below the lines' mean voltage followed the rail step within 3 % in every window but one (FC[6] held low at ff, 0.94 of the step). The gain is fitted only after 1.5 periods, because the large FC[6] bank, held high, shifts the ring's phase for about that long after its rail moves (tt, band 57, outside CI).
- Line noise. The dco alone, its ring nodes held at two points of the cycle (phases 0 and 0.5) and its inputs at the code, gives the noise voltage on every line from ``.noise``, each line with its own load (its varactors, its wire load and the driver). Nothing outside the dco reaches a line while the ring nodes are held. The bench takes the mean of the two points, and the densities below 130 MHz differ between points by less than 0.3 %.
- FM term. The lines are uncorrelated, so S_f(f) = Σ K² S_v(f) over the groups, and L(f) = S_f / (2f²), which is added to the ISF's L(f) as a power. A group of several lines counts as one line with the group's gain at its lines' worst density. Lines of one group tune the ring the same way, so this bounds the sum of their squares, and for a coarse bit it is exact. The fine groups carry 0.1 to 0.9 % of the lines' S_f (lines_fine_share_pct).

A driver holds its line at a rail with no DC current through its channel, so ``.noise`` shows no flicker noise on the lines: the density is flat from 1 kHz, 5.80 nV/√Hz on a line held low and 6.60 nV/√Hz on one held high at tt (8.05 and 9.49 nV/√Hz at ss, 4.40 and 4.89 nV/√Hz at ff). The lines' term therefore falls as 1/f² at every offset, and the coarse bits that are set carry nearly all of it.

The loop's jitter is the sum of two parts, integrated from 10 kHz to 100 MHz at 3.6 GHz:

- The quantised loop: ``plant.simulate`` runs the logic model with the measured TDC edges and the measured band law, noiseless and in lock, for 2^17 REF cycles after 4096 cycles of settling. The DCO holds its frequency through each REF cycle, so the phase spectrum is the Welch spectrum of the cycle-by-cycle frequency times sinc²(f/f_ref)/(f/f_ref)². This part holds the TDC steps, the sigma-delta dither and any limit cycle.
- The DCO: L(f) from the ISF and from the control lines, shaped by |1 - H|² of the z-domain loop with the local fine gain and the G that normalisation computes. The bench prints the two DCO terms apart (jitter_dco_isf_ps, jitter_dco_lines_ps), and jitter_dco_ps is their sum of squares.

The reference buffer and the samplers' own noise (shaped by H) are not in the figure yet. Their budget is 0.3 ps, which would add about 0.02 ps to the sum of squares.

Figure of merit
~~~~~~~~~~~~~~~

The bench prints the DCO's figure of merit at 1 MHz, FOM = L(1 MHz) - 20 log10(f0 / 1 MHz) + 10 log10(P / 1 mW), with the control lines (dco_fom_db) and without them (dco_fom_isf_db). P is the dco's own supply power at the preset (dco_power_mw). In every ring run the dco cell sits on a supply source of its own, and the reference run's current is averaged over the whole periods from the first kick's time to its end. That power holds the ring, the banks, the 71 static line drivers and the charge that the ring gives to its loads.

Beside it stand dco_fom_line_db, the FOM of the least L(f) commonly cited for a CMOS inverter ring, 7.33 kT/P (f0/Δf)², which is 10 log10(7.33 kT / 1 mW) at the corner's temperature, and dco_fom_kt_multiple, the estimate's L(1 MHz) in units of kT/P (f0/Δf)².

That line rests on long-channel assumptions: a channel noise factor of 2/3 and a square-law device, whose transconductance at a given current follows VDD against VDD - Vt. A 0.7 V FinFET ring need not meet them, and its drain noise for a given supply current comes from the kit's BSIM-CMG noise model. An estimate beyond the line is therefore a warning to look for a noise path that the estimate leaves out, not a proof that one is missing, and an estimate above the line is no proof that none is.

The estimate still leaves out the supplies' own noise (ideal sources), the noise of the logic that drives the FC and FF inputs (ideal sources here, and a driver held at a rail passes little of it) and the noise of the reference buffer and the samplers.

Spurs
-----

Injection pulling follows the Fourier-series model with rectangular pulses of Mendel, Vogel and Da Dalt, "A Phase-Domain All-Digital Phase-Locked Loop Architecture Without Reference Clock Retiming" (Sections II and V). The pulled run is the same circuit with one REF pulse (rising edge, 2 ns high, falling edge) and ends 1 ns after the falling edge. At tt the advance settles within 0.3 ns of each edge, and on the earlier tt run cutting the 2 ns tail to 1 ns moved the falling pulse from -0.043 to -0.045 ps and the tones by less than 0.05 dB. The advance of the pulled ring over the reference run, sampled at every ring edge, is rebuilt as a train of rectangular frequency pulses, one between neighbouring edges. The pulses after the rising edge form h0 and those after the falling edge h1. At a multiple m of f_ref the frequency disturbance has the Fourier coefficient f_ref (H0 + (-1)^m H1), so equal rising and falling pulses cancel the odd multiples. The sideband is that coefficient divided by m f_ref. The loop samples every one of these tones at DC, so it removes only the mean frequency shift.

The quantised loop's own tones come from the same run as its jitter. ``spur.loop_tones`` takes the peaks of the windowed spectrum of the frequency sequence and carries each to the continuous phase with its images above f_ref/2. spur_dbc is the worst of both sets from 1 to 500 MHz.

Model bench
-----------

``benches/model.py`` measures the blocks at its corner and then runs the model. Every block run is the schematic netlist on the corner's models:

- Band law: ``dco_runs.frequencies`` at fine codes 16 and 48 on coarse codes 0, 48, 96 and 127. Every frequency run carries the whole analog top with REF held low, as the dco bench does, from one warm-up run a supply and temperature. On the stand-in deck that these runs used before (one kit inverter input on each ring node for the tdc, two 2-fin inverter inputs on P0 for the buffers) the band law took about 0.5 CPU minutes a corner, and on the analog top it takes about 3.2 (model bench at tt outside CI on commit e6db244, with spur -49.9 against -59.2 dBc and jitter 3.21 against 3.25 ps on the stand-ins). On that law the bench finds the band and fine preset that calibration reaches for each Nr (12.8, 14 + 2/5 and 19.2) and measures each preset band at fine codes 16 and 48 and 4 codes either side of the preset, which gives the local fine gain. A preset band that moves once its own codes are in the law is measured in turn. Every other band is interpolated linearly in period between measured bands. Against the 29 bands measured in an earlier tt run, an interpolated band was off by up to 1000 ppm (510 ppm r.m.s.) from this grid, 860 ppm (470 ppm) from a grid on every 32nd code and 830 ppm from one on every 16th code, about a tenth of a band step in each case, because the error is mostly the coarse bank's own step-to-step spread. A grid of 0, 64 and 127 gave 1460 ppm. The run windows of the grid are sized from the dco bench's band law of the corner (``plant.BandLaw.typical``, ``slow`` and ``fast``), and those of every later code from the law measured so far.
- Supply and temperature: the 3.6 GHz band at fine code 32 at VDD ± 35 mV and at -40 and 125 °C, in the same batch as the preset codes.
- TDC edges: ``tdc_edges.measure_edges`` without mismatch.
- The ring runs and ``.noise`` points described above.

The model then gives:

- lock_time_us: ``plant.lock_time_us`` from reset, worst over the three Nr.
- bandwidth_mhz and peaking_db: ``model.bandwidth`` with the local gain K and the G = 1/K_hat that normalisation computes from the band's codes 16 and 48 at each of the three Nr, and after a walk of Nr from 12.8 to 19.2 and one back in writes of 0.5, with the G that the logic holds at the end of the walk and the band law's K there (``plant.walk_gain``), worst over the five. The worst bandwidth is the one nearest either end of 2 to 5 MHz.
- jitter_ps, spur_dbc as above, and unlock_events from ``plant.unlock_events``: the events that take EN down (a loss of lock, or a recalibration after an Nr write) over the 131 hold cases of doc/logic.rst (Models), with the largest abs(phi_e) over them as hold_peak_ui.

The results in this section, up to the noise paths below, predate the junction rule, the control lines' term and the frozen top, and are kept as the record of that run. Results (model with parameters from schematic block runs), from the model bench in the clean-clone signoff run of the commit that repeats a collapsed run with step breakpoints and measures the ISF from 20 kicks (830 FinFETs in the analog top, with the tdc samplers' load-evening devices and clock buffers):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - lock_time_us
     - 1.108
     - 1.108
     - 1.108
     - 3
   * - bandwidth_mhz at Nr 12.8, 14 + 2/5, 19.2
     - 3.44, 3.46, 3.45
     - 3.40, 3.45, 3.37
     - 3.49, 3.79, 3.44
     - 2 to 5
   * - peaking_db (worst)
     - 1.33
     - 1.35
     - 1.33
     - 2
   * - jitter_ps (model estimate)
     - 3.73
     - 4.58
     - 3.42
     - 5 (stretch 4)
   * - quantised loop part, DCO part (ps)
     - 2.97, 2.24
     - 3.16, 3.31
     - 3.06, 1.51
     - 
   * - spur_dbc
     - -54.2
     - -49.6
     - -48.3
     - -35
   * - pulling tone at 250 MHz, quantised loop's worst tone (dBc)
     - -54.2, -59.5
     - -49.6, -58.2
     - -48.3, -61.2
     - 
   * - unlock_events
     - 0
     - 0
     - 0
     - 0
   * - cpu_minutes (band law, TDC edges, ring)
     - 13.81 (1.56, 7.31, 4.94)
     - 13.30 (2.02, 6.56, 4.73)
     - 16.88 (1.74, 9.99, 5.15)
     -

The plots below were redrawn on the present circuits, so they do not belong to the table above. The phase-noise plot comes from a tt run of the bench outside CI on commit c3ac61f (``--plot``, 3.25 ps), and the lock plot from ``make`` on a fresh clone of commit 9cd731b (lock at 1.116 us, 3.21 ps, -49.9 dBc, against 1.116 us, 3.21 ps and -51.0 dBc in the clean-clone CI run of 5d5368e, whose edge search differs from a run outside CI within its numerical uncertainty).

Measured parameters:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
   * - Band and fine preset for Nr = 14 + 2/5
     - 57, 27.6
     - 35, 25.7
     - 72, 32.6
   * - Fine step at that preset, measured and K_hat (MHz per code)
     - -1.511, -1.495
     - -1.760, -1.749
     - -1.507, -1.356
   * - Supply and temperature sensitivity
     - +1210 ppm/mV, -1141 ppm/K
     - +1529 ppm/mV, -1302 ppm/K
     - +860 ppm/mV, -975 ppm/K
   * - TDC spacing error, ten ring phases and all 20 (ps)
     - 0.36, 0.50
     - 0.77, 2.74
     - 2.32, 3.54
   * - Ring in the analog top at the preset
     - 3.595 GHz
     - 3.599 GHz
     - 3.595 GHz
   * - Γ_dc/q_max, Γ_rms/q_max (rad/fC)
     - -0.0035, 0.0403
     - -0.0015, 0.0662
     - -0.0026, 0.0249
   * - L(f) at 10 kHz, 100 kHz, 1 MHz, 10 MHz (dBc/Hz)
     - -43.8, -66.8, -87.3, -107.3
     - -43.3, -63.9, -83.9, -103.9
     - -43.6, -69.0, -90.2, -110.4
   * - 1/f³ corner
     - 12.2 kHz
     - 1.4 kHz
     - 38.1 kHz
   * - Phase left by the REF rising and falling edges
     - +0.22 ps, -0.31 ps
     - +1.48 ps, +0.26 ps
     - -1.05 ps, -0.42 ps

.. image:: img/phase_noise_tt.png

.. image:: img/lock_from_reset_tt.png

Findings:

- jitter_ps is 3.73 ps at tt, 4.58 ps at ss and 3.42 ps at ff, against 5 ps (stretch 4 ps, missed at ss). The quantised loop part follows the TDC edges. With the clock buffers that clock the crossing samplers about 5 ps after the threshold samplers, all 20 edges sit within 0.5, 2.7 and 3.5 ps of their places, and that part is 3.0 to 3.2 ps at every corner (4.2 ps at ss before, with the edges up to 8.7 ps off). The DCO part is 2.24, 3.31 and 1.51 ps, against a budget of 1.1 to 1.5 ps.
- L(1 MHz) is -87.3 dBc/Hz at tt, -83.9 dBc/Hz at ss (125 °C, 0.665 V) and -90.2 dBc/Hz at ff, against -90 dBc/Hz in the dco budget. The 1/f² part dominates above a few kHz, because Γ_dc is about a tenth of Γ_rms or less. The ring was not resized, because the jitter row now has 0.4 ps of margin at ss.
- The REF pulling tone at 250 MHz is -54.2, -49.6 and -48.3 dBc at tt, ss and ff, and it is the worst tone at every corner. With the tdc samplers' added devices the ring carries the same load in both halves of REF, so the pull is a short pulse at each edge instead of a frequency step while REF_B is high (+10.1 ps over the high half at ss before, -32.8 dBc).
- unlock_events is 0 at every corner with the band-table learning of doc/logic.rst. The hold cases now include 35 mV supply ramps of 100 ns to 1 us and the walks across Nr, and the clean-clone CI run of 8509f11 counts 0 events at every corner, with a largest abs(phi_e) of 3.25, 3.49 and 3.39 UI at tt, ss and ff (each a -35 mV ramp), and ends the walks at 3.42 to 3.48 MHz with 1.31 to 1.33 dB. The hold cases stay inside -40 to 125 °C, counted from the corner's own temperature (-65 to +100 K at tt, -165 to 0 K at ss, 0 to +165 K at ff), because the law's temperature coefficient is the chord between the bench's runs at -40 and 125 °C. The 60 K ramp runs towards the farther end of the range.
- The hold cases were first centred on the corner's temperature (+-82.5 K), which took ss to 207.5 °C and ff to -122.5 °C, outside the range and beyond the runs that give the coefficient. At ss, Nr = 19.2 then reached band 0 when warming and dropping the supply, and with the wire loads doubled the coarse range ran out (one event, a separate model bench run at ss with the doubled load). With the cases inside the range, the same warm-up uses bands 7 to 26 at ss, and 6 to 25 with the doubled load (model part rerun outside CI, with a band law measured again on the same netlists and the TDC edges of the signoff runs).
- The TDC edge search is the largest part of the bench's cost at every corner (TDC design note, Time step).

Noise paths and figure of merit
-------------------------------

The runs below are the model bench at each corner on commit 1cf8f98 (``signoff sim signoff/mystic_tick.toml model --corner <corner>``, outside the clean-clone CI), with schematic netlists carrying the junction rule and the tdc of the merged main branch. Every figure is a model estimate from simulated sensitivities and device noise. The ring runs sit at the preset that the bench finds for Nr = 14 + 2/5.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band and fine code of the ring runs
     - 52, 38
     - 28, 38
     - 69, 32
   * - Ring in the analog top (GHz)
     - 3.5917
     - 3.5951
     - 3.5932
   * - dco supply power P (mW)
     - 0.1530
     - 0.0938
     - 0.2564
   * - Coarse lines held low and their gains (GHz/V)
     - FC[2] 0.44, FC[4] 1.72, FC[5] 3.46
     - FC[2] 0.49, FC[3] 0.98, FC[4] 1.97
     - FC[0] 0.11, FC[2] 0.42, FC[6] 6.23
   * - Coarse lines held high, largest gain (MHz/V)
     - 5.7
     - 7.6
     - 29.4
   * - Fine lines held low, their group's gain (MHz/V)
     - 38, 177
     - 38, 212
     - 32, 210
   * - Line noise, held low and held high (nV/√Hz)
     - 5.80, 6.60
     - 8.05, 9.49
     - 4.40, 4.89
   * - L(1 MHz): ISF, lines, both (dBc/Hz)
     - -87.2, -95.9, -86.7
     - -84.0, -97.8, -83.8
     - -89.9, -94.2, -88.5
   * - L(10 MHz) with the lines (dBc/Hz)
     - -106.7
     - -103.8
     - -108.6
   * - dco_fom_db, dco_fom_isf_db (dB)
     - -166.0, -166.5
     - -165.2, -165.4
     - -165.5, -166.9
   * - dco_fom_line_db, 7.33 kT/P (dB)
     - -165.2
     - -163.9
     - -166.3
   * - dco_fom_kt_multiple (ISF alone)
     - 6.17 (about 5.4)
     - 5.45 (about 5.2)
     - 8.71 (about 6.4)
   * - jitter_ps
     - 3.845
     - 4.521
     - 3.683
   * - jitter_tdc_ps, jitter_dco_ps
     - 2.983, 2.418
     - 3.014, 3.361
     - 3.160, 1.885
   * - jitter_dco_isf_ps, jitter_dco_lines_ps
     - 2.268, 0.837
     - 3.293, 0.675
     - 1.607, 0.985
   * - spur_dbc, bandwidth_mhz, peaking_db
     - -52.1, 3.388, 1.344
     - -51.0, 3.366, 1.350
     - -47.6, 3.637, 1.321
   * - Retried noise points (frozen top, lines)
     - 0, 0
     - 0, 0
     - 0, 0

The multiples without the lines are worked back from the rounded FOMs. Findings:

- jitter_ps meets its 5 ps row at every corner (3.85, 4.52 and 3.68 ps). The 4 ps stretch row is missed at ss. The lines raise jitter_ps by 0.09 ps at tt, 0.05 ps at ss and 0.13 ps at ff.
- The lines' term follows the coarse bits that the preset sets. FC[5] held low gives 3.46 GHz/V at tt, FC[6] 6.23 GHz/V at ff, and a line held high tunes the ring by less than 30 MHz/V. The lines add 0.5 dB to L(1 MHz) at tt, 0.2 dB at ss and 1.4 dB at ff.
- L(1 MHz) with the lines is -86.7, -83.8 and -88.5 dBc/Hz, above the -90 dBc/Hz of the dco's budget at every corner. The ring was resized after these runs (below).
- Against the 7.33 kT/P line, the estimate sits 0.8 dB beyond it at tt (6.17 kT/P) and 1.3 dB beyond it at ss (5.45 kT/P), and 0.8 dB above it at ff (8.71 kT/P). Without the lines it sat beyond the line at every corner, by 1.3, 1.5 and 0.6 dB. With the lines and every device on P0 in, we know of no noise path on the ring nodes or their lines that the estimate leaves out, and what remains beyond the line at tt and ss is the ring's own device noise from the kit's model. The line assumes long-channel devices (a noise factor of 2/3 and a square-law current set by VDD against VDD - Vt), which a 0.7 V FinFET ring need not meet, so we read it as a warning, not as a bound that the estimate fails. The gap is largest at ss (0.665 V, 125 °C). The paths still left out are listed under Figure of merit above.

The CPU minutes of the new parts were 0.79, 0.88 and 0.83 for the frozen top (40 points of about 1 s each), which replaces the deck of the stage alone, and 1.54, 1.50 and 1.36 for the lines (the tuned run, about 1.2 CPU minutes, and 142 line points), at tt, ss and ff. That adds at most about 2.4 CPU minutes to a corner, whose total was 8.23, 7.64 and 8.18 CPU minutes in these runs.

The ring, both banks and the 71 drivers were then made four times larger (DCO design note, Sizes). The table gives the model bench in the clean-clone CI run of commit 5d5368e, schematic netlists, model estimate, with its band law on the analog top. The earlier CI runs of d2b2d49 (the kit's extracted INVx4 as control drivers, design failures, DCO) and 06a1613 (the band law on the stand-in deck) ran the same circuits, and their figures differ from these by at most 0.3 dB in L(1 MHz) and FOM, 0.6 in the kT/P multiple and 0.07 ps in jitter, mostly at ff, where the preset moved from fine code 31 to 29.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band and fine code of the ring runs
     - 59, 28
     - 37, 27
     - 74, 29
   * - dco supply power P (mW)
     - 0.591
     - 0.354
     - 1.002
   * - L(1 MHz): ISF, lines, both (dBc/Hz)
     - -93.1, -101.8, -92.6
     - -90.0, -99.0, -89.5
     - -96.0, -100.3, -94.6
   * - dco_fom_db, dco_fom_isf_db (dB)
     - -166.0, -166.5
     - -165.1, -165.7
     - -165.8, -167.1
   * - dco_fom_line_db, 7.33 kT/P (dB)
     - -165.2
     - -163.9
     - -166.3
   * - dco_fom_kt_multiple
     - 6.13
     - 5.56
     - 8.25
   * - jitter_ps
     - 3.208
     - 3.432
     - 3.272
   * - jitter_tdc_ps, jitter_dco_isf_ps, jitter_dco_lines_ps
     - 2.965, 1.142, 0.421
     - 2.956, 1.637, 0.586
     - 3.137, 0.786, 0.487

The ring's own term fell by 5.8 to 6.1 dB at 1 MHz, as the common factor intends, and the FOM stayed where it was, so the estimate still sits 0.8 and 1.2 dB beyond the 7.33 kT/P line at tt and ss and 0.5 dB above it at ff, for the reasons given above. L(1 MHz) now meets the dco's -90 dBc/Hz budget at tt and ff and misses it by 0.5 dB at ss. The jitter estimate meets the 4 ps stretch row at every corner. The INVx4 drivers keep the lines' term 8 to 9 dB under the ring's at tt and ss and 4 dB under it at ff. The bench took 9.6 to 10.2 CPU minutes a corner in the run of 5d5368e, 7.0 to 7.1 in that of 06a1613 (band law on the stand-in deck) and 20 to 22 in that of d2b2d49, whose extracted drivers drew each finger with its own parasitic network.

In the clean-clone CI runs of commits a5b2402 and f324beb the edge search takes the phase from
P0 alone and carries the analog top's ckv_buffer, counter path and out_buffer on P0 (TDC design
note, Measuring the edges). The dco figures of the table did not change. The TDC term rose to
3.059, 3.051 and 3.305 ps, and jitter_ps to 3.295, 3.516 and 3.434 ps at tt, ss and ff, still
inside the 4 ps stretch row. The worst spur moved to -48.0, -48.8 and -57.5 dBc from -51.0,
-49.1 and -57.4, and the bench took 11.2 to 12.5 CPU minutes a corner.

Lock hold margin
----------------

The one loss of lock at ss, and one in an earlier tt run on the previous tdc, are the same event: Nr = 14 + 2/5, cooling from 125 to -40 °C over 200 us and then raising the supply by 35 mV. At tt on the current TDC edges the same case peaks at 1.67 UI. Rerunning it in the model with the tt band law and the old TDC edges gives the event again (8.28 UI, 13 cycles after the supply step). The cause is the band table, not the size of the step:

- The 165 K ramp moves the frequency by about 6e-5 UI a cycle per cycle, and the loop tracks it with a steady phase error of that over rho (at -K G = 1), about -0.06 UI (0.055 UI at tt, 0.063 UI at ss). This is above the 0.05 UI lock threshold, so a 16-cycle block passes only when the TDC steps happen to pull its mean below it.
- The loop steps one band at a time during the ramp (19 steps at tt) and learns each step's spacing once a block passes after it. Most learns are cancelled by the next step. The last one completes only after the ramp stops, about 2,000 cycles after its step, and so takes the ramp's drift of the integral into the spacing: 4.5 fine codes at tt (old edges) and 6.3 at ss, against about 22.
- The band was then beyond the 32 entries around the calibrated band, so the spacing went into the shared last entry, which serves every band above the table.
- At the supply step the frequency aid fires (-0.50 UI a cycle at tt), and because each band step now takes only a few codes off the total code, the stepper takes its 4 steps a cycle on 3 or 4 cycles in a row (bands 66 to 82 at tt, 44 to 57 at ss) where about 4.5 bands were needed. The ring then runs slow with the fine code at 0 until phi_e passes the 8 UI slip threshold.
- With the last entry set back to its neighbour's value just after that learn, the same runs peak at 2.32 UI (tt, old edges) and 3.07 UI (ss) and keep lock.

The logic now drops a learn that has not settled within four lock blocks of its band step, and no learned spacing is taken below half the start-up mean (doc/logic.rst), and the later ss runs keep lock in every case. The case follows the plan's row: the whole 165 K from either end, then a 35 mV supply step that moves the frequency the same way as the ramp. The plan gives no ramp rate for it, and the model uses 200 us, as for the 60 K ramp.

CPU cost
--------

The bench prints its CPU minutes (ngspice's user time) in total and for each part. The table gives the clean-clone signoff runs of the bench before and after the changes below (the commit that repeated collapsed runs with a tight charge tolerance, and the one that repeats them with step breakpoints and measures the ISF from 20 kicks). Both ran on this machine with the other benches beside them.

.. list-table::
   :header-rows: 1

   * - Part
     - What runs
     - tt, before and now
     - ss
     - ff
   * - Band law
     - 24 codes of the dco with its stand-in loads at the time (8 on the grid, 12 on the preset bands, 4 supply and temperature runs), more where a preset band moves
     - 1.71, 1.56
     - 1.51, 2.02
     - 1.20, 1.74
   * - TDC edges
     - ``tdc_edges.measure_edges``, one nominal call
     - 10.05, 7.31
     - 3.90, 6.56
     - 15.04, 9.99
   * - Ring
     - 3 transients of the analog top (reference run 3.7 ns, kicked run 8.1 ns with 20 kicks, pulled run 3.7 ns, at 2.78 ps) and the ``.noise`` points
     - 4.22, 4.94
     - 3.93, 4.73
     - 4.45, 5.15
   * - Total
     -
     - 15.98, 13.81
     - 9.34, 13.30
     - 20.69, 16.88

At tt the ring runs took 1,336, 3,414 and 1,348 time points (reference, kicked, pulled), against 1,952, 2,166 and 1,348 with 12 kicks. The changes:

- A TDC edge run or a pulled ring run that stops on a collapsed step is repeated with step breakpoints through the REF edges, not with the tight charge tolerance (TDC design note, Time step). At tt no run collapsed this time, where 9 of 15 ran tight before, and at ff every run after the timing run had breakpoints instead of the tight tolerance. The ss search took 12 runs against 10, because its brackets closed along another path.
- The kicked run has 20 kicks instead of 12, and the reference run stops with the pulled run, its crossings continued past its end. That costs about 0.4 to 0.5 CPU minutes a corner.
- The band law did not change. Its spread of 1.2 to 2.0 CPU minutes comes from the load on the machine.

We weighed, and did not take:

- Ring runs without the counter and the counter samplers (see above).
- One ring run that carries the kicks while REF is held and then the REF pulse, with the reference run shared. The kicks must wait until the pull has settled after the falling edge, and the reference must span the whole run, so two runs of 8.3 ns (16.6 ns) would replace three of 5.4, 5.4 and 3.7 ns (14.5 ns). With REF held high the pull is not flat (it drifts 0.1 ps/ns with a ripple of ±0.06 ps at tt), so the kicks cannot sit inside the pulse either.
- A longer step. At 5.5 ps (50 a period) the reference run took 994 time points instead of 1,954, but the ring ran 0.2 % faster, Γ_dc halved (-0.0022 against -0.0043 rad/fC, netlists of 16:48 UTC) and the rising pull fell by 1.4 %. The 2.78 ps cap sets nearly every step, so the step, and not ngspice's truncation error control, sets the accuracy here. The dco runs likewise gave frequencies 1,200 ppm lower at their 4 ps cap than at 2 ps.
- Kicks 0.618 periods apart, which spread the phases just as evenly in 2.6 ns: Γ_rms came out 6 % lower and Γ_dc -0.0038 against -0.0022 rad/fC, because the window after each kick is too short for the ring to settle.
- Fewer kicks: four harmonics on the first 9 of 12 kicks gave Γ_rms 0.0466 against 0.0401 rad/fC, and 12 kicks left Γ_dc to the phases they hit (above).

The bench stays over its budget of about 4 CPU minutes a corner on this machine. The TDC edge search is the largest part, at 4 to 5 DCO periods of the real dco and tdc for each of its 20 edges, and the ring runs follow, whose cost is set by the 2.78 ps step that their figures need.

Behavioural blocks
------------------

The blocks in ``spice/behavioural`` have the ports of the transistor cells and can replace them one at a time in the analog top. The DCO integrates its frequency with an XSPICE integrator and drives each ring node with vdd/2 (1 + tanh(a sin(2π(phase - 0.6 i)))), which gives 20 ps edges at 3.6 GHz with a = 3. Its period is t0 + FC tc + nFF tf, so a 1 on FC or FF adds load, as in the transistor DCO. The counter, the counter samplers and the TDC are XSPICE flip-flops behind threshold bridges at vdd/2, with delays of a few ps.

Note that the samplers resolve edges to one analog time step, so the loop testbench limits the step to 2 ps. A TDC code can then be off by one next to a bin edge, as a sampler with an offset would be.

Behavioural closed loop
-----------------------

The development testbench closes the loop on the behavioural DCO, counter, counter samplers and TDC, with the transistor ref_buffer and ckv_buffer and the loop logic co-simulated. REF is a 250 MHz pulse source with 20 ps edges behind 200 Ω. The DCO runs in coarse band 52 with a period of 133.3 ps + 2.7 ps per coarse code + 0.108 ps per fine code, so the fine preset for Nr = 14 + 2/5 is 37.76 and K is -0.0056 (1.4 MHz per code). The logic gets G = 178.7 and a 0.5 UI phase offset, and runs 180 REF cycles after reset.

.. list-table::
   :header-rows: 1

   * - Figure (run: behavioural loop, tt)
     - Value
   * - lock_error_ui
     - 0.0134 UI
   * - lock_error_ui of the model on the same DCO table and start phase
     - 0.0104 UI
   * - step_mismatch_pct against the model
     - 10.9 %
   * - CPU time
     - 98 s

The model and the co-simulated logic take the same TDC codes and OTW except where a sample falls within about 1 ps of a TDC bin edge. There the behavioural samplers and the ideal ones can pick neighbouring codes, and the two traces differ by one TDC step (0.05 UI) at most.
