# ════════════════════════════════════════════════════════════════════════════
#  sta.tcl                routed timing of txc_ctrl at one corner
# ════════════════════════════════════════════════════════════════════════════

set report $::env(TXC_TIMING_REPORT)

foreach library $::env(TXC_LIB_FILES) {
  read_liberty $library
}
read_db $::env(TXC_RESULTS_DIR)/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(TXC_SDC_FILE)
read_spef $::env(TXC_RESULTS_DIR)/6_final.spef

# The SDC sets the same derates; they are set here again so that the
# figures never depend on it.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ── Summary ───────────────────────────────────────────────────────────────

set channel [open $report w]
puts $channel "corner $::env(TXC_CORNER)"
close $channel

sta::redirect_file_append_begin $report
report_units
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2

# ── Paths ─────────────────────────────────────────────────────────────────

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 2
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 2
report_check_types -max_slew -max_capacitance -violators
sta::redirect_file_end
