# Routed SAR controller timing

# Load one corner
foreach name {LIBERTY ODB SPEF SDC CORNER} {
    if {![info exists ::env(REPORT_$name)]} {
        puts stderr "error: REPORT_$name is not set"
        exit 2
    }
}
read_liberty $::env(REPORT_LIBERTY)
read_db $::env(REPORT_ODB)
read_spef $::env(REPORT_SPEF)
read_sdc $::env(REPORT_SDC)
set_propagated_clock [all_clocks]

# Check the constraints
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3

# Print the worst slacks
# The wrapper parses this line, and an unconstrained design would print
# a huge slack here, so it also counts the timed endpoints.
set endpoints [llength [sta::endpoints]]
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
puts [format "corner %s endpoints %d setup %.4f hold %.4f" \
    $::env(REPORT_CORNER) $endpoints [sta::time_sta_ui $setup] [sta::time_sta_ui $hold]]
exit 0
