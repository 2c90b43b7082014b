# Controller on the stock ihp-sg13g2 flow
export DESIGN_NAME = controller
export DESIGN_NICKNAME = controller
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/controller.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/controller/constraint.sdc

# two threads, to share the machine
export NUM_CORES = 2

# floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# repair both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# route on the cells' grid
# The platform's tracks miss the cell pins, so Metal1 to Metal5 take pitches of
# 0.48 um in x and 0.42 um in y.
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/controller/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/controller/fastroute.tcl

# fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
