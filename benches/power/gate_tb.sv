// Routed loop logic driven by the inputs of a lock run, one REF cycle a stimulus row.
`timescale 1ns/1ps

module gate_tb;

  localparam int Width = 160;
  localparam int Rows  = 4096;

  logic        clk_i = 1'b0;
  logic        rst_ni;
  logic        preset_i;
  logic [20:0] nr_i;
  logic [15:0] gain_i;
  logic [20:0] phase_offset_i;
  logic [6:0]  preset_coarse_i;
  logic [13:0] preset_fine_i;
  logic [9:0]  tdc_i;
  logic [4:0]  count_ref_i;
  logic [4:0]  count_neg_i;
  logic [3:0]  reg_addr_i;
  logic [31:0] reg_wdata_i;
  logic        reg_we_i;
  logic [31:0] reg_rdata_o;
  logic [6:0]  coarse_o;
  logic [63:0] fine_o;
  logic        en_o;
  logic        lock_o;
  logic        cal_fail_o;

  adpll_core dut (.*);

  logic [Width-1:0] stimulus [Rows];
  int               cycles;
  int               dump_from;
  int               out;

  // Each field starts on a nibble, so the rows read as plain hex
  task automatic apply(input logic [Width-1:0] row);
    reg_we_i        = row[157];
    rst_ni          = row[156];
    preset_i        = row[152];
    nr_i            = row[148:128];
    gain_i          = row[127:112];
    phase_offset_i  = row[108:88];
    preset_coarse_i = row[86:80];
    preset_fine_i   = row[77:64];
    tdc_i           = row[61:52];
    count_ref_i     = row[48:44];
    count_neg_i     = row[40:36];
    reg_addr_i      = row[35:32];
    reg_wdata_i     = row[31:0];
  endtask

  initial begin
    if (!$value$plusargs("cycles=%d", cycles) || !$value$plusargs("dump_from=%d", dump_from)
        || cycles >= Rows) begin
      $fatal(1, "gate_tb: +cycles=N and +dump_from=N are needed, N below %0d", Rows);
    end
    $readmemh("stimulus.hex", stimulus);
    out = $fopen("outputs.txt", "w");

    // RESET
    apply(stimulus[0]);
    rst_ni = 1'b1;
    #1 rst_ni = 1'b0;
    #1 rst_ni = 1'b1;
    #2;

    // The two edges of the reset synchroniser, as the RTL harness gives them
    repeat (2) begin
      #2 clk_i = 1'b1;
      #2 clk_i = 1'b0;
    end

    // CYCLES
    for (int n = 1; n <= cycles; n++) begin
      if (n == dump_from) begin
        $dumpfile("activity.vcd");
        $dumpvars(0, dut);
      end
      apply(stimulus[n]);
      #2 clk_i = 1'b1;
      #1 $fwrite(out, "%0d %h %h %h %b %b %b\n", n, reg_rdata_o, coarse_o, fine_o, en_o,
                 lock_o, cal_fail_o);
      #1 clk_i = 1'b0;
    end
    $fclose(out);
    $finish;
  end

endmodule
