# ---------------------------------------------------------------------------
# post_cts.tcl  Port budgets on the built tree, then repair
# ---------------------------------------------------------------------------

set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# The SDC's loads count only once parasitics are estimated again.
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
