# nz_seq through the stock OpenROAD flow on sg13g2_stdcell
here := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = nz_seq
export DESIGN_NICKNAME = nz_seq
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(here)../rtl/nz_seq.sv
export SDC_FILE = $(here)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(here)tracks.tcl
export FASTROUTE_TCL = $(here)fastroute.tcl

# Repair at both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Clock tree
# The kit's Liberty limits every net to a fanout of 8, clock nets included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fillers
# They are placed before detailed routing, so the router sees them, and the
# kit's decap cells are left out.
export FILL_CELLS =
export FILLER_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
export PRE_DETAIL_ROUTE_TCL = $(here)fillers.tcl
