# ORFS design configuration of smash_dout on ihp-sg13g2
FLOW_DIR := $(dir $(DESIGN_CONFIG))

export DESIGN_NAME = smash_dout
export DESIGN_NICKNAME = smash_dout
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)../smash_dout.sv
export SDC_FILE = $(FLOW_DIR)smash_dout.sdc
export SYNTH_HDL_FRONTEND = slang

# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.25
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 25

# Pins on the top and bottom edges only, because the power ring's via stacks fill the sides
# and a clock pin beside them took the detailed router 21 iterations to clear.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' own grid, because the platform's miss it.
export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
