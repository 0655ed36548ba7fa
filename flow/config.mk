# hushspur_ctrl through the stock OpenROAD flow on ihp-sg13g2
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export HUSHSPUR_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = hushspur_ctrl
export DESIGN_NICKNAME = hushspur_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(HUSHSPUR_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc
export SDC_FILE = $(FLOW_DIR)/hushspur_ctrl.sdc

# The post-CTS hook reads the SDC again to time the built tree, and the flow
# has cleared SDC_FILE by then, so the hook takes it under a name of its own.
export HUSHSPUR_SDC = $(SDC_FILE)

# slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan from the cell count
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair on the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells break rule M1.b of the kit's DRC deck, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# per-corner slack reports after the final extraction
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_reports.tcl

export OR_SEED = 17
