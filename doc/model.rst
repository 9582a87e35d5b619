Loop model
==========

The loop model in ``mystic_tick.model`` has two parts. The linear part gives the z-domain transfer functions, the bandwidth and the peaking. The quantised part runs the loop one REF cycle at a time with the logic's own integer arithmetic, so its phase-error trace can be laid over a co-simulated trace cycle for cycle.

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
- The TDC code k gives xi = (k + 1/2)/20, rounded to Q0.16. C is CN + 1 for k below 8, CR for k from 8 to 17 and CN for k of 18 and 19.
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
