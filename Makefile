# ---------------------------------------------------------------------------
# Makefile   build graph of paddock-sleep
# ---------------------------------------------------------------------------

CELLS   := iso0_1 slpgen_1 th22s_1 lsh_1 th12s_1 th23s_1
PYTHON  ?= python3
VENV    := build/venv
PY      := $(VENV)/bin/python
STAMP   := $(VENV)/.installed
SOURCES := $(wildcard paddock/*.py)

GDS     := $(CELLS:%=build/gds/%.gds)
LEF     := $(CELLS:%=build/lef/%.lef)

CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
TYPICAL := tt_025C_1v80
NETLIST := $(CELLS:%=build/extracted/%.spice)
LIB     := $(CORNERS:%=build/lib/paddock_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)

GATES        := sky130_fd_sc_hs__and2_1 sky130_fd_sc_hs__or2_1
GATE_LIB     := $(CORNERS:%=build/lib/platform_%.lib)
GATE_KIT     := $(GATES:%=tests/fixtures/kit/%.spice)
GATE_NETLIST := $(GATES:%=build/extracted/platform/%.spice)
PLATFORM_GDS := $(FLOW_HOME)/platforms/sky130hs/gds/sky130_fd_sc_hs.gds
PLATFORM_LIB := $(FLOW_HOME)/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib

.PHONY: all views pin-access models testbed controller signoff test update-views clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: signoff

# ---------------------------------------------------------------- set-up
$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# ---------------------------------------------------------------- views
build/gds/%.gds: cells/$$*/$$*.py cells/$$*/$$*.spice $(SOURCES) $(STAMP)
	$(PY) -m paddock.build $* -o $@

build/lef/%.lef: build/gds/%.gds $(SOURCES) $(STAMP)
	@mkdir -p $(dir $@)
	$(PY) -m paddock.lef $* $< -o $@

# Each check writes a stamp, so that `make signoff` after the separate
# steps of CI does not run it again.
build/views.checked: $(GDS) $(LEF) $(SOURCES)
	$(PY) -m paddock.readback $(GDS)
	$(PY) -m paddock.pin_access $(GDS)
	touch $@

views: build/views.checked

pin-access: $(GDS)
	$(PY) -m paddock.pin_access $(GDS)

# ---------------------------------------------------------------- models
# One ngspice run for each cell and corner, so make -j spreads them over
# the cores.
$(NETLIST) &: $(GDS) $(LEF) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice)
	signoff extract signoff/paddock.toml $(CELLS)

build/char/%.json: build/extracted/$$(notdir $$*).spice paddock/char.py cells/$$(notdir $$*)/$$(notdir $$*).py $(STAMP)
	@mkdir -p $(dir $@)
	$(PY) -m paddock.char $(notdir $*) $(patsubst %/,%,$(dir $*)) --netlist $< -o $@

build/lib/paddock_%.lib: $$(foreach cell,$$(CELLS),build/char/$$*/$$(cell).json) paddock/liberty.py $(GDS)
	@mkdir -p $(dir $@)
	$(PY) -m paddock.liberty $* $(filter %.json,$^) -o $@

$(VERILOG) &: build/lib/paddock_$(TYPICAL).lib paddock/verilog.py
	$(PY) -m paddock.verilog $< $(CELLS) -o build/verilog

# The platform gates that the controller uses, extracted from the
# platform's GDS against their kit netlists. This rule's shorter stem wins
# over build/char/%.json.
$(GATE_NETLIST) &: signoff/platform_gates.toml $(GATE_KIT) $(PLATFORM_GDS)
	signoff extract signoff/platform_gates.toml $(GATES) -j 2 --to build/extracted/platform \
		--out build/signoff/platform_gates

build/char/platform/%.json: build/extracted/platform/$$(notdir $$*).spice paddock/char.py paddock/platform_cells.py \
		$(STAMP)
	@mkdir -p $(dir $@)
	$(PY) -m paddock.char $(notdir $*) $(patsubst %/,%,$(dir $*)) --netlist $< -o $@

build/lib/platform_%.lib: $$(foreach gate,$$(GATES),build/char/platform/$$*/$$(gate).json) paddock/liberty.py \
		paddock/platform_cells.py
	@mkdir -p $(dir $@)
	$(PY) -m paddock.liberty $* $(filter %.json,$^) --prefix platform -o $@

build/models.checked: $(LIB) $(VERILOG) $(GATE_LIB) $(SOURCES) $(PLATFORM_LIB)
	$(PY) -m paddock.libcompare build/lib/platform_$(TYPICAL).lib $(PLATFORM_LIB) $(GATES)
	touch $@

# Inputs from outside the build. A missing one stops the build here with
# its name, where make would otherwise report only a target further down
# that it has no rule for.
$(GATE_KIT) $(PLATFORM_GDS) $(PLATFORM_LIB):
	@echo "make: $@ is missing$(if $(FLOW_HOME),, (FLOW_HOME is not set))" >&2; exit 1

models: build/models.checked

