# ==============================================================================
# config.mk: nw_seq design settings for the stock flow
# ==============================================================================

export DESIGN_NAME     = nw_seq
export DESIGN_NICKNAME = nw_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(NW_ROOT)/rtl/nw_seq.sv
export SDC_FILE           = $(NW_ROOT)/flow/nw_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------ corners

# Repair and report at both library corners in one session.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------ floorplan

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# The platform's tracks miss the cell grid; these follow it and route faster.
export MAKE_TRACKS   = $(NW_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(NW_ROOT)/flow/fastroute.tcl

# ------------------------------------------------------------------ clock tree

# The library's fanout limit of 8 binds the tree's leaves and root too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The SDC's port delays count from the built tree, so it is read again after
# the tree and timing is repaired there instead of in the stock step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(NW_ROOT)/flow/post_cts.tcl
export NW_SDC                 = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.1

# ------------------------------------------------------------------ route

# Decap cells are left out of the fill; fillers go in before detailed routing.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(NW_ROOT)/flow/fill.tcl

# ------------------------------------------------------------------ reports

export POST_FINAL_REPORT_TCL = $(NW_ROOT)/flow/corner_slack.tcl
