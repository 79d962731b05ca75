# ---------------------------------------------------------------------------
# config.mk  Sequencer configuration for the stock ORFS flow
# ---------------------------------------------------------------------------

SEQUENCER_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

export DESIGN_NAME        = sequencer
export DESIGN_NICKNAME    = sequencer
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQUENCER_ROOT)/flow/constraint.sdc

# The CTS stage unsets SDC_FILE, so the post-CTS hook reads this copy.
export SEQUENCER_SDC      = $(SDC_FILE)

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------

export CORE_UTILIZATION   = 50
export PLACE_DENSITY      = 0.70
export MAKE_TRACKS        = $(SEQUENCER_ROOT)/flow/tracks.tcl

# ---------------------------------------------------------------------------
# Clock tree
# ---------------------------------------------------------------------------

# The Liberty fanout limit of 8 holds on the clock tree too. With buffers
# 100 um apart the tree of 16 leaves had none between its root and the
# leaves, so the root drove all 16.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 50

# Port budgets follow the built tree, so timing is repaired in the post-CTS
# hook once the SDC has been read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(SEQUENCER_ROOT)/flow/post_cts.tcl

# ---------------------------------------------------------------------------
# Routing and fill
# ---------------------------------------------------------------------------

export FASTROUTE_TCL      = $(SEQUENCER_ROOT)/flow/fastroute.tcl

# Decap cells placed after detailed routing are not clean on this kit.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
