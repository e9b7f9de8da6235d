# Fillers before detailed routing
filler_placement $::env(FILLER_CELLS)
check_placement
