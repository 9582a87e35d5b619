// Phase-domain loop logic of the ADPLL, clocked by the reference.

module adpll_core (
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic [20:0] nr_i,             // Q5.16 UI per reference cycle
  input  logic [15:0] gain_i,           // Q9.7 magnitude, fine codes per UI
  input  logic [20:0] phase_offset_i,   // Q5.16, taken mod 32 UI
  input  logic [6:0]  preset_coarse_i,
  input  logic [13:0] preset_fine_i,    // Q6.8 fine codes

  input  logic [9:0]  tdc_i,
  input  logic [4:0]  count_ref_i,      // CR
  input  logic [4:0]  count_neg_i,      // CN

  output logic [6:0]  coarse_o,
  output logic [63:0] fine_o,
  output logic        en_o
);

  // FORMATS
  localparam int PhaseW    = 21;  // Q5.16
  localparam int ProdW     = 38;  // Q5.16 x Q9.7, signed
  localparam int IntegW    = 41;  // fine codes, signed
  localparam int IntegFrac = 33;
  localparam int OtwW      = 14;  // Q6.8 fine codes

  localparam logic signed [IntegW-1:0] IntegMax = (IntegW'(1) <<< (IntegFrac + 6)) - 1;
  localparam logic [OtwW-1:0] OtwMax = '1;

  // TDC PATTERN TABLE
  // Sampler i (0..4) switches at 12*i/20 UI and sampler 5+i at (12*i+1)/20 UI.
  function automatic logic [9:0] tdc_pattern(int unsigned code);
    logic [9:0] pattern;
    int unsigned edge20;
    for (int unsigned i = 0; i < 10; i++) begin
      edge20 = (i < 5) ? (12 * i) % 20 : (12 * (i - 5) + 1) % 20;
      pattern[i] = ((code + 20 - edge20) % 20) < 10;
    end
    return pattern;
  endfunction

  // Nearest valid pattern by Hamming distance, lowest code on a tie.
  function automatic logic [4:0] tdc_decode(logic [9:0] sample);
    logic [4:0] best_code;
    logic [9:0] difference;
    int unsigned best_distance;
    int unsigned distance;
    best_code = '0;
    best_distance = 11;
    for (int unsigned code = 0; code < 20; code++) begin
      difference = sample ^ tdc_pattern(code);
      distance = 0;
      for (int unsigned i = 0; i < 10; i++) begin
        distance += 32'(difference[i]);
      end
      if (distance < best_distance) begin
        best_distance = distance;
        best_code = 5'(code);
      end
    end
    return best_code;
  endfunction

  // (k + 1/2) / 20 UI rounded to Q0.16
  function automatic logic [15:0] tdc_fraction(logic [4:0] code);
    return 16'(((2 * 32'(code) + 1) * 65536 + 20) / 40);
  endfunction

  // PHASE DETECTOR
  logic              started_q;
  logic [PhaseW-1:0] phi_r_q, phi_r;
  logic [PhaseW-1:0] phi_v;
  logic [4:0]        tdc_code;
  logic [4:0]        count_sel;
  logic signed [PhaseW-1:0] phi_e;

  assign tdc_code = tdc_decode(tdc_i);

  // CR is not used near a CKV edge, where the counter may still be settling.
  always_comb begin
    if (tdc_code < 5'd8) begin
      count_sel = count_neg_i + 5'd1;
    end else if (tdc_code < 5'd18) begin
      count_sel = count_ref_i;
    end else begin
      count_sel = count_neg_i;
    end
  end

  assign phi_v = {count_sel, tdc_fraction(tdc_code)};

  // The first sample after reset places the reference phase at the offset.
  assign phi_r = started_q ? phi_r_q + nr_i : phi_v + phase_offset_i;
  assign phi_e = phi_r - phi_v;

  // LOOP FILTER
  logic signed [ProdW-1:0]  product;
  logic signed [IntegW-1:0] integ_q, integ_base, integ_sum, integ_d;
  logic signed [IntegW+2:0] otw_wide;
  logic [OtwW-1:0]          otw;

  // A higher fine code adds load and lowers the frequency, so the filter acts on -phi_e.
  assign product = -(phi_e * $signed({1'b0, gain_i}));

  assign integ_base = started_q ? integ_q : $signed(IntegW'(preset_fine_i) <<< (IntegFrac - 8));
  assign integ_sum  = integ_base + IntegW'(product);

  always_comb begin
    if (integ_sum < 0) begin
      integ_d = '0;
    end else if (integ_sum > IntegMax) begin
      integ_d = IntegMax;
    end else begin
      integ_d = integ_sum;
    end
  end

  // alpha = 2^-4 and rho = 2^-10 are shifts of the same product.
  assign otw_wide = (IntegW+3)'(integ_d) + ((IntegW+3)'(product) <<< 6);

  always_comb begin
    if (otw_wide < 0) begin
      otw = '0;
    end else if ((otw_wide >>> (IntegFrac - 8)) > (IntegW+3)'(OtwMax)) begin
      otw = OtwMax;
    end else begin
      otw = OtwW'(otw_wide >>> (IntegFrac - 8));
    end
  end

  // SIGMA-DELTA
  logic [7:0] sd_q;
  logic [8:0] sd_sum;
  logic [6:0] fine_code_q, fine_code_d;

  assign sd_sum      = {1'b0, sd_q} + {1'b0, otw[7:0]};
  assign fine_code_d = {1'b0, otw[13:8]} + {6'd0, sd_sum[8]};

  // STATE
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      started_q   <= 1'b0;
      phi_r_q     <= '0;
      integ_q     <= '0;
      sd_q        <= '0;
      fine_code_q <= '0;
    end else begin
      started_q   <= 1'b1;
      phi_r_q     <= phi_r;
      integ_q     <= integ_d;
      sd_q        <= sd_sum[7:0];
      fine_code_q <= fine_code_d;
    end
  end

  // OUTPUTS
  logic [6:0] fine_code;

  assign fine_code = started_q ? fine_code_q : {1'b0, preset_fine_i[13:8]};

  always_comb begin
    for (int unsigned j = 0; j < 64; j++) begin
      fine_o[j] = 7'(j) < fine_code;
    end
  end

  assign coarse_o = preset_coarse_i;
  assign en_o     = 1'b0;

endmodule
