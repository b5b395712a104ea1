# Slack of the routed sscg_ctrl at one corner, on its own extraction
read_liberty $::env(SSCG_LIB)
read_db $::env(SSCG_ODB)

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SSCG_RULES)
write_spef $::env(SSCG_SPEF)
read_spef $::env(SSCG_SPEF)

# constraints
set ::clock_tree_built 1
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_sdc $::env(SSCG_SDC)
set_propagated_clock [all_clocks]
# The SDC's output loads are timed only once the parasitics are read again.
read_spef $::env(SSCG_SPEF)

# paths for the log
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
check_setup -verbose

# A design with no constrained path reports an infinite slack, which is no pass.
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
foreach {name value} [list setup $setup hold $hold] {
    if {![string is double -strict $value] || abs($value) > 1e3} {
        puts "no constrained $name path at $::env(SSCG_CORNER) (worst slack $value)"
        exit 1
    }
}
puts "corner = $::env(SSCG_CORNER)"
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
