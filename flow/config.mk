# trim_search on sky130hd through the stock OpenROAD-flow-scripts flow

FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FLOW_SOURCE)/../rtl/trim_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SOURCE)/constraint.sdc

# Repair against both ends of the range
# These views lie outside 1.7 to 1.9 V and 0 to 70 C. At 1.6 V the cold one is the slower.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The sign-off timing adds a 5% derate that the flow does not see, so repair with margin.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan for about 100 cells
# The core must still hold one met4 and one met5 strap of the stock grid.
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.55
