# ==============================================================================
# fill.tcl: filler cells ahead of detailed routing
# ==============================================================================

# The stock flow places fillers after detailed routing. Placed here, their
# shapes are in the router's view.
filler_placement $::env(FILL_CELLS)
check_placement
