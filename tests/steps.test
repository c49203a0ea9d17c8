# Forced-step judge tests

package require tcltest 2.5
tcltest::configure {*}$argv
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] meas]
package require jolcif::meas
namespace import jolcif::meas::*

set pi [expr {acos(-1.0)}]

proc close_to {expected actual tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

# First-order loop on a 4.4 kHz sine at 2 MHz: decisions and I1 in volts
proc reference_record {count {a1 0.32}} {
    global pi
    set state 0.0
    set integrator [list $state]
    set decisions {}
    for {set n 0} {$n < $count} {incr n} {
        set input [expr {0.6 * sin(2.0 * $pi * 4400.0 * $n / 2e6 + 0.3)}]
        set v [expr {$state >= 0.0 ? 1 : -1}]
        set state [expr {$state + $a1 * ($input - 0.9 * $v) + 2e-4}]
        lappend decisions $v
        lappend integrator $state
    }
    dict create integrator $integrator decisions $decisions
}

# The same record with each step moved by a1 times an input-referred error
proc moved_record {record errors {a1 0.32}} {
    set samples [dict get $record integrator]
    set moved [list [lindex $samples 0]]
    set offset 0.0
    foreach before [lrange $samples 0 end-1] after [lrange $samples 1 end] error $errors {
        set offset [expr {$offset + $a1 * $error}]
        lappend moved [expr {$after + $offset}]
    }
    dict set record integrator $moved
    return $record
}

# Alternating errors of a given size, with other values at chosen steps
proc errors {count size {changes {}}} {
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        lappend result [expr {$n % 2 ? -$size : $size}]
    }
    dict for {index value} $changes {
        lset result $index $value
    }
    return $result
}

puts "forced-step judge"

test steps-1.1 {known step errors read back their rms and a1} -body {
    set reference [reference_record 350]
    set run [moved_record $reference [errors 350 50e-6]]
    set result [step_error $run $reference 0.9 2 4400.0 2e6]
    list [close_to 0.32 [dict get $result a1] 1e-9] [close_to 50e-6 [dict get $result rms] 1e-9] \
        [close_to 0.0 [dict get $result fit_rms] 1e-9]
} -result {1 1 1}

test steps-1.2 {errors twice as large read twice the rms} -body {
    set reference [reference_record 350]
    set single [dict get [step_error [moved_record $reference [errors 350 30e-6]] $reference 0.9 2 4400.0 2e6] rms]
    set double [dict get [step_error [moved_record $reference [errors 350 60e-6]] $reference 0.9 2 4400.0 2e6] rms]
    close_to 2.0 [expr {$double / $single}] 1e-6
} -result 1

test steps-1.3 {a1 of another size refers the same steps to the same input} -body {
    set reference [reference_record 350 0.16]
    set run [moved_record $reference [errors 350 40e-6] 0.16]
    set result [step_error $run $reference 0.9 2 4400.0 2e6]
    list [close_to 0.16 [dict get $result a1] 1e-9] [close_to 40e-6 [dict get $result rms] 1e-9]
} -result {1 1}

test steps-1.4 {a fit without the input's sine reads a1 off by more than 3%} -body {
    set reference [reference_record 350]
    set result [step_error $reference $reference 0.9 2 0.0 2e6]
    expr {abs([dict get $result a1] / 0.32 - 1.0) > 0.03}
} -result 1

test steps-2.1 {the run and reference swapped read the same rms and the opposite sum} -body {
    set reference [reference_record 350]
    set run [moved_record $reference [errors 350 20e-6 {40 3e-4}]]
    set forward [step_error $run $reference 0.9 2 4400.0 2e6]
    set reverse [step_error $reference $run 0.9 2 4400.0 2e6]
    list [close_to [dict get $forward rms] [dict get $reverse rms] [expr {1e-3 * [dict get $forward rms]}]] \
        [close_to 2.8e-4 [dict get $forward accumulated] 1e-9] \
        [close_to -2.8e-4 [dict get $reverse accumulated] 3e-6]
} -result {1 1 1}

test steps-3.1 {the worst error is the largest in size, a negative one first} -body {
    set reference [reference_record 350]
    set run [moved_record $reference [errors 350 10e-6 {60 -4e-4 200 3e-4}]]
    set result [step_error $run $reference 0.9 2 4400.0 2e6]
    list [format %.1e [dict get $result worst]] [dict get $result worst_at]
} -result {-4.0e-04 60}

test steps-3.2 {the worst error is the largest in size, a positive one later} -body {
    set reference [reference_record 350]
    set run [moved_record $reference [errors 350 10e-6 {60 -3e-4 200 4e-4}]]
    set result [step_error $run $reference 0.9 2 4400.0 2e6]
    list [format %.1e [dict get $result worst]] [dict get $result worst_at]
} -result {4.0e-04 200}

test steps-3.3 {the first two steps are reported apart and not judged} -body {
    set reference [reference_record 350]
    set run [moved_record $reference [errors 350 10e-6 {0 2e-3 1 -1e-3}]]
    set result [step_error $run $reference 0.9 2 4400.0 2e6]
    list [lmap value [dict get $result start] {format %.1e $value}] \
        [close_to 10e-6 [dict get $result rms] 1e-9] [close_to 10e-6 [expr {abs([dict get $result worst])}] 1e-9] \
        [close_to 1e-3 [dict get $result accumulated] 1e-9]
} -result {{2.0e-03 -1.0e-03} 1 1 1}

