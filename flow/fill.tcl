# kirtrim_reg fill before detailed routing

# Fill the rows before detailed routing, so that the router sees the fillers' rails. The
# fill step after routing then finds no gap left.
filler_placement $::env(FILL_CELLS)
check_placement
