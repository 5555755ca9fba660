export DESIGN_NAME = rp_logic
export PLATFORM = ihp-sg13g2

FLOW_FILES := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_FILES := $(abspath $(FLOW_FILES)/../rtl)

export VERILOG_FILES = $(addprefix $(RTL_FILES)/, \
  rp_seq.sv rp_counter.sv rp_compare.sv rp_readout.sv rp_logic.sv)
export SDC_FILE = $(FLOW_FILES)/rp_logic.sdc
export PROJECT_SDC = $(SDC_FILE)

# synthesis targets the ring counters, not the 25 ns clk
export ABC_CLOCK_PERIOD_IN_PS = 2000

# four-high stacks are too slow at the slow corner for the 2 ns counters, so
# synthesis does without them
export DONT_USE_CELLS = sg13g2_nand4_1 sg13g2_nor4_1 sg13g2_nor4_2 \
  sg13g2_and4_1 sg13g2_and4_2 sg13g2_or4_1 sg13g2_or4_2

# both Liberty corners
export CORNERS = slow fast

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_FILES)/make_tracks.tcl

# a free site beside every cell eases pin access and more than halves the
# detailed routing time
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_FILES)/post_cts.tcl

# repair
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.02
export TNS_END_PERCENT = 100

# routing
export FASTROUTE_TCL = $(FLOW_FILES)/fastroute.tcl

# the fill goes in after routing, so it holds no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
