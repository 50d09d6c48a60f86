set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

# Estimate again after the SDC, because loads set after the parasitics are otherwise timed wrongly.
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
