# ==============================================================================
# fill.tcl  Filler cells ahead of detailed routing
# ==============================================================================

# Fillers are placed before detailed routing, where they route clean, and the
# stock filler step after routing then finds no gap.
filler_placement $::env(FILL_CELLS)
check_placement
