# ngspice raw file reader

namespace eval jolcif::meas {
    namespace export read_raw raw_vectors
}

# Return every plot of a raw file as a dict with the keys title, plotname,
# complex (0 or 1) and vectors (name -> list). A complex value is a {re im} pair.
proc jolcif::meas::read_raw {path} {
    if {[catch {open $path rb} message]} {
        error "raw file \"$path\": [string trim [lindex [split $message :] end]]"
    }
    set chan $message

    try {
        set plots {}
        while {[gets $chan line] >= 0} {
            if {[string trim $line] ne ""} {
                lappend plots [ReadPlot $chan $path $line]
            }
        }
    } finally {
        close $chan
    }

    if {![llength $plots]} {
        error "raw file \"$path\": no plot in the file"
    }
    return $plots
}

# Return the vectors of the first plot whose name matches a glob pattern
proc jolcif::meas::raw_vectors {path {pattern *}} {
    foreach plot [read_raw $path] {
        if {[string match -nocase $pattern [dict get $plot plotname]]} {
            return [dict get $plot vectors]
        }
    }
    error "raw file \"$path\": no plot named \"$pattern\""
}

proc jolcif::meas::ReadPlot {chan path line} {
    # Collect the header fields up to the data marker
    set header {}
    set names {}
    while 1 {
        if {![regexp {^([A-Za-z][A-Za-z. ]*):(.*)$} $line -> key value]} {
            RawError $path "unreadable header line \"[string range $line 0 59]\""
        }
        set value [string trim $value]
        if {$key in {Binary Values}} {
            break
        }
        if {$key eq "Variables"} {
            set names [ReadNames $chan $path $header]
        } else {
            dict set header $key $value
        }
        if {[gets $chan line] < 0} {
            RawError $path "header ends before the data"
        }
    }

    # Check the fields that the data depends on
    foreach field {Title Plotname Flags {No. Variables} {No. Points}} {
        if {![dict exists $header $field]} {
            RawError $path "header has no \"$field\" line"
        }
    }
    set count [dict get $header {No. Variables}]
    set points [dict get $header {No. Points}]
    if {![string is entier -strict $points] || $points < 0} {
        RawError $path "bad point count \"$points\""
    }
    if {[llength $names] != $count} {
        RawError $path "header has no variable list"
    }
    set flags [dict get $header Flags]
    if {"complex" in $flags} {
        set complex 1
    } elseif {"real" in $flags} {
        set complex 0
    } else {
        RawError $path "unknown flags \"$flags\""
    }

    # Read the data section
    set width [expr {$complex ? 2 : 1}]
    if {$key eq "Binary"} {
        set bytes [expr {8 * $width * $count * $points}]
        set block [read $chan $bytes]
        if {[string length $block] < $bytes} {
            set found [expr {[string length $block] / (8 * $width * $count)}]
            RawError $path "truncated data, $found of $points points"
        }
        binary scan $block d* flat
    } else {
        set flat [ReadValues $chan $path $count $points $complex]
    }

    set vectors {}
    foreach name $names column [Columns $flat $count $width] {
        dict set vectors $name $column
    }
    return [dict create title [dict get $header Title] \
        plotname [dict get $header Plotname] complex $complex vectors $vectors]
}

proc jolcif::meas::ReadNames {chan path header} {
    if {![dict exists $header {No. Variables}]} {
        RawError $path "variable list comes before \"No. Variables\""
    }
    set count [dict get $header {No. Variables}]
    if {![string is entier -strict $count] || $count < 1} {
        RawError $path "bad variable count \"$count\""
    }

    # Read one "index name type" line per variable
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        if {[gets $chan line] < 0 || [catch {llength $line}]
                || [llength $line] < 3 || [lindex $line 0] ne $index} {
            RawError $path "unreadable variable line [expr {$index + 1}] of $count"
        }
        lappend names [lindex $line 1]
    }
    return $names
}

# Read an ascii data section into one flat list, point after point
proc jolcif::meas::ReadValues {chan path count points complex} {
    set flat {}
    for {set point 0} {$point < $points} {incr point} {
        for {set index 0} {$index < $count} {incr index} {
            # Skip the blank line between points
            while {[set length [gets $chan line]] == 0} {}
            if {$length < 0} {
                RawError $path "truncated data, $point of $points points"
            }

            if {$index == 0} {
                if {[scan $line %d%n number offset] != 2 || $number != $point} {
                    RawError $path "point $point is missing its index"
                }
                set line [string range $line $offset end]
            }
            set value [string trim $line]
            if {$complex} {
                set parts [split $value ,]
                lassign $parts re im
                if {[llength $parts] != 2 || ![string is double -strict $re]
                        || ![string is double -strict $im]} {
                    RawError $path "bad value \"$value\" at point $point"
                }
                lappend flat $re $im
            } elseif {[string is double -strict $value]} {
                lappend flat $value
            } else {
                RawError $path "bad value \"$value\" at point $point"
            }
        }
    }
    return $flat
}

# Split a flat row-major list into one list per variable. The loop is
# generated so that it runs as compiled code, because a generic loop over
# the columns takes several seconds on a long transient.
proc jolcif::meas::Columns {flat count width} {
    set fields {}
    set body {}
    set start {}
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        append start "set column$index {}\n"
        if {$width == 2} {
            lappend fields re$index im$index
            append body "lappend column$index \[list \$re$index \$im$index\]\n"
        } else {
            lappend fields x$index
            append body "lappend column$index \$x$index\n"
        }
        lappend result "\$column$index"
    }
    set script "$start\nforeach [list $fields] \$flat {\n$body}\nlist [join $result]"
    return [apply [list flat $script] $flat]
}

proc jolcif::meas::RawError {path message} {
    error "raw file \"$path\": $message"
}
