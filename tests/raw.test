# Raw file reader tests

package require tcltest 2.5
tcltest::configure {*}$argv
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] meas]
package require jolcif::meas
namespace import jolcif::meas::*

# Run the probe deck in a private folder
close [file tempfile scratch jolcif_raw]
file delete $scratch
file mkdir $scratch

proc run_probe {} {
    global here scratch
    set previous [pwd]
    cd $scratch
    try {
        exec ngspice -b [file join $here cases raw_probe.sp] > ngspice.log 2>@1
    } finally {
        cd $previous
    }
    return [lmap name {probe_binary.raw probe_ascii.raw} {
        file exists [file join $scratch $name]
    }]
}

proc raw_file {name} {
    file join $::scratch $name
}

# Copy a file with a change made by a script on its bytes
proc damaged_copy {name script} {
    set in [open [raw_file $name] rb]
    set bytes [read $in]
    close $in
    set bytes [apply [list bytes $script] $bytes]
    set copy [raw_file damaged_$name]
    set out [open $copy wb]
    puts -nonewline $out $bytes
    close $out
    return $copy
}

proc close_to {expected actual tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

proc same_values {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach a $expected b $actual {
        if {$a != $b} {
            return 0
        }
    }
    return 1
}

# Check every known value of the three probe plots
proc probe_errors {path} {
    set errors {}
    lassign [read_raw $path] tran sweep ac

    set names [lmap plot [list $tran $sweep $ac] {dict get $plot plotname}]
    if {$names ne {{Transient Analysis} {DC transfer characteristic} {AC Analysis}}} {
        lappend errors "plots $names"
    }
    if {[lmap plot [list $tran $sweep $ac] {dict get $plot complex}] ne {0 0 1}} {
        lappend errors "complex flags"
    }

    set vectors [dict get $tran vectors]
    if {[dict keys $vectors] ne {time v(dc) v(ramp) i(vdc)}} {
        lappend errors "transient names [dict keys $vectors]"
    }
    set time [dict get $vectors time]
    if {[llength $time] < 100 || [lindex $time end] != 1e-3} {
        lappend errors "time axis"
    }
    foreach t $time dc [dict get $vectors v(dc)] ramp [dict get $vectors v(ramp)] \
            current [dict get $vectors i(vdc)] {
        if {$dc != 1.25 || ![close_to [expr {2000.0 * $t}] $ramp 1e-12]
                || ![close_to -1.25e-3 $current 1e-15]} {
            lappend errors "transient point at $t"
            break
        }
    }

    set vectors [dict get $sweep vectors]
    if {![same_values {0 0.25 0.5 0.75 1} [dict get $vectors v(dc)]]
            || ![same_values {0 0.25 0.5 0.75 1} [dict get $vectors v(v-sweep)]]} {
        lappend errors "sweep values"
    }
    foreach value [dict get $vectors v(dc)] current [dict get $vectors i(vdc)] {
        if {![close_to [expr {-$value / 1000.0}] $current 1e-15]} {
            lappend errors "sweep current at $value"
        }
    }

    # Compare the low pass with 1 / (1 + j w R C)
    set vectors [dict get $ac vectors]
    foreach frequency [dict get $vectors frequency] value [dict get $vectors v(out)] {
        lassign $frequency f imaginary
        set wrc [expr {2.0 * acos(-1.0) * $f * 1e-3}]
        set re [expr {1.0 / (1.0 + $wrc * $wrc)}]
        set im [expr {-$wrc / (1.0 + $wrc * $wrc)}]
        if {$imaginary != 0.0 || ![close_to $re [lindex $value 0] 1e-12]
                || ![close_to $im [lindex $value 1] 1e-12]} {
            lappend errors "ac point at $f"
        }
    }
    if {![same_values {100 200 300 400 500} [lmap pair [dict get $vectors frequency] {lindex $pair 0}]]} {
        lappend errors "ac frequencies"
    }
    return $errors
}

puts "running ngspice on tests/cases/raw_probe.sp in $scratch"

test raw-1.0 {ngspice writes the binary and ascii probe files} -body {
    run_probe
} -result {1 1}

test raw-1.1 {binary file reads back the known values} -body {
    probe_errors [raw_file probe_binary.raw]
} -result {}

test raw-1.2 {ascii file reads back the known values} -body {
    probe_errors [raw_file probe_ascii.raw]
} -result {}

test raw-1.3 {raw_vectors picks a plot by name} -body {
    set vectors [raw_vectors [raw_file probe_binary.raw] {DC*}]
    dict get $vectors v(dc)
} -result {0.0 0.25 0.5 0.75 1.0}

test raw-1.4 {raw_vectors fails on a plot that is not there} -body {
    raw_vectors [raw_file probe_binary.raw] {Noise*}
} -returnCodes error -match glob -result {*no plot named "Noise\*"}

test raw-2.1 {missing file fails} -body {
    read_raw [raw_file absent.raw]
} -returnCodes error -match glob -result {raw file "*absent.raw": no such file or directory}

test raw-2.2 {binary file cut in the first data section fails} -body {
    read_raw [damaged_copy probe_binary.raw {
        string range $bytes 0 [expr {[string first "Binary:\n" $bytes] + 8 + 1000}]
    }]
} -returnCodes error -match glob -result {*truncated data, 31 of 108 points}

test raw-2.3 {binary file cut in the last data section fails} -body {
    read_raw [damaged_copy probe_binary.raw {string range $bytes 0 end-8}]
} -returnCodes error -match glob -result {*truncated data, 4 of 5 points}

test raw-2.4 {ascii file cut in the data section fails} -body {
    read_raw [damaged_copy probe_ascii.raw {
        string range $bytes 0 [expr {[string first "\n 50\t" $bytes] - 1}]
    }]
} -returnCodes error -match glob -result {*truncated data, 50 of 108 points}

test raw-2.5 {ascii value that is not a number fails} -body {
    read_raw [damaged_copy probe_ascii.raw {
        regsub {\t1.250000000000000e\+00} $bytes "\t1.25000000000000Oe+00"
    }]
} -returnCodes error -match glob -result {*bad value "1.25000000000000Oe+00" at point 0}

test raw-2.6 {ascii point out of order fails} -body {
    read_raw [damaged_copy probe_ascii.raw {
        regsub "\n 5\t" $bytes "\n 6\t"
    }]
} -returnCodes error -match glob -result {*point 5 is missing its index}

test raw-2.7 {garbled point count fails} -body {
    read_raw [damaged_copy probe_binary.raw {
        regsub {No. Points: 108} $bytes {No. Points: 1O8}
    }]
} -returnCodes error -match glob -result {*bad point count "1O8"}

test raw-2.8 {garbled variable line fails} -body {
    read_raw [damaged_copy probe_binary.raw {
        regsub "\t2\tv\\(ramp\\)" $bytes "\t7\tv(ramp)"
    }]
} -returnCodes error -match glob -result {*unreadable variable line 3 of 4}

test raw-2.9 {header without flags fails} -body {
    read_raw [damaged_copy probe_ascii.raw {
        regsub {Flags: real\n} $bytes {}
    }]
} -returnCodes error -match glob -result {*header has no "Flags" line}

test raw-2.10 {file that is not a raw file fails} -body {
    read_raw [file join $here cases raw_probe.sp]
} -returnCodes error -match glob -result {*unreadable header line "Raw reader probe*"}

test raw-2.11 {empty file fails} -body {
    read_raw [damaged_copy probe_ascii.raw {list}]
} -returnCodes error -match glob -result {*no plot in the file}

file delete -force $scratch
cleanupTests
