# Sequencer flow settings

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

export SEQUENCER_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export SEQUENCER_ROOT := $(abspath $(SEQUENCER_FLOW_DIR)/../..)

# Sources
export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(SEQUENCER_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6

# Clock tree
# The stock repair after the tree is skipped and run again from post_cts.tcl,
# once the SDC has been read with propagated clocks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_FLOW_DIR)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)

# Routing
export MAKE_TRACKS = $(SEQUENCER_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_FLOW_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
