export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = ihp-sg13g2

export FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
export VERILOG_FILES = $(FLOW_DIR)../rtl/sar_logic.sv
export SDC_FILE = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan and placement
# The outer ring's via stacks at the row ends reach within 1 um of the die
# edge at the stock margin of 17.5 um, where a Metal3 pin on the left or right
# edge breaks their spacing.
export CORE_MARGIN = 20
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# clock tree within the cells' fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, lighter layer adjustment
export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# decap cells as fill break the detailed router's checks
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
