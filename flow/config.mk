# bagel_sar on the stock sg13g2_stdcell flow
export DESIGN_NAME = bagel_sar
export PLATFORM    = ihp-sg13g2

export BAGEL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(abspath $(BAGEL_FLOW)/../rtl/bagel_sar.sv)
export SDC_FILE      = $(BAGEL_FLOW)/bagel_sar.sdc

# corners
# The stock flow repairs one corner unless both are named. The kit's slow view is 1.08 V at
# 125 C and its fast view 1.32 V at -40 C, which bracket the specification's -20 to 85 C.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(BAGEL_FLOW)/make_tracks.tcl

# clock tree
# The kit's Liberty allows a fanout of 8, which binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(BAGEL_FLOW)/fastroute.tcl
export DETAILED_ROUTE_END_ITERATION = 30
# The kit's decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(BAGEL_FLOW)/place_fillers.tcl

# reports
export POST_FINAL_REPORT_TCL = $(BAGEL_FLOW)/report_corners.tcl
