export DESIGN_NAME = hfs_counter
export PLATFORM = ihp-sg13g2

export COUNTER_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(abspath $(COUNTER_FLOW_DIR)/../rtl/hfs_counter.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(COUNTER_FLOW_DIR)/hfs_counter.sdc
export ABC_CLOCK_PERIOD_IN_PS = 2260

# The post-tree script reads the SDC again, and the flow unsets SDC_FILE by then.
export COUNTER_SDC_FILE = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(COUNTER_FLOW_DIR)/make_tracks.tcl

# clock tree
# Liberty limits every net to a fanout of 8, so the leaf clusters stay at 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(COUNTER_FLOW_DIR)/post_cts.tcl

# routing
export FASTROUTE_TCL = $(COUNTER_FLOW_DIR)/fastroute.tcl
# fill without the decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(COUNTER_FLOW_DIR)/pre_route.tcl
