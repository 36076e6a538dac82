# ---------------------------------------------------------------------------
# config.mk   SS controller flow, release 1 (N = 2, W = 1)
# ---------------------------------------------------------------------------

include $(dir $(lastword $(MAKEFILE_LIST)))../flow/flow.mk

export DESIGN_NAME         = ss_ctrl
export DESIGN_NICKNAME     = ss_ctrl
export SYNTH_NETLIST_FILES = $(ROOT_DIR)/build/ss_ctrl/ss_ctrl.v
export SDC_FILE            = $(ROOT_DIR)/block/ss_ctrl/ss_ctrl.sdc

# Eight rows hold the column of 8 lsh_1; 36 sites leave room for the rest
# and two met4 stripe pairs.
export DIE_AREA  = 0 0 26.88 39.96
export CORE_AREA = 4.80 6.66 22.08 33.30
export PLACE_DENSITY = 0.75
