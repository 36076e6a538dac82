# ---------------------------------------------------------------------------
# config.mk   testbed flow: four of every library cell at 60 % utilisation
# ---------------------------------------------------------------------------

include $(dir $(lastword $(MAKEFILE_LIST)))../flow/flow.mk

export DESIGN_NAME         = testbed
export DESIGN_NICKNAME     = testbed
export SYNTH_NETLIST_FILES = $(ROOT_DIR)/build/testbed/testbed.v
export SDC_FILE            = $(ROOT_DIR)/block/testbed/testbed.sdc

# 60 sites by 8 rows, 60 % of them cells; the lsh column takes 4 rows
export DIE_AREA  = 0 0 38.40 39.96
export CORE_AREA = 4.80 6.66 33.60 33.30
export PLACE_DENSITY = 0.75
