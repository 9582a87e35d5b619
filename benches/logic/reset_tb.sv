// Reset test of adpll_core: every output known after reset, released at any time against REF.
`timescale 1ns / 1ps

module reset_tb;

  localparam real Period = 4.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        preset = 1'b0;
  logic [3:0]  address = 4'd0;
  logic [31:0] wdata = 32'd0;
  logic        we = 1'b0;
  logic [9:0]  tdc = 10'b1010010110;
  logic [4:0]  count_ref = 5'd7;
  logic [4:0]  count_neg = 5'd6;
  logic [31:0] rdata;
  logic [6:0]  coarse;
  logic [63:0] fine;
  logic        en, lock, cal_fail;
  integer      unknown = 0;
  integer      checks = 0;
  integer      seed = 20261;

  adpll_core u_core (
    .clk_i           (clk),
    .rst_ni          (rst_n),
    .preset_i        (preset),
    .nr_i            (21'd943718),
    .gain_i          (16'd21312),
    .phase_offset_i  (21'd32768),
    .preset_coarse_i (7'd57),
    .preset_fine_i   (14'd7760),
    .tdc_i           (tdc),
    .count_ref_i     (count_ref),
    .count_neg_i     (count_neg),
    .reg_addr_i      (address),
    .reg_wdata_i     (wdata),
    .reg_we_i        (we),
    .reg_rdata_o     (rdata),
    .coarse_o        (coarse),
    .fine_o          (fine),
    .en_o            (en),
    .lock_o          (lock),
    .cal_fail_o      (cal_fail)
  );

  always #(Period / 2) clk = ~clk;

  // Unknown or floating bits over all outputs and every register read-back
  task automatic count_unknown(input string label);
    integer bits;
    logic [3:0] held;
    bits = 0;
    held = address;
    for (int a = 0; a < 16; a++) begin
      address = 4'(a);
      #0.001;
      for (int i = 0; i < 32; i++) begin
        if ($isunknown(rdata[i])) bits++;
      end
    end
    address = held;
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

  // Reset asserted mid-cycle and released offset_ps from a rising REF edge
  task automatic apply_reset(input logic mode, input integer offset_ps);
    string label;
    label = $sformatf("%s reset released %0d ps from an edge", mode ? "preset" : "sequence",
                      offset_ps);
    preset = mode;
    @(negedge clk);
    #0.7 rst_n = 1'b0;
    #0.1 count_unknown({label, ", asserted"});
    @(posedge clk);
    if (offset_ps < 0) begin
      #(Period + offset_ps / 1000.0);
    end else begin
      #(offset_ps / 1000.0);
    end
    rst_n = 1'b1;
    repeat (4) begin
      @(posedge clk);
      #0.3 count_unknown(label);
    end
  endtask

  // Random samples and register writes after reset, one a cycle
  task automatic random_run(input integer cycles);
    for (int n = 0; n < cycles; n++) begin
      @(negedge clk);
      tdc       = 10'($urandom(seed));
      count_ref = 5'($urandom(seed));
      count_neg = 5'($urandom(seed));
      we        = ($urandom(seed) % 8) == 0;
      address   = 4'($urandom(seed));
      wdata     = $urandom(seed);
      @(posedge clk);
      #0.3 we = 1'b0;
      count_unknown("random samples and writes");
    end
  endtask

  initial begin
    for (int mode = 0; mode < 2; mode++) begin
      apply_reset(mode[0], -1000);
      apply_reset(mode[0], -100);
      apply_reset(mode[0], -10);
      apply_reset(mode[0], -1);
      apply_reset(mode[0], 1);
      apply_reset(mode[0], 10);
      apply_reset(mode[0], 100);
      apply_reset(mode[0], 1000);
    end
    apply_reset(1'b0, -1);
    random_run(2000);
    $display("reset_checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
