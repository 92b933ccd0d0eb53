# ----------------------------------------------------------------------------
# post_cts.tcl    Timing repair against the built clock tree
# ----------------------------------------------------------------------------

# SDC_FILE is no longer set here, so the constraints come in under their
# own name. Port delays then count from the tree's mean arrival.
set ::clock_tree_built 1
source $::env(ALSIB_SDC_FILE)

source $::env(ALSIB_PADDING_TCL)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
