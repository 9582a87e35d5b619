// C entry points for driving the Verilated logic harness from Python through ctypes.
#include <cstdint>

#include "Vlogic_harness.h"
#include "verilated.h"

enum Input {
  IN_RST_N, IN_PRESET, IN_NR, IN_GAIN, IN_OFFSET, IN_COARSE, IN_FINE, IN_TDC, IN_CR, IN_CN,
  IN_ADDR, IN_WDATA, IN_WE, IN_COUNT
};

enum Output {
  OUT_RDATA, OUT_COARSE, OUT_FINE, OUT_THERMOMETER, OUT_EN, OUT_LOCK, OUT_CAL_FAIL, OUT_STATE,
  OUT_COUNT, OUT_INTEG_LO, OUT_INTEG_HI, OUT_PHI_R, OUT_PHI_E, OUT_SD, OUT_OTW, OUT_GAIN,
  OUT_NR, OUT_NR_SHADOW, OUT_LOL, OUT_AID_BLOCKED, OUT_LEARN, OUT_CENTRE, OUT_SAR,
  OUT_BLOCK_SUM, OUT_DIFFERENCE, OUT_PRESET_LO, OUT_PRESET_HI, OUT_SPACING_HASH,
  OUT_FREQ_HASH, OUT_NR_FED, OUT_MEAN, OUT_JOB, OUT_TOTAL
};

struct Harness {
  VerilatedContext context;
  Vlogic_harness* top;
};

static void apply(Vlogic_harness* top, const uint32_t* in) {
  top->rst_ni = in[IN_RST_N];
  top->preset_i = in[IN_PRESET];
  top->nr_i = in[IN_NR];
  top->gain_i = in[IN_GAIN];
  top->phase_offset_i = in[IN_OFFSET];
  top->preset_coarse_i = in[IN_COARSE];
  top->preset_fine_i = in[IN_FINE];
  top->tdc_i = in[IN_TDC];
  top->count_ref_i = in[IN_CR];
  top->count_neg_i = in[IN_CN];
  top->reg_addr_i = in[IN_ADDR];
  top->reg_wdata_i = in[IN_WDATA];
  top->reg_we_i = in[IN_WE];
}

static void collect(Vlogic_harness* top, uint32_t* out) {
  uint64_t fine = top->fine_o;
  uint32_t ones = 0;
  while (ones < 64 && (fine >> ones & 1)) ones++;
  uint64_t expected = ones == 64 ? ~0ULL : (1ULL << ones) - 1;
  out[OUT_RDATA] = top->reg_rdata_o;
  out[OUT_COARSE] = top->coarse_o;
  out[OUT_FINE] = ones;
  out[OUT_THERMOMETER] = fine == expected;
  out[OUT_EN] = top->en_o;
  out[OUT_LOCK] = top->lock_o;
  out[OUT_CAL_FAIL] = top->cal_fail_o;
  out[OUT_STATE] = top->state_o;
  out[OUT_COUNT] = top->count_o;
  out[OUT_INTEG_LO] = static_cast<uint32_t>(top->integ_o);
  out[OUT_INTEG_HI] = static_cast<uint32_t>(top->integ_o >> 32);
  out[OUT_PHI_R] = top->phi_r_o;
  out[OUT_PHI_E] = top->phi_e_o;
  out[OUT_SD] = top->sd_o;
  out[OUT_OTW] = top->otw_o;
  out[OUT_GAIN] = top->gain_o;
  out[OUT_NR] = top->nr_o;
  out[OUT_NR_SHADOW] = top->nr_shadow_o;
  out[OUT_LOL] = top->lol_count_o;
  out[OUT_AID_BLOCKED] = top->aid_blocked_o;
  out[OUT_LEARN] = top->learn_o;
  out[OUT_CENTRE] = top->centre_o;
  out[OUT_SAR] = top->sar_o;
  out[OUT_BLOCK_SUM] = top->block_sum_o;
  out[OUT_DIFFERENCE] = top->difference_o;
  out[OUT_PRESET_LO] = static_cast<uint32_t>(top->preset_o);
  out[OUT_PRESET_HI] = static_cast<uint32_t>(top->preset_o >> 32);
  out[OUT_SPACING_HASH] = top->spacing_hash_o;
  out[OUT_FREQ_HASH] = top->freq_hash_o;
  out[OUT_NR_FED] = top->nr_fed_o;
  out[OUT_MEAN] = top->mean_o;
  out[OUT_JOB] = top->job_o;
}

extern "C" {

int logic_sizes(int which) { return which == 0 ? static_cast<int>(IN_COUNT) : static_cast<int>(OUT_TOTAL); }

void* logic_new() {
  Harness* harness = new Harness;
  harness->top = new Vlogic_harness{&harness->context};
  return harness;
}

void logic_delete(void* handle) {
  Harness* harness = static_cast<Harness*>(handle);
  harness->top->final();
  delete harness->top;
  delete harness;
}

// A falling reset edge with the clock low, then release between clock edges and the two
// edges of the reset synchroniser, after which the core takes its first sample.
void logic_reset(void* handle, const uint32_t* in, uint32_t* out) {
  Vlogic_harness* top = static_cast<Harness*>(handle)->top;
  apply(top, in);
  top->clk_i = 0;
  top->rst_ni = 1;
  top->eval();
  top->rst_ni = 0;
  top->eval();
  top->rst_ni = 1;
  top->eval();
  for (int edge = 0; edge < 2; edge++) {
    top->clk_i = 1;
    top->eval();
    top->clk_i = 0;
    top->eval();
  }
  collect(top, out);
}

// One REF_B rising edge with the inputs applied before it, state read after it.
void logic_cycle(void* handle, const uint32_t* in, uint32_t* out) {
  Vlogic_harness* top = static_cast<Harness*>(handle)->top;
  apply(top, in);
  top->eval();
  top->clk_i = 1;
  top->eval();
  collect(top, out);
  top->clk_i = 0;
  top->eval();
}
}
