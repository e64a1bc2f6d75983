# ------------------------------------------------------------------------------
# fill.tcl    filler cells ahead of detailed routing
# ------------------------------------------------------------------------------

# Fillers are placed here rather than after routing, so the router sees
# them and the rows come out clean. The stock fill step then finds no gaps.
filler_placement $::env(FILL_CELLS)
check_placement
