// Phase of the DCO at the reference edge from the TDC word and the two counter samples.

module adpll_phase_detect (
  input  logic [9:0]  tdc_i,
  input  logic [4:0]  count_ref_i,    // CR
  input  logic [4:0]  count_neg_i,    // CN
  output logic [4:0]  tdc_code_o,
  output logic [4:0]  count_o,
  output logic [20:0] phi_v_o         // Q5.16 UI
);

  localparam int TdcCodes = 20;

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

  function automatic logic [10*TdcCodes-1:0] pattern_table();
    logic [10*TdcCodes-1:0] patterns;
    for (int unsigned code = 0; code < TdcCodes; code++) begin
      patterns[10*code +: 10] = tdc_pattern(code);
    end
    return patterns;
  endfunction

  localparam logic [10*TdcCodes-1:0] TdcPatterns = pattern_table();

  // Nearest valid pattern by Hamming distance, lowest code on a tie, tabulated for every
  // sample so that synthesis sees one 10-input function instead of a chain of compares.
  function automatic logic [5*1024-1:0] decode_table();
    logic [5*1024-1:0] codes;
    int unsigned best_distance;
    int unsigned distance;
    for (int unsigned sample = 0; sample < 1024; sample++) begin
      codes[5*sample +: 5] = '0;
      best_distance = 11;
      for (int unsigned code = 0; code < TdcCodes; code++) begin
        distance = $countones(10'(sample) ^ TdcPatterns[10*code +: 10]);
        if (distance < best_distance) begin
          best_distance = distance;
          codes[5*sample +: 5] = 5'(code);
        end
      end
    end
    return codes;
  endfunction

  localparam logic [5*1024-1:0] TdcDecode = decode_table();

  // (k + 1/2) / 20 UI rounded to Q0.16
  function automatic logic [15:0] tdc_fraction(logic [4:0] code);
    return 16'(((2 * 32'(code) + 1) * 65536 + 20) / 40);
  endfunction

  // PHASE
  assign tdc_code_o = TdcDecode[5*tdc_i +: 5];

  // CR is not used near a CKV edge, where the counter may still be settling. The switches
  // sit one code late because the tdc decides up to 23 ps after REF_B.
  always_comb begin
    if (tdc_code_o < 5'd9) begin
      count_o = count_neg_i + 5'd1;
    end else if (tdc_code_o < 5'd19) begin
      count_o = count_ref_i;
    end else begin
      count_o = count_neg_i;
    end
  end

  assign phi_v_o = {count_o, tdc_fraction(tdc_code_o)};

endmodule
