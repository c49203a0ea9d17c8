# Latch bench changes and decision deadline
lappend auto_path [file join [pwd] meas]
package require jolcif::meas
namespace import jolcif::meas::*

# Inputs below 2 mV at the comparator are the 1 mV cycles
set small 2e-3
set threshold [expr {$env(SIGNOFF_VDD) / 2.0}]

# check the solver that the deck selects
set log [open [file join $env(SIGNOFF_DIR) run.log]]
set text [read $log]
close $log
if {![string match "*Using SPARSE 1.3*" $text]} {
    puts stderr "run.log does not show the sparse solver that latch.sp selects"
    exit 1
}

puts "reading latch.raw"
set vectors [raw_vectors [file join $env(SIGNOFF_DIR) latch.raw]]

# Judge from the first CLK rise. The half phase 1 before it starts from the
# operating point, where the summer top plates have not been reset yet.
set first [expr {[lsearch -real -sorted -bisect [dict get $vectors time] 100e-9] + 1}]
dict for {name values} $vectors {
    dict set vectors $name [lrange $values $first end]
}
set time [dict get $vectors time]
set input [lmap p [dict get $vectors v(yp)] n [dict get $vectors v(yn)] {expr {$p - $n}}]

puts "timing V against p1 and p2d"
set result [latch_timing $time [dict get $vectors v(p1)] [dict get $vectors v(p2d)] \
    [dict get $vectors v(v)] $input $threshold $small]

dict with result {
    puts "changes_outside = $changes_outside"
    puts "wrong_decisions = $wrong"
    puts "gap_ns = [format %.3f [expr {$gap * 1e9}]]"
    if {!$timed} {
        error "no 1 mV window changed V, so the decision time is unknown"
    }
    puts "decision_ns = [format %.3f [expr {$decision * 1e9}]]"
    puts "margin_ns = [format %.3f [expr {$margin * 1e9}]]"
    set slowest_input [lindex [sample_waveform $time $input [list $decision_at]] 0]
    puts "note: $windows windows, $timed timed 1 mV decisions, slowest at\
        [format %.3f [expr {$decision_at * 1e6}]] us with\
        [format %.3f [expr {$slowest_input * 1e3}]] mV at the comparator,\
        least margin at [format %.3f [expr {$margin_at * 1e6}]] us"
}
