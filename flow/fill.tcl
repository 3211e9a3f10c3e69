# Filler ahead of detailed routing, so the router's violation count covers it
filler_placement $::env(FILL_CELLS)
check_placement
