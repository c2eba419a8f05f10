filler_placement $::env(DCO_SEARCH_FILL)
check_placement
