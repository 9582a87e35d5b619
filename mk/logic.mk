# LOGIC BENCH HARNESS
# Verilator builds the harness with position-independent code, and the ctypes shim is linked
# with it into one shared library for benches/logic.py.
LOGIC_DIR := build/logic
LOGIC_LIB := $(LOGIC_DIR)/liblogic_harness.so
LOGIC_OBJ := $(LOGIC_DIR)/obj
RTL_SOURCES := $(shell cat rtl/adpll.f)
LOGIC_SOURCES := $(RTL_SOURCES) benches/logic/logic_harness.sv
LOGIC_SHIM := benches/logic/logic_shim.cpp
VERILATOR_ROOT ?= $(shell verilator --getenv VERILATOR_ROOT)

.PHONY: logic

logic: $(LOGIC_LIB)

$(LOGIC_LIB): $(LOGIC_SOURCES) $(LOGIC_SHIM) rtl/adpll.f mk/logic.mk
	@mkdir -p $(LOGIC_DIR)
	rm -rf $(LOGIC_OBJ)
	verilator --cc -Wall --top-module logic_harness -Mdir $(LOGIC_OBJ) --build -j 2 \
	  -CFLAGS "-fPIC -O2" $(LOGIC_SOURCES)
	$(CXX) -shared -fPIC -O2 -std=c++17 -I$(LOGIC_OBJ) -I$(VERILATOR_ROOT)/include \
	  -I$(VERILATOR_ROOT)/include/vltstd $(LOGIC_SHIM) $(LOGIC_OBJ)/Vlogic_harness__ALL.a \
	  $(LOGIC_OBJ)/libverilated.a -pthread -o $@

# SYNTHESIS CHECK
# Generic cells only: no latch, no unsynthesisable construct, and the longest path in cells.
.PHONY: logic-synth

logic-synth:
	@mkdir -p $(LOGIC_DIR)
	yosys -q -l $(LOGIC_DIR)/synth.log \
	  -p 'read_slang $(RTL_SOURCES); synth -top adpll_core; check -assert; stat; ltp -noff' \
	  > /dev/null
	@! grep -q '\$$_DLATCH' $(LOGIC_DIR)/synth.log || { echo "logic-synth: latch found"; exit 1; }
	@grep -E '^ +[0-9]+ +cells$$|Longest topological path' $(LOGIC_DIR)/synth.log | tail -2
