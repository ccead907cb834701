# Fill before the detailed router, so that its DRC covers the filler cells as well.
filler_placement $::env(FILL_CELLS)
check_placement
