// Co-simulation wrapper of adpll_core for ngspice d_cosim.

// The generated model lists ports by width class (8, 16, then 32 bits), so the vectors are
// declared in that order, and make cosim checks it against the d_cosim node lists.
module adpll_cosim (
  input  wire [15:0] in_gain,
  input  wire [21:0] in_ctrl,     // clk, rst_n, T[9:0], CR[4:0], CN[4:0]
  input  wire [20:0] in_nr,
  input  wire [20:0] in_offset,
  input  wire [20:0] in_preset,   // preset_coarse[6:0], preset_fine[13:0]
  output wire [7:0]  out_code,    // EN, FC[6:0]
  output wire [31:0] out_ff_hi,   // FF[63:32]
  output wire [31:0] out_ff_lo    // FF[31:0]
);

  wire        clk = in_ctrl[21];
  wire        rst_n = in_ctrl[20];
  wire [6:0]  coarse;
  wire [63:0] fine;
  wire        en;
  wire        lock;
  wire        cal_fail;
  wire [31:0] reg_rdata;

  // The core starts in track from the preset inputs and keeps its register defaults.
  adpll_core u_core (
    .clk_i           (clk),
    .rst_ni          (rst_n),
    .preset_i        (1'b1),
    .nr_i            (in_nr),
    .gain_i          (in_gain),
    .phase_offset_i  (in_offset),
    .preset_coarse_i (in_preset[20:14]),
    .preset_fine_i   (in_preset[13:0]),
    .tdc_i           (in_ctrl[19:10]),
    .count_ref_i     (in_ctrl[9:5]),
    .count_neg_i     (in_ctrl[4:0]),
    .reg_addr_i      (4'd0),
    .reg_wdata_i     (32'd0),
    .reg_we_i        (1'b0),
    .reg_rdata_o     (reg_rdata),
    .coarse_o        (coarse),
    .fine_o          (fine),
    .en_o            (en),
    .lock_o          (lock),
    .cal_fail_o      (cal_fail)
  );

  wire unused_outputs = ^{lock, cal_fail, reg_rdata};

  assign out_code  = {en, coarse};
  assign out_ff_hi = fine[63:32];
  assign out_ff_lo = fine[31:0];

  // TRACE
  // The ngspice shim deletes its simulation context once the model is set up, and file
  // calls go through that context, so the static default context is selected first.
  // Every line is flushed because ngspice never finalises the model.
  integer trace;
  integer cycle;

  initial begin
    $c("Verilated::threadContextp(Verilated::defaultContextp());");
    cycle = 0;
    trace = $fopen("logic_trace.txt", "w");
    $fwrite(trace, "# cycle phi_e k c fc fine otw\n");
    $fflush(trace);
  end

  /* verilator lint_off SYNCASYNCNET */
  always @(posedge clk) begin
    if (u_core.rst_n) begin
      $fwrite(trace, "%0d %0d %0d %0d %0d %0d %0d\n", cycle, u_core.u_loop_filter.phi_e,
              u_core.tdc_code, u_core.count_sel, coarse, u_core.u_sequencer.fine_code_d,
              u_core.u_loop_filter.otw);
      $fflush(trace);
      cycle <= cycle + 1;
    end
  end
  /* verilator lint_on SYNCASYNCNET */

endmodule
