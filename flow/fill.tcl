# Decaps stay out of the fill, and fill placed ahead of detailed routing routes clean.
filler_placement $::env(FILL_CELLS)
check_placement
