# Before detailed routing (PRE_DETAIL_ROUTE_TCL): place the plain fillers now, so that the router
# sees them and routes clean around them; the flow's own fill step after routing then finds no gap.
filler_placement $::env(FILL_CELLS)
check_placement
