# OpenSTA on the flow's routed result at one corner: the Liberty of that corner alone, the project's
# SDC (with its 5% derate), the extracted SPEF and the built clock tree. Writes to $STA_REPORT what
# check_setup finds (unconstrained endpoints, unclocked registers, loops...), the worst setup and
# hold slack in ns, and the worst path of each.
read_db $::env(STA_ODB)
read_liberty $::env(STA_LIB)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]

sta::redirect_string_begin
check_setup -verbose
set problems [string trim [sta::redirect_string_end]]

set report [open $::env(STA_REPORT) w]
puts $report "liberty: $::env(STA_LIB)"
puts $report "check_setup lines: [expr {$problems eq "" ? 0 : [llength [split $problems "\n"]]}]"
if { $problems ne "" } {
    puts $report $problems
}
puts $report "time unit: [sta::unit_scale_abbreviation time][sta::unit_suffix time]"
puts $report "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts $report "hold_slack_ns = [format %.4f [worst_slack -min]]"
close $report
report_checks -path_delay max -format full_clock_expanded -digits 4 >> $::env(STA_REPORT)
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $::env(STA_REPORT)
