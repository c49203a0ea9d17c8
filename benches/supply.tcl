# Supply bench: first integrator with forced decisions
source [file join [pwd] benches characterise.tcl]

# Read the record, the step and the checks of doc/accuracy.rst
set usage "usage: tclsh benches/supply.tcl ?settle? ?count? ?cap? ?-trtol N? ?-input_tone V?\
 ?-checks {quiet reference double}? ?-reference {cap trtol}? ?-windows {{first last} ...}?\
 ?-exclude {step ...}? ?-loop 0|1? ?-refit 0|1? ?-parallel N?"
set positional {}
while {[llength $argv] && ![string match -* [lindex $argv 0]]} {
    lappend positional [lindex $argv 0]
    set argv [lrange $argv 1 end]
}
if {[llength $positional] > 3 || [llength $argv] % 2} {
    puts stderr $usage
    exit 1
}
lassign [concat $positional [lrange {40 125 1.667n} [llength $positional] end]] settle count cap
set options [dict merge {-trtol 2 -input_tone 0.0025 -checks {} -reference {0.556n 1} -loop 1 -refit 0} $argv]
foreach {name value} [list settle $settle count $count] {
    if {![string is entier -strict $value] || $value <= 0} {
        puts stderr "bad $name \"$value\""
        exit 1
    }
}
dict for {name value} $options {
    if {$name ni {-trtol -input_tone -checks -reference -windows -exclude -loop -refit -parallel}} {
        puts stderr "unknown option $name\n$usage"
        exit 1
    }
}
puts "record: $settle + $count cycles, step cap $cap, trtol [dict get $options -trtol],\
    differential tone [dict get $options -input_tone] V"

# Run the closed loop, then force its decisions
if {[catch {
    if {[dict get $options -loop] && ![dict get $options -refit]} {
        characterise::forced_loop_deck supply $settle $count $cap [dict get $options -trtol]
        characterise::run_all supply_loop
    }
    set result [characterise::forced_supply supply $settle $count $cap {*}[dict remove $options -loop]]
} message]} {
    puts stderr "supply bench failed: $message"
    exit 1
}

# Report the windows, then the record
set record [list $settle [expr {$settle + $count}]]
dict for {window fit} [dict get $result windows] {
    if {$window eq $record} continue
    puts "window [lindex $window 0] to [lindex $window 1]: rejection\
        [format %.2f [dict get $fit rejection_db]] dB, supply gain\
        [format %.3e [dict get $fit supply_gain]] +- [format %.2e [dict get $fit supply_gain_error]],\
        condition [format %.2f [dict get $fit condition]], repeats of V [dict get $fit repeats]"
}
foreach check {quiet reference} {
    if {[dict exists $result $check]} {
        set figures [dict get $result $check]
        puts "check $check: rejection [format %.2f [dict get $figures rejection_db]] dB, error in\
            supply gain [format %.3e [dict get $figures error]] against [format %.3e [dict get $figures limit]]"
    }
}
if {[dict exists $result quiet]} {
    puts "check quiet: departure [format %.4f [expr {1e3 * [dict get $result quiet early]}]] mV over\
        the first cycles, growth [format %.2f [expr {1e6 * [dict get $result quiet growth]}]] uV a cycle"
}
if {[dict exists $result double]} {
    set figures [dict get $result double]
    puts "check double: supply tone doubled [format %.2f [dict get $figures supply_rejection_db]] dB,\
        differential gain moved [format %.3f [dict get $figures input_gain_db]] dB;\
        differential tone doubled [format %.2f [dict get $figures input_rejection_db]] dB,\
        supply gain moved [format %.3f [dict get $figures supply_gain_db]] dB"
}
set left_drive 0
dict for {run left} [dict get $result left] {
    incr left_drive [llength $left]
    if {![llength $left]} {
        puts "note: the $run run's comparator decided as driven at every decision"
        continue
    }
    puts "note: the $run run's comparator left the drive at [llength $left] decisions\
        ([join $left {, }]), each on an input where the closed loop decided alike"
}
set fit [dict get $result windows $record]
puts "note: integrator gain a1 [format %.4f [dict get $fit a1]], repeats of V [dict get $fit repeats],\
    terms left out [expr {[llength [dict get $fit dropped]] ? [join [dict get $fit dropped] ", "] : "none"}]"
puts "note: departure [format %.3f [expr {1e3 * [dict get $result start_departure]}]] mV over the first\
    cycle from the operating point"
puts "forced_departure_mv = [format %.4f [expr {1e3 * [dict get $result early]}]]"
puts "departure_growth_uv = [format %.3f [expr {1e6 * [dict get $fit drift]}]]"
puts "fit_condition = [format %.3f [dict get $fit condition]]"
puts "input_gain = [format %.4f [dict get $fit input_gain]]"
puts "supply_gain = [format %.3e [dict get $fit supply_gain]]"
puts "supply_gain_error = [format %.3e [dict get $fit supply_gain_error]]"
puts "supply_dac_gain = [format %.3e [dict get $fit supply_dac_gain]]"
puts "latch_left_drive = $left_drive"
puts "rejection_db = [format %.2f [dict get $fit rejection_db]]"
puts "cpu_s = [format %.1f [characterise::cpu_seconds]]"
