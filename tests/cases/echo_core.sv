// Stand-in for the routed logic that puts every input field on an output, for the gate bench's test.
module adpll_core (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        preset_i,
  input  logic [20:0] nr_i,
  input  logic [15:0] gain_i,
  input  logic [20:0] phase_offset_i,
  input  logic [6:0]  preset_coarse_i,
  input  logic [13:0] preset_fine_i,
  input  logic [9:0]  tdc_i,
  input  logic [4:0]  count_ref_i,
  input  logic [4:0]  count_neg_i,
  input  logic [3:0]  reg_addr_i,
  input  logic [31:0] reg_wdata_i,
  input  logic        reg_we_i,
  output logic [31:0] reg_rdata_o,
  output logic [6:0]  coarse_o,
  output logic [63:0] fine_o,
  output logic        en_o,
  output logic        lock_o,
  output logic        cal_fail_o
);
  assign reg_rdata_o = reg_wdata_i ^ {11'd0, nr_i};
  assign coarse_o    = preset_coarse_i ^ {2'd0, count_ref_i};
  assign fine_o      = {gain_i, phase_offset_i, preset_fine_i[12:0], tdc_i, count_neg_i[3:0]};
  assign en_o        = reg_we_i;
  assign lock_o      = preset_i ^ reg_addr_i[0];
  assign cal_fail_o  = ^{reg_addr_i[3:1], count_neg_i[4], preset_fine_i[13], rst_ni};
endmodule
