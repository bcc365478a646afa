# fillers ahead of detailed routing

# Fill the rows before the router runs, so that its DRC markers cover the
# fillers too. The stock fill step then finds no gap.
filler_placement $::env(FILL_CELLS)
check_placement
