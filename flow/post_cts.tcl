# After the clock tree (SKIP_CTS_REPAIR_TIMING = 1): time with the built tree, read the
# SDC again, repair setup and hold at the slow and fast corners, and legalise.
set ::clock_tree_built 1
read_sdc $::env(DECIMATOR_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
