# Filler cells (FILL_CELLS, no decaps) placed ahead of detailed routing, so that the router sees them
filler_placement $::env(FILL_CELLS)
check_placement
