# Threshold crossings and decision windows

namespace eval jolcif::meas {
    namespace export crossings windows outside_windows latch_timing
}

# Return the instants where a waveform crosses a level, found by linear
# interpolation. A point exactly on the level counts as above it.
proc jolcif::meas::crossings {time values level {direction both}} {
    if {$direction ni {rising falling both}} {
        error "bad direction \"$direction\": must be rising, falling or both"
    }
    set count [llength $time]
    if {$count < 2 || [llength $values] != $count} {
        error "waveform needs at least two points and one value per time point"
    }

    set instants {}
    set t0 [lindex $time 0]
    set v0 [lindex $values 0]
    CheckNumber $v0 $t0
    set above [expr {$v0 >= $level}]
    foreach t1 [lrange $time 1 end] v1 [lrange $values 1 end] {
        CheckNumber $v1 $t1
        if {$t1 < $t0} {
            error "time goes back from $t0 to $t1"
        }
        set now [expr {$v1 >= $level}]
        if {$now != $above && ($direction eq "both"
                || ($now && $direction eq "rising")
                || (!$now && $direction eq "falling"))} {
            lappend instants [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set above $now
        set t0 $t1
        set v0 $v1
    }
    return $instants
}

# Pair each start with the first stop after it. Stops before the first start
# or between windows are skipped, and a start with no stop before the next
# start is an error.
proc jolcif::meas::windows {starts stops} {
    set result {}
    set index 0
    set count [llength $stops]
    foreach start $starts next [concat [lrange $starts 1 end] Inf] {
        while {$index < $count && [lindex $stops $index] <= $start} {
            incr index
        }
        if {$index == $count} {
            error "window opened at $start has no stop"
        }
        set stop [lindex $stops $index]
        if {$stop > $next} {
            error "window opened at $start has no stop before the next start at $next"
        }
        lappend result [list $start $stop]
    }
    return $result
}

# Return the instants that lie in none of the windows (ends included)
proc jolcif::meas::outside_windows {instants windows} {
    lmap instant $instants {
        set inside 0
        foreach window $windows {
            lassign $window start stop
            if {$instant >= $start && $instant <= $stop} {
                set inside 1
                break
            }
        }
        if {$inside} continue
        set instant
    }
}

# Judge a latch output against windows that open at the falling edge of the
# strobe and close at the rising edge of the enable. Return a dict with the
# window count, the output crossings outside every window (changes_outside),
# the windows whose output at the close disagrees with the sign of the input
# at the open (wrong) and the shortest window (gap). Over the small-input
# windows in which the output changed (timed) it adds the longest delay from
# the open to the last crossing (decision), the least time from that crossing
# to the close (margin), and the opens where those two occur. With no timed
# window those four keys are left out.
proc jolcif::meas::latch_timing {time strobe enable output input threshold small} {
    set opens [crossings $time $strobe $threshold falling]
    set closes [crossings $time $enable $threshold rising]
    set found [windows $opens $closes]
    if {![llength $found]} {
        error "no decision window in the record"
    }
    set changes [crossings $time $output $threshold]
    set outside [outside_windows $changes $found]

    # Read the input at each open and the output at each close
    set inputs [sample_waveform $time $input $opens]
    set levels [sample_bitstream $time $output [lmap window $found {lindex $window 1}] $threshold]

    set wrong 0
    set gaps {}
    set delays {}
    set margins {}
    foreach window $found value $inputs level $levels {
        lassign $window start stop
        dict set gaps $start [expr {$stop - $start}]
        if {($value > 0) != ($level > 0)} {
            incr wrong
        }
        if {abs($value) > $small} continue

        # Time the last output change inside a small-input window
        set last {}
        foreach change $changes {
            if {$change > $stop} break
            if {$change >= $start} {
                set last $change
            }
        }
        if {$last ne ""} {
            dict set delays $start [expr {$last - $start}]
            dict set margins $start [expr {$stop - $last}]
        }
    }
    lassign [pick_worst smallest $gaps] - gap
    set result [dict create windows [llength $found] changes_outside [llength $outside] \
        wrong $wrong gap $gap timed [dict size $delays]]
    if {[dict size $delays]} {
        lassign [pick_worst largest $delays] decision_at decision
        lassign [pick_worst smallest $margins] margin_at margin
        dict set result decision $decision
        dict set result margin $margin
        dict set result decision_at $decision_at
        dict set result margin_at $margin_at
    }
    return $result
}

proc jolcif::meas::CheckNumber {value instant} {
    if {![string is double -strict $value] || ![string is double -strict $instant]} {
        error "non-numeric point \"$instant $value\""
    }
}