update-views: views models
	cp $(LEF) views/lef/
	cp $(LIB) views/lib/
	cp $(VERILOG) views/verilog/

# ---------------------------------------------------------------- blocks
# OpenROAD-flow-scripts on a copy of the sky130hs platform, from a flat
# netlist that is elaborated but not synthesised. The flow runs its stages
# one at a time (-j1), because under -j its 2_floorplan.sdc is copied from
# 2_1_floorplan.sdc, which no rule makes, before the floorplan step has
# written it. Each stage uses every core through NUM_CORES.
FLOW      = $(MAKE) -j1 --no-print-directory -f $(FLOW_HOME)/Makefile WORK_HOME=build/flow NUM_CORES=$(shell nproc)
PLATFORM  := build/platform/sky130hs/config.mk
TYPICAL_LIB := views/lib/paddock_$(TYPICAL).lib
BLOCK_DIR = build/flow/$(1)/sky130hs/$(2)/base

$(PLATFORM): block/flow/platform.py
	$(PY) block/flow/platform.py $(dir $@)

build/testbed/testbed.v: block/testbed/testbed.v block/flow/flatten.py $(TYPICAL_LIB) $(STAMP)
	@mkdir -p $(dir $@)
	$(PY) block/flow/flatten.py testbed $< --liberty $(TYPICAL_LIB) -o $@

$(call BLOCK_DIR,results,testbed)/6_final.odb: build/testbed/testbed.v $(PLATFORM) $(GDS) $(wildcard block/flow/*) \
		$(wildcard block/testbed/*) $(wildcard views/lef/*.lef) $(TYPICAL_LIB)
	rm -rf $(foreach kind,logs objects reports results,$(call BLOCK_DIR,$(kind),testbed))
	$(FLOW) DESIGN_CONFIG=block/testbed/config.mk

build/testbed/checked: $(call BLOCK_DIR,results,testbed)/6_final.odb block/flow/checks.py
	$(PY) block/flow/checks.py $(foreach kind,results reports logs,$(call BLOCK_DIR,$(kind),testbed))
	touch $@

testbed: build/testbed/checked

build/ss_ctrl/ss_ctrl.v: block/ss_ctrl/ss_ctrl.v block/flow/flatten.py $(TYPICAL_LIB) $(STAMP)
	@mkdir -p $(dir $@)
	$(PY) block/flow/flatten.py ss_ctrl $< --liberty $(TYPICAL_LIB) --liberty $(PLATFORM_LIB) -o $@

$(call BLOCK_DIR,results,ss_ctrl)/6_final.odb: build/ss_ctrl/ss_ctrl.v $(PLATFORM) $(GDS) $(wildcard block/flow/*) \
		block/ss_ctrl/config.mk block/ss_ctrl/ss_ctrl.sdc $(wildcard views/lef/*.lef) $(TYPICAL_LIB)
	rm -rf $(foreach kind,logs objects reports results,$(call BLOCK_DIR,$(kind),ss_ctrl))
	$(FLOW) DESIGN_CONFIG=block/ss_ctrl/config.mk

build/ss_ctrl/ss_ctrl.gds: $(call BLOCK_DIR,results,ss_ctrl)/6_final.odb block/flow/pins.py
	$(PY) block/flow/pins.py $(call BLOCK_DIR,results,ss_ctrl)/6_final.gds -o $@

build/ss_ctrl/ss_ctrl.spice: $(call BLOCK_DIR,results,ss_ctrl)/6_final.odb block/flow/schematic.py \
		$(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice) $(wildcard tests/fixtures/kit/*.spice)
	$(PY) block/flow/schematic.py $(call BLOCK_DIR,results,ss_ctrl)/6_final.v --top ss_ctrl -o $@

build/ss_ctrl/checked: build/ss_ctrl/ss_ctrl.gds build/ss_ctrl/ss_ctrl.spice block/flow/checks.py \
		$(wildcard block/ss_ctrl/*.py) block/ss_ctrl/platform_cells.v $(wildcard tests/ss_ctrl_*.py) \
		$(wildcard views/verilog/*.v)
	$(PY) block/flow/checks.py $(foreach kind,results reports logs,$(call BLOCK_DIR,$(kind),ss_ctrl))
	$(PY) block/ss_ctrl/routed_test.py $(call BLOCK_DIR,results,ss_ctrl)/6_final.v
	$(PY) block/ss_ctrl/routed_sequences.py $(call BLOCK_DIR,results,ss_ctrl)/6_final.v
	touch $@

controller: build/ss_ctrl/checked

# ---------------------------------------------------------------- checks
signoff: views models testbed controller
	@status=0; signoff run signoff/paddock.toml || status=$$?; \
	signoff run signoff/ss_ctrl.toml || status=$$?; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

test: $(STAMP)
	$(PY) -m pytest -q -rx

clean:
	rm -rf build/gds build/lef build/extracted build/char build/lib build/verilog build/signoff \
	       build/views.checked build/models.checked build/ss_ctrl \
	       build/platform build/testbed build/flow
