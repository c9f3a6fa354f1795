# The SDC is read again once the tree is built, so that repair sees propagated clocks.
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
estimate_parasitics -placement

# REPAIR AT BOTH CORNERS
repair_timing_helper

# LEGALISATION
set_placement_padding -global \
  -left $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) \
  -right $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)
detailed_placement
check_placement -verbose
