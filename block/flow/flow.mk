# ---------------------------------------------------------------------------
# flow.mk   flow settings shared by the library's blocks
# ---------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/../..)

export PLATFORM     = sky130hs
export PLATFORM_DIR = $(ROOT_DIR)/build/platform/sky130hs

# ---------------------------------------------------------------- library views
LIBRARY_CELLS        := iso0_1 slpgen_1 th22s_1 lsh_1 th12s_1 th23s_1
export ADDITIONAL_LEFS = $(LIBRARY_CELLS:%=$(ROOT_DIR)/views/lef/%.lef)
export ADDITIONAL_LIBS = $(ROOT_DIR)/views/lib/paddock_tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(LIBRARY_CELLS:%=$(ROOT_DIR)/build/gds/%.gds)

# ---------------------------------------------------------------- no cell added
# The netlist is placed as it stands. Every instance and net is frozen
# before the floorplan step, whose repair would otherwise swap or buffer.
export DONT_BUFFER_PORTS       = 1
export SKIP_REPAIR_TIE_FANOUT  = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_ANTENNA_REPAIR     = 1
export SKIP_LAST_GASP          = 1
export SKIP_GATE_CLONING       = 1
export SKIP_PIN_SWAP           = 1
export SKIP_VT_SWAP            = 1
export GPL_TIMING_DRIVEN       = 0

# ---------------------------------------------------------------- hooks
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/freeze.tcl
export POST_TAPCELL_TCL  = $(FLOW_DIR)/lsh_column.tcl
export PDN_TCL           = $(FLOW_DIR)/pdn.tcl
export POST_PDN_TCL      = $(FLOW_DIR)/vddl.tcl

export OR_SEED   = 1
export NUM_CORES ?= 1

# ---------------------------------------------------------------- supplies for the final report
export PWR_NETS_VOLTAGES = VPWR 1.8
export GND_NETS_VOLTAGES = VGND 0.0
