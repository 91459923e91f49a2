# =====================================================================
# config.mk              Stock flow settings for dhavo_seq
# =====================================================================

export DESIGN_NAME             = dhavo_seq
export PLATFORM                = ihp-sg13g2

export VERILOG_FILES           = $(DESIGN_DIR)/../rtl/dhavo_seq.sv
export SYNTH_HDL_FRONTEND      = slang
export SDC_FILE                = $(DESIGN_DIR)/constraint.sdc

# ---------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------
export CORNERS                 = slow fast
export SLOW_LIB_FILES          = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES          = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN       = 0.1

# ---------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------
# The stock power grid needs about 54 um of core width for its TopMetal
# straps (PDN-0185), far more than the cells need, so it sets the die.
export DIE_AREA                = 0 0 100 100
export CORE_AREA               = 17.5 17.5 82.5 82.5
export PLACE_DENSITY           = 0.60

# ---------------------------------------------------------------------
# Clock tree
# ---------------------------------------------------------------------
# Timing is repaired after the tree in post_cts.tcl, once the SDC has
# been read again with budgets from the built tree. The flow has unset
# SDC_FILE by then, so the path goes under a name of its own.
export CTS_CLUSTER_SIZE        = 8
export CTS_BUF_DISTANCE        = 100
export SKIP_CTS_REPAIR_TIMING  = 1
export POST_CTS_TCL            = $(DESIGN_DIR)/post_cts.tcl
export SEQ_SDC_FILE            = $(DESIGN_DIR)/constraint.sdc

# ---------------------------------------------------------------------
# Route
# ---------------------------------------------------------------------
export MAKE_TRACKS             = $(DESIGN_DIR)/tracks.tcl

# Fill is placed after detailed routing. The decap cells carry Metal1
# inside the row, where routed wires may already run, so only the plain
# fillers are used.
export FILL_CELLS              = sg13g2_fill_1 sg13g2_fill_2
