// Start-up sequence of the loop, with the gain updates and restarts of track.

module adpll_sequencer
  import adpll_pkg::*;
(
  input  logic                            clk_i,
  input  logic                            rst_ni,

  input  logic                            preset_i,
  input  logic [15:0]                     gain_i,            // preset G
  input  logic [6:0]                      preset_coarse_i,

  input  logic [PhaseW-1:0]               phi_v_i,
  input  logic [14:0][FreqW-1:0]          freq_i,
  input  logic [PhaseW-1:0]               nr_i,
  input  logic [PhaseW-1:0]               nr_next_i,
  input  logic [PhaseW-1:0]               nr_fed_i,
  input  logic [2:0]                      reach_i,
  input  logic [15:0]                     knom_i,
  input  logic                            auto_restart_i,
  input  logic                            restart_write_i,
  input  logic                            nr_write_i,

  input  logic                            slip_i,            // from the loop filter
  input  logic                            recalibrate_i,
  input  logic                            fed_i,
  input  logic [6:0]                      coarse_track_i,
  input  logic [6:0]                      fine_track_i,
  input  logic                            learn_write_i,
  input  logic [4:0]                      learn_index_i,
  input  logic [SpacingW-1:0]             learn_value_i,

  output state_e                          state_o,
  output logic                            preset_start_o,
  output logic                            nr_preset_o,
  output logic                            enter_o,           // track starts at the next edge
  output logic                            restart_o,
  output logic [6:0]                      coarse_o,
  output logic [6:0]                      fine_o,
  output logic [6:0]                      track_coarse_o,    // band and centre the loop uses
  output logic [6:0]                      track_centre_o,
  output logic [15:0]                     track_gain_o,
  output logic [15:0]                     gain_o,
  output logic signed [8:0]               band_index_o,
  output logic signed [IntegW-1:0]        preset_o,
  output logic [SpacingW-1:0]             mean_o,
  output logic                            cal_fail_o,
  output logic signed [DiffW-1:0]         difference_o,

  output logic                            freq_we_o,
  output logic [3:0]                      freq_waddr_o,
  output logic [FreqW-1:0]                freq_wdata_o,
  output logic                            spacing_we_o,
  output logic [4:0]                      spacing_waddr_o,
  output logic [SpacingW-1:0]             spacing_wdata_o
);

  localparam logic [4:0] GainJobEnd = 5'd20;

  localparam logic signed [TotalW-1:0] PresetMin = TotalW'(8) <<< IntegFrac;
  localparam logic signed [TotalW-1:0] PresetMax = TotalW'(56) <<< IntegFrac;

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
  logic [6:0]               centre_q, centre_d;
  logic [AccW-1:0]          f16_q, f16_d;
  logic [15:0]              nr_square_q, nr_square_d;
  logic [23:0]              nominal_q, nominal_d;
  logic signed [DiffW-1:0]  difference_q, difference_d;
  logic [15:0]              gain_q, gain_d;
  logic [33:0]              remainder_q, remainder_d;
  logic [DiffW+14:0]        divisor_q, divisor_d;
  logic signed [TotalW-1:0] preset_q, preset_d;
  logic [FreqW-1:0]         mean_raw_q, mean_raw_d;  // mean band spacing in frequency counts
  logic [SpacingW-1:0]      mean_q, mean_d;          // the same in fine codes
  logic                     cal_fail_q, cal_fail_d;
  logic [15:0]              gain_cal_q, gain_cal_d;
  logic [12:0]              nr_cal_q, nr_cal_d;
  logic [4:0]               job_q, job_d;
  logic [41:0]              job_rem_q, job_rem_d;
  logic [41:0]              job_den_q, job_den_d;
  logic [16:0]              job_quot_q, job_quot_d;

  logic signed [8:0]        band_index_q, band_index_d;
  logic signed [DiffW-1:0]  preset_error_q;
  logic signed [FreqW:0]    fill_difference_q;

  logic [2:0]               reach_used_q, reach_used_d;

  // Table writes
  logic                     freq_we;
  logic [3:0]               freq_waddr;
  logic [FreqW-1:0]         freq_wdata;
  logic                     spacing_we;
  logic [4:0]               spacing_waddr;
  logic [SpacingW-1:0]      spacing_wdata;

  // PHASE STEP
  logic [PhaseW-1:0] phase_step;

  assign phase_step = phi_v_i - phi_v_q;

  // PRESET START
  logic preset_start;
  logic in_track;

  assign preset_start = (state_q == StReset) && preset_i && !preset_used_q;
  assign in_track     = (state_q == StTrack) || preset_start;

  // START-UP MULTIPLIER
  // One multiplier serves the gain check, the mean band spacing, the preset, the table fill
  // and the gain updates in track.
  // 2^16 / 2R rounded up, so that the span of the table times it is the mean spacing
  function automatic logic [15:0] reciprocal(logic [2:0] reach);
    unique case (reach)
      3'd1:    return 16'd32768;
      3'd2:    return 16'd16384;
      3'd3:    return 16'd10923;
      3'd4:    return 16'd8192;
      3'd5:    return 16'd6554;
      3'd6:    return 16'd5462;
      3'd7:    return 16'd4682;
      default: return 16'd0;
    endcase
  endfunction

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
  logic [3:0]               fill_pair;
  logic signed [FreqW:0]    fill_difference;
  logic signed [45:0]       fill_shifted;
  logic [SpacingW-1:0]      fill_spacing;

  assign acc_next         = (count_q >= 6'd2) ? acc_q + AccW'(phase_step) : acc_q;
  assign measure_end_band = count_q == 6'd9;
  assign measure_end_gain = count_q == 6'd33;
  assign nr_times8        = {nr_i, 3'd0};
  assign last_entry       = {reach_used_q, 1'b0};
  assign freq_last        = freq_i[last_entry];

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
      choice_error[0][j] = distance(freq_i[j], nr_times8);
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
  // multiplier starts from flip-flops. The centre, the table base and the reach in use do not
  // change in the preset and fill steps.
  assign preset_error = $signed({1'b0, f16_d}) - $signed({2'd0, nr_next_i, 5'd0});
  assign preset_value = (TotalW'(16) <<< IntegFrac) + (TotalW'(mult_p) <<< 5);

  logic [4:0] fill_next;

  assign fill_next = (state_q == StFill) ? count_q[4:0] + 5'd1 : 5'd0;

  // Pairs outside the measured bands take the mean, and no pair takes less than half of it.
  logic signed [8:0]     fill_index;
  logic                  fill_measured;
  logic signed [FreqW:0] fill_measure;
  logic signed [FreqW:0] fill_floor;

  assign fill_index      = $signed({2'b0, centre_q}) - 9'sd16 + $signed({4'b0, fill_next})
                         - $signed({2'b0, base_q});
  assign fill_measured   = (fill_index >= 0) && (fill_index < $signed({5'b0, reach_used_q, 1'b0}));
  assign fill_pair       = fill_index[3:0];
  assign fill_measure    = fill_measured ? $signed({1'b0, freq_i[fill_pair]})
                                           - $signed({1'b0, freq_i[fill_pair + 4'd1]})
                                         : $signed({1'b0, mean_raw_q});
  assign fill_floor      = $signed({2'b0, mean_raw_q[FreqW-1:1]});
  assign fill_difference = (fill_measure < fill_floor) ? fill_floor : fill_measure;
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
  assign base_low   = $signed({2'b0, sar_new}) - $signed({6'b0, reach_used_q});
  assign base_high  = 7'd127 - {3'b0, reach_used_q, 1'b0};
  assign table_base = (base_low < 0) ? '0
                    : (base_low > $signed({2'b0, base_high})) ? base_high : base_low[6:0];

  // SEQUENCER
  logic nr_restart;
  logic restart;
  logic nr_preset;

  // An Nr write outside track runs the whole sequence again on the new Nr.
  assign nr_restart = nr_write_i && (state_q != StTrack) && !preset_start;
  assign restart    = (in_track && slip_i && auto_restart_i) || restart_write_i || nr_restart
                    || recalibrate_i;

  // GAIN UPDATE
  // After a fed Nr write G becomes G_cal * (Nr_cal / Nr)^2, from three products on the
  // start-up multiplier and a 17-bit restoring divide.
  logic [41:0] job_trial;
  logic [16:0] job_quot_next;

  assign job_trial     = job_rem_q - job_den_q;
  assign job_quot_next = (job_rem_q >= job_den_q)
                       ? job_quot_q | (17'd1 << (GainJobEnd - job_q)) : job_quot_q;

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
    mean_raw_d    = mean_raw_q;
    mean_d        = mean_q;
    reach_used_d  = reach_used_q;
    gain_cal_d    = gain_cal_q;
    nr_cal_d      = nr_cal_q;
    job_d         = job_q;
    job_rem_d     = job_rem_q;
    job_den_d     = job_den_q;
    job_quot_d    = job_quot_q;
    nr_preset      = 1'b0;
    freq_we        = 1'b0;
    freq_waddr     = entry_q;
    freq_wdata     = acc_next[FreqW-1:0];
    spacing_we     = 1'b0;
    spacing_waddr  = count_q[4:0];
    spacing_wdata  = fill_spacing;

    if (learn_write_i) begin
      spacing_we    = 1'b1;
      spacing_waddr = learn_index_i;
      spacing_wdata = learn_value_i;
    end

    unique case (state_q)
      StReset: begin
        preset_used_d = 1'b1;
        if (!preset_start) begin
          if (count_q < 6'd3) begin
            count_d = count_q + 6'd1;
          end else begin
            state_d      = StSearch;
            reach_used_d = reach_i;
            bit_d        = 3'd6;
            sar_d       = '0;
            floor_d     = '0;
            coarse_d    = 7'd64;
            fine_code_d = 7'd32;
            count_d     = '0;
            acc_d       = '0;
          end
        end else begin
          nr_preset  = 1'b1;
          gain_d     = gain_i;
          centre_d   = preset_coarse_i;
          gain_cal_d = gain_i;
          nr_cal_d   = nr_next_i[20:8];
          job_d      = '0;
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
        if ((freq_i[0] < nr_times8) || (freq_last > nr_times8)) begin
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
        if (count_q == 6'd0) begin
          mean_raw_d = FreqW'(mult_p >>> 16);
        end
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
        spacing_we = !count_q[5];
        count_d    = count_q + 6'd1;
        if (count_q == 6'd32) begin
          mean_d        = fill_spacing;
          gain_cal_d    = gain_q;
          nr_cal_d      = nr_i[20:8];
          job_d         = '0;
          count_d       = '0;
          state_d       = StTrack;
        end
      end

      default: ;
    endcase

    // TRACK
    if (in_track) begin
      state_d     = StTrack;
      coarse_d    = coarse_track_i;
      fine_code_d = fine_track_i;
    end

    // GAIN UPDATE STEPS
    if (job_q != '0) begin
      unique case (job_q)
        5'd1: job_rem_d = 42'(mult_p[25:0]);
        5'd2: job_rem_d = 42'(mult_p[41:0]);
        5'd3: begin
          job_den_d  = 42'(mult_p[25:0]) << 16;
          job_quot_d = '0;
        end
        default: begin
          if (job_rem_q >= job_den_q) begin
            job_rem_d = job_trial;
          end
          job_quot_d = job_quot_next;
          job_den_d  = job_den_q >> 1;
        end
      endcase
      if (job_q == GainJobEnd) begin
        gain_d = job_quot_next[16] ? 16'hffff : job_quot_next[15:0];
        job_d  = '0;
      end else begin
        job_d = job_q + 5'd1;
      end
    end
    if (fed_i) begin
      job_d = 5'd1;
    end

    // RESTART
    if (restart) begin
      job_d         = '0;
      state_d       = StReset;
      count_d       = '0;
      coarse_d      = 7'd64;
      fine_code_d   = 7'd32;
      cal_fail_d    = 1'b0;
      preset_used_d = 1'b1;
    end
  end

  logic unused_bits;
  assign unused_bits = ^{mult_p[45:42], fill_index[8:4], preset_q[TotalW-1:IntegW], nr_fed_i[7:0]};

  always_comb begin
    mult_a = '0;
    mult_b = $signed({1'b0, gain_q});
    unique case (state_q)
      StNorm16: begin
        mult_a = (count_q == 6'd0) ? $signed({13'd0, nr_i[20:5]}) : $signed({13'd0, nr_square_q});
        mult_b = (count_q == 6'd0) ? $signed({1'b0, nr_i[20:5]}) : $signed({1'b0, knom_i});
      end
      StDivide: begin
        mult_a = $signed({4'b0, $signed({1'b0, freq_i[0]}) - $signed({1'b0, freq_last})});
        mult_b = $signed({1'b0, reciprocal(reach_used_q)});
      end
      StPreset: mult_a = 29'(preset_error_q);
      StFill:   mult_a = count_q[5] ? $signed({5'b0, mean_raw_q}) : 29'(fill_difference_q);
      StTrack: begin
        unique case (job_q)
          5'd1: begin
            mult_a = $signed({16'b0, nr_cal_q});
            mult_b = $signed({4'b0, nr_cal_q});
          end
          5'd2: begin
            mult_a = $signed({3'b0, job_rem_q[25:0]});
            mult_b = $signed({1'b0, gain_cal_q});
          end
          5'd3: begin
            mult_a = $signed({16'b0, nr_fed_i[20:8]});
            mult_b = $signed({4'b0, nr_fed_i[20:8]});
          end
          default: ;
        endcase
      end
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
      mean_raw_q     <= '0;
      mean_q         <= 14'(24 << 8);  // the table's reset spacing until a fill
      gain_cal_q     <= '0;
      nr_cal_q       <= '0;
      job_q          <= '0;
      job_rem_q      <= '0;
      job_den_q      <= '0;
      job_quot_q     <= '0;
      band_index_q   <= 9'sd16;
      preset_error_q <= '0;
      fill_difference_q <= '0;
      reach_used_q   <= 3'd3;
    end else begin
      state_q        <= state_d;
      count_q        <= count_d;
      preset_used_q  <= preset_used_d;
      coarse_q       <= coarse_d;
      fine_code_q    <= fine_code_d;
      phi_v_q        <= phi_v_i;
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
      mean_raw_q     <= mean_raw_d;
      mean_q         <= mean_d;
      gain_cal_q     <= gain_cal_d;
      nr_cal_q       <= nr_cal_d;
      job_q          <= job_d;
      job_rem_q      <= job_rem_d;
      job_den_q      <= job_den_d;
      job_quot_q     <= job_quot_d;
      band_index_q   <= band_index_d;
      preset_error_q <= preset_error;
      fill_difference_q <= fill_difference;
      reach_used_q   <= reach_used_d;
    end
  end

  assign band_index_d = $signed({2'b0, coarse_d}) - $signed({2'b0, centre_d}) + 9'sd16;

  // OUTPUTS
  assign state_o         = state_q;
  assign preset_start_o  = preset_start;
  assign nr_preset_o     = nr_preset;
  assign enter_o         = (state_q == StFill) && (count_q == 6'd32);
  assign restart_o       = restart;
  assign coarse_o        = coarse_q;
  assign fine_o          = fine_code_q;
  assign track_coarse_o  = preset_start ? preset_coarse_i : coarse_q;
  assign track_centre_o  = preset_start ? preset_coarse_i : centre_q;
  assign track_gain_o    = preset_start ? gain_i : gain_q;
  assign gain_o          = gain_q;
  assign band_index_o    = band_index_q;
  assign preset_o        = IntegW'(preset_q);
  assign mean_o          = mean_q;
  assign cal_fail_o      = cal_fail_q;
  assign difference_o    = difference_q;
  assign freq_we_o       = freq_we;
  assign freq_waddr_o    = freq_waddr;
  assign freq_wdata_o    = freq_wdata;
  assign spacing_we_o    = spacing_we;
  assign spacing_waddr_o = spacing_waddr;
  assign spacing_wdata_o = spacing_wdata;

endmodule
