# Test sequencer on ihp-sg13g2

HMIX_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = hmix_seq
export PLATFORM    = ihp-sg13g2

# Read SystemVerilog with Yosys's built-in slang front end
export VERILOG_FILES      = $(abspath $(HMIX_FLOW)/../rtl/hmix_seq.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(HMIX_FLOW)/constraint.sdc

# Floorplan
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export MAKE_TRACKS = $(HMIX_FLOW)/tracks.tcl

# Repair and time both corners of the platform's lists
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# Clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree with the project's SDC read again, as the final timing reads it.
# SDC_FILE is unset in the CTS step, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(HMIX_FLOW)/post_cts.tcl
export HMIX_SDC_FILE          = $(SDC_FILE)

# Routing
export FASTROUTE_TCL = $(HMIX_FLOW)/fastroute.tcl

# Fill the rows before detailed routing, without decaps
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(HMIX_FLOW)/fill.tcl
