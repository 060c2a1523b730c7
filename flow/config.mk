# trim_search on sky130hd

FLOW_CONFIG_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_CONFIG_DIR)/..)
SKY130HD_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/trim_search.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/trim_search.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# The controller sits on the SoC's unregulated rail of 1.5 V to 1.95 V from -40 C to 105 C. The kit's slow library
# nearest under that rail, 1.44 V at -40 C, bounds its slowest point, and the fast one sits at the 1.95 V end at
# -40 C, where the kit's cells are fastest.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

# Fixed seed for the placer and router
export OR_SEED = 1

# Slack at each corner, after the final extraction
export POST_FINAL_REPORT_TCL = $(FLOW_CONFIG_DIR)/corner_slack.tcl
