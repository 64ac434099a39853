FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = kholdo_test_register
export PLATFORM    = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_DIR)/../rtl/kholdo_test_register.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# FLOORPLAN
# The core is the least that the power grid takes: pdngen wants 53.6 um for its TopMetal straps
# (PDN-0185), here 112 sites by 15 rows. The margin holds the power ring.
export DIE_AREA  = 0 0 89.28 94.5
export CORE_AREA = 17.76 18.9 71.52 75.6
export PLACE_DENSITY = 0.5

# ROUTING
# The platform's tracks miss the cells' grid, so Metal1 to Metal5 get the cells' pitches
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock buffers too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells break rule M1.b next to routed wires, so fill with filler cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES ?= 2
export OR_SEED = 1
