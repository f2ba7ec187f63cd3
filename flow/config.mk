# gyrex_control through the stock OpenROAD flow for ihp-sg13g2
# FLOW_ROOT is the project's root, set by flow/bench.py.

export DESIGN_NAME = gyrex_control
export DESIGN_NICKNAME = gyrex_control
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(FLOW_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_ROOT)/flow/gyrex_control.sdc
# the flow unsets SDC_FILE before the post-tree hook, which sources this copy of the name
export GYREX_SDC = $(SDC_FILE)

# slow and fast Liberty, repaired together
export CORNERS = slow fast

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The tree's latency is in place before repair, so the SDC is read again after it.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# The platform's tracks miss the cells' grid.
export MAKE_TRACKS = $(FLOW_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_ROOT)/flow/fastroute.tcl

# fillers only, since decaps placed before detailed routing are not clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
