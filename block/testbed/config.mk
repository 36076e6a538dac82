# ---------------------------------------------------------------------------
# config.mk   testbed flow: four of every library cell at 60 % utilisation
# ---------------------------------------------------------------------------

include $(dir $(lastword $(MAKEFILE_LIST)))../flow/flow.mk

export DESIGN_NAME         = testbed
export DESIGN_NICKNAME     = testbed
export SYNTH_NETLIST_FILES = $(ROOT_DIR)/build/testbed/testbed.v
export SDC_FILE            = $(ROOT_DIR)/block/testbed/testbed.sdc

# 39 sites by 6 rows, 60 % of them cells; the lsh column takes 4 rows
export DIE_AREA  = 0 0 28.32 33.30
export CORE_AREA = 4.80 6.66 23.52 26.64
export PLACE_DENSITY = 0.75
