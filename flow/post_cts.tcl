# TIMING REPAIR WITH THE TREE BUILT
# Port delays count from the mean clock arrival at the registers, which is
# known only now, so the SDC is read again before timing is repaired.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
