// Phase-domain loop logic of the ADPLL with its start-up sequencer, clocked by the reference.

module adpll_core (
  input  logic        clk_i,
  input  logic        rst_ni,

  // Preset start, taken once after reset when preset_i is high
  input  logic        preset_i,
  input  logic [20:0] nr_i,             // Q5.16 UI per reference cycle
  input  logic [15:0] gain_i,           // Q9.7 magnitude, fine codes per UI
  input  logic [20:0] phase_offset_i,   // Q5.16, taken mod 32 UI
  input  logic [6:0]  preset_coarse_i,
  input  logic [13:0] preset_fine_i,    // Q6.8 fine codes

  input  logic [9:0]  tdc_i,
  input  logic [4:0]  count_ref_i,      // CR
  input  logic [4:0]  count_neg_i,      // CN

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

  // FORMATS
  localparam int PhaseW    = 21;  // Q5.16
  localparam int ProdW     = 38;  // Q5.16 x Q9.7, signed
  localparam int TotalW    = 52;  // fine codes, LSB 2^-33, signed
  localparam int IntegW    = 41;  // integral path, [-128, 128) fine codes, signed
  localparam int IntegFrac = 33;
  localparam int OtwW      = 14;  // Q6.8 fine codes
  localparam int SpacingW  = 14;  // Q6.8 fine codes
  localparam int FreqW     = 24;  // sum of 8 phase steps
  localparam int AccW      = 27;  // sum of up to 32 phase steps
  localparam int DiffW     = 28;
  localparam int TableN    = 32;
  localparam int MaxSteps  = 4;
  localparam int TdcCodes  = 20;
  localparam logic [3:0] AidHold = 4'd15;
  localparam int LearnBlocks = 4;  // lock blocks in which a learn may settle

  localparam logic signed [TotalW-1:0] IntegMax  = (TotalW'(1) <<< (IntegFrac + 7)) - 1;
  localparam logic signed [TotalW-1:0] IntegMin  = -(TotalW'(1) <<< (IntegFrac + 7));
  localparam logic signed [TotalW-1:0] HighStep  = TotalW'(52) <<< IntegFrac;
  localparam logic signed [TotalW-1:0] LowStep   = TotalW'(12) <<< IntegFrac;
  localparam logic signed [TotalW-1:0] PresetMin = TotalW'(8) <<< IntegFrac;
  localparam logic signed [TotalW-1:0] PresetMax = TotalW'(56) <<< IntegFrac;
  localparam logic [SpacingW-1:0] SpacingReset = SpacingW'(24 << 8);

  // Registers
  localparam logic [3:0] RegNr = 4'd0, RegLoop = 4'd1, RegReach = 4'd2, RegLock = 4'd3;
  localparam logic [3:0] RegSlip = 4'd4, RegAid = 4'd5, RegCtrl = 4'd6, RegKnom = 4'd7;
  localparam logic [3:0] RegStatus = 4'd8, RegFine = 4'd9, RegKhat = 4'd10, RegGain = 4'd11;
  localparam logic [3:0] RegLol = 4'd12;

  typedef enum logic [3:0] {
    StReset  = 4'd0,
    StSearch = 4'd1,
    StTable  = 4'd2,
    StChoose = 4'd3,
    StNorm16 = 4'd4,
    StNorm48 = 4'd5,
    StDivide = 4'd6,
    StPreset = 4'd7,
    StFill   = 4'd8,
    StTrack  = 4'd9,
    StFail   = 4'd10
  } state_e;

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

  // STATE REGISTERS
  state_e                   state_q, state_d;
  logic [5:0]               count_q, count_d;
  logic                     preset_used_q, preset_used_d;
  logic [6:0]               coarse_q, coarse_d;
  logic [6:0]               fine_code_q, fine_code_d;
  logic [PhaseW-1:0]        phi_v_q;
  logic [AccW-1:0]          acc_q, acc_d;
  logic [2:0]               bit_q, bit_d;
  logic [6:0]               sar_q, sar_d;
  logic [FreqW-1:0]         floor_q, floor_d;
  logic [6:0]               base_q, base_d;
  logic [3:0]               entry_q, entry_d;
  logic [FreqW-1:0]         freq_q [15];
  logic [6:0]               centre_q, centre_d;
  logic [AccW-1:0]          f16_q, f16_d;
  logic [15:0]              nr_square_q, nr_square_d;
  logic [23:0]              nominal_q, nominal_d;
  logic signed [DiffW-1:0]  difference_q, difference_d;
  logic [15:0]              gain_q, gain_d;
  logic [33:0]              remainder_q, remainder_d;
  logic [DiffW+14:0]        divisor_q, divisor_d;
  logic signed [TotalW-1:0] preset_q, preset_d;
  logic [SpacingW-1:0]      spacing_q [TableN];
  logic                     cal_fail_q, cal_fail_d;

  logic                     first_q, first_d;
  logic [PhaseW-1:0]        offset_q, offset_d;
  logic [PhaseW-1:0]        phi_r_q, phi_r_d;
  logic signed [IntegW-1:0] integ_q, integ_d;
  logic [7:0]               sd_q, sd_d;
  logic [OtwW-1:0]          otw_q, otw_d;
  logic signed [PhaseW-1:0] phi_e_q, phi_e_d;
  logic signed [PhaseW-1:0] delta_q, delta_d;
  logic [1:0]               aid_valid_q, aid_valid_d;
  logic                     aid_blocked_q, aid_blocked_d;
  logic [3:0]               aid_hold_q, aid_hold_d;
  logic                     aid_negative_q, aid_negative_d;
  logic [3:0]               block_count_q, block_count_d;
  logic [24:0]              block_sum_q, block_sum_d;
  logic signed [24:0]       block_signed_q, block_signed_d;  // phi_e summed over the block
  logic signed [24:0]       block_previous_q, block_previous_d;
  logic                     lock_q, lock_d;
  logic [2:0]               learn_q, learn_d;
  logic [4:0]               learn_index_q, learn_index_d;
  logic                     learn_up_q, learn_up_d;
  logic signed [TotalW-26:0] learn_start_q, learn_start_d;
  logic                     learn_write_q, learn_write_d;
  logic signed [IntegW-26:0] settled_q, settled_d;
  logic [PhaseW-1:0]        ref_q, ref_d;
  logic signed [37:0]       product_q, product_d;
  logic signed [37:0]       delta_product_q, delta_product_d;
  logic signed [8:0]        band_index_q, band_index_d;
  logic signed [DiffW-1:0]  preset_error_q;
  logic signed [FreqW:0]    fill_difference_q;

  logic [PhaseW-1:0]        nr_q, nr_d;
  logic [PhaseW-1:0]        nr_shadow_q, nr_shadow_d;
  logic [PhaseW-1:0]        nr_next_q, nr_next_d;
  logic [1:0]               nr_pending_q, nr_pending_d;
  logic [3:0]               alpha_q, alpha_d;
  logic [3:0]               rho_q, rho_d;
  logic [2:0]               reach_q, reach_d;
  logic [15:0]              lock_thr_q, lock_thr_d;
  logic [PhaseW-1:0]        slip_thr_q, slip_thr_d;
  logic [15:0]              aid_thr_q, aid_thr_d;
  logic                     auto_restart_q, auto_restart_d;
  logic [15:0]              knom_q, knom_d;
  logic [15:0]              lol_count_q, lol_count_d;

  // Table writes
  logic                     freq_we;
  logic [3:0]               freq_waddr;
  logic [FreqW-1:0]         freq_wdata;
  logic                     spacing_we;
  logic [4:0]               spacing_waddr;
  logic [SpacingW-1:0]      spacing_wdata;

  // PHASE DETECTOR
  logic [4:0]        tdc_code;
  logic [4:0]        count_sel;
  logic [PhaseW-1:0] phi_v;
  logic [PhaseW-1:0] phase_step;

  assign tdc_code = TdcDecode[5*tdc_i +: 5];

  // CR is not used near a CKV edge, where the counter may still be settling. The switches
  // sit one code late because the tdc decides up to 23 ps after REF_B.
  always_comb begin
    if (tdc_code < 5'd9) begin
      count_sel = count_neg_i + 5'd1;
    end else if (tdc_code < 5'd19) begin
      count_sel = count_ref_i;
    end else begin
      count_sel = count_neg_i;
    end
  end

  assign phi_v      = {count_sel, tdc_fraction(tdc_code)};
  assign phase_step = phi_v - phi_v_q;

  // PRESET START
  logic preset_start;
  logic tracking;
  logic in_track;

  assign preset_start = (state_q == StReset) && preset_i && !preset_used_q;
  assign in_track     = (state_q == StTrack) || preset_start;
  assign tracking     = (state_q == StTrack) && !first_q;

  logic                     first;
  logic [15:0]              gain;
  logic signed [TotalW-1:0] integ_base;
  logic [6:0]               coarse_base;
  logic [6:0]               centre;
  logic [PhaseW-1:0]        offset;

  assign first       = preset_start || first_q;
  assign gain        = preset_start ? gain_i : gain_q;
  assign integ_base  = preset_start ? TotalW'({preset_fine_i, 25'd0}) : TotalW'(integ_q);
  assign coarse_base = preset_start ? preset_coarse_i : coarse_q;
  assign centre      = preset_start ? preset_coarse_i : centre_q;
  assign offset      = preset_start ? phase_offset_i : offset_q;

  // The reference phase of each cycle is summed one edge ahead (ref_q), so the phase error
  // needs one subtraction after the samples settle. On the first cycle it is the offset.
  logic [PhaseW-1:0]        phi_r;
  logic signed [PhaseW-1:0] phi_e;
  logic signed [PhaseW:0]   delta_wide;
  logic signed [PhaseW-1:0] delta;

  assign phi_r      = first ? phi_v + offset : ref_q;
  assign phi_e      = first ? offset : ref_q - phi_v;
  assign delta_wide = $signed({phi_e[PhaseW-1], phi_e}) - $signed({phi_e_q[PhaseW-1], phi_e_q});
  assign delta      = delta_wide[PhaseW-1:0];

  // FILTER PRODUCT
  // phi_e * G stays a carry-save pair up to the sums of the total code. The rows are kept
  // non-negative by folding the sign of phi_e into RowBias, so the pair can be shifted by
  // rho and alpha and negated without a carry chain. T is the total code times 32: the
  // right shifts of the product become left shifts, and the five guard bits are dropped
  // after the sums, which gives exactly the floors of the shifted product.
  localparam int PairW    = 38;
  localparam int SumW     = TotalW + 5;  // LSB 2^-38 fine codes
  localparam int PpRows   = 16;
  localparam int PpLevels = 6;
  localparam logic [SumW-1:0] RowBias = SumW'((64'd1 << 36) - (64'd1 << 20));

  function automatic int rows_at(int level);
    int count;
    count = PpRows;
    for (int l = 0; l < level; l++) begin
      count = 2 * (count / 3) + count % 3;
    end
    return count;
  endfunction

  logic [PairW-1:0] pp_tree [PpLevels+1][PpRows];
  logic [PairW-1:0] pair_sum, pair_carry;

  always_comb begin
    for (int l = 0; l <= PpLevels; l++) begin
      for (int r = 0; r < PpRows; r++) begin
        pp_tree[l][r] = '0;
      end
    end
    for (int r = 0; r < PpRows; r++) begin
      pp_tree[0][r] = PairW'({~(gain[r] & phi_e[PhaseW-1]), gain[r] ? phi_e[PhaseW-2:0] : 20'd0})
                      << r;
    end
    for (int l = 0; l < PpLevels; l++) begin
      for (int g = 0; g < rows_at(l) / 3; g++) begin
        pp_tree[l+1][2*g]   = pp_tree[l][3*g] ^ pp_tree[l][3*g+1] ^ pp_tree[l][3*g+2];
        pp_tree[l+1][2*g+1] = ((pp_tree[l][3*g] & pp_tree[l][3*g+1])
                             | (pp_tree[l][3*g] & pp_tree[l][3*g+2])
                             | (pp_tree[l][3*g+1] & pp_tree[l][3*g+2])) << 1;
      end
      for (int r = 0; r < rows_at(l) % 3; r++) begin
        pp_tree[l+1][2*(rows_at(l)/3)+r] = pp_tree[l][3*(rows_at(l)/3)+r];
      end
    end
  end

  assign pair_sum   = pp_tree[PpLevels][0];
  assign pair_carry = pp_tree[PpLevels][1];

  // -phi_e * G << n is ~(sum << n) + ~(carry << n) + 2 + (RowBias << n).
  logic [3:0]      rho_shift, alpha_shift;
  logic [SumW-1:0] rho_sum, rho_carry, alpha_sum, alpha_carry, aid_sum, aid_carry;
  logic [SumW-1:0] rho_bias, alpha_bias, aid_bias;

  assign rho_shift   = ~rho_q;    // 15 - rho
  assign alpha_shift = ~alpha_q;
  assign rho_sum     = ~(SumW'(pair_sum) << rho_shift);
  assign rho_carry   = ~(SumW'(pair_carry) << rho_shift);
  assign alpha_sum   = ~(SumW'(pair_sum) << alpha_shift);
  assign alpha_carry = ~(SumW'(pair_carry) << alpha_shift);
  assign rho_bias    = SumW'(2) + (RowBias << rho_shift);
  assign alpha_bias  = SumW'(2) + (RowBias << alpha_shift);
  assign aid_bias    = SumW'(2) + (RowBias << 15);

  logic signed [ProdW-1:0] product;

  assign product = ProdW'(RowBias) - pair_sum - pair_carry;

  // FREQUENCY AID
  // -estimate * G comes from this cycle's and the last cycle's products, so the aid needs
  // no multiplier of its own. A wrap of delta adds or removes G * 32 UI.
  logic                     aid_ready;
  logic                     aid_sign;
  logic                     same_sign;
  logic                     delta_big, delta_q_big;
  logic                     use_delta;
  logic                     aid_fire;
  logic                     aid_now, aid_last;
  logic                     wrap_up, wrap_down;
  logic signed [ProdW-1:0]  delta_product;
  logic [SumW-1:0]          aid_hold_term, aid_up_term, aid_down_term, aid_last_term;
  logic [SumW-1:0]          aid_term;
  logic signed [PhaseW:0]   aid_limit;

  // The aid can only fire when delta has the sign of delta_q, so every compare is made
  // against values known at the edge: the smaller magnitude is picked by comparing delta
  // with delta_q directly, and the reverse check needs only delta_q's sign. aid_fire is
  // read in track alone, and aid_valid_q is 0 at a preset start, so it is not gated by
  // in_track, which has a large fanout.
  assign aid_sign    = delta_q[PhaseW-1];
  assign aid_limit   = $signed({6'b0, aid_thr_q});
  assign aid_ready   = (aid_valid_q == 2'd2) && !aid_blocked_q && (delta_q != '0)
                       && !((aid_hold_q != '0) && (aid_sign != aid_negative_q));
  assign same_sign   = (delta != '0) && (delta[PhaseW-1] == aid_sign);
  assign use_delta   = aid_sign ? (delta >= delta_q) : (delta <= delta_q);
  assign delta_big   = aid_sign ? ($signed({delta[PhaseW-1], delta}) < -aid_limit)
                                : ($signed({delta[PhaseW-1], delta}) > aid_limit);
  assign delta_q_big = aid_sign ? ($signed({delta_q[PhaseW-1], delta_q}) < -aid_limit)
                                : ($signed({delta_q[PhaseW-1], delta_q}) > aid_limit);
  assign aid_fire    = aid_ready && same_sign && (use_delta ? delta_big : delta_q_big);
  assign aid_now      = aid_fire && use_delta;
  assign aid_last     = aid_fire && !use_delta;
  assign wrap_up      = delta_wide[PhaseW:PhaseW-1] == 2'b01;
  assign wrap_down    = delta_wide[PhaseW:PhaseW-1] == 2'b10;

  assign delta_product = product - product_q
                       + (wrap_up ? ProdW'({gain, 21'd0}) : '0)
                       - (wrap_down ? ProdW'({gain, 21'd0}) : '0);

  assign aid_hold_term = aid_bias - (SumW'(product_q) << 15);
  assign aid_up_term   = aid_hold_term + (SumW'(gain) << 36);
  assign aid_down_term = aid_hold_term - (SumW'(gain) << 36);
  assign aid_last_term = SumW'(delta_product_q) << 15;
  assign aid_term      = aid_last ? aid_last_term
                       : !aid_now ? '0
                       : wrap_up ? aid_up_term
                       : wrap_down ? aid_down_term : aid_hold_term;

  // NR FEED-FORWARD
  // G * (old Nr - new Nr) comes from flip-flops alone, so it settles while the samples do.
  logic                     feed_forward;
  logic signed [PhaseW:0]   nr_step;
  logic signed [ProdW:0]    feed_product;

  assign feed_forward = tracking && (nr_pending_q == 2'd1);
  assign nr_step      = $signed({1'b0, nr_q}) - $signed({1'b0, nr_shadow_q});
  assign feed_product = (ProdW+1)'(nr_step) * (ProdW+1)'($signed({1'b0, gain_q}));

  // TOTAL CODE
  // The rows of T and of the fine code are reduced in carry-save form. Band offsets are
  // multiples of 2^30 in T, so the low 30 bits are summed once and only the high bits are
  // summed for every possible band step.
  function automatic logic [2*SumW-1:0] compress(logic [SumW-1:0] a, logic [SumW-1:0] b,
                                                 logic [SumW-1:0] c);
    return {((a & b) | (a & c) | (b & c)) << 1, a ^ b ^ c};
  endfunction

  localparam int HighW = SumW - 30;
  localparam int Ways  = 2 * MaxSteps + 1;  // stay, 1 to 4 bands up, 1 to 4 bands down

  logic [SumW-1:0] total_base;
  logic [SumW-1:0] rows [9];
  logic [SumW-1:0] sum_a, carry_a, sum_b, carry_b, sum_c, carry_c, sum_d, carry_d;
  logic [SumW-1:0] sum_e, carry_e, sum_f, carry_f;
  logic [SumW-1:0] total_sum, total_carry, code_sum, code_carry;

  assign aid_sum    = ~(SumW'(pair_sum) << 15);
  assign aid_carry  = ~(SumW'(pair_carry) << 15);
  assign total_base = (SumW'(integ_base) << 5) + rho_bias
                    + (feed_forward ? SumW'(feed_product) << 15 : '0);

  // rows 0 to 5 sum to T, rows 6 to 8 to the proportional term plus one
  assign rows[0] = total_base;
  assign rows[1] = rho_sum;
  assign rows[2] = rho_carry;
  assign rows[3] = aid_now ? aid_sum : '0;
  assign rows[4] = aid_now ? aid_carry : '0;
  assign rows[5] = aid_term;
  assign rows[6] = alpha_bias + SumW'(1);
  assign rows[7] = alpha_sum;
  assign rows[8] = alpha_carry;

  assign {carry_a, sum_a}         = compress(rows[0], rows[1], rows[2]);
  assign {carry_b, sum_b}         = compress(rows[3], rows[4], rows[5]);
  assign {carry_c, sum_c}         = compress(rows[6], rows[7], rows[8]);
  assign {carry_d, sum_d}         = compress(sum_a, carry_a, sum_b);
  assign {total_carry, total_sum} = compress(sum_d, carry_d, carry_b);
  assign {carry_e, sum_e}         = compress(carry_b, sum_c, carry_c);
  assign {carry_f, sum_f}         = compress(sum_d, carry_d, sum_e);
  assign {code_carry, code_sum}   = compress(sum_f, carry_f, carry_e);

  // BAND STEPS
  function automatic logic [4:0] clamp_index(logic signed [8:0] index);
    if (index < 0) begin
      return 5'd0;
    end else if (index > 9'sd31) begin
      return 5'd31;
    end
    return index[4:0];
  endfunction

  function automatic logic [4:0] table_index(logic [6:0] coarse, logic [6:0] middle);
    return clamp_index($signed({2'b0, coarse}) - $signed({2'b0, middle}) + 9'sd16);
  endfunction

  // A learned entry is written one edge late and read through learn_value until then.
  logic [SpacingW-1:0] learn_value;
  logic                learn_write;

  // The offsets of the bands within reach depend only on the band and the table, so they
  // settle while the samples do.
  logic [4:0]             up_index [MaxSteps];
  logic [4:0]             down_index [MaxSteps];
  logic [SpacingW+2:0]    up_sum [MaxSteps+1];
  logic [SpacingW+2:0]    down_sum [MaxSteps+1];
  logic [HighW-1:0]       band_offset [Ways];

  // band_index_q holds coarse - centre + 16 for the band in use, which is 16 at a preset
  // start as well. Steps past band 0 or 127 never take effect, so the indices need no wrap
  // at the coarse range.
  logic [SpacingW-1:0] up_spacing [MaxSteps];
  logic [SpacingW-1:0] down_spacing [MaxSteps];

  assign band_index_d = $signed({2'b0, coarse_d}) - $signed({2'b0, centre_d}) + 9'sd16;

  always_comb begin
    for (int j = 0; j < MaxSteps; j++) begin
      up_index[j]     = clamp_index(band_index_q + 9'(j));
      down_index[j]   = clamp_index(band_index_q - 9'(j + 1));
      up_spacing[j]   = (learn_write && learn_index_q == up_index[j])
                      ? learn_value : spacing_q[up_index[j]];
      down_spacing[j] = (learn_write && learn_index_q == down_index[j])
                      ? learn_value : spacing_q[down_index[j]];
    end
    up_sum[0]   = '0;
    down_sum[0] = '0;
    for (int j = 1; j <= MaxSteps; j++) begin
      up_sum[j]   = '0;
      down_sum[j] = '0;
      for (int i = 0; i < j; i++) begin
        up_sum[j]   = up_sum[j] + (SpacingW+3)'(up_spacing[i]);
        down_sum[j] = down_sum[j] + (SpacingW+3)'(down_spacing[i]);
      end
    end
    band_offset[0] = '0;
    for (int j = 1; j <= MaxSteps; j++) begin
      band_offset[j]            = -HighW'(up_sum[j]);
      band_offset[MaxSteps + j] = HighW'(down_sum[j]);
    end
  end

  logic                     total_low_carry;
  logic [29:0]              total_low;
  logic [1:0]               code_low_carry;
  logic [29:0]              code_low;
  logic [4:0]               guard;
  logic signed [TotalW-1:0] total_way [Ways];
  logic signed [HighW-1:0]  code_way [Ways];

  assign {total_low_carry, total_low} = {1'b0, total_sum[29:0]} + {1'b0, total_carry[29:0]};
  assign guard = total_low[4:0];

  // The guard bits of T leave the fine code through ~guard, the rest of -guard is the -1
  // in the high sums.
  assign {code_low_carry, code_low} = {2'b0, code_sum[29:0]} + {2'b0, code_carry[29:0]}
                                    + {2'b0, 25'h1ffffff, ~guard};

  always_comb begin
    for (int way = 0; way < Ways; way++) begin
      total_way[way] = {total_sum[SumW-1:30] + total_carry[SumW-1:30] + band_offset[way]
                        + HighW'(total_low_carry), total_low[29:5]};
      code_way[way]  = code_sum[SumW-1:30] + code_carry[SumW-1:30] + band_offset[way]
                     + HighW'(code_low_carry) - HighW'(1);
    end
  end

  // The threshold tests are summed beside the totals rather than compared after them. The
  // total passes fine code 52 when the high part of T is above 52 * 2^8, or equal with a
  // non-zero low part beyond the guard bits, and it is below 12 when the high part is below
  // 12 * 2^8.
  localparam logic [HighW-1:0] HighTest = HighW'(HighStep >>> 25) + HighW'(1);
  localparam logic [HighW-1:0] LowTest  = HighW'(LowStep >>> 25);

  logic             low_part;
  logic [HighW-1:0] up_test [MaxSteps];
  logic [HighW-1:0] down_test [MaxSteps];

  assign low_part = total_low[29:5] != '0;

  always_comb begin
    for (int j = 0; j < MaxSteps; j++) begin
      up_test[j]   = total_sum[SumW-1:30] + total_carry[SumW-1:30] + band_offset[j]
                   + HighW'(total_low_carry) + HighW'(low_part) - HighTest;
      down_test[j] = total_sum[SumW-1:30] + total_carry[SumW-1:30]
                   + band_offset[(j == 0) ? 0 : MaxSteps + j] + HighW'(total_low_carry)
                   - LowTest;
    end
  end

  logic signed [TotalW-1:0] total_start, total;
  logic [MaxSteps-1:0]      up_go, down_go;
  logic [2:0]               up_want, down_want;
  logic [2:0]               up_room, down_room;
  logic [2:0]               up_steps, down_steps;
  logic [6:0]               coarse_step;
  logic [2:0]               steps;
  logic                     run_off;
  logic [3:0]               way;

  assign total_start = total_way[0];

  always_comb begin
    for (int j = 0; j < MaxSteps; j++) begin
      up_go[j]   = !up_test[j][HighW-1];
      down_go[j] = down_test[j][HighW-1];
    end
    up_want   = '0;
    down_want = '0;
    for (int j = 0; j < MaxSteps; j++) begin
      if (up_go[j] && up_want == 3'(j)) begin
        up_want = 3'(j + 1);
      end
      if (down_go[j] && down_want == 3'(j)) begin
        down_want = 3'(j + 1);
      end
    end
  end

  assign up_room    = (coarse_base > 7'd123) ? 3'(7'd127 - coarse_base) : 3'd4;
  assign down_room  = (coarse_base < 7'd4) ? coarse_base[2:0] : 3'd4;
  assign up_steps   = (up_want > up_room) ? up_room : up_want;
  assign down_steps = (down_want > down_room) ? down_room : down_want;

  always_comb begin
    way         = '0;
    coarse_step = coarse_base;
    steps       = '0;
    run_off     = 1'b0;
    if (up_go[0]) begin
      way         = {1'b0, up_steps};
      coarse_step = coarse_base + {4'd0, up_steps};
      steps       = up_steps;
      run_off     = up_want > up_room;
    end else if (down_go[0]) begin
      way         = (down_steps == 3'd0) ? 4'd0 : 4'(MaxSteps) + {1'b0, down_steps};
      coarse_step = coarse_base - {4'd0, down_steps};
      steps       = down_steps;
      run_off     = down_want > down_room;
    end
  end

  assign total = total_way[way];

  logic signed [TotalW-1:0] integ_clamped;
  logic                     clamp_low, clamp_high;

  assign clamp_low     = total < IntegMin;
  assign clamp_high    = total > IntegMax;
  assign integ_clamped = clamp_low ? IntegMin : clamp_high ? IntegMax : total;

  // FINE CODE
  // The code is (32 * integral + proportional product) >> 30, summed for every band step
  // and both clamps before the choice is known.
  logic [SumW-1:0]         code_min_sum, code_max_sum;
  logic signed [HighW-1:0] otw_wide;
  logic [OtwW-1:0]         otw;

  assign code_min_sum = (SumW'(IntegMin) << 5) + alpha_sum + alpha_carry + alpha_bias;
  assign code_max_sum = (SumW'(IntegMax) << 5) + alpha_sum + alpha_carry + alpha_bias;
  assign otw_wide     = clamp_low ? code_min_sum[SumW-1:30]
                      : clamp_high ? code_max_sum[SumW-1:30] : code_way[way];
  assign otw          = (otw_wide < 0) ? '0
                      : (otw_wide > HighW'((1 << OtwW) - 1)) ? '1 : OtwW'(otw_wide);

  // SIGMA-DELTA
  // OTW + S is summed with every candidate code, so the carry into the fine code does not
  // wait for the choice. Only 15 bits are needed, as OTW + S stays below 2^15 in range.
  logic [14:0] dither_way [Ways];
  logic [14:0] dither_low, dither_high, dither;

  always_comb begin
    for (int w = 0; w < Ways; w++) begin
      dither_way[w] = code_sum[44:30] + code_carry[44:30] + band_offset[w][14:0]
                    + 15'(code_low_carry) - 15'd1 + {7'd0, sd_q};
    end
  end

  assign dither_low  = code_min_sum[44:30] + {7'd0, sd_q};
  assign dither_high = code_max_sum[44:30] + {7'd0, sd_q};
  assign dither      = (otw_wide < 0) ? {7'd0, sd_q}
                     : (otw_wide > HighW'((1 << OtwW) - 1)) ? 15'((1 << OtwW) - 1) + {7'd0, sd_q}
                     : clamp_low ? dither_low : clamp_high ? dither_high : dither_way[way];

  // LOCK DETECTOR
  logic [PhaseW:0] phi_e_mag;
  logic            block_end;
  logic            block_pass;
  logic            slip;

  assign phi_e_mag  = phi_e[PhaseW-1] ? (PhaseW+1)'(-$signed({phi_e[PhaseW-1], phi_e}))
                                      : (PhaseW+1)'(phi_e);
  assign block_end  = block_count_q == 4'd15;
  assign block_pass = block_end && ((block_sum_q + 25'(phi_e_mag)) < {5'd0, lock_thr_q, 4'd0});
  assign slip       = !first && ((phi_e_mag > (PhaseW+1)'(slip_thr_q)) || run_off);

  // TABLE LEARNING
  // A learn also settles on a block whose phi_e sum is within the lock threshold of the
  // last block's, so the table still learns while phi_e rides above the threshold in a ramp.
  logic signed [24:0] signed_sum;
  logic signed [25:0] block_change;
  logic [25:0]        block_change_mag;
  logic               block_steady;

  assign signed_sum       = block_signed_q + 25'(phi_e);
  assign block_change     = 26'(signed_sum) - 26'(block_previous_q);
  assign block_change_mag = block_change[25] ? 26'(-block_change) : 26'(block_change);
  assign block_steady     = block_end && (block_change_mag < {6'd0, lock_thr_q, 4'd0});

  // The settled code is registered and the table entry written one edge later. Until then
  // the band step reads the new value through learn_value.
  logic signed [IntegW-26:0] settled;
  logic signed [TotalW-25:0] learned;

  assign settled     = integ_clamped[IntegW-1:25];
  assign learned     = learn_up_q ? $signed({learn_start_q[TotalW-26], learn_start_q})
                                    - $signed({{12{settled_q[IntegW-26]}}, settled_q})
                                  : $signed({{12{settled_q[IntegW-26]}}, settled_q})
                                    - $signed({learn_start_q[TotalW-26], learn_start_q});
  assign learn_value = (learned < 0) ? '0
                     : (learned > (TotalW-24)'((1 << SpacingW) - 1)) ? '1
                     : SpacingW'(learned);

  // A spacing outside half to twice the entry it replaces is refused.
  logic [SpacingW-1:0] learn_held;

  assign learn_held  = spacing_q[learn_index_q];
  assign learn_write = learn_write_q
                    && ({learn_value, 1'b0} >= {1'b0, learn_held})
                    && ({1'b0, learn_value} <= {learn_held, 1'b0});

  // START-UP MULTIPLIER
  // One multiplier serves the gain check, the preset and the table fill.
  logic signed [28:0] mult_a;
  logic signed [16:0] mult_b;
  logic signed [45:0] mult_p;

  assign mult_p = mult_a * mult_b;

  // CALIBRATION ARITHMETIC
  logic [AccW-1:0]          acc_next;
  logic                     measure_end_band, measure_end_gain;
  logic [FreqW-1:0]         nr_times8;
  logic [3:0]               last_entry;
  logic [FreqW-1:0]         freq_last;
  logic [3:0]               nearest;
  logic signed [DiffW-1:0]  gain_difference;
  logic                     gain_in_range;
  logic signed [DiffW-1:0]  preset_error;
  logic signed [TotalW-1:0] preset_value;
  logic [7:0]               fill_pair_wide;
  logic [3:0]               fill_pair;
  logic signed [FreqW:0]    fill_difference;
  logic signed [45:0]       fill_shifted;
  logic [SpacingW-1:0]      fill_spacing;

  assign acc_next         = (count_q >= 6'd2) ? acc_q + AccW'(phase_step) : acc_q;
  assign measure_end_band = count_q == 6'd9;
  assign measure_end_gain = count_q == 6'd33;
  assign nr_times8        = {nr_q, 3'd0};
  assign last_entry       = {reach_q, 1'b0};
  assign freq_last        = freq_q[last_entry];

  function automatic logic [FreqW-1:0] distance(logic [FreqW-1:0] a, logic [FreqW-1:0] b);
    return (a >= b) ? a - b : b - a;
  endfunction

  // Nearest band as a tree of pairwise choices. The lower entry wins a tie, which picks the
  // lowest of equally near bands as a scan would.
  logic [FreqW-1:0] choice_error [5][16];
  logic [3:0]       choice_entry [5][16];
  logic             choice_valid [5][16];

  always_comb begin
    for (int level = 0; level < 5; level++) begin
      for (int j = 0; j < 16; j++) begin
        choice_error[level][j] = '0;
        choice_entry[level][j] = '0;
        choice_valid[level][j] = 1'b0;
      end
    end
    for (int j = 0; j < 15; j++) begin
      choice_error[0][j] = distance(freq_q[j], nr_times8);
      choice_entry[0][j] = 4'(j);
      choice_valid[0][j] = 4'(j) <= last_entry;
    end
    for (int level = 0; level < 4; level++) begin
      for (int j = 0; j < (8 >> level); j++) begin
        if (choice_valid[level][2*j+1] && (!choice_valid[level][2*j]
            || choice_error[level][2*j+1] < choice_error[level][2*j])) begin
          choice_error[level+1][j] = choice_error[level][2*j+1];
          choice_entry[level+1][j] = choice_entry[level][2*j+1];
          choice_valid[level+1][j] = 1'b1;
        end else begin
          choice_error[level+1][j] = choice_error[level][2*j];
          choice_entry[level+1][j] = choice_entry[level][2*j];
          choice_valid[level+1][j] = choice_valid[level][2*j];
        end
      end
    end
  end

  assign nearest = choice_entry[4][0];

  assign gain_difference = $signed({1'b0, f16_q}) - $signed({1'b0, acc_next});
  assign gain_in_range   = (gain_difference > DiffW'(1 << 17)) &&
                           ($signed({gain_difference, 2'd0}) >= $signed({6'd0, nominal_q})) &&
                           (gain_difference <= $signed({2'd0, nominal_q, 2'd0}));

  // The preset error and the fill differences are formed a cycle ahead, so the start-up
  // multiplier starts from flip-flops. The centre and the table base do not change in the
  // preset and fill steps, but REACH can be written at any edge, so its next state is used.
  assign preset_error = $signed({1'b0, f16_d}) - $signed({2'd0, nr_d, 5'd0});
  assign preset_value = (TotalW'(16) <<< IntegFrac) + (TotalW'(mult_p) <<< 5);

  logic [4:0] fill_next;

  assign fill_next = (state_q == StFill) ? count_q[4:0] + 5'd1 : 5'd0;

  always_comb begin
    logic signed [8:0] pair;
    logic signed [8:0] pair_low, pair_high;
    pair      = $signed({2'b0, centre_q}) - 9'sd16 + $signed({4'b0, fill_next});
    pair_low  = $signed({2'b0, base_q});
    pair_high = $signed({2'b0, base_q}) + $signed({5'b0, reach_d, 1'b0}) - 9'sd1;
    if (pair < pair_low) begin
      pair = pair_low;
    end else if (pair > pair_high) begin
      pair = pair_high;
    end
    fill_pair_wide = 8'(pair - pair_low);
  end

  assign fill_pair       = fill_pair_wide[3:0];
  assign fill_difference = $signed({1'b0, freq_q[fill_pair]})
                         - $signed({1'b0, freq_q[fill_pair + 4'd1]});
  assign fill_shifted    = mult_p >>> 18;
  assign fill_spacing    = (fill_shifted < 0) ? '0
                         : (fill_shifted > 46'((1 << SpacingW) - 1)) ? '1
                         : SpacingW'(fill_shifted);

  // BAND SEARCH
  // A trial below the last slow one cannot be slower than it, so a lower count there is an
  // alias of a frequency above the counter's range.
  logic              trial_fast;
  logic [6:0]        sar_new;
  logic signed [8:0] base_low;
  logic [6:0]        base_high;
  logic [6:0]        table_base;

  assign trial_fast = (acc_next[FreqW-1:0] >= nr_times8) || (acc_next[FreqW-1:0] < floor_q);
  assign sar_new    = trial_fast ? (sar_q | (7'd1 << bit_q)) : sar_q;
  assign base_low   = $signed({2'b0, sar_new}) - $signed({6'b0, reach_q});
  assign base_high  = 7'd127 - {3'b0, reach_q, 1'b0};
  assign table_base = (base_low < 0) ? '0
                    : (base_low > $signed({2'b0, base_high})) ? base_high : base_low[6:0];

  // SEQUENCER
  logic restart_write;
  logic nr_preset;

  assign restart_write = reg_we_i && (reg_addr_i == RegCtrl) && reg_wdata_i[1];

  always_comb begin
    state_d       = state_q;
    count_d       = count_q;
    preset_used_d = preset_used_q;
    coarse_d      = coarse_q;
    fine_code_d   = fine_code_q;
    acc_d         = acc_q;
    bit_d         = bit_q;
    sar_d         = sar_q;
    floor_d       = floor_q;
    base_d        = base_q;
    entry_d       = entry_q;
    centre_d      = centre_q;
    f16_d         = f16_q;
    nr_square_d   = nr_square_q;
    nominal_d     = nominal_q;
    difference_d  = difference_q;
    gain_d        = gain_q;
    remainder_d   = remainder_q;
    divisor_d     = divisor_q;
    preset_d      = preset_q;
    cal_fail_d    = cal_fail_q;
    first_d       = first_q;
    offset_d      = offset_q;
    phi_r_d       = phi_r_q;
    integ_d       = integ_q;
    sd_d          = sd_q;
    otw_d         = otw_q;
    phi_e_d       = phi_e_q;
    delta_d       = delta_q;
    aid_valid_d    = aid_valid_q;
    aid_blocked_d  = aid_blocked_q;
    aid_hold_d     = aid_hold_q;
    aid_negative_d = aid_negative_q;
    block_count_d  = block_count_q;
    block_sum_d    = block_sum_q;
    block_signed_d   = block_signed_q;
    block_previous_d = block_previous_q;
    lock_d         = lock_q;
    learn_d        = learn_q;
    learn_index_d  = learn_index_q;
    learn_up_d     = learn_up_q;
    learn_start_d  = learn_start_q;
    lol_count_d    = lol_count_q;
    nr_preset      = 1'b0;
    freq_we        = 1'b0;
    freq_waddr     = entry_q;
    freq_wdata     = acc_next[FreqW-1:0];
    spacing_we     = 1'b0;
    spacing_waddr  = count_q[4:0];
    spacing_wdata  = fill_spacing;
    learn_write_d  = 1'b0;
    settled_d      = settled_q;
    product_d      = product_q;
    delta_product_d = delta_product_q;

    if (learn_write) begin
      spacing_we    = 1'b1;
      spacing_waddr = learn_index_q;
      spacing_wdata = learn_value;
    end

    unique case (state_q)
      StReset: begin
        preset_used_d = 1'b1;
        if (!preset_start) begin
          if (count_q < 6'd3) begin
            count_d = count_q + 6'd1;
          end else begin
            state_d     = StSearch;
            bit_d       = 3'd6;
            sar_d       = '0;
            floor_d     = '0;
            coarse_d    = 7'd64;
            fine_code_d = 7'd32;
            count_d     = '0;
            acc_d       = '0;
          end
        end else begin
          nr_preset = 1'b1;
          gain_d    = gain_i;
          centre_d  = preset_coarse_i;
        end
      end

      StSearch: begin
        acc_d   = acc_next;
        count_d = count_q + 6'd1;
        if (measure_end_band) begin
          sar_d = sar_new;
          if (!trial_fast) begin
            floor_d = acc_next[FreqW-1:0];
          end
          count_d = '0;
          acc_d   = '0;
          fine_code_d = 7'd32;
          if (bit_q != 3'd0) begin
            bit_d    = bit_q - 3'd1;
            coarse_d = sar_new | (7'd1 << (bit_q - 3'd1));
          end else begin
            base_d   = table_base;
            coarse_d = table_base;
            entry_d  = '0;
            state_d  = StTable;
          end
        end
      end

      StTable: begin
        acc_d   = acc_next;
        count_d = count_q + 6'd1;
        if (measure_end_band) begin
          freq_we = 1'b1;
          count_d = '0;
          acc_d   = '0;
          if (entry_q == last_entry) begin
            state_d = StChoose;
          end else begin
            entry_d     = entry_q + 4'd1;
            coarse_d    = base_q + {3'b0, entry_q} + 7'd1;
            fine_code_d = 7'd32;
          end
        end
      end

      StChoose: begin
        if ((freq_q[0] < nr_times8) || (freq_last > nr_times8)) begin
          state_d     = StFail;
          cal_fail_d  = 1'b1;
          coarse_d    = 7'd64;
          fine_code_d = 7'd32;
        end else begin
          centre_d    = base_q + {3'b0, nearest};
          coarse_d    = base_q + {3'b0, nearest};
          fine_code_d = 7'd16;
          state_d     = StNorm16;
          count_d     = '0;
          acc_d       = '0;
        end
      end

      StNorm16: begin
        acc_d   = acc_next;
        count_d = count_q + 6'd1;
        if (count_q == 6'd0) begin
          nr_square_d = mult_p[31:16];
        end
        if (count_q == 6'd1) begin
          nominal_d = mult_p[31:8];
        end
        if (measure_end_gain) begin
          f16_d       = acc_next;
          state_d     = StNorm48;
          fine_code_d = 7'd48;
          count_d     = '0;
          acc_d       = '0;
        end
      end

      StNorm48: begin
        acc_d   = acc_next;
        count_d = count_q + 6'd1;
        if (measure_end_gain) begin
          difference_d = gain_difference;
          count_d      = '0;
          if (!gain_in_range) begin
            state_d     = StFail;
            cal_fail_d  = 1'b1;
            coarse_d    = 7'd64;
            fine_code_d = 7'd32;
          end else begin
            state_d     = StDivide;
            fine_code_d = 7'd32;
            gain_d      = '0;
            remainder_d = 34'(1) << 33;
            divisor_d   = (DiffW+15)'(gain_difference) << 15;
          end
        end
      end

      StDivide: begin
        if ({(DiffW-19)'(0), remainder_q} >= divisor_q) begin
          remainder_d = remainder_q - 34'(divisor_q);
          gain_d      = gain_q | (16'd1 << (4'd15 - count_q[3:0]));
        end
        divisor_d = divisor_q >> 1;
        count_d   = count_q + 6'd1;
        if (count_q == 6'd15) begin
          state_d = StPreset;
          count_d = '0;
        end
      end

      StPreset: begin
        if ((preset_value < PresetMin) || (preset_value > PresetMax)) begin
          state_d     = StFail;
          cal_fail_d  = 1'b1;
          coarse_d    = 7'd64;
          fine_code_d = 7'd32;
        end else begin
          preset_d    = preset_value;
          state_d     = StFill;
          count_d     = '0;
          fine_code_d = 7'(preset_value >>> IntegFrac);
        end
      end

      StFill: begin
        spacing_we = 1'b1;
        count_d    = count_q + 6'd1;
        if (count_q == 6'd31) begin
          count_d       = '0;
          state_d       = StTrack;
          first_d       = 1'b1;
          integ_d       = IntegW'(preset_q);
          offset_d      = '0;
          sd_d          = '0;
          aid_valid_d   = '0;
          aid_blocked_d = 1'b0;
          aid_hold_d    = '0;
          block_count_d = '0;
          block_sum_d   = '0;
          block_signed_d   = '0;
          block_previous_d = '0;
          learn_d       = '0;
        end
      end

      default: ;
    endcase

    // TRACK
    if (in_track) begin
      state_d       = StTrack;
      first_d       = 1'b0;
      phi_r_d       = phi_r;
      phi_e_d       = phi_e;
      delta_d       = delta;
      product_d     = product;
      delta_product_d = delta_product;
      aid_blocked_d = aid_fire;
      if (aid_fire) begin
        aid_hold_d     = AidHold;
        aid_negative_d = aid_sign;
      end else if (aid_hold_q != '0) begin
        aid_hold_d = aid_hold_q - 4'd1;
      end
      aid_valid_d   = (aid_valid_q == 2'd2) ? 2'd2 : aid_valid_q + 2'd1;
      integ_d       = IntegW'(integ_clamped);
      coarse_d      = coarse_step;
      otw_d         = otw;
      sd_d          = dither[7:0];
      fine_code_d   = dither[14:8];

      if (block_pass) begin
        lock_d = 1'b1;
      end

      if (steps == 3'd1 && !aid_fire) begin
        learn_d       = 3'd1;
        learn_up_d    = coarse_step > coarse_base;
        learn_index_d = table_index((coarse_step > coarse_base) ? coarse_base : coarse_step,
                                    centre);
        learn_start_d = total_start[TotalW-1:25];
      end else if (steps != 3'd0) begin
        learn_d = '0;
      end else if (block_end && learn_q == 3'd1) begin
        learn_d = 3'd2;
      end else if ((block_pass || block_steady) && learn_q >= 3'd2) begin
        learn_write_d = 1'b1;
        settled_d     = settled;
        learn_d       = '0;
      end else if (block_end && learn_q >= 3'd2) begin
        // A learn not settled within LearnBlocks lock blocks is dropped.
        learn_d = (learn_q == 3'(LearnBlocks + 1)) ? '0 : learn_q + 3'd1;
      end
      block_sum_d   = block_end ? '0 : block_sum_q + 25'(phi_e_mag);
      block_signed_d = block_end ? '0 : signed_sum;
      if (block_end) begin
        block_previous_d = signed_sum;
      end
      block_count_d = block_count_q + 4'd1;

      if (slip) begin
        if (lock_q && lol_count_q != 16'hffff) begin
          lol_count_d = lol_count_q + 16'd1;
        end
        lock_d      = 1'b0;
      end
    end

    // RESTART
    if ((in_track && slip && auto_restart_q) || restart_write) begin
      state_d       = StReset;
      count_d       = '0;
      coarse_d      = 7'd64;
      fine_code_d   = 7'd32;
      lock_d        = 1'b0;
      cal_fail_d    = 1'b0;
      preset_used_d = 1'b1;
    end
  end

  // ref_d is phi_r_d + nr_d with the additions that do not need the samples done first
  logic [PhaseW-1:0] offset_next;

  assign offset_next = offset + nr_d;
  assign ref_d       = !in_track ? phi_r_q + nr_d : first ? phi_v + offset_next : ref_q + nr_d;

  // REGISTER BLOCK
  // An Nr write is fed forward into the integral path at the next edge, and the reference
  // phase takes the new Nr one edge later, when the fed-forward code reaches the samples.

  always_comb begin
    nr_d         = nr_q;
    nr_shadow_d  = nr_shadow_q;
    nr_next_d    = nr_next_q;
    nr_pending_d = nr_pending_q;
    if (nr_preset) begin
      nr_d        = nr_i;
      nr_shadow_d = nr_i;
    end
    if (nr_pending_q == 2'd2) begin
      nr_d         = nr_next_q;
      nr_pending_d = '0;
    end else if (nr_pending_q == 2'd1) begin
      if (tracking) begin
        nr_next_d    = nr_shadow_q;
        nr_pending_d = 2'd2;
      end else begin
        nr_d         = nr_shadow_q;
        nr_pending_d = '0;
      end
    end
    if (reg_we_i && reg_addr_i == RegNr) begin
      nr_shadow_d  = reg_wdata_i[PhaseW-1:0];
      nr_pending_d = 2'd1;
    end
  end

  always_comb begin
    alpha_d        = alpha_q;
    rho_d          = rho_q;
    reach_d        = reach_q;
    lock_thr_d     = lock_thr_q;
    slip_thr_d     = slip_thr_q;
    aid_thr_d      = aid_thr_q;
    auto_restart_d = auto_restart_q;
    knom_d         = knom_q;
    if (reg_we_i) begin
      unique case (reg_addr_i)
        RegLoop: begin
          alpha_d = reg_wdata_i[3:0];
          rho_d   = reg_wdata_i[7:4];
        end
        RegReach: reach_d        = (reg_wdata_i[2:0] == 3'd0) ? 3'd1 : reg_wdata_i[2:0];
        RegLock:  lock_thr_d     = reg_wdata_i[15:0];
        RegSlip:  slip_thr_d     = reg_wdata_i[PhaseW-1:0];
        RegAid:   aid_thr_d      = reg_wdata_i[15:0];
        RegCtrl:  auto_restart_d = reg_wdata_i[0];
        RegKnom:  knom_d         = reg_wdata_i[15:0];
        default: ;
      endcase
    end
  end

  always_comb begin
    unique case (reg_addr_i)
      RegNr:     reg_rdata_o = {11'd0, nr_shadow_q};
      RegLoop:   reg_rdata_o = {24'd0, rho_q, alpha_q};
      RegReach:  reg_rdata_o = {29'd0, reach_q};
      RegLock:   reg_rdata_o = {16'd0, lock_thr_q};
      RegSlip:   reg_rdata_o = {11'd0, slip_thr_q};
      RegAid:    reg_rdata_o = {16'd0, aid_thr_q};
      RegCtrl:   reg_rdata_o = {31'd0, auto_restart_q};
      RegKnom:   reg_rdata_o = {16'd0, knom_q};
      RegStatus: reg_rdata_o = {17'd0, coarse_q, state_q, 1'b0, en_o, cal_fail_q, lock_q};
      RegFine:   reg_rdata_o = {8'd0, integ_q[IntegW-1:25], 1'b0, fine_code_q};
      RegKhat:   reg_rdata_o = {5'd0, 27'(difference_q)};
      RegGain:   reg_rdata_o = {16'd0, gain_q};
      RegLol:    reg_rdata_o = {16'd0, lol_count_q};
      default:   reg_rdata_o = '0;
    endcase
  end

  logic unused_bits;
  assign unused_bits = ^{reg_wdata_i[31:PhaseW], mult_p[45:32], mult_p[7:0],
                         fill_pair_wide[7:4], total_start[24:0],
                         integ_clamped[TotalW-1:IntegW], code_min_sum[29:0],
                         code_max_sum[29:0], code_low};

  always_comb begin
    mult_a = '0;
    mult_b = $signed({1'b0, gain_q});
    unique case (state_q)
      StNorm16: begin
        mult_a = (count_q == 6'd0) ? $signed({13'd0, nr_q[20:5]}) : $signed({13'd0, nr_square_q});
        mult_b = (count_q == 6'd0) ? $signed({1'b0, nr_q[20:5]}) : $signed({1'b0, knom_q});
      end
      StPreset: mult_a = 29'(preset_error_q);
      StFill:   mult_a = 29'(fill_difference_q);
      default: ;
    endcase
  end

  // FLIP-FLOPS
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q        <= StReset;
      count_q        <= '0;
      preset_used_q  <= 1'b0;
      coarse_q       <= 7'd64;
      fine_code_q    <= 7'd32;
      phi_v_q        <= '0;
      acc_q          <= '0;
      bit_q          <= 3'd6;
      sar_q          <= '0;
      floor_q        <= '0;
      base_q         <= '0;
      entry_q        <= '0;
      centre_q       <= 7'd64;
      f16_q          <= '0;
      nr_square_q    <= '0;
      nominal_q      <= '0;
      difference_q   <= '0;
      gain_q         <= '0;
      remainder_q    <= '0;
      divisor_q      <= '0;
      preset_q       <= '0;
      cal_fail_q     <= 1'b0;
      first_q        <= 1'b0;
      offset_q       <= '0;
      phi_r_q        <= '0;
      integ_q        <= '0;
      sd_q           <= '0;
      otw_q          <= '0;
      phi_e_q        <= '0;
      delta_q        <= '0;
      aid_valid_q    <= '0;
      aid_blocked_q  <= 1'b0;
      aid_hold_q     <= '0;
      aid_negative_q <= 1'b0;
      block_count_q  <= '0;
      block_sum_q    <= '0;
      block_signed_q   <= '0;
      block_previous_q <= '0;
      lock_q         <= 1'b0;
      learn_q        <= '0;
      learn_index_q  <= '0;
      learn_up_q     <= 1'b0;
      learn_start_q  <= '0;
      learn_write_q  <= 1'b0;
      settled_q      <= '0;
      ref_q          <= 21'd943718;
      product_q      <= '0;
      delta_product_q <= '0;
      band_index_q   <= 9'sd16;
      preset_error_q <= '0;
      fill_difference_q <= '0;
      nr_q           <= 21'd943718;  // 14 + 2/5
      nr_shadow_q    <= 21'd943718;
      nr_next_q      <= 21'd943718;
      nr_pending_q   <= '0;
      alpha_q        <= 4'd4;
      rho_q          <= 4'd10;
      reach_q        <= 3'd3;
      lock_thr_q     <= 16'd3277;    // 0.05 UI
      slip_thr_q     <= 21'd524288;  // 8 UI
      aid_thr_q      <= 16'd9830;    // 0.15 UI per cycle
      auto_restart_q <= 1'b1;
      knom_q         <= 16'd7767;
      lol_count_q    <= '0;
    end else begin
      state_q        <= state_d;
      count_q        <= count_d;
      preset_used_q  <= preset_used_d;
      coarse_q       <= coarse_d;
      fine_code_q    <= fine_code_d;
      phi_v_q        <= phi_v;
      acc_q          <= acc_d;
      bit_q          <= bit_d;
      sar_q          <= sar_d;
      floor_q        <= floor_d;
      base_q         <= base_d;
      entry_q        <= entry_d;
      centre_q       <= centre_d;
      f16_q          <= f16_d;
      nr_square_q    <= nr_square_d;
      nominal_q      <= nominal_d;
      difference_q   <= difference_d;
      gain_q         <= gain_d;
      remainder_q    <= remainder_d;
      divisor_q      <= divisor_d;
      preset_q       <= preset_d;
      cal_fail_q     <= cal_fail_d;
      first_q        <= first_d;
      offset_q       <= offset_d;
      phi_r_q        <= phi_r_d;
      integ_q        <= integ_d;
      sd_q           <= sd_d;
      otw_q          <= otw_d;
      phi_e_q        <= phi_e_d;
      delta_q        <= delta_d;
      aid_valid_q    <= aid_valid_d;
      aid_blocked_q  <= aid_blocked_d;
      aid_hold_q     <= aid_hold_d;
      aid_negative_q <= aid_negative_d;
      block_count_q  <= block_count_d;
      block_sum_q    <= block_sum_d;
      block_signed_q   <= block_signed_d;
      block_previous_q <= block_previous_d;
      lock_q         <= lock_d;
      learn_q        <= learn_d;
      learn_index_q  <= learn_index_d;
      learn_up_q     <= learn_up_d;
      learn_start_q  <= learn_start_d;
      learn_write_q  <= learn_write_d;
      settled_q      <= settled_d;
      ref_q          <= ref_d;
      product_q      <= product_d;
      delta_product_q <= delta_product_d;
      band_index_q   <= band_index_d;
      preset_error_q <= preset_error;
      fill_difference_q <= fill_difference;
      nr_q           <= nr_d;
      nr_shadow_q    <= nr_shadow_d;
      nr_next_q      <= nr_next_d;
      nr_pending_q   <= nr_pending_d;
      alpha_q        <= alpha_d;
      rho_q          <= rho_d;
      reach_q        <= reach_d;
      lock_thr_q     <= lock_thr_d;
      slip_thr_q     <= slip_thr_d;
      aid_thr_q      <= aid_thr_d;
      auto_restart_q <= auto_restart_d;
      knom_q         <= knom_d;
      lol_count_q    <= lol_count_d;
    end
  end

  // Band tables
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      for (int j = 0; j < 15; j++) begin
        freq_q[j] <= '0;
      end
      for (int j = 0; j < TableN; j++) begin
        spacing_q[j] <= SpacingReset;
      end
    end else begin
      if (freq_we) begin
        freq_q[freq_waddr] <= freq_wdata;
      end
      if (spacing_we) begin
        spacing_q[spacing_waddr] <= spacing_wdata;
      end
    end
  end

  // OUTPUTS
  logic [6:0] fine_code;
  logic       hold_preset;

  assign hold_preset = (state_q == StReset) && preset_i && !preset_used_q;
  assign coarse_o    = hold_preset ? preset_coarse_i : coarse_q;
  assign fine_code   = hold_preset ? {1'b0, preset_fine_i[13:8]} : fine_code_q;

  always_comb begin
    for (int unsigned j = 0; j < 64; j++) begin
      fine_o[j] = 7'(j) < fine_code;
    end
  end

  assign en_o       = lock_q && (state_q == StTrack);
  assign lock_o     = lock_q;
  assign cal_fail_o = cal_fail_q;

endmodule
