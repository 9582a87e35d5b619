# CO-SIMULATION LIBRARY
# ngspice runs the vlnggen script, which calls Verilator and names the library after the
# first .v argument. The "--" keeps ngspice from taking the Verilator options as its own.
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/adpll_cosim.so
COSIM_TOP := benches/cosim/adpll_cosim.v
COSIM_RTL := $(shell cat rtl/adpll.f)
COSIM_FLAGS := -Wall -O2 -j 2
COSIM_INPUTS := in_gain in_ctrl in_nr in_offset in_preset
COSIM_OUTPUTS := out_code out_ff_hi out_ff_lo

.PHONY: cosim

cosim: $(COSIM_LIB)

build: cosim

# ngspice exits 0 when vlnggen fails, so the library and the port order are checked.
$(COSIM_LIB): $(COSIM_TOP) $(COSIM_RTL) rtl/adpll.f mk/cosim.mk
	@mkdir -p $(COSIM_DIR)
	rm -rf $@ $(COSIM_DIR)/adpll_cosim_obj_dir
	cd $(COSIM_DIR) && ngspice -- vlnggen $(abspath $(COSIM_TOP)) $(abspath $(COSIM_RTL)) \
	  $(COSIM_FLAGS) > vlnggen.log 2>&1 || true
	@test -s $@ || { grep -E '%(Error|Warning)' $(COSIM_DIR)/vlnggen.log; \
	  echo "cosim: no library, see $(COSIM_DIR)/vlnggen.log"; exit 1; }
	@for list in "inputs:$(COSIM_INPUTS)" "outputs:$(COSIM_OUTPUTS)"; do \
	  found=$$(sed -n 's/^VL_DATA([0-9]*,\([a-z_]*\),.*/\1/p' \
	    $(COSIM_DIR)/adpll_cosim_obj_dir/$${list%%:*}.h | tr '\n' ' '); \
	  test "$$found" = "$${list#*:} " || { rm -f $@; \
	    echo "cosim: $${list%%:*} are '$$found', spice/logic_cosim.spice expects '$${list#*:}'"; \
	    exit 1; }; \
	done
