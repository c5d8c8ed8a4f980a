# trim_sar through the stock flow

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)..)
LIBRARY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Read the RTL with slang
export DESIGN_NAME = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_DIR)/rtl/trim_sar.sv
export SYNTH_HDL_FRONTEND = slang

# Constrain the ports and clock
# The flow unsets SDC_FILE before POST_CTS_TCL runs, so the path is passed again under its own name.
export SDC_FILE = $(FLOW_DIR)trim_sar.sdc
export TRIM_SAR_SDC = $(FLOW_DIR)trim_sar.sdc

# Time the ends of the supply and temperature range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBRARY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBRARY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Size the core
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# Repair timing after the clock tree
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl

# Fix the router's seed
export OR_SEED = 7

# Report each corner's slack
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corner_slack.tcl
