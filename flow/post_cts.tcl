# ============================================================================
# post_cts.tcl   timing repair against the built clock tree
# ============================================================================

# Port budgets are taken again from the tree's mean latency.
set ::clock_tree_built 1
read_sdc $::env(RX_LOGIC_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
