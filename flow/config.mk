# cal_sar on ihp-sg13g2

FLOW_FOLDER := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = cal_sar
export DESIGN_NICKNAME = cal_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_FOLDER)/../rtl/cal_sar.sv
export SDC_FILE = $(FLOW_FOLDER)/cal_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.5

# Pins on the top and bottom edges only
# The ring's via stacks down to each Metal1 rail sit under the left and right edges, and a Metal3 pin beside one
# held the router for 18 iterations.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_FOLDER)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_FOLDER)/fastroute.tcl

# Fill cells only, because the kit's decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 7
