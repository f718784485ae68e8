# =============================================================================
# config.mk - stock flow settings for the column sequencer
# =============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------
export DESIGN_NAME        = colseq
export DESIGN_NICKNAME    = colseq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(ROOT_DIR)/rtl/colseq.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60

# The platform's tracks miss the cells' grid, which slows routing.
export MAKE_TRACKS        = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# ---------------------------------------------------------------------------
# Timing corners and repair
# ---------------------------------------------------------------------------
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1

# Ports are budgeted from the built tree, so the SDC is read again after
# CTS and timing is repaired there. The flow unsets SDC_FILE by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(FLOW_DIR)/post_cts.tcl
export COLSEQ_SDC         = $(FLOW_DIR)/constraint.sdc

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 20

# ---------------------------------------------------------------------------
# Fill
# ---------------------------------------------------------------------------
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
