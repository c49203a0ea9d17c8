# Supply bench: first integrator with forced decisions
source [file join [pwd] benches characterise.tcl]

# The record, the step cap and the differential tone may be given on the
# command line, for the accuracy checks of doc/accuracy.rst.
lassign {20 24 1n 0.005} settle count cap input_tone
if {[llength $argv] > 4} {
    puts stderr "usage: tclsh benches/supply.tcl ?settle? ?count? ?cap? ?input_tone?"
    exit 1
}
lassign [concat $argv [lrange [list $settle $count $cap $input_tone] [llength $argv] end]] \
    settle count cap input_tone
foreach {name value} [list settle $settle count $count input_tone $input_tone] {
    if {![string is double -strict $value] || $value <= 0} {
        puts stderr "bad $name \"$value\""
        exit 1
    }
}
puts "record: $settle + $count cycles, step cap $cap, differential tone $input_tone V"

# run the closed loop, then force its decisions
if {[catch {
    characterise::forced_loop_deck supply $settle $count $cap
    characterise::run_all supply_loop
    set result [characterise::forced_supply supply $settle $count $cap $input_tone]
} message]} {
    puts stderr "supply bench failed: $message"
    exit 1
}

puts "forced_departure_mv = [format %.4f [expr {1e3 * [dict get $result departure]}]]"
puts "note: integrator gain a1 [format %.4f [dict get $result a1]]"
puts "input_gain = [format %.4f [dict get $result input_gain]]"
puts "supply_gain = [format %.3e [dict get $result supply_gain]]"
puts "supply_dac_gain = [format %.3e [dict get $result supply_dac_gain]]"
puts "rejection_db = [format %.2f [dict get $result rejection_db]]"
puts "cpu_s = [format %.1f [characterise::cpu_seconds]]"
