* Behavioural CKV buffer: P0 at mid-rail, delayed by the fitted lag, with a linear edge

.subckt ckv_buffer_behav VDD VSS P0 CKV lag_rise=20p lag_fall=20p tedge=10p

Ain [P0] [p0_level] level
.model level adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={lag_rise} fall_delay={lag_fall})
Aout [p0_level] [CKV] driver
.model driver dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise={tedge} t_fall={tedge})
.ends ckv_buffer_behav
