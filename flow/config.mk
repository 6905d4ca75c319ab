FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# DESIGN
export DESIGN_NAME = encoder
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_DIR)/rtl/encoder.sv
export SDC_FILE = $(FLOW_DIR)/encoder.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# REPAIR
# The flow times without the sign-off derate, so it repairs to margins that cover 5 % of a path.
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# FLOORPLAN
# The stock grid needs a core about 54 um wide for its TopMetal straps, so the utilization is low.
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# Pins go on the top and bottom edges only. On the sides, a Metal3 pin met the via stacks from the
# followpins up to the ring, and the router spent 90 s of CPU on the two spacing errors.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# CLOCK TREE
# Liberty limits fanout to 8, and the tree is held to it too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# filler cells only, with no decaps, as the sign-off tool's notes for this kit advise
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
