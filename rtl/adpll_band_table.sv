// Band frequencies measured at start-up and the band spacings of the table.

module adpll_band_table (
  input  logic                  clk_i,
  input  logic                  rst_ni,
  input  logic                  freq_we_i,
  input  logic [3:0]            freq_waddr_i,
  input  logic [23:0]           freq_wdata_i,
  input  logic                  spacing_we_i,
  input  logic [4:0]            spacing_waddr_i,
  input  logic [13:0]           spacing_wdata_i,   // Q6.8 fine codes
  output logic [14:0][23:0]     freq_o,
  output logic [31:0][13:0]     spacing_o
);

  localparam logic [13:0] SpacingReset = 14'(24 << 8);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      freq_o    <= '0;
      spacing_o <= {32{SpacingReset}};
    end else begin
      if (freq_we_i) begin
        freq_o[freq_waddr_i] <= freq_wdata_i;
      end
      if (spacing_we_i) begin
        spacing_o[spacing_waddr_i] <= spacing_wdata_i;
      end
    end
  end

endmodule
