# Fill cells go in before detailed routing, so the router sees them and its
# DRC count covers them. The stock step after routing then finds no gaps.
filler_placement $::env(FILL_CELLS)
check_placement
