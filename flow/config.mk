# tonslope sequencer, ORFS design configuration

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = tonslope_sequencer
export DESIGN_NICKNAME = tonslope_sequencer
export PLATFORM = ihp-sg13g2

# sources
export VERILOG_FILES = $(ROOT_DIR)/rtl/tonslope_sequencer.sv
export SDC_FILE = $(FLOW_DIR)tonslope_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# Map for area and give ABC the period outright, since the platform's guess
# reads it from the SDC by a pattern that this SDC does not use.
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# Time both ends of the kit's Liberty, because the stock flow repairs only
# the corner it is given.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Leave the detailed router room: a quarter of the core in cells, spread
# out with two sites beside each, so that it routes clean in two passes
# (four at 40 % and 0.60, and still four at 25 % and 0.45).
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.30
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2
export MAKE_TRACKS = $(FLOW_DIR)tracks.tcl

# Repair hold past zero, to leave room for the 5 % derate of the sign-off timing.
export HOLD_SLACK_MARGIN = 0.25

# Keep clock-tree leaves and the root inside the kit's fanout limit of 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)fill.tcl

# Leave out the decap cells, whose supply Metal1 reaches into the middle of the row.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
