# ==============================================================================
# config.mk  ORFS settings of posy_search on ihp-sg13g2
# ==============================================================================

POSY_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
POSY_ROOT := $(patsubst %/,%,$(dir $(POSY_FLOW)))

export DESIGN_NAME            = posy_search
export DESIGN_NICKNAME        = posy_search
export PLATFORM               = ihp-sg13g2

export VERILOG_FILES          = $(POSY_ROOT)/rtl/posy_search.sv
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(POSY_FLOW)/posy_search.sdc

# the flow unsets SDC_FILE before the clock tree, where post_cts.tcl reads it
export POSY_SDC               = $(POSY_FLOW)/posy_search.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN      = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION       = 40
export PLACE_DENSITY          = 0.65
export MAKE_TRACKS            = $(POSY_FLOW)/make_tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# The Liberty fanout limit of 8 binds the tree too. Timing is repaired in
# post_cts.tcl instead of the stock step, because the port delays can only be
# set against the tree's mean arrival once the tree is built.

export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(POSY_FLOW)/post_cts.tcl

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------

export FASTROUTE_TCL          = $(POSY_FLOW)/fastroute.tcl

# one thread and a fixed seed, so that the result does not change with the
# machine's core count
export NUM_CORES              = 1
export OR_SEED                = 1

# decap cells break rule M1.b
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
