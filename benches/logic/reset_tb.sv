// Reset test of adpll_core: every output known after reset, in sequence and preset starts.
`timescale 1ns / 1ps

module reset_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        preset = 1'b0;
  logic [3:0]  address = 4'd0;
  logic [31:0] rdata;
  logic [6:0]  coarse;
  logic [63:0] fine;
  logic        en, lock, cal_fail;
  integer      unknown = 0;
  integer      checks = 0;

  adpll_core u_core (
    .clk_i           (clk),
    .rst_ni          (rst_n),
    .preset_i        (preset),
    .nr_i            (21'd943718),
    .gain_i          (16'd21312),
    .phase_offset_i  (21'd32768),
    .preset_coarse_i (7'd57),
    .preset_fine_i   (14'd7760),
    .tdc_i           (10'b1010010110),
    .count_ref_i     (5'd7),
    .count_neg_i     (5'd6),
    .reg_addr_i      (address),
    .reg_wdata_i     (32'd0),
    .reg_we_i        (1'b0),
    .reg_rdata_o     (rdata),
    .coarse_o        (coarse),
    .fine_o          (fine),
    .en_o            (en),
    .lock_o          (lock),
    .cal_fail_o      (cal_fail)
  );

  // Unknown or floating bits over all outputs and every register read-back
  task automatic count_unknown(input string label);
    integer bits;
    bits = 0;
    for (int a = 0; a < 16; a++) begin
      address = 4'(a);
      #0.01;
      for (int i = 0; i < 32; i++) begin
        if ($isunknown(rdata[i])) bits++;
      end
    end
    for (int i = 0; i < 64; i++) begin
      if ($isunknown(fine[i])) bits++;
    end
    for (int i = 0; i < 7; i++) begin
      if ($isunknown(coarse[i])) bits++;
    end
    if ($isunknown(en)) bits++;
    if ($isunknown(lock)) bits++;
    if ($isunknown(cal_fail)) bits++;
    checks++;
    if (bits != 0) $display("unknown bits after %s: %0d", label, bits);
    unknown += bits;
  endtask

  task automatic apply_reset(input logic mode);
    preset = mode;
    #1 rst_n = 1'b0;
    #1 count_unknown(mode ? "preset reset" : "reset");
    #1 rst_n = 1'b1;
    repeat (3) begin
      #2 clk = 1'b1;
      #2 clk = 1'b0;
      count_unknown(mode ? "preset clock" : "clock");
    end
  endtask

  initial begin
    apply_reset(1'b0);
    apply_reset(1'b1);
    $display("reset_checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
