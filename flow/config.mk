# ---------------------------------------------------------------------------
# config.mk    soar_cal in the stock flow, ihp-sg13g2
# ---------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(realpath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME   = soar_cal
export PLATFORM      = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)/../rtl/soar_cal.sv
export SDC_FILE      = $(FLOW_DIR)/soar_cal.sdc

# The SDC sets its period from a variable, which the platform's own reading
# of the SDC misses.
export ABC_CLOCK_PERIOD_IN_PS = 4000

# ---------------------------------------------------------------------------
# Synthesis
# ---------------------------------------------------------------------------
export SYNTH_ARGS    = -noabc

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# Every edge sits on the 0.48 by 0.42 track grid. The core is wider than the
# 100 um that the power ring needs, for about 50 % utilisation.
export DIE_AREA      = 0 0 161.28 161.28
export CORE_AREA     = 20.16 20.16 141.12 141.12
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export PLACE_DENSITY = 0.60

# ---------------------------------------------------------------------------
# Clock tree and repair
# ---------------------------------------------------------------------------
# The kit's fanout limit of 8 holds on clock nets too. The tree's levels are
# only about 18 um apart on this die, so the buffer distance is set below
# that, or the root drives all sixteen leaf buffers.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 15
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT   = 100

# ---------------------------------------------------------------------------
# Routing and fill
# ---------------------------------------------------------------------------
# Decap cells break rule M1.b, so only fill cells are placed, and they go in
# ahead of detailed routing.
export FILL_CELLS           = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill_early.tcl

# detailed routing's seed, the flow's only one
export OR_SEED = 1
