// Loop filter of the track state, from the phase error to the DCO codes and lock.

module adpll_loop_filter
  import adpll_pkg::*;
(
  input  logic                           clk_i,
  input  logic                           rst_ni,

  input  logic                           track_i,          // sequencer in track
  input  logic                           preset_start_i,   // track from the preset pins now
  input  logic                           enter_i,          // track starts at the next edge
  input  logic                           restart_i,
  input  logic signed [IntegW-1:0]       integ_load_i,     // integral path at enter_i
  input  logic [13:0]                    preset_fine_i,
  input  logic [PhaseW-1:0]              phase_offset_i,

  input  logic [PhaseW-1:0]              phi_v_i,
  input  logic [15:0]                    gain_i,
  input  logic [6:0]                     coarse_i,
  input  logic [6:0]                     centre_i,
  input  logic signed [8:0]              band_index_i,     // coarse - centre + 16
  input  logic [TableN-1:0][SpacingW-1:0] spacing_i,
  input  logic [SpacingW-1:0]            mean_i,           // start-up mean band spacing
  input  logic [PhaseW-1:0]              nr_next_i,
  input  logic [PhaseW-1:0]              nr_fed_i,
  input  logic [PhaseW-1:0]              nr_shadow_i,
  input  logic [3:0]                     alpha_i,
  input  logic [3:0]                     rho_i,
  input  logic [15:0]                    aid_thr_i,
  input  logic [PhaseW-1:0]              boost_thr_i,
  input  logic [15:0]                    lock_thr_i,
  input  logic [PhaseW-1:0]              slip_thr_i,

  output logic [6:0]                     coarse_o,         // codes for the next cycle
  output logic [6:0]                     fine_o,
  output logic signed [IntegW-1:0]       integ_o,
  output logic                           lock_o,
  output logic [15:0]                    lol_count_o,
  output logic                           slip_o,
  output logic                           recalibrate_o,
  output logic                           fed_o,
  output logic                           learn_write_o,
  output logic [4:0]                     learn_index_o,
  output logic [SpacingW-1:0]            learn_value_o
);

  localparam int MaxSteps    = 4;
  localparam int LearnBlocks = 4;  // lock blocks in which a learn may settle
  localparam logic [3:0] AidHold    = 4'd15;
  localparam logic [3:0] BoostShift = 4'd3;  // integral gain times 8 above the boost threshold
  localparam logic [SpacingW+2:0] FeedMargin = (SpacingW+3)'(20 << 8);

  localparam logic signed [TotalW-1:0] HighStep = TotalW'(52) <<< IntegFrac;
  localparam logic signed [TotalW-1:0] LowStep  = TotalW'(12) <<< IntegFrac;

  // STATE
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
  logic [15:0]              lol_count_q, lol_count_d;

  // TRACK START
  logic                     first;
  logic                     tracking;
  logic                     in_track;
  logic signed [TotalW-1:0] integ_base;
  logic [PhaseW-1:0]        offset;

  assign in_track   = track_i || preset_start_i;
  assign tracking   = track_i && !first_q;
  assign first      = preset_start_i || first_q;
  assign integ_base = preset_start_i ? TotalW'({preset_fine_i, 25'd0}) : TotalW'(integ_q);
  assign offset     = preset_start_i ? phase_offset_i : offset_q;

  // The reference phase of each cycle is summed one edge ahead (ref_q), so the phase error
  // needs one subtraction after the samples settle. On the first cycle it is the offset.
  logic [PhaseW-1:0]        phi_r;
  logic signed [PhaseW-1:0] phi_e;
  logic signed [PhaseW:0]   delta_wide;
  logic signed [PhaseW-1:0] delta;

  assign phi_r      = first ? phi_v_i + offset : ref_q;
  assign phi_e      = first ? offset : ref_q - phi_v_i;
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
      pp_tree[0][r] = PairW'({~(gain_i[r] & phi_e[PhaseW-1]), gain_i[r] ? phi_e[PhaseW-2:0] : 20'd0})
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

  // The integral gain_i rises eightfold while the last phase error is above the boost threshold,
  // so a supply ramp too slow for the aid is followed before phi_e nears the slip threshold.
  logic [PhaseW-1:0] phi_e_q_mag;
  logic              boost;
  logic [3:0]        rho_used;

  assign phi_e_q_mag = phi_e_q[PhaseW-1] ? PhaseW'(-phi_e_q) : phi_e_q;
  assign boost       = !first && (phi_e_q_mag > boost_thr_i);
  assign rho_used    = !boost ? rho_i : (rho_i > BoostShift) ? rho_i - BoostShift : '0;
  assign rho_shift   = ~rho_used;  // 15 - rho
  assign alpha_shift = ~alpha_i;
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
  assign aid_limit   = $signed({6'b0, aid_thr_i});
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
                       + (wrap_up ? ProdW'({gain_i, 21'd0}) : '0)
                       - (wrap_down ? ProdW'({gain_i, 21'd0}) : '0);

  assign aid_hold_term = aid_bias - (SumW'(product_q) << 15);
  assign aid_up_term   = aid_hold_term + (SumW'(gain_i) << 36);
  assign aid_down_term = aid_hold_term - (SumW'(gain_i) << 36);
  assign aid_last_term = SumW'(delta_product_q) << 15;
  assign aid_term      = aid_last ? aid_last_term
                       : !aid_now ? '0
                       : wrap_up ? aid_up_term
                       : wrap_down ? aid_down_term : aid_hold_term;

  // NR FEED-FORWARD
  // G * (fed Nr - new Nr) comes from flip-flops alone, so it settles while the samples do. A
  // change larger than MaxSteps mean band spacings and the half-width of the fine range starts
  // a new calibration instead.
  logic                     feed_forward;
  logic                     fed;
  logic                     recalibrate;
  logic signed [PhaseW:0]   nr_step;
  logic signed [ProdW:0]    feed_product;
  logic [ProdW:0]           feed_mag;
  logic [SpacingW+2:0]      feed_codes;
  logic [ProdW:0]           feed_limit;

  assign nr_step      = $signed({1'b0, nr_fed_i}) - $signed({1'b0, nr_shadow_i});
  assign feed_product = (ProdW+1)'(nr_step) * (ProdW+1)'($signed({1'b0, gain_i}));
  assign feed_mag     = feed_product[ProdW] ? (ProdW+1)'(-feed_product) : feed_product;
  assign feed_codes   = {1'b0, mean_i, 2'b0} + FeedMargin;
  assign feed_limit   = (ProdW+1)'({feed_codes, 15'd0});
  assign recalibrate  = tracking && (feed_mag > feed_limit);
  assign feed_forward = tracking && !recalibrate;
  assign fed          = feed_forward && (nr_fed_i != nr_shadow_i);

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
  function automatic logic in_table(logic signed [8:0] index);
    return (index >= 0) && (index <= 9'sd31);
  endfunction

  // A learned entry is written one edge late and read through learn_value until then.
  logic [SpacingW-1:0] learn_value;
  logic                learn_write;

  // The offsets of the bands within reach depend only on the band and the table, so they
  // settle while the samples do.
  logic signed [8:0]      up_index [MaxSteps];
  logic signed [8:0]      down_index [MaxSteps];
  logic [SpacingW+2:0]    up_sum [MaxSteps+1];
  logic [SpacingW+2:0]    down_sum [MaxSteps+1];
  logic [HighW-1:0]       band_offset [Ways];

  // band_index_i holds coarse - centre + 16 for the band in use, which is 16 at a preset
  // start as well. Bands outside the table step by the start-up mean spacing. Steps past band
  // 0 or 127 never take effect, so the indices need no wrap at the coarse range.
  logic [SpacingW-1:0] up_spacing [MaxSteps];
  logic [SpacingW-1:0] down_spacing [MaxSteps];


  always_comb begin
    for (int j = 0; j < MaxSteps; j++) begin
      up_index[j]     = band_index_i + 9'(j);
      down_index[j]   = band_index_i - 9'(j + 1);
      up_spacing[j]   = !in_table(up_index[j]) ? mean_i
                      : (learn_write && learn_index_q == up_index[j][4:0])
                      ? learn_value : spacing_i[up_index[j][4:0]];
      down_spacing[j] = !in_table(down_index[j]) ? mean_i
                      : (learn_write && learn_index_q == down_index[j][4:0])
                      ? learn_value : spacing_i[down_index[j][4:0]];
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

  assign up_room    = (coarse_i > 7'd123) ? 3'(7'd127 - coarse_i) : 3'd4;
  assign down_room  = (coarse_i < 7'd4) ? coarse_i[2:0] : 3'd4;
  assign up_steps   = (up_want > up_room) ? up_room : up_want;
  assign down_steps = (down_want > down_room) ? down_room : down_want;

  always_comb begin
    way         = '0;
    coarse_step = coarse_i;
    steps       = '0;
    run_off     = 1'b0;
    if (up_go[0]) begin
      way         = {1'b0, up_steps};
      coarse_step = coarse_i + {4'd0, up_steps};
      steps       = up_steps;
      run_off     = up_want > up_room;
    end else if (down_go[0]) begin
      way         = (down_steps == 3'd0) ? 4'd0 : 4'(MaxSteps) + {1'b0, down_steps};
      coarse_step = coarse_i - {4'd0, down_steps};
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
  assign block_pass = block_end && ((block_sum_q + 25'(phi_e_mag)) < {5'd0, lock_thr_i, 4'd0});
  assign slip       = !first && ((phi_e_mag > (PhaseW+1)'(slip_thr_i)) || run_off);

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
  assign block_steady     = block_end && (block_change_mag < {6'd0, lock_thr_i, 4'd0});

  // The settled code is registered and the table entry written one edge later. Until then
  // the band step reads the new value through learn_value.
  logic signed [IntegW-26:0] settled;
  logic signed [TotalW-25:0] learned;

  assign settled     = integ_clamped[IntegW-1:25];
  assign learned     = learn_up_q ? $signed({learn_start_q[TotalW-26], learn_start_q})
                                    - $signed({{12{settled_q[IntegW-26]}}, settled_q})
                                  : $signed({{12{settled_q[IntegW-26]}}, settled_q})
                                    - $signed({learn_start_q[TotalW-26], learn_start_q});
  // A learn replaces its entry whatever it held, but never with less than half the mean.
  logic [SpacingW-1:0] learn_floor;

  assign learn_floor = mean_i >> 1;
  assign learn_value = (learned < $signed((TotalW-24)'(learn_floor))) ? learn_floor
                     : (learned > (TotalW-24)'((1 << SpacingW) - 1)) ? '1
                     : SpacingW'(learned);
  assign learn_write = learn_write_q;

  // The table entry of a one-band step is the one of the lower band.
  logic signed [8:0] learn_index;

  assign learn_index = $signed({2'b0, (coarse_step > coarse_i) ? coarse_i : coarse_step})
                     - $signed({2'b0, centre_i}) + 9'sd16;

  // NEXT STATE
  always_comb begin
    first_d            = first_q;
    offset_d           = offset_q;
    phi_r_d            = phi_r_q;
    integ_d            = integ_q;
    sd_d               = sd_q;
    otw_d              = otw_q;
    phi_e_d            = phi_e_q;
    delta_d            = delta_q;
    aid_valid_d        = aid_valid_q;
    aid_blocked_d      = aid_blocked_q;
    aid_hold_d         = aid_hold_q;
    aid_negative_d     = aid_negative_q;
    block_count_d      = block_count_q;
    block_sum_d        = block_sum_q;
    block_signed_d     = block_signed_q;
    block_previous_d   = block_previous_q;
    lock_d             = lock_q;
    learn_d            = learn_q;
    learn_index_d      = learn_index_q;
    learn_up_d         = learn_up_q;
    learn_start_d      = learn_start_q;
    settled_d          = settled_q;
    product_d          = product_q;
    delta_product_d    = delta_product_q;
    lol_count_d        = lol_count_q;
    learn_write_d      = 1'b0;

    if (enter_i) begin
      first_d          = 1'b1;
      integ_d          = integ_load_i;
      offset_d         = '0;
      sd_d             = '0;
      aid_valid_d      = '0;
      aid_blocked_d    = 1'b0;
      aid_hold_d       = '0;
      block_count_d    = '0;
      block_sum_d      = '0;
      block_signed_d   = '0;
      block_previous_d = '0;
      learn_d          = '0;
    end

    // TRACK
    if (in_track) begin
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
      otw_d         = otw;
      sd_d          = dither[7:0];

      if (block_pass) begin
        lock_d = 1'b1;
      end

      if (steps == 3'd1 && !aid_fire && in_table(learn_index)) begin
        learn_d       = 3'd1;
        learn_up_d    = coarse_step > coarse_i;
        learn_index_d = learn_index[4:0];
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

    if (restart_i) begin
      lock_d = 1'b0;
    end
  end

  // ref_d is phi_r_d + nr_next_i with the additions that do not need the samples done first
  logic [PhaseW-1:0] offset_next;

  assign offset_next = offset + nr_next_i;
  assign ref_d       = !in_track ? phi_r_q + nr_next_i : first ? phi_v_i + offset_next : ref_q + nr_next_i;

  // FLIP-FLOPS
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      first_q            <= '0;
      offset_q           <= '0;
      phi_r_q            <= '0;
      integ_q            <= '0;
      sd_q               <= '0;
      otw_q              <= '0;
      phi_e_q            <= '0;
      delta_q            <= '0;
      aid_valid_q        <= '0;
      aid_blocked_q      <= '0;
      aid_hold_q         <= '0;
      aid_negative_q     <= '0;
      block_count_q      <= '0;
      block_sum_q        <= '0;
      block_signed_q     <= '0;
      block_previous_q   <= '0;
      lock_q             <= '0;
      learn_q            <= '0;
      learn_index_q      <= '0;
      learn_up_q         <= '0;
      learn_start_q      <= '0;
      learn_write_q      <= '0;
      settled_q          <= '0;
      ref_q              <= 21'd943718;
      product_q          <= '0;
      delta_product_q    <= '0;
      lol_count_q        <= '0;
    end else begin
      first_q            <= first_d;
      offset_q           <= offset_d;
      phi_r_q            <= phi_r_d;
      integ_q            <= integ_d;
      sd_q               <= sd_d;
      otw_q              <= otw_d;
      phi_e_q            <= phi_e_d;
      delta_q            <= delta_d;
      aid_valid_q        <= aid_valid_d;
      aid_blocked_q      <= aid_blocked_d;
      aid_hold_q         <= aid_hold_d;
      aid_negative_q     <= aid_negative_d;
      block_count_q      <= block_count_d;
      block_sum_q        <= block_sum_d;
      block_signed_q     <= block_signed_d;
      block_previous_q   <= block_previous_d;
      lock_q             <= lock_d;
      learn_q            <= learn_d;
      learn_index_q      <= learn_index_d;
      learn_up_q         <= learn_up_d;
      learn_start_q      <= learn_start_d;
      learn_write_q      <= learn_write_d;
      settled_q          <= settled_d;
      ref_q              <= ref_d;
      product_q          <= product_d;
      delta_product_q    <= delta_product_d;
      lol_count_q        <= lol_count_d;
    end
  end

  logic unused_bits;
  assign unused_bits = ^{total_start[24:0], integ_clamped[TotalW-1:IntegW], code_min_sum[29:0],
                         code_max_sum[29:0], code_low};

  // OUTPUTS
  assign coarse_o      = coarse_step;
  assign fine_o        = dither[14:8];
  assign integ_o       = integ_q;
  assign lock_o        = lock_q;
  assign lol_count_o   = lol_count_q;
  assign slip_o        = slip;
  assign recalibrate_o = recalibrate;
  assign fed_o         = fed;
  assign learn_write_o = learn_write;
  assign learn_index_o = learn_index_q;
  assign learn_value_o = learn_value;

endmodule
