# Decimator timing at the slow and fast corners
set results $env(FLOW_RESULTS)
set report [open $env(FLOW_TIMING_REPORT) w]

# routed design, both corners and the extracted parasitics
read_db [file join $results 6_final.odb]
define_corners slow fast
read_liberty -corner slow $env(SLOW_LIB_FILES)
read_liberty -corner fast $env(FAST_LIB_FILES)
read_sdc $env(FLOW_SDC)
read_spef [file join $results 6_final.spef]
set_propagated_clock [all_clocks]

# worst slack of each check
foreach corner {slow fast} {
    foreach {check side} {setup max hold min} {
        set slack [worst_slack -corner $corner -$side]
        puts $report "slack $corner $check [format %.4f $slack]"
        puts "worst $check slack at the $corner corner: [format %.4f $slack] ns"
    }
}
close $report

# worst paths for the log
report_checks -path_delay max -corner slow -format full_clock_expanded
report_checks -path_delay min -corner fast -format full_clock_expanded
