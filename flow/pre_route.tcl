# Fill before detailed routing, so that the router's final DRC count covers the fill.
filler_placement $::env(FILL_CELLS)
check_placement
