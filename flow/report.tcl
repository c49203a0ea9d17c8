# Flow report readers

namespace eval flow {
    namespace export route_violations antenna_violations corner_slacks worst_slack
}

# Read the last match of a one-number pattern
proc flow::last_count {text pattern what} {
    set found [regexp -all -line -inline $pattern $text]
    if {[llength $found] == 0} {
        error "no $what in the report"
    }
    lindex $found end
}

# Routing DRC count after the last detailed-route iteration
proc flow::route_violations {text} {
    last_count $text {Number of violations = (\d+)\.$} "detailed-route violation count"
}

# Net and pin violations of the last antenna check
proc flow::antenna_violations {text} {
    set nets [last_count $text {Found (\d+) net violations\.$} "antenna net count"]
    set pins [last_count $text {Found (\d+) pin violations\.$} "antenna pin count"]
    expr {$nets + $pins}
}

# Slack lines of flow/timing.tcl as a dict of corner and check
proc flow::corner_slacks {text} {
    set number {-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?}
    set slacks [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp "^slack (slow|fast) (setup|hold) ($number)\$" $line -> corner check value]} {
            error "unparsed timing line: $line"
        }
        if {[dict exists $slacks $corner $check]} {
            error "two $check slacks at the $corner corner"
        }

        # OpenSTA gives about 1e30 where no path is timed
        if {abs($value) >= 1e6} {
            error "no $check path timed at the $corner corner"
        }
        dict set slacks $corner $check $value
    }
    foreach corner {slow fast} {
        foreach check {setup hold} {
            if {![dict exists $slacks $corner $check]} {
                error "no $check slack at the $corner corner"
            }
        }
    }
    return $slacks
}

# Worst of setup and hold at one corner
proc flow::worst_slack {slacks corner} {
    expr {min([dict get $slacks $corner setup], [dict get $slacks $corner hold])}
}
