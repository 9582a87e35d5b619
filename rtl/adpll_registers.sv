// Register block of the REF domain: Nr through its shadow, the loop settings and read-back.

module adpll_registers (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [3:0]  reg_addr_i,
  input  logic [31:0] reg_wdata_i,
  input  logic        reg_we_i,
  output logic [31:0] reg_rdata_o,

  input  logic        track_i,          // sequencer in track
  input  logic        fed_i,            // the written Nr is fed forward at this edge
  input  logic        preset_i,         // preset start at this edge
  input  logic [20:0] nr_i,             // preset Nr
  input  logic        restart_i,        // sequence restarts at this edge
  input  logic [14:0] status_i,
  input  logic [23:0] fine_i,
  input  logic [26:0] difference_i,
  input  logic [15:0] gain_i,
  input  logic [15:0] lol_count_i,

  output logic        nr_write_o,
  output logic        restart_write_o,
  output logic [20:0] nr_o,             // Nr of the reference phase
  output logic [20:0] nr_next_o,
  output logic [20:0] nr_shadow_o,      // last Nr written
  output logic [20:0] nr_fed_o,         // Nr whose feed-forward is in the integral path
  output logic [3:0]  alpha_o,
  output logic [3:0]  rho_o,
  output logic [2:0]  reach_o,
  output logic [15:0] lock_thr_o,
  output logic [20:0] slip_thr_o,
  output logic [15:0] aid_thr_o,
  output logic [20:0] boost_thr_o,
  output logic        auto_restart_o,
  output logic [15:0] knom_o
);

  localparam int PhaseW = 21;

  localparam logic [3:0] RegNr = 4'd0, RegLoop = 4'd1, RegReach = 4'd2, RegLock = 4'd3;
  localparam logic [3:0] RegSlip = 4'd4, RegAid = 4'd5, RegCtrl = 4'd6, RegKnom = 4'd7;
  localparam logic [3:0] RegStatus = 4'd8, RegFine = 4'd9, RegKhat = 4'd10, RegGain = 4'd11;
  localparam logic [3:0] RegLol = 4'd12, RegBoost = 4'd13;

  logic [PhaseW-1:0] nr_q, nr_d;
  logic [PhaseW-1:0] nr_shadow_q, nr_shadow_d;
  logic [PhaseW-1:0] nr_fed_q, nr_fed_d;
  logic [3:0]        alpha_q, alpha_d;
  logic [3:0]        rho_q, rho_d;
  logic [2:0]        reach_q, reach_d;
  logic [PhaseW-1:0] boost_thr_q, boost_thr_d;
  logic [15:0]       lock_thr_q, lock_thr_d;
  logic [PhaseW-1:0] slip_thr_q, slip_thr_d;
  logic [15:0]       aid_thr_q, aid_thr_d;
  logic              auto_restart_q, auto_restart_d;
  logic [15:0]       knom_q, knom_d;

  assign nr_write_o      = reg_we_i && (reg_addr_i == RegNr);
  assign restart_write_o = reg_we_i && (reg_addr_i == RegCtrl) && reg_wdata_i[1];

  // NR
  // In track a written Nr is fed forward into the integral path at the next edge, and the
  // reference phase takes it one edge later, when the fed-forward code reaches the samples.
  // A write that lands on the feed edge waits for the next one.

  always_comb begin
    nr_d        = nr_q;
    nr_shadow_d = nr_shadow_q;
    nr_fed_d    = nr_fed_q;
    if (track_i) begin
      nr_d = nr_fed_q;
      if (fed_i) begin
        nr_fed_d = nr_shadow_q;
      end
    end
    if (preset_i) begin
      nr_d        = nr_i;
      nr_shadow_d = nr_i;
      nr_fed_d    = nr_i;
    end
    if (nr_write_o) begin
      nr_shadow_d = reg_wdata_i[PhaseW-1:0];
    end
    if (restart_i) begin
      nr_d     = nr_shadow_d;
      nr_fed_d = nr_shadow_d;
    end
  end

  always_comb begin
    alpha_d        = alpha_q;
    rho_d          = rho_q;
    reach_d        = reach_q;
    boost_thr_d    = boost_thr_q;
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
        RegBoost: boost_thr_d    = reg_wdata_i[PhaseW-1:0];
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
      RegStatus: reg_rdata_o = {17'd0, status_i};
      RegFine:   reg_rdata_o = {8'd0, fine_i};
      RegKhat:   reg_rdata_o = {5'd0, difference_i};
      RegGain:   reg_rdata_o = {16'd0, gain_i};
      RegLol:    reg_rdata_o = {16'd0, lol_count_i};
      RegBoost:  reg_rdata_o = {11'd0, boost_thr_q};
      default:   reg_rdata_o = '0;
    endcase
  end

  // FLIP-FLOPS
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      nr_q           <= 21'd943718;  // 14 + 2/5
      nr_shadow_q    <= 21'd943718;
      nr_fed_q       <= 21'd943718;
      alpha_q        <= 4'd4;
      rho_q          <= 4'd10;
      reach_q        <= 3'd3;
      boost_thr_q    <= 21'd98304;   // 1.5 UI
      lock_thr_q     <= 16'd3277;    // 0.05 UI
      slip_thr_q     <= 21'd524288;  // 8 UI
      aid_thr_q      <= 16'd9830;    // 0.15 UI per cycle
      auto_restart_q <= 1'b1;
      knom_q         <= 16'd7767;
    end else begin
      nr_q           <= nr_d;
      nr_shadow_q    <= nr_shadow_d;
      nr_fed_q       <= nr_fed_d;
      alpha_q        <= alpha_d;
      rho_q          <= rho_d;
      reach_q        <= reach_d;
      boost_thr_q    <= boost_thr_d;
      lock_thr_q     <= lock_thr_d;
      slip_thr_q     <= slip_thr_d;
      aid_thr_q      <= aid_thr_d;
      auto_restart_q <= auto_restart_d;
      knom_q         <= knom_d;
    end
  end

  assign nr_o           = nr_q;
  assign nr_next_o      = nr_d;
  assign nr_shadow_o    = nr_shadow_q;
  assign nr_fed_o       = nr_fed_q;
  assign alpha_o        = alpha_q;
  assign rho_o          = rho_q;
  assign reach_o        = reach_q;
  assign lock_thr_o     = lock_thr_q;
  assign slip_thr_o     = slip_thr_q;
  assign aid_thr_o      = aid_thr_q;
  assign boost_thr_o    = boost_thr_q;
  assign auto_restart_o = auto_restart_q;
  assign knom_o         = knom_q;

  logic unused_wdata;
  assign unused_wdata = ^reg_wdata_i[31:PhaseW];

endmodule