test steps-4.1 {runs with unequal decisions fail} -body {
    set reference [reference_record 350]
    set run $reference
    dict set run decisions [lreplace [dict get $run decisions] 120 120 [expr {-[lindex [dict get $run decisions] 120]}]]
    step_error $run $reference 0.9 2 4400.0 2e6
} -returnCodes error -result {the run's decisions differ from the reference's at step 120}

test steps-4.2 {unequal decisions fail in the other order too} -body {
    set reference [reference_record 350]
    set run $reference
    dict set run decisions [lreplace [dict get $run decisions] 120 120 [expr {-[lindex [dict get $run decisions] 120]}]]
    step_error $reference $run 0.9 2 4400.0 2e6
} -returnCodes error -result {the run's decisions differ from the reference's at step 120}

test steps-4.3 {a shorter run fails} -body {
    set reference [reference_record 350]
    set run [reference_record 349]
    step_error $run $reference 0.9 2 4400.0 2e6
} -returnCodes error -result {the run has 349 decisions, the reference 350}

test steps-4.4 {a record without its last integrator sample fails} -body {
    set reference [reference_record 350]
    set run $reference
    dict set run integrator [lrange [dict get $run integrator] 0 end-1]
    step_error $run $reference 0.9 2 4400.0 2e6
} -returnCodes error -result {the run record needs one more integrator sample than its 350 decisions}

test steps-4.5 {decisions of the wrong sign fail} -body {
    set reference [reference_record 350]
    dict set reference decisions [lmap v [dict get $reference decisions] {expr {-$v}}]
    step_error $reference $reference 0.9 2 4400.0 2e6
} -returnCodes error -match glob -result {fitted integrator gain * is not positive}

# Write an ascii raw file of the modulator's first integrator, V and latch
proc write_record {path points} {
    set chan [open $path w]
    puts $chan "Title: forced steps\nDate: none\nPlotname: Transient Analysis\nFlags: real"
    puts $chan "No. Variables: 5\nNo. Points: [llength $points]\nVariables:"
    puts $chan "\t0\ttime\ttime\n\t1\tv(xdut.i1p)\tvoltage\n\t2\tv(xdut.i1n)\tvoltage"
    puts $chan "\t3\tv(xdut.v)\tvoltage\n\t4\tv(xdut.v_latch)\tvoltage"
    puts $chan "Values:"
    set index 0
    foreach point $points {
        puts $chan " $index\t[lindex $point 0]"
        foreach value [lrange $point 1 end] {
            puts $chan "\t$value"
        }
        puts $chan ""
        incr index
    }
    close $chan
}

close [file tempfile record_folder jolcif_steps]
file delete $record_folder
file mkdir $record_folder
set points {}
foreach n {0 1 2 3 4 5 6 7 8} {
    set v [expr {$n % 2 ? 1.8 : 0.0}]
    set latch [expr {$n == 5 ? 0.0 : $v}]
    lappend points [list [expr {$n * 1e-7}] [expr {0.9 + 0.01 * $n}] [expr {0.9 - 0.01 * $n}] $v $latch]
}
write_record [file join $record_folder good.raw] $points
set chan [open [file join $record_folder good.raw] r]
set text [read $chan]
close $chan
set chan [open [file join $record_folder short.raw] w]
puts -nonewline $chan [string range $text 0 end-60]
close $chan
set chan [open [file join $record_folder garbled.raw] w]
puts -nonewline $chan [string map {0.95 0.9x5} $text]
close $chan
set halfway [lreplace $points 3 3 [lreplace [lindex $points 3] 3 3 0.9]]
write_record [file join $record_folder halfway.raw] $halfway

test steps-5.1 {a record reads I1, V and the latch's disagreements} -body {
    set result [step_record [file join $record_folder good.raw] {1e-7 3e-7 5e-7 6e-7} 0.9 xdut. v_latch]
    list [lmap value [dict get $result integrator] {format %.3f $value}] [dict get $result decisions] \
        [dict get $result latch_differs]
} -result {{0.020 0.060 0.100 0.120} {1 1 -1} 1}

test steps-5.2 {a missing raw file fails} -body {
    step_record [file join $record_folder missing.raw] {1e-7 3e-7} 0.9 xdut.
} -returnCodes error -match glob -result {raw file *missing.raw*}

test steps-5.3 {a truncated raw file fails} -body {
    step_record [file join $record_folder short.raw] {1e-7 3e-7} 0.9 xdut.
} -returnCodes error -match glob -result {raw file *truncated data*}

test steps-5.4 {a raw file with a value that is not a number fails} -body {
    step_record [file join $record_folder garbled.raw] {1e-7 3e-7} 0.9 xdut.
} -returnCodes error -match glob -result {raw file *}

test steps-5.5 {a raw file without the nets asked for fails} -body {
    step_record [file join $record_folder good.raw] {1e-7 3e-7} 0.9 xdut. vb_latch
} -returnCodes error -match glob -result {raw file * has no v(xdut.vb_latch)}

test steps-5.6 {V halfway between levels at an instant fails} -body {
    step_record [file join $record_folder halfway.raw] {1e-7 3e-7} 0.9 xdut.
} -returnCodes error -match glob -result {level 0.9 at 3e-7 is not a logic level*}

file delete -force $record_folder

cleanupTests
