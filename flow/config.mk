# sar_ctrl through the kit's stock OpenROAD flow (ORFS at $(FLOW_HOME), platform ihp-sg13g2); read by
# flow/flow.sh, which sets FLOW_DIR to this folder and RTL_DIR to the project's rtl/.
export DESIGN_NAME = sar_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(RTL_DIR)/sar_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# about 60 cells: a small core, placed loosely, so that routing closes in one pass
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# the flow repairs both corners, not one (CORNERS with each corner's Liberty), and keeps 0.1 ns of hold margin
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# the Liberty's fanout limit of 8 binds the clock tree too: leaves of 8 sinks at most, buffers every 100 um
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5) and less
# global-routing adjustment than the platform's
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill without the decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
