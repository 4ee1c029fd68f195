# Filler cells (FILL_CELLS: no decaps) before detailed routing, so that the router checks its wires
# against them; fillcell.tcl then finds the rows full.
filler_placement $::env(FILL_CELLS)
check_placement -verbose
