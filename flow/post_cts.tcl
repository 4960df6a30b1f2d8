# Repair after the clock tree
# ORFS has unset SDC_FILE by this step, so the constraints come in under a name of our own.

set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
repair_timing_helper
detailed_placement
