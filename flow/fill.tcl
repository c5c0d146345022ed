# Filler cells ahead of detailed routing

# Fill the rows before detailed routing so that the router works around the fillers' shapes.
# The stock fill step after routing then finds no free site.
filler_placement $::env(FILL_CELLS)
check_placement
