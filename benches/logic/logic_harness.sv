// Bench wrapper of adpll_core that brings the state compared with the model out to ports.

module logic_harness (
  input  logic         clk_i,
  input  logic         rst_ni,
  input  logic         preset_i,
  input  logic [20:0]  nr_i,
  input  logic [15:0]  gain_i,
  input  logic [20:0]  phase_offset_i,
  input  logic [6:0]   preset_coarse_i,
  input  logic [13:0]  preset_fine_i,
  input  logic [9:0]   tdc_i,
  input  logic [4:0]   count_ref_i,
  input  logic [4:0]   count_neg_i,
  input  logic [3:0]   reg_addr_i,
  input  logic [31:0]  reg_wdata_i,
  input  logic         reg_we_i,
  output logic [31:0]  reg_rdata_o,
  output logic [6:0]   coarse_o,
  output logic [63:0]  fine_o,
  output logic         en_o,
  output logic         lock_o,
  output logic         cal_fail_o,

  output logic [3:0]   state_o,
  output logic [5:0]   count_o,
  output logic [40:0]  integ_o,
  output logic [20:0]  phi_r_o,
  output logic [20:0]  phi_e_o,
  output logic [7:0]   sd_o,
  output logic [13:0]  otw_o,
  output logic [15:0]  gain_o,
  output logic [20:0]  nr_o,
  output logic [20:0]  nr_shadow_o,
  output logic [15:0]  lol_count_o,
  output logic         aid_blocked_o,
  output logic [2:0]   learn_o,
  output logic [6:0]   centre_o,
  output logic [6:0]   sar_o,
  output logic [24:0]  block_sum_o,
  output logic [27:0]  difference_o,
  output logic [51:0]  preset_o,
  output logic [31:0]  spacing_hash_o,
  output logic [31:0]  freq_hash_o,
  output logic [20:0]  nr_fed_o,
  output logic [13:0]  mean_o,
  output logic [4:0]   job_o
);

  adpll_core u_core (.*);

  assign state_o       = u_core.u_sequencer.state_q;
  assign count_o       = u_core.u_sequencer.count_q;
  assign integ_o       = u_core.u_loop_filter.integ_q;
  assign phi_r_o       = u_core.u_loop_filter.phi_r_q;
  assign phi_e_o       = u_core.u_loop_filter.phi_e_q;
  assign sd_o          = u_core.u_loop_filter.sd_q;
  assign otw_o         = u_core.u_loop_filter.otw_q;
  assign gain_o        = u_core.u_sequencer.gain_q;
  assign nr_o          = u_core.u_registers.nr_q;
  assign nr_shadow_o   = u_core.u_registers.nr_shadow_q;
  assign lol_count_o   = u_core.u_loop_filter.lol_count_q;
  assign aid_blocked_o = u_core.u_loop_filter.aid_blocked_q;
  assign learn_o       = u_core.u_loop_filter.learn_q;
  assign centre_o      = u_core.u_sequencer.centre_q;
  assign sar_o         = u_core.u_sequencer.sar_q;
  assign block_sum_o   = u_core.u_loop_filter.block_sum_q;
  assign difference_o  = u_core.u_sequencer.difference_q;
  assign preset_o      = u_core.u_sequencer.preset_q;
  assign nr_fed_o      = u_core.u_registers.nr_fed_q;
  assign mean_o        = u_core.u_sequencer.mean_q;
  assign job_o         = u_core.u_sequencer.job_q;

  // Weighted sums of the band tables, so a wrong entry anywhere shows in one word.
  always_comb begin
    spacing_hash_o = '0;
    for (int j = 0; j < 32; j++) begin
      // a learned entry counts from the edge it is learned at, as the band step reads it
      if (u_core.u_loop_filter.learn_write && u_core.u_loop_filter.learn_index_q == 5'(j)) begin
        spacing_hash_o = spacing_hash_o + 32'(u_core.u_loop_filter.learn_value) * 32'(j + 1);
      end else begin
        spacing_hash_o = spacing_hash_o + 32'(u_core.spacing[j]) * 32'(j + 1);
      end
    end
    freq_hash_o = '0;
    for (int j = 0; j < 15; j++) begin
      freq_hash_o = freq_hash_o + 32'(u_core.freq[j]) * 32'(j + 1);
    end
  end

endmodule
