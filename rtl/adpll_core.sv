// Phase-domain loop logic of the ADPLL with its start-up sequencer, clocked by the reference.

module adpll_core
  import adpll_pkg::*;
(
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

  // RESET
  logic rst_n;

  adpll_reset_sync u_reset_sync (
    .clk_i,
    .rst_ni,
    .rst_no (rst_n)
  );

  // PHASE DETECTOR
  logic [4:0]        tdc_code;
  logic [4:0]        count_sel;
  logic [PhaseW-1:0] phi_v;

  adpll_phase_detect u_phase_detect (
    .tdc_i,
    .count_ref_i,
    .count_neg_i,
    .tdc_code_o (tdc_code),
    .count_o    (count_sel),
    .phi_v_o    (phi_v)
  );

  // REGISTER BLOCK
  state_e                   state;
  logic [6:0]               coarse;
  logic [6:0]               fine_code;
  logic                     cal_fail;
  logic                     lock;
  logic signed [IntegW-1:0] integ;
  logic signed [DiffW-1:0]  difference;
  logic [15:0]              gain;
  logic [15:0]              lol_count;
  logic                     fed;
  logic                     nr_preset;
  logic                     restart;
  logic                     nr_write;
  logic                     restart_write;
  logic [PhaseW-1:0]        nr;
  logic [PhaseW-1:0]        nr_next;
  logic [PhaseW-1:0]        nr_shadow;
  logic [PhaseW-1:0]        nr_fed;
  logic [3:0]               alpha;
  logic [3:0]               rho;
  logic [2:0]               reach;
  logic [15:0]              lock_thr;
  logic [PhaseW-1:0]        slip_thr;
  logic [15:0]              aid_thr;
  logic [PhaseW-1:0]        boost_thr;
  logic                     auto_restart;
  logic [15:0]              knom;

  adpll_registers u_registers (
    .clk_i,
    .rst_ni          (rst_n),
    .reg_addr_i,
    .reg_wdata_i,
    .reg_we_i,
    .reg_rdata_o,
    .track_i         (state == StTrack),
    .fed_i           (fed),
    .preset_i        (nr_preset),
    .nr_i,
    .restart_i       (restart),
    .status_i        ({coarse, state, 1'b0, en_o, cal_fail, lock}),
    .fine_i          ({integ[IntegW-1:25], 1'b0, fine_code}),
    .difference_i    (27'(difference)),
    .gain_i          (gain),
    .lol_count_i     (lol_count),
    .nr_write_o      (nr_write),
    .restart_write_o (restart_write),
    .nr_o            (nr),
    .nr_next_o       (nr_next),
    .nr_shadow_o     (nr_shadow),
    .nr_fed_o        (nr_fed),
    .alpha_o         (alpha),
    .rho_o           (rho),
    .reach_o         (reach),
    .lock_thr_o      (lock_thr),
    .slip_thr_o      (slip_thr),
    .aid_thr_o       (aid_thr),
    .boost_thr_o     (boost_thr),
    .auto_restart_o  (auto_restart),
    .knom_o          (knom)
  );

  // SEQUENCER
  logic                            preset_start;
  logic                            enter;
  logic [6:0]                      track_coarse;
  logic [6:0]                      track_centre;
  logic [15:0]                     track_gain;
  logic signed [8:0]               band_index;
  logic signed [IntegW-1:0]        preset;
  logic [SpacingW-1:0]             mean;
  logic                            slip;
  logic                            recalibrate;
  logic [6:0]                      coarse_track;
  logic [6:0]                      fine_track;
  logic                            learn_write;
  logic [4:0]                      learn_index;
  logic [SpacingW-1:0]             learn_value;
  logic                            freq_we;
  logic [3:0]                      freq_waddr;
  logic [FreqW-1:0]                freq_wdata;
  logic                            spacing_we;
  logic [4:0]                      spacing_waddr;
  logic [SpacingW-1:0]             spacing_wdata;
  logic [14:0][FreqW-1:0]          freq;
  logic [TableN-1:0][SpacingW-1:0] spacing;

  adpll_sequencer u_sequencer (
    .clk_i,
    .rst_ni          (rst_n),
    .preset_i,
    .gain_i,
    .preset_coarse_i,
    .phi_v_i         (phi_v),
    .freq_i          (freq),
    .nr_i            (nr),
    .nr_next_i       (nr_next),
    .nr_fed_i        (nr_fed),
    .reach_i         (reach),
    .knom_i          (knom),
    .auto_restart_i  (auto_restart),
    .restart_write_i (restart_write),
    .nr_write_i      (nr_write),
    .slip_i          (slip),
    .recalibrate_i   (recalibrate),
    .fed_i           (fed),
    .coarse_track_i  (coarse_track),
    .fine_track_i    (fine_track),
    .learn_write_i   (learn_write),
    .learn_index_i   (learn_index),
    .learn_value_i   (learn_value),
    .state_o         (state),
    .preset_start_o  (preset_start),
    .nr_preset_o     (nr_preset),
    .enter_o         (enter),
    .restart_o       (restart),
    .coarse_o        (coarse),
    .fine_o          (fine_code),
    .track_coarse_o  (track_coarse),
    .track_centre_o  (track_centre),
    .track_gain_o    (track_gain),
    .gain_o          (gain),
    .band_index_o    (band_index),
    .preset_o        (preset),
    .mean_o          (mean),
    .cal_fail_o      (cal_fail),
    .difference_o    (difference),
    .freq_we_o       (freq_we),
    .freq_waddr_o    (freq_waddr),
    .freq_wdata_o    (freq_wdata),
    .spacing_we_o    (spacing_we),
    .spacing_waddr_o (spacing_waddr),
    .spacing_wdata_o (spacing_wdata)
  );

  // LOOP FILTER
  adpll_loop_filter u_loop_filter (
    .clk_i,
    .rst_ni          (rst_n),
    .track_i         (state == StTrack),
    .preset_start_i  (preset_start),
    .enter_i         (enter),
    .restart_i       (restart),
    .integ_load_i    (preset),
    .preset_fine_i,
    .phase_offset_i,
    .phi_v_i         (phi_v),
    .gain_i          (track_gain),
    .coarse_i        (track_coarse),
    .centre_i        (track_centre),
    .band_index_i    (band_index),
    .spacing_i       (spacing),
    .mean_i          (mean),
    .nr_next_i       (nr_next),
    .nr_fed_i        (nr_fed),
    .nr_shadow_i     (nr_shadow),
    .alpha_i         (alpha),
    .rho_i           (rho),
    .aid_thr_i       (aid_thr),
    .boost_thr_i     (boost_thr),
    .lock_thr_i      (lock_thr),
    .slip_thr_i      (slip_thr),
    .coarse_o        (coarse_track),
    .fine_o          (fine_track),
    .integ_o         (integ),
    .lock_o          (lock),
    .lol_count_o     (lol_count),
    .slip_o          (slip),
    .recalibrate_o   (recalibrate),
    .fed_o           (fed),
    .learn_write_o   (learn_write),
    .learn_index_o   (learn_index),
    .learn_value_o   (learn_value)
  );

  // BAND TABLE
  adpll_band_table u_band_table (
    .clk_i,
    .rst_ni          (rst_n),
    .freq_we_i       (freq_we),
    .freq_waddr_i    (freq_waddr),
    .freq_wdata_i    (freq_wdata),
    .spacing_we_i    (spacing_we),
    .spacing_waddr_i (spacing_waddr),
    .spacing_wdata_i (spacing_wdata),
    .freq_o          (freq),
    .spacing_o       (spacing)
  );

  // OUTPUTS
  logic [6:0] fine_out;

  assign coarse_o = preset_start ? preset_coarse_i : coarse;
  assign fine_out = preset_start ? {1'b0, preset_fine_i[13:8]} : fine_code;

  always_comb begin
    for (int unsigned j = 0; j < 64; j++) begin
      fine_o[j] = 7'(j) < fine_out;
    end
  end

  assign en_o       = lock && (state == StTrack);
  assign lock_o     = lock;
  assign cal_fail_o = cal_fail;

  logic unused_bits;
  assign unused_bits = ^{tdc_code, count_sel, integ[24:0], difference[DiffW-1]};

endmodule
