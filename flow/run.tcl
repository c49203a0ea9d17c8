# Decimator flow
set root [pwd]
set folder $env(SIGNOFF_DIR)
source [file join $root flow report.tcl]

proc fail {message} {
    puts stderr $message
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} {
        fail "missing report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Ask the flow for one variable of the configuration
proc flow_variable {name} {
    global env root
    if {[catch {exec make -s -f [file join $env(FLOW_HOME) Makefile] \
            DESIGN_CONFIG=[file join $root flow config.mk] print-$name} output]
        || ![regexp -line "^$name: (\\S.*)\$" $output -> value]} {
        fail "the flow configuration gives no $name"
    }
    return $value
}

# stock flow into the run folder
set design [file join sky130hd sinc3 base]
set results [file join $folder results $design]
puts "running the stock flow into $folder"
set start [clock milliseconds]
cd $folder
if {[catch {exec make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$folder NUM_CORES=2 \
        > flow.log 2>@1} message]} {
    fail "flow failed: $message (see [file join $folder flow.log])"
}
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
puts "note: the flow took [format %.0f $seconds] s of wall time on 2 cores"

# timing at both corners
set env(FLOW_RESULTS) $results
set env(FLOW_SDC) [file join $root flow constraint.sdc]
set env(FLOW_TIMING_REPORT) [file join $folder timing.rpt]
set env(SLOW_LIB_FILES) [flow_variable SLOW_LIB_FILES]
set env(FAST_LIB_FILES) [flow_variable FAST_LIB_FILES]
file delete $env(FLOW_TIMING_REPORT)
puts "timing the routed design"
if {[catch {exec openroad -exit -no_init [file join $root flow timing.tcl] \
        > timing.log 2>@1} message]} {
    fail "timing failed: $message (see [file join $folder timing.log])"
}

# read the figures
set route [read_text [file join $folder logs $design 5_2_route.log]]
if {[catch {
    set drc [flow::route_violations $route]
    set antenna [flow::antenna_violations $route]
    set slacks [flow::corner_slacks [read_text $env(FLOW_TIMING_REPORT)]]
} message]} {
    fail "unreadable flow report: $message"
}
puts "routing DRC violations: $drc, antenna violations: $antenna"
dict for {corner checks} $slacks {
    dict for {check slack} $checks {
        puts "$corner $check slack: $slack ns"
    }
}
puts "violations = [expr {$drc + $antenna}]"
puts "slack_slow_ns = [format %.3f [flow::worst_slack $slacks slow]]"
puts "slack_fast_ns = [format %.3f [flow::worst_slack $slacks fast]]"
