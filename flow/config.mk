FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export PLATFORM        = ihp-sg13g2
export DESIGN_NAME     = asscyc10_ctrl
export DESIGN_NICKNAME = asscyc10_ctrl

# the netlist that the co-simulation and the power estimate use
export SYNTH_NETLIST_FILES = $(FLOW_DIR)../build/synth/asscyc10_ctrl.v
export VERILOG_FILES       = $(SYNTH_NETLIST_FILES)
export SDC_FILE            = $(FLOW_DIR)asscyc10_ctrl.sdc

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)make_tracks.tcl

# repair at both corners, with margin for the derate that the figures are timed with
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.2

# Liberty's fanout limit of 8 binds the clock tree as well. The tree's wide-spacing rule kept
# the clock pin's route in conflict with a supply via stack for most of the detailed routing
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -apply_ndr none

# routing
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
