# The fillers are placed ahead of detailed routing, so that the router sees
# them. The flow's own fill step after routing then finds no gap left.
filler_placement $::env(FILL_CELLS)
check_placement
