# Calibration logic on the stock flow, ihp-sg13g2
KHAFIL_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KHAFIL_ROOT := $(abspath $(KHAFIL_FLOW_DIR)/../..)

export DESIGN_NAME = khafil_cal_ctrl
export PLATFORM = ihp-sg13g2

# Sources
export VERILOG_FILES = $(KHAFIL_ROOT)/rtl/khafil_cal_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KHAFIL_FLOW_DIR)/constraint.sdc

# The flow repairs every corner listed here, not only the one that it synthesises for.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Hold is repaired to 100 ps, since the flow's two corners in one session time a little
# differently from the report's one corner at a time.
export HOLD_SLACK_MARGIN = 0.1

# Floorplan. Every pin on the top edge, which faces the top level's wiring channel.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:* -exclude bottom:*
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(KHAFIL_FLOW_DIR)/make_tracks.tcl

# Liberty's fanout limit of 8 holds for the clock tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Route
export FASTROUTE_TCL = $(KHAFIL_FLOW_DIR)/fastroute.tcl

# Decap cells placed as fillers after detailed routing are not clean, so only plain fillers go in.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
