# ORFS design configuration of the logic

export DESIGN_NAME     = makfrac_logic
export DESIGN_NICKNAME = makfrac_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(MAKFRAC_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(MAKFRAC_ROOT)/flow/makfrac_logic.sdc

# The SDC again after the tree, under a name that survives to POST_CTS_TCL
export MAKFRAC_SDC = $(SDC_FILE)

# Timing corners for repair and reports
export CORNERS = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS   = $(MAKFRAC_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(MAKFRAC_ROOT)/flow/fastroute.tcl

# Clock tree within Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE     = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE     = 100

# Placement repair with room on every net for an antenna diode
export PRE_RESIZE_TCL = $(MAKFRAC_ROOT)/flow/resize.tcl

# Repair after the tree with port budgets measured on it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(MAKFRAC_ROOT)/flow/post_cts.tcl

# Fill cells without decaps, placed after routing
# Fill placed ahead of detailed routing left the antenna repair no room for
# its diodes.
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1

# Timing and violation counts of each corner after the final extraction
export POST_FINAL_REPORT_TCL = $(MAKFRAC_ROOT)/flow/corners.tcl

# A fixed limit on detailed routing passes
export DETAILED_ROUTE_END_ITERATION = 64
