set ::clock_tree_built 1

# The flow has dropped SDC_FILE by this step, so the SDC comes under the design's own variable.
source $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]

repair_timing_helper
detailed_placement
