export DESIGN_NAME = dco_search
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/dco_search.sv
export SDC_FILE = $(DESIGN_DIR)/dco_search.sdc

# FLOORPLAN
# The core is wide enough for the TopMetal straps of the stock power grid, at
# 25% utilization. Its origin sits on the 0.48 um site and 0.42 um track grid,
# so the tracks of flow/tracks.tcl meet the cells' pins.
export DIE_AREA = 0 0 99.84 98.28
export CORE_AREA = 19.2 18.9 80.64 79.38
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty limits every net to a fanout of 8, clock nets included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export DCO_SEARCH_SDC = $(SDC_FILE)

# ROUTING
# Fill is placed before detailed routing, without decaps, by
# flow/fill.tcl. The stock step after routing is left with nothing to do.
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl
export FILL_CELLS =
export DCO_SEARCH_FILL = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(DESIGN_DIR)/fill.tcl
