export FLOW_PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

# SOURCES
export VERILOG_FILES = $(FLOW_PROJECT)/rtl/sequencer.sv
export SDC_FILE      = $(FLOW_PROJECT)/flow/sequencer.sdc
# The platform greps the period from the SDC's text, where it is a variable.
export ABC_CLOCK_PERIOD_IN_PS = 500000

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold is repaired to 0.1 ns to cover the step from the flow's estimate to the extracted parasitics.
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.6
export MAKE_TRACKS       = $(FLOW_PROJECT)/flow/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_PROJECT)/flow/fastroute.tcl
export OR_SEED       = 1

# Decap cells carry Metal1 across the row and are placed after detailed routing, where they
# can short the routed Metal1. Plain fill has only the rails.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
