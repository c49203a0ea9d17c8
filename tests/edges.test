# Crossing and latch timing tests

package require tcltest 2.5
tcltest::configure {*}$argv
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] meas]
package require jolcif::meas
namespace import jolcif::meas::*

proc close_to {expected actual tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

# Evaluate a piecewise-linear waveform of {time value} corners on a time grid
proc corners {grid points} {
    set times [lmap {t v} $points {set t}]
    set values [lmap {t v} $points {set v}]
    sample_waveform $times $values $grid
}

set grid {}
for {set t 0} {$t <= 300} {incr t} {
    lappend grid [expr {$t * 0.5}]
}

# Three cycles of 50: the strobe falls at 20.25, the enable rises at 25.25,
# and the input is set between cycles
set strobe [corners $grid {0 1.8 20 1.8 20.5 0 50 0 50.5 1.8 70 1.8 70.5 0 100 0
    100.5 1.8 120 1.8 120.5 0 150 0}]
set enable [corners $grid {0 0 25 0 25.5 1.8 45 1.8 45.5 0 75 0 75.5 1.8 95 1.8
    95.5 0 125 0 125.5 1.8 145 1.8 145.5 0 150 0}]
set input [corners $grid {0 0.5 47 0.5 47.5 -0.001 97 -0.001 97.5 0.001 150 0.001}]

# The output decides in 1, 3 and 2 after each strobe edge
set output [corners $grid {0 0 21 0 21.5 1.8 73 1.8 73.5 0 122 0 122.5 1.8 150 1.8}]

proc timing {args} {
    set signals [dict merge [dict create strobe $::strobe enable $::enable \
        output $::output input $::input] $args]
    latch_timing $::grid [dict get $signals strobe] [dict get $signals enable] \
        [dict get $signals output] [dict get $signals input] 0.9 0.002
}

proc pick {result keys} {
    lmap key $keys {dict get $result $key}
}

puts "crossings"

test edges-1.1 {triangle crossings in each direction} -body {
    set time {0 1 2 3 4}
    set values {0 2 0 2 0}
    list [crossings $time $values 1.0 rising] [crossings $time $values 1.0 falling] \
        [crossings $time $values 1.0]
} -result {{0.5 2.5} {1.5 3.5} {0.5 1.5 2.5 3.5}}

test edges-1.2 {crossing moves with the level} -body {
    crossings {0 1 2 3 4} {0 2 0 2 0} 0.5 rising
} -result {0.25 2.25}

test edges-1.3 {a point on the level is one crossing} -body {
    crossings {0 1 2 3} {0 1 2 1.5} 1.0
} -result {1.0}

test edges-1.4 {a waveform that stays on one side has no crossing} -body {
    crossings {0 1 2} {0.2 0.4 0.3} 0.9
} -result {}

test edges-1.5 {unknown direction fails} -body {
    crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {bad direction "up"*}

test edges-1.6 {one value short fails} -body {
    crossings {0 1 2} {0 1} 0.5
} -returnCodes error -match glob -result {waveform needs*}

test edges-1.7 {a single point fails} -body {
    crossings {0} {0} 0.5
} -returnCodes error -match glob -result {waveform needs*}

test edges-1.8 {a garbled value fails} -body {
    crossings {0 1 2} {0 1.x 0} 0.5
} -returnCodes error -result {non-numeric point "1 1.x"}

test edges-1.9 {time that goes back fails} -body {
    crossings {0 2 1} {0 1 0} 0.5
} -returnCodes error -result {time goes back from 2 to 1}

puts "windows"

test edges-2.1 {each start takes the first stop after it} -body {
    windows {1 5 9} {0.5 2 3 6 10}
} -result {{1 2} {5 6} {9 10}}

test edges-2.2 {a start with no stop fails} -body {
    windows {1 5} {2}
} -returnCodes error -result {window opened at 5 has no stop}

test edges-2.3 {two starts with no stop between them fail} -body {
    windows {1 2} {3 4}
} -returnCodes error -result {window opened at 1 has no stop before the next start at 2}

test edges-2.4 {instants outside every window, ends inside} -body {
    outside_windows {0.5 1 1.5 2 3 6 10.5} {{1 2} {5 6}}
} -result {0.5 3 10.5}

puts "latch timing"

test edges-3.1 {clean record reads its known delays} -body {
    set result [timing]
    list {*}[pick $result {windows changes_outside wrong timed decision_at margin_at}] \
        [close_to 5.0 [dict get $result gap] 1e-9] \
        [close_to 3.0 [dict get $result decision] 1e-9] \
        [close_to 2.0 [dict get $result margin] 1e-9]
} -result {3 0 0 2 70.25 70.25 1 1 1}

test edges-3.2 {slowest decision last is still the worst} -body {
    # The last small decision is now the slower one, 2.5 against 1.0
    set late [corners $::grid {0 0 21 0 21.5 1.8 71 1.8 71.5 0 122.5 0 123 1.8 150 1.8}]
    set result [timing output $late]
    list [dict get $result decision_at] [dict get $result margin_at] \
        [close_to 2.5 [dict get $result decision] 1e-9] \
        [close_to 2.5 [dict get $result margin] 1e-9]
} -result {120.25 120.25 1 1}

test edges-3.3 {a shorter window is the gap whichever cycle has it} -body {
    # Move the last enable edge 2 earlier, then the first one instead
    set last [corners $::grid {0 0 25 0 25.5 1.8 45 1.8 45.5 0 75 0 75.5 1.8 95 1.8
        95.5 0 123 0 123.5 1.8 145 1.8 145.5 0 150 0}]
    set first [corners $::grid {0 0 23 0 23.5 1.8 45 1.8 45.5 0 75 0 75.5 1.8 95 1.8
        95.5 0 125 0 125.5 1.8 145 1.8 145.5 0 150 0}]
    list [close_to 3.0 [dict get [timing enable $last] gap] 1e-9] \
        [close_to 3.0 [dict get [timing enable $first] gap] 1e-9]
} -result {1 1}

test edges-3.4 {a bounce inside the window is timed to its last crossing} -body {
    set bounce [corners $::grid {0 0 21 0 21.5 1.8 71 1.8 71.5 0 72 0 72.5 1.8 74 1.8 74.5 0
        122 0 122.5 1.8 150 1.8}]
    set result [timing output $bounce]
    list [dict get $result changes_outside] [close_to 4.0 [dict get $result decision] 1e-9]
} -result {0 1}

test edges-3.5 {a glitch before the strobe counts both crossings} -body {
    set glitch [corners $::grid {0 0 21 0 21.5 1.8 52 1.8 52.5 0 53 1.8 73 1.8 73.5 0
        122 0 122.5 1.8 150 1.8}]
    dict get [timing output $glitch] changes_outside
} -result 2

test edges-3.6 {a change after the enable counts} -body {
    set late [corners $::grid {0 0 21 0 21.5 1.8 73 1.8 73.5 0 126 0 126.5 1.8 150 1.8}]
    dict get [timing output $late] changes_outside
} -result 1

test edges-3.7 {an inverted input reads every decision wrong} -body {
    dict get [timing input [lmap value $::input {expr {-$value}}]] wrong
} -result 3

test edges-3.8 {strobe and enable swapped fail} -body {
    timing strobe $::enable enable $::strobe
} -returnCodes error -result {window opened at 145.25 has no stop}

test edges-3.9 {no change in a small-input window leaves the timing out} -body {
    set held [corners $::grid {0 0 21 0 21.5 1.8 150 1.8}]
    set result [timing output $held]
    list {*}[pick $result {timed wrong changes_outside}] [dict exists $result decision] \
        [dict exists $result margin]
} -result {0 1 0 0 0}

test edges-3.10 {an output between levels at the enable fails} -body {
    set slow [corners $::grid {0 0 21 0 21.5 1.8 73 1.8 73.5 0 122 0 128 1.8 150 1.8}]
    timing output $slow
} -returnCodes error -match glob -result {level * is not a logic level*}

test edges-3.11 {an empty record fails} -body {
    latch_timing {} {} {} {} {} 0.9 0.002
} -returnCodes error -match glob -result {waveform needs*}

cleanupTests
