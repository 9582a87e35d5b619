* Behavioural TDC: ten samplers at REF_B rising, each bit high between two of the 20 edges

.subckt tdc_behav VDD VSS REF_B PHASE T9 T8 T7 T6 T5 T4 T3 T2 T1 T0
+ e0=0 e1=0.05 e2=0.1 e3=0.15 e4=0.2 e5=0.25 e6=0.3 e7=0.35 e8=0.4 e9=0.45
+ e10=0.5 e11=0.55 e12=0.6 e13=0.65 e14=0.7 e15=0.75 e16=0.8 e17=0.85 e18=0.9 e19=0.95
+ tclk=5p tedge=15p sharp=20

* Bit i is high while cos(2 pi (phase - centre)) exceeds cos(pi width), so it crosses vdd/2
* exactly at the two edges whatever the sharpness.
.func window(phase, up, down) {0.5*(1 + tanh(sharp*(cos(2*pi*(phase - up - wrap(down - up)/2))
+ - cos(pi*wrap(down - up)))))}
.func wrap(x) {x - floor(x)}

* SAMPLER INPUTS
Bd0 d0 VSS V = {vdd}*window(V(PHASE), {e0}, {e10})
Bd1 d1 VSS V = {vdd}*window(V(PHASE), {e12}, {e2})
Bd2 d2 VSS V = {vdd}*window(V(PHASE), {e4}, {e14})
Bd3 d3 VSS V = {vdd}*window(V(PHASE), {e16}, {e6})
Bd4 d4 VSS V = {vdd}*window(V(PHASE), {e8}, {e18})
Bd5 d5 VSS V = {vdd}*window(V(PHASE), {e1}, {e11})
Bd6 d6 VSS V = {vdd}*window(V(PHASE), {e13}, {e3})
Bd7 d7 VSS V = {vdd}*window(V(PHASE), {e5}, {e15})
Bd8 d8 VSS V = {vdd}*window(V(PHASE), {e17}, {e7})
Bd9 d9 VSS V = {vdd}*window(V(PHASE), {e9}, {e19})

* SAMPLERS
Alevel [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 REF_B] [s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 clock] level
.model level adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
Aq0 s0 clock NULL NULL q0 NULL sampler
Aq1 s1 clock NULL NULL q1 NULL sampler
Aq2 s2 clock NULL NULL q2 NULL sampler
Aq3 s3 clock NULL NULL q3 NULL sampler
Aq4 s4 clock NULL NULL q4 NULL sampler
Aq5 s5 clock NULL NULL q5 NULL sampler
Aq6 s6 clock NULL NULL q6 NULL sampler
Aq7 s7 clock NULL NULL q7 NULL sampler
Aq8 s8 clock NULL NULL q8 NULL sampler
Aq9 s9 clock NULL NULL q9 NULL sampler
.model sampler d_dff(clk_delay={tclk} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)

* OUTPUTS
Aout [q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] [T9 T8 T7 T6 T5 T4 T3 T2 T1 T0] driver
.model driver dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise={tedge} t_fall={tedge})
.ends tdc_behav
