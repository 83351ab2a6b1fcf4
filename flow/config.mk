export DESIGN_NAME = trim_ctrl
export PLATFORM    = ihp-sg13g2

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/trim_ctrl.sv
export SDC_FILE      = $(PROJECT_DIR)/flow/trim_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# repair and report at both ends of the kit's corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# the sg13g2 Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' own grid, so routing converges sooner
export MAKE_TRACKS = $(PROJECT_DIR)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
