FLOW_DESIGN_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT    := $(realpath $(FLOW_DESIGN_DIR)/../..)
STD_CELL_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = puf_seq
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/puf_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DESIGN_DIR)/constraint.sdc

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(STD_CELL_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(STD_CELL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# REPAIR
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# RUN TIME
export NUM_CORES          = 2
export SKIP_LAST_GASP     = 1

# OWN REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DESIGN_DIR)/corner_slack.tcl
