# Sequencer through the kit's stock ORFS flow, sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT     := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = sar_sequencer
export DESIGN_NICKNAME = sar_sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(ROOT)/rtl/sar_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1
export SDC_FILE           = $(FLOW_DIR)/sar_sequencer.sdc

# SDC_FILE is unset after the tree, so the repair step reads it under its own name
export SEQUENCER_SDC = $(FLOW_DIR)/sar_sequencer.sdc

# Both corners repaired in one session
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Spread out, so that detailed routing converges in fewer passes
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.45

# Timing repair after the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
