# andeye logic in the stock flow
ANDEYE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# design
export DESIGN_NAME = andeye_logic
export DESIGN_NICKNAME = andeye
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(sort $(wildcard $(ANDEYE_ROOT)/logic/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ANDEYE_ROOT)/flow/constraint.sdc

# The SDC path under a name of our own, because ORFS unsets SDC_FILE before CTS.
export ANDEYE_SDC = $(SDC_FILE)

# corners, with synthesis mapped at the slow one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.45

# a site of room each side of every cell for Metal2 pin access
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The platform's tracks miss the cells' grid, so the run makes its own.
export MAKE_TRACKS = $(WORK_HOME)/make_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/fastroute.tcl

# clock tree within the fan-out limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree, once the port delays follow its mean arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WORK_HOME)/post_cts.tcl

# fillers before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(WORK_HOME)/pre_route.tcl

# antenna repair after detailed routing by the run's own step, which moves the fillers aside
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL = $(WORK_HOME)/post_route.tcl
