VENV ?= build/venv
REQUIREMENTS ?= requirements.txt
VENV_STAMP := $(VENV)/requirements.txt
PYTHON ?= $(abspath $(VENV))/bin/python
PYTHON_EXE ?= python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
XSCHEM ?= xschem
NETLIST_DIR := build/netlist
CELLS := $(basename $(notdir $(wildcard xschem/cells/*.sch)))
# kit cells copied from the kit's netlist, as the benches and the dco instantiate them
KIT_CELLS := INVx1_ASAP7_75t_R INVx4_ASAP7_75t_R
KIT_NETLISTS := $(addprefix $(NETLIST_DIR)/,$(addsuffix .spice,$(KIT_CELLS)))
NETLISTS := $(addprefix $(NETLIST_DIR)/,$(addsuffix .spice,$(CELLS))) $(KIT_NETLISTS)
KIT_NETLIST := $(PDK_ROOT)/asap7/netlist/asap7sc7p5t_28_R.sp
# The dco's 71 drivers come from the kit's schematic netlist. The extracted one draws every
# finger of INVx4 with its own parasitic network, which cost 2.5 times the CPU of a dco run.
KIT_SCHEMATIC_CELLS := INVx4_ASAP7_75t_R
KIT_SCHEMATIC := $(PDK_ROOT)/asap7/netlist/asap7sc7p5t_28_R.cdl

# normal or doubled, as the [vars] entry wire_load of signoff/mystic_tick.toml
WIRE_LOAD ?= normal
export WIRE_LOAD

.PHONY: all build netlists venv test model-lock tdc lock wire-loads flow routed-png clean

# Targets that run Python
all build test model-lock tdc lock flow wire-loads: $(VENV_STAMP)

all: build model-lock

build: netlists

# PYTHON VENV
# The stamp is a copy of the requirements, so a changed list makes the venv afresh.
# The old venv goes first, so the python3 found on PATH is the system's and not the venv's.
venv: $(VENV_STAMP)

$(VENV_STAMP): $(REQUIREMENTS)
	rm -rf $(VENV)
	@python3 -c 'import venv, ensurepip' 2>/dev/null || { \
	  echo "venv: python3 has no ensurepip. Install the Debian package python3-venv."; exit 1; }
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r $(REQUIREMENTS)
	cp $(REQUIREMENTS) $@

# NETLISTS
netlists: $(NETLISTS)

$(NETLIST_DIR)/%.spice: xschem/cells/%.sch $(wildcard xschem/cells/*.sch xschem/cells/*.sym xschem/symbols/*.sym) xschem/xschemrc
	@mkdir -p $(NETLIST_DIR) $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
	  -o $(NETLIST_DIR) -N $*.spice $<
	@test -s $@

$(KIT_NETLISTS): $(NETLIST_DIR)/%.spice: scripts/kit_cell.py | $(VENV_STAMP)
	@mkdir -p $(NETLIST_DIR)
	$(PYTHON) scripts/kit_cell.py \
	  $(if $(filter $*,$(KIT_SCHEMATIC_CELLS)),$(KIT_SCHEMATIC),$(KIT_NETLIST)) $* $@

# TESTS
# signoff starts the bench runs in the order of the specification's rows, the flow last, so
# the job count lets all of them start at once. The benches' priorities share the cores.
SIGNOFF_JOBS ?= 24

test:
	$(PYTHON) -m pytest -q tests
	signoff run -j $(SIGNOFF_JOBS) signoff/mystic_tick.toml

# MODEL LOCK FROM RESET
# The model bench at tt: block runs, then the model's lock from reset with its plot.
model-lock: build
	$(PYTHON) benches/model.py --corner tt --folder build/model_tt \
	  --lock-plot doc/img/lock_from_reset_tt.png

# TDC UNDER MISMATCH
# Nominal edges and all 20 fixed seeds at every corner, each seed bracketing all 20 edges,
# five ngspice runs at a time, 80 to 110 CPU minutes a corner. CI runs the first ten seeds on
# the ten ring edges alone.
tdc: build
	for corner in tt ss ff; do \
	  $(PYTHON) benches/tdc.py --corner $$corner --seeds 20 --folder build/tdc_$$corner || exit 1; \
	done

# TYPICAL LOCK
# The whole 180-cycle loop on transistors, about 140 minutes of one core; CI judges lock by the
# loop bench's two runs instead. Only the normal wire load redraws the plot.
lock: build
	$(PYTHON) benches/loop.py --whole --corner tt --folder build/lock_tt_$(WIRE_LOAD) \
	  $(if $(filter normal,$(WIRE_LOAD)),--plot doc/img/lock_transient_tt.png)

# STOCK FLOW OF THE LOGIC
# The flow bench on its own, then the picture of the routed logic for the docs.
FLOW_FOLDER ?= build/flow
flow:
	$(PYTHON) benches/flow.py --folder $(FLOW_FOLDER)

routed-png:
	$(PYTHON_EXE) scripts/routed_png.py \
	  $(FLOW_FOLDER)/flow/results/asap7/adpll_core/base/6_final.gds doc/img/routed_logic.png

# WIRE LOADS DOUBLED
# The whole sign-off again with every wire load doubled, then the margin report against the
# last normal run (make test). A doubled run that fails still writes its report.
NORMAL_VALUES ?= build/signoff/mystic_tick-normal/spec/values.csv
DOUBLED_VALUES ?= build/signoff/mystic_tick-doubled/spec/values.csv
wire-loads: build
	test -s $(NORMAL_VALUES)
	signoff run signoff/mystic_tick.toml -D wire_load=doubled; echo $$? > build/wire_loads_status
	$(PYTHON) scripts/wire_loads.py $(NORMAL_VALUES) $(DOUBLED_VALUES) \
	  --limits signoff/mystic_tick.limits.toml --project signoff/mystic_tick.toml \
	  --out doc/wire_loads.rst --margins doc/margins.rst
	test "$$(cat build/wire_loads_status)" = 0

clean:
	rm -rf build

# Block build rules
-include mk/*.mk
