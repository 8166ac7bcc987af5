# =============================================================================
# config.mk                    ORFS design configuration of the logic
# =============================================================================

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

export DESIGN_NAME        = $(FLOW_TOP)
export DESIGN_NICKNAME    = $(FLOW_TOP)
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_SOURCES)
export SDC_FILE           = $(FLOW_DIR)/$(FLOW_TOP).sdc
export FLOW_SDC           = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

# Timing repair sees both Liberty corners of the platform, slow 1.08 V 125 C
# and fast 1.32 V -40 C, instead of the typical one alone.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------

export CORE_UTILIZATION   = 45
export PLACE_DENSITY      = 0.65
export TNS_END_PERCENT    = 100
export SKIP_LAST_GASP     = 1

# Routability-driven placement only cost time at this utilization.
export GPL_ROUTABILITY_DRIVEN = 0

# -----------------------------------------------------------------------------
# Clock tree
# -----------------------------------------------------------------------------

# The Liberty fanout limit of 8 holds on clock nets too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(FLOW_DIR)/post_cts.tcl

# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------

# Tracks on the cells' own grid cut routing time to about a third of the
# platform's.
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl
