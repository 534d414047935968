# Fillers go in before detailed routing so that the router's own check covers them.
filler_placement $::env(FILL_CELLS)
check_placement
