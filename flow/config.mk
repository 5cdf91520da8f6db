# Correlator on the stock flow

export DESIGN_NAME = correlator
export PLATFORM = ihp-sg13g2

# Paths from this file, so that the flow can run in any work folder
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export VERILOG_FILES = $(PROJECT_DIR)/rtl/correlator.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Small die at low utilisation
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.5

# Time both library corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Fit the clock tree to the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree with the SDC read again
# The SDC switches to a propagated clock once clock_tree_built is set, and the flow
# has unset SDC_FILE by then, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export CORRELATOR_SDC = $(SDC_FILE)

# Tracks on the cells' grid and lighter global routing
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
