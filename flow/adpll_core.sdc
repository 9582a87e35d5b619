# ASAP7 libraries: times in ps, loads in fF
current_design adpll_core

# REF
create_clock -name ref -period 4000 [get_ports clk_i]
set_clock_uncertainty 20 [get_clocks ref]
set_clock_transition 20 [get_clocks ref]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The tdc and counter samplers settle within 0.2 ns of REF_B; the register bus comes from
# the host's flops in the same clock domain.
set analog_inputs [get_ports {tdc_i[*] count_ref_i[*] count_neg_i[*]}]
set host_inputs [get_ports {reg_addr_i[*] reg_wdata_i[*] reg_we_i preset_*
  nr_i[*] gain_i[*] phase_offset_i[*]}]
set_input_delay 500 -clock ref $analog_inputs
set_input_delay 800 -clock ref $host_inputs
set_input_transition 30 [all_inputs]

# RST_N is released through the core's own synchroniser, so it is timed only from there
set_false_path -from [get_ports rst_ni]

# The control lines must settle in the first half of the cycle, so the DCO code moves right
# after the edge as the loop model assumes.
set_output_delay 2000 -clock ref [get_ports {coarse_o[*] fine_o[*] en_o}]
set_output_delay 800 -clock ref [get_ports {lock_o cal_fail_o reg_rdata_o[*]}]
set_load 2 [all_outputs]
