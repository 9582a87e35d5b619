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
  localparam logic [3:0] AidHold = 4'd15;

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
  logic                     lock_q, lock_d;
  logic [1:0]               learn_q, learn_d;
  logic [4:0]               learn_index_q, learn_index_d;
  logic                     learn_up_q, learn_up_d;
  logic signed [TotalW-26:0] learn_start_q, learn_start_d;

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

  logic [PhaseW-1:0]        phi_r;
  logic signed [PhaseW-1:0] phi_e;
  logic signed [PhaseW-1:0] delta;

  assign phi_r = first ? phi_v + offset : phi_r_q + nr_q;
  assign phi_e = phi_r - phi_v;
  assign delta = phi_e - phi_e_q;

  // SHARED MULTIPLIER
  // One multiplier serves the aid and the Nr feed-forward in track, whose terms add, and
  // the gain check, the preset and the table fill during start-up.
  logic signed [28:0] mult_a;
  logic signed [16:0] mult_b;
  logic signed [45:0] mult_p;

  assign mult_p = mult_a * mult_b;

  // LOOP FILTER
  logic signed [ProdW-1:0]  product;
  logic signed [TotalW-1:0] product_wide;
  logic signed [TotalW-1:0] integ_term, prop_term;

  // A higher fine code adds load and lowers the frequency, so the filter acts on -phi_e.
  assign product      = -(phi_e * $signed({1'b0, gain}));
  assign product_wide = TotalW'(product) <<< 10;
  assign integ_term   = product_wide >>> rho_q;
  assign prop_term    = product_wide >>> alpha_q;

  // FREQUENCY AID
  logic [PhaseW:0]          delta_mag, delta_q_mag, estimate_mag;
  logic signed [PhaseW-1:0] estimate;
  logic                     same_sign;
  logic                     aid_reverse;
  logic                     aid_fire;

  assign delta_mag    = delta[PhaseW-1] ? (PhaseW+1)'(-$signed({delta[PhaseW-1], delta}))
                                        : (PhaseW+1)'(delta);
  assign delta_q_mag  = delta_q[PhaseW-1] ? (PhaseW+1)'(-$signed({delta_q[PhaseW-1], delta_q}))
                                          : (PhaseW+1)'(delta_q);
  assign same_sign    = (delta != '0) && (delta_q != '0) && (delta[PhaseW-1] == delta_q[PhaseW-1]);
  assign estimate     = (delta_mag <= delta_q_mag) ? delta : delta_q;
  assign estimate_mag = (delta_mag <= delta_q_mag) ? delta_mag : delta_q_mag;
  assign aid_reverse  = (aid_hold_q != '0) && (estimate[PhaseW-1] != aid_negative_q);
  assign aid_fire     = in_track && (aid_valid_q == 2'd2) && !aid_blocked_q && same_sign &&
                        (estimate_mag > (PhaseW+1)'(aid_thr_q)) && !aid_reverse;

  // NR FEED-FORWARD
  logic signed [PhaseW:0]   nr_change;
  logic                     feed_forward;
  logic signed [TotalW-1:0] correction;

  assign nr_change    = $signed({1'b0, nr_shadow_q}) - $signed({1'b0, nr_q});
  assign feed_forward = tracking && (nr_pending_q == 2'd1);
  assign correction   = in_track ? TotalW'(-mult_p) <<< 10 : '0;

  // BAND STEPS
  function automatic logic [4:0] table_index(logic [6:0] coarse, logic [6:0] middle);
    logic signed [8:0] index;
    index = $signed({2'b0, coarse}) - $signed({2'b0, middle}) + 9'sd16;
    if (index < 0) begin
      return 5'd0;
    end else if (index > 9'sd31) begin
      return 5'd31;
    end
    return index[4:0];
  endfunction

  logic signed [TotalW-1:0] total_start, total;
  logic [6:0]               coarse_step;
  logic [2:0]               steps;
  logic                     run_off;

  assign total_start = integ_base + integ_term + correction;

  // The spacing sums of up to four steps either way depend only on the band and the table,
  // so they settle before the total code, and the step count needs one compare per count
  // in parallel instead of a chain of compares and subtractions.
  logic [SpacingW+2:0] up_sum [MaxSteps+1];
  logic [SpacingW+2:0] down_sum [MaxSteps+1];
  logic signed [TotalW-1:0] up_limit [MaxSteps];
  logic signed [TotalW-1:0] down_limit [MaxSteps];
  logic [MaxSteps-1:0] up_go, down_go;
  logic [2:0]          up_want, down_want;
  logic [2:0]          up_room, down_room;
  logic [2:0]          up_steps, down_steps;

  always_comb begin
    up_sum[0]   = '0;
    down_sum[0] = '0;
    for (int j = 0; j < MaxSteps; j++) begin
      up_sum[j+1]   = up_sum[j]
                    + (SpacingW+3)'(spacing_q[table_index(coarse_base + 7'(j), centre)]);
      down_sum[j+1] = down_sum[j]
                    + (SpacingW+3)'(spacing_q[table_index(coarse_base - 7'(j + 1), centre)]);
    end
    for (int j = 0; j < MaxSteps; j++) begin
      up_limit[j]   = HighStep + ($signed(TotalW'(up_sum[j])) <<< 25);
      down_limit[j] = LowStep - ($signed(TotalW'(down_sum[j])) <<< 25);
      up_go[j]      = total_start > up_limit[j];
      down_go[j]    = total_start < down_limit[j];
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
    total       = total_start;
    coarse_step = coarse_base;
    steps       = '0;
    run_off     = 1'b0;
    if (up_go[0]) begin
      total       = total_start - (TotalW'(up_sum[up_steps]) <<< 25);
      coarse_step = coarse_base + {4'd0, up_steps};
      steps       = up_steps;
      run_off     = up_want > up_room;
    end else if (down_go[0]) begin
      total       = total_start + (TotalW'(down_sum[down_steps]) <<< 25);
      coarse_step = coarse_base - {4'd0, down_steps};
      steps       = down_steps;
      run_off     = down_want > down_room;
    end
  end

  logic signed [TotalW-1:0] integ_clamped;
  logic signed [TotalW-1:0] otw_wide;
  logic [OtwW-1:0]          otw;

  assign integ_clamped = (total < IntegMin) ? IntegMin : (total > IntegMax) ? IntegMax : total;
  assign otw_wide      = (integ_clamped + prop_term) >>> (IntegFrac - 8);
  assign otw           = (otw_wide < 0) ? '0
                         : (otw_wide > TotalW'((1 << OtwW) - 1)) ? '1 : OtwW'(otw_wide);

  // SIGMA-DELTA
  logic [8:0] sd_sum;
  logic [6:0] fine_track;

  assign sd_sum     = {1'b0, sd_q} + {1'b0, otw[7:0]};
  assign fine_track = {1'b0, otw[13:8]} + {6'd0, sd_sum[8]};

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
  logic signed [IntegW-26:0] settled;
  logic signed [TotalW-25:0] learned;

  assign settled = integ_clamped[IntegW-1:25];
  assign learned = learn_up_q ? $signed({learn_start_q[TotalW-26], learn_start_q})
                                - $signed({{12{settled[IntegW-26]}}, settled})
                              : $signed({{12{settled[IntegW-26]}}, settled})
                                - $signed({learn_start_q[TotalW-26], learn_start_q});

  // CALIBRATION ARITHMETIC
  logic [AccW-1:0]          acc_next;
  logic                     measure_end_band, measure_end_gain;
  logic [FreqW-1:0]         nr_times8;
  logic [3:0]               last_entry;
  logic [FreqW-1:0]         freq_last;
  logic [3:0]               nearest;
  logic [FreqW-1:0]         nearest_error, entry_error;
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

  always_comb begin
    nearest       = '0;
    nearest_error = distance(freq_q[0], nr_times8);
    for (int j = 1; j < 15; j++) begin
      entry_error = distance(freq_q[j], nr_times8);
      if ((4'(j) <= last_entry) && (entry_error < nearest_error)) begin
        nearest       = 4'(j);
        nearest_error = entry_error;
      end
    end
  end

  assign gain_difference = $signed({1'b0, f16_q}) - $signed({1'b0, acc_next});
  assign gain_in_range   = (gain_difference > DiffW'(1 << 17)) &&
                           ($signed({gain_difference, 2'd0}) >= $signed({6'd0, nominal_q})) &&
                           (gain_difference <= $signed({2'd0, nominal_q, 2'd0}));

  assign preset_error = $signed({1'b0, f16_q}) - $signed({2'd0, nr_q, 5'd0});
  assign preset_value = (TotalW'(16) <<< IntegFrac) + (TotalW'(mult_p) <<< 5);

  always_comb begin
    logic signed [8:0] pair;
    logic signed [8:0] pair_low, pair_high;
    pair      = $signed({2'b0, centre_q}) - 9'sd16 + $signed({3'b0, count_q});
    pair_low  = $signed({2'b0, base_q});
    pair_high = $signed({2'b0, base_q}) + $signed({5'b0, reach_q, 1'b0}) - 9'sd1;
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
      aid_blocked_d = aid_fire;
      if (aid_fire) begin
        aid_hold_d     = AidHold;
        aid_negative_d = estimate[PhaseW-1];
      end else if (aid_hold_q != '0) begin
        aid_hold_d = aid_hold_q - 4'd1;
      end
      aid_valid_d   = (aid_valid_q == 2'd2) ? 2'd2 : aid_valid_q + 2'd1;
      integ_d       = IntegW'(integ_clamped);
      coarse_d      = coarse_step;
      otw_d         = otw;
      sd_d          = sd_sum[7:0];
      fine_code_d   = fine_track;

      if (block_pass) begin
        lock_d = 1'b1;
      end

      if (steps == 3'd1 && !aid_fire) begin
        learn_d       = 2'd1;
        learn_up_d    = coarse_step > coarse_base;
        learn_index_d = table_index((coarse_step > coarse_base) ? coarse_base : coarse_step,
                                    centre);
        learn_start_d = total_start[TotalW-1:25];
      end else if (steps != 3'd0) begin
        learn_d = '0;
      end else if (block_end && learn_q == 2'd1) begin
        learn_d = 2'd2;
      end else if (block_pass && learn_q == 2'd2) begin
        spacing_we    = 1'b1;
        spacing_waddr = learn_index_q;
        spacing_wdata = (learned < 0) ? '0
                      : (learned > (TotalW-24)'((1 << SpacingW) - 1)) ? '1
                      : SpacingW'(learned);
        learn_d       = '0;
      end
      block_sum_d   = block_end ? '0 : block_sum_q + 25'(phi_e_mag);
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
                         fill_pair_wide[7:4], total_start[24:0]};

  logic signed [22:0] aid_operand, nr_operand, correction_sum;

  assign aid_operand    = aid_fire ? 23'(estimate) : '0;
  assign nr_operand     = feed_forward ? 23'(nr_change) : '0;
  assign correction_sum = aid_operand + nr_operand;

  always_comb begin
    mult_a = '0;
    mult_b = $signed({1'b0, gain});
    if (in_track) begin
      mult_a = 29'(correction_sum);
    end else begin
      unique case (state_q)
        StNorm16: begin
          mult_a = (count_q == 6'd0) ? $signed({13'd0, nr_q[20:5]}) : $signed({13'd0, nr_square_q});
          mult_b = (count_q == 6'd0) ? $signed({1'b0, nr_q[20:5]}) : $signed({1'b0, knom_q});
        end
        StPreset: mult_a = 29'(preset_error);
        StFill:   mult_a = 29'(fill_difference);
        default: ;
      endcase
    end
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
      lock_q         <= 1'b0;
      learn_q        <= '0;
      learn_index_q  <= '0;
      learn_up_q     <= 1'b0;
      learn_start_q  <= '0;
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
      lock_q         <= lock_d;
      learn_q        <= learn_d;
      learn_index_q  <= learn_index_d;
      learn_up_q     <= learn_up_d;
      learn_start_q  <= learn_start_d;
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
