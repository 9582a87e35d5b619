export PLATFORM    = asap7
export DESIGN_NAME = adpll_core

export VERILOG_FILES      = $(addprefix $(DESIGN_DIR)/../,$(shell cat $(DESIGN_DIR)/../rtl/adpll.f))
export SDC_FILE           = $(DESIGN_DIR)/adpll_core.sdc
export SYNTH_HDL_FRONTEND = slang

# SYNTHESIS
# The TDC's decode table is a 1024 x 5 ROM, which maps to gates.
export SYNTH_MEMORY_MAX_BITS = 8192
# ABC's fast pass stalls on the Kogge-Stone adder map, and the kit's full-adder cells chain
# into ripple carries (4.3 ns short at the slow corner with RVT cells), so both are left out
# and ABC maps the adders.
export SYNTH_OPERATIONS_ARGS = -booth
export ADDER_MAP_FILE =
# ABC's area script leaves 44,000 cells in place of 49,000 and still 0.2 ns of setup slack
# after routing, and detailed routing takes 14 minutes in place of 21.
export ABC_AREA = 1

# CORNERS
# The loop update must fit one REF cycle at the slow corner, which RVT cells miss by 0.5 ns
# before placement.
export ASAP7_USE_VT      = SLVT
export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.50

# REPORTS
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/final_checks.tcl
