* Behavioural counter samplers: CR at REF_B rising, CN at CKV falling and again at REF_B rising

.subckt counter_sampler_behav VDD VSS REF_B CKV Q4 Q3 Q2 Q1 Q0
+ CR4 CR3 CR2 CR1 CR0 CN4 CN3 CN2 CN1 CN0
+ tclk=5p tedge=15p

Ain [REF_B CKV Q4 Q3 Q2 Q1 Q0] [reference edge count4 count3 count2 count1 count0] level
.model level adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
Afall edge edge_b invert
.model invert d_inverter(rise_delay=1p fall_delay=1p input_load=1f)

* REFERENCE SAMPLE
Ar0 count0 reference NULL NULL r0 NULL stage
Ar1 count1 reference NULL NULL r1 NULL stage
Ar2 count2 reference NULL NULL r2 NULL stage
Ar3 count3 reference NULL NULL r3 NULL stage
Ar4 count4 reference NULL NULL r4 NULL stage

* FALLING-EDGE SAMPLE
Af0 count0 edge_b NULL NULL f0 NULL stage
Af1 count1 edge_b NULL NULL f1 NULL stage
Af2 count2 edge_b NULL NULL f2 NULL stage
Af3 count3 edge_b NULL NULL f3 NULL stage
Af4 count4 edge_b NULL NULL f4 NULL stage
An0 f0 reference NULL NULL n0 NULL stage
An1 f1 reference NULL NULL n1 NULL stage
An2 f2 reference NULL NULL n2 NULL stage
An3 f3 reference NULL NULL n3 NULL stage
An4 f4 reference NULL NULL n4 NULL stage
.model stage d_dff(clk_delay={tclk} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)

* OUTPUTS
Aout [r4 r3 r2 r1 r0 n4 n3 n2 n1 n0] [CR4 CR3 CR2 CR1 CR0 CN4 CN3 CN2 CN1 CN0] driver
.model driver dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise={tedge} t_fall={tedge})
.ends counter_sampler_behav
