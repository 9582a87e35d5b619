* Behavioural counter: five-bit synchronous count of CKV rising edges

.subckt tspc_counter_behav VDD VSS CKV Q4 Q3 Q2 Q1 Q0
+ tclk0=8p tclk1=8p tclk2=8p tclk3=8p tclk4=8p tedge=10p cin=0

* Clock pin load of the five flops
Cin CKV VSS {cin}

Ain [CKV] [clock] level
.model level adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* NEXT STATE
Ax1 [bit1 bit0] n1 toggle
Aa1 [bit1 bit0] a1 carry
Ax2 [bit2 a1] n2 toggle
Aa2 [bit2 a1] a2 carry
Ax3 [bit3 a2] n3 toggle
Aa3 [bit3 a2] a3 carry
Ax4 [bit4 a3] n4 toggle
.model toggle d_xor(rise_delay=1p fall_delay=1p input_load=1f)
.model carry d_and(rise_delay=1p fall_delay=1p input_load=1f)

* STATE
Ab0 bit0_b clock NULL NULL bit0 bit0_b flop0
Ab1 n1 clock NULL NULL bit1 NULL flop1
Ab2 n2 clock NULL NULL bit2 NULL flop2
Ab3 n3 clock NULL NULL bit3 NULL flop3
Ab4 n4 clock NULL NULL bit4 NULL flop4
.model flop0 d_dff(clk_delay={tclk0} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model flop1 d_dff(clk_delay={tclk1} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model flop2 d_dff(clk_delay={tclk2} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model flop3 d_dff(clk_delay={tclk3} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model flop4 d_dff(clk_delay={tclk4} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)

* OUTPUTS
Aout [bit4 bit3 bit2 bit1 bit0] [Q4 Q3 Q2 Q1 Q0] driver
.model driver dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise={tedge} t_fall={tedge})
.ends tspc_counter_behav
