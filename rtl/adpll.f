rtl/adpll_pkg.sv
rtl/adpll_reset_sync.sv
rtl/adpll_phase_detect.sv
rtl/adpll_registers.sv
rtl/adpll_band_table.sv
rtl/adpll_sequencer.sv
rtl/adpll_loop_filter.sv
rtl/adpll_core.sv
