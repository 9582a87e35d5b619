* Behavioural TDC: ten comparators sampled at REF_B rising

.subckt tdc_behav VDD VSS REF_B P4 P3 P2 P1 P0 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0
+ tclk=5p tedge=15p

* CROSSINGS OF NEIGHBOURING NODES
Bx5 x5 VSS V = V(P0) - V(P1)
Bx6 x6 VSS V = V(P1) - V(P2)
Bx7 x7 VSS V = V(P2) - V(P3)
Bx8 x8 VSS V = V(P3) - V(P4)
Bx9 x9 VSS V = V(P4) - V(P0)

* COMPARATORS
Alevel [P0 P1 P2 P3 P4 REF_B] [d0 d1 d2 d3 d4 clock] level
Across [x5 x6 x7 x8 x9] [d5 d6 d7 d8 d9] cross
.model level adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model cross adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)

* SAMPLERS
As0 d0 clock NULL NULL s0 NULL sampler
As1 d1 clock NULL NULL s1 NULL sampler
As2 d2 clock NULL NULL s2 NULL sampler
As3 d3 clock NULL NULL s3 NULL sampler
As4 d4 clock NULL NULL s4 NULL sampler
As5 d5 clock NULL NULL s5 NULL sampler
As6 d6 clock NULL NULL s6 NULL sampler
As7 d7 clock NULL NULL s7 NULL sampler
As8 d8 clock NULL NULL s8 NULL sampler
As9 d9 clock NULL NULL s9 NULL sampler
.model sampler d_dff(clk_delay={tclk} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)

* OUTPUTS
Aout [s9 s8 s7 s6 s5 s4 s3 s2 s1 s0] [T9 T8 T7 T6 T5 T4 T3 T2 T1 T0] driver
.model driver dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise={tedge} t_fall={tedge})
.ends tdc_behav
