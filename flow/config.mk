export DESIGN_NAME = sar_cal
export PLATFORM = ihp-sg13g2

SAR_FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(SAR_FLOW_DIR)/../rtl/sar_cal.sv) $(abspath $(SAR_FLOW_DIR)/../rtl/tracker.sv)
export SDC_FILE = $(SAR_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(SAR_FLOW_DIR)/make_tracks.tcl

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# The Liberty fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired in POST_CTS_TCL, once the SDC has been read again with the tree built.
# SDC_FILE is erased before that stage, so the script gets the path under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SAR_FLOW_DIR)/post_cts.tcl
export SAR_SDC_FILE = $(SDC_FILE)

# ROUTING
export FASTROUTE_TCL = $(SAR_FLOW_DIR)/fastroute.tcl
export OR_SEED = 7

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
