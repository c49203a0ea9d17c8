# Supply bench: first integrator with forced decisions
source [file join [pwd] benches characterise.tcl]
namespace import jolcif::meas::*

set root [pwd]
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set period 500e-9
set start 100e-9
set fullscale 0.9
set frequency 16e3
set supply_tone 0.05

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
set stop [expr {$start + ($settle + $count) * $period + 5e-9}]
puts "record: $settle + $count cycles, step cap $cap, differential tone $input_tone V"

# The DAC drivers stand in for the comparator's SR latch: 1 ns edges through
# 2 kohm, at the instants where V and VB crossed VDD/2 in the closed loop.
set ramp 1e-9
set drive 2k

# Write the circuit shared by both decks. The record and the 1 ns cap were
# checked with trtol=1, so the decks keep it over the configuration's trtol=2.
proc circuit {title v vb} {
    global root vdd supply_tone frequency
    set text [characterise::head $title ".option trtol=1"]
    append text ".param vdd=$vdd
.param amplitude=0 level=0 fin=$frequency phase=0 tclk=100n supply_tone=0
.include $root/benches/fixture.inc
vdd vdd 0 sin({vdd} {supply_tone} {fin} {tclk})

[characterise::int1_loop $v $vb]"
}

# Return the PWL points of a driver that repeats a logic waveform, high at
# the supply of the run and low at ground
proc driver_pwl {time values} {
    global vdd ramp stop start period
    set threshold [expr {$vdd / 2.0}]

    # Find the crossings of VDD/2
    set high [expr {[lindex $values 0] >= $threshold}]
    set state $high
    set edges {}
    foreach crossing [crossings $time $values $threshold] {
        if {[llength $edges] && $crossing - [lindex $edges end 0] < 2 * $ramp} {
            error "V crossed VDD/2 twice within [expr {2 * $ramp}] s near $crossing s"
        }
        set state [expr {!$state}]
        lappend edges [list $crossing $state]
    }

    # Follow the run's supply at every half cycle between the edges. The
    # corners fall on the ends of phase 2, so that the solver steps onto the
    # instants where I1 is read, where it is still settling.
    set points [list [list 0.0 [Level $high 0.0]]]
    set grid [expr {$start - 1e-9}]
    set level $high
    foreach edge [concat $edges [list [list [expr {$stop + 2 * $ramp}] $state]]] {
        lassign $edge crossing next
        while {$grid < min($crossing - $ramp, $stop)} {
            lappend points [list $grid [Level $level $grid]]
            set grid [expr {$grid + $period / 2}]
        }
        if {$crossing > $stop} break
        set before [expr {$crossing - $ramp / 2}]
        set after [expr {$crossing + $ramp / 2}]
        lappend points [list $before [Level $level $before]] [list $after [Level $next $after]]
        set level $next
        while {$grid < $after + $ramp} {
            set grid [expr {$grid + $period / 2}]
        }
    }
    lappend points [list [expr {$stop + $ramp}] [Level $level [expr {$stop + $ramp}]]]
    join [lmap point $points {format "%.6e %s" {*}$point}] "\n+ "
}

proc Level {high instant} {
    if {!$high} {
        return 0
    }
    if {$instant <= 100e-9} {
        return {{vdd}}
    }
    format {{vdd + supply_tone*sin(6.283185307179586*fin*(%.6e - tclk))}} $instant
}

# Ends of phase 2 and the decisions between them
proc record {path} {
    global settle count vdd
    integrator_record $path [characterise::phase_ends $settle [expr {$settle + $count}]] \
        [expr {$vdd / 2.0}]
}

if {[catch {

    # run the closed loop with a quiet supply
    set chan [open [file join $folder loop.sp] w]
    puts $chan [circuit "JOLCIF supply bench: closed loop" v vb]
    puts $chan ".control
set num_threads=1
save v(i1p) v(i1n) v(v) v(vb)
tran 10n $stop 0 $cap
write loop.raw v(i1p) v(i1n) v(v) v(vb)
.endc
.end"
    close $chan
    characterise::run_all loop
    set loop_raw [file join $folder loop.raw]
    set loop [record $loop_raw]

    # force its decisions on the DAC, quiet, with the supply tone and with the
    # differential tone
    set vectors [raw_vectors $loop_raw]
    set chan [open [file join $folder forced.sp] w]
    puts $chan [circuit "JOLCIF supply bench: forced decisions" v_latch vb_latch]
    puts $chan "* DAC drivers
vforcev v_source 0 pwl([driver_pwl [dict get $vectors time] [dict get $vectors v(v)]])
rforcev v_source v $drive
vforcevb vb_source 0 pwl([driver_pwl [dict get $vectors time] [dict get $vectors v(vb)]])
rforcevb vb_source vb $drive

.control
set num_threads=1
save v(i1p) v(i1n) v(v)
tran 10n $stop 0 $cap
write forced_quiet.raw v(i1p) v(i1n) v(v)

alterparam supply_tone = $supply_tone
reset
save v(i1p) v(i1n) v(v)
tran 10n $stop 0 $cap
write forced_supply.raw v(i1p) v(i1n) v(v)

alterparam supply_tone = 0
alterparam amplitude = $input_tone
reset
save v(i1p) v(i1n) v(v)
tran 10n $stop 0 $cap
write forced_input.raw v(i1p) v(i1n) v(v)
.endc
.end"
    close $chan
    characterise::run_all forced
    foreach run {quiet supply input} {
        set forced($run) [record [file join $folder forced_$run.raw]]
    }

    # The forced quiet run must repeat the closed loop, which shows that both
    # decks drew the same mismatch and that the drivers act as the latch did.
    if {[dict get $loop decisions] ne [dict get $forced(quiet) decisions]} {
        error "the forced quiet run's decisions differ from the closed loop's"
    }
    set departure 0.0
    foreach a [dict get $loop integrator] b [dict get $forced(quiet) integrator] {
        set departure [expr {max($departure, abs($a - $b))}]
    }
    puts "forced_departure_mv = [format %.4f [expr {1e3 * $departure}]]"
    if {$departure > 1e-3} {
        error "the forced quiet run departs from the closed loop by [format %.3g $departure] V"
    }

    set result [supply_rejection $forced(quiet) $forced(supply) $forced(input) \
        $supply_tone $input_tone $fullscale $frequency 2e6]
} message]} {
    puts stderr "supply bench failed: $message"
    exit 1
}

puts "note: integrator gain a1 [format %.4f [dict get $result a1]]"
puts "input_gain = [format %.4f [dict get $result input_gain]]"
puts "supply_gain = [format %.3e [dict get $result supply_gain]]"
puts "supply_dac_gain = [format %.3e [dict get $result supply_dac_gain]]"
puts "rejection_db = [format %.2f [dict get $result rejection_db]]"
puts "cpu_s = [format %.1f [characterise::cpu_seconds]]"
