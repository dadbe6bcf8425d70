# Fillers before detailed routing
# Fillers placed ahead of the detailed router are routed round and come out clean on this kit.
filler_placement $::env(FILL_CELLS)
check_placement
