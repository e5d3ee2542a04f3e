export DESIGN_NAME     = sorqclk_logic
export DESIGN_NICKNAME = sorqclk_logic
export PLATFORM        = ihp-sg13g2

export FLOW_ROOT     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES  = $(sort $(wildcard $(FLOW_ROOT)/../rtl/*.sv))
export SDC_FILE       = $(FLOW_ROOT)/constraints.sdc
export SORQCLK_SDC    = $(SDC_FILE)

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Repair and report at both Liberty corners, as sign-off times them.
export CORNERS        = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# About 45 % of the core is cells (43 % with the RATE and CODES registers), so the router finds room
# at the crowded Metal2 pin access.
# The stock power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA  = 0 0 300 300
export CORE_AREA = 20 20 280 280
export PLACE_DENSITY = 0.5

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The tree's own repair is replaced by one on budgets from the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_ROOT)/post_cts.tcl

# ROUTING
# Tracks on the cells' grid and a lighter layer adjustment route in a third of the time.
export MAKE_TRACKS   = $(FLOW_ROOT)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_ROOT)/fastroute.tcl

# Decap cells break rule M1.b, so fill with filler cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1

export OR_SEED = 1
