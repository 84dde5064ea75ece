# bm_seq on sky130hd
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = bm_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(ROOT)/rtl/bm_seq.sv
export SDC_FILE = $(FLOW_DIR)/bm_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# CI runs other work beside the flow
export NUM_CORES = 2

# synthesis
# ORFS would take ABC's period from the SDC's text, where it is a Tcl variable in ns
export ABC_CLOCK_PERIOD_IN_PS = 1000000
export ABC_AREA = 1

# floorplan
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 64.6

# corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
# The sequencer holds its state down to the POR's fall (1.18 to 1.26 V) and the search runs
# near 1.48 V, so setup is taken at the kit's lowest slow corner.
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# repair after the tree, against port budgets that follow it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export BM_SEQ_SDC = $(SDC_FILE)

# wiring corners for the final timing, worst RC at slow and best at fast
RCX_DIR = $(PDK_ROOT)/sky130A/libs.tech/openlane
export BM_RC_SLOW = $(RCX_DIR)/rules.openrcx.sky130A.max.calibre
export BM_RC_FAST = $(RCX_DIR)/rules.openrcx.sky130A.min.calibre
