# ════════════════════════════════════════════════════════════════════════════
#  post_cts.tcl           timing repair once the clock tree is built
# ════════════════════════════════════════════════════════════════════════════

set ::clock_tree_built 1
read_sdc $::env(TXC_SDC_FILE)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
