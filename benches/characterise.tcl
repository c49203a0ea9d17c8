# Block characterisation for the model
lappend auto_path [file join [pwd] meas]
package require jolcif::meas

namespace eval characterise {
    variable root [pwd]
    variable period 500e-9
    variable start 100e-9
    variable fullscale 0.9
    variable rate 2e6
    variable failed {}
}

# Common head of every deck
proc characterise::head {title {solver ""}} {
    global env
    set text "$title\n.include $env(SIGNOFF_HEADER)\n"
    if {$solver ne ""} {
        append text "$solver\n"
    }
    append text ".include $env(SIGNOFF_NETLIST)\n"
    return $text
}

# Read "name = number" from a log, or fail
proc characterise::figure {text name deck} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\[-+0-9.eE\]+)" $text - value]
        || ![string is double -strict $value]} {
        error "$deck printed no number for $name"
    }
    return $value
}

# First integrator in a first-order loop: the comparator decides on I1, whose
# load stands for the summer and the second integrator. The comparator drives
# the nets named, which are the DAC's V and VB in the closed loop.
proc characterise::int1_loop {latch_v latch_vb} {
    return "xbias ibias ib1 ib2 vdd 0 bias
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen
xint1 inp inn vrefp vrefn vcm i1p i1n s1p s1n s1p s1n cmc1 ib1 v vb
+ p1 p1b p1d p1db p2 p2b p2d vdd 0 int1
xcmp i1p i1n p1b $latch_v $latch_vb dout vdd 0 comparator
cload1p i1p 0 250f
cload1n i1n 0 250f
cwi1p i1p 0 15f
cwi1n i1n 0 15f"
}

# Supply coupling: the supply bench's first-order loop around int1 with a 1 ns
# step cap, one run with a supply tone and a differential tone of other
# frequencies, one run quiet
proc characterise::supply_deck {name settle count supply_frequency input_frequency tone {runs {tone quiet}}} {
    global env
    variable root
    variable period
    variable start
    set stop [expr {$start + ($settle + $count + 1) * $period + 100e-9}]
    set chan [open [file join $env(SIGNOFF_DIR) $name.sp] w]
    puts $chan [head "JOLCIF model characterisation: supply coupling" ".option method=gear trtol=1"]
    puts $chan ".param amplitude=$tone level=0 fin=$input_frequency phase=0 tclk=100n
.param supply_tone=$tone supply_frequency=$supply_frequency
.include $root/benches/fixture.inc
vdd vdd 0 sin({vdd} {supply_tone} {supply_frequency} {tclk})

[int1_loop v vb]

.control
set num_threads=1"
    foreach run $runs {
        if {$run eq "quiet"} {
            puts $chan "alterparam supply_tone = 0
alterparam amplitude = 0
reset"
        }
        puts $chan "save v(dout) v(i1p) v(i1n)
tran 10n $stop 0 1n
write ${name}_$run.raw v(dout) v(i1p) v(i1n)"
    }
    puts $chan ".endc
.end"
    close $chan
}

# Supply coupling by forced decisions. A closed loop with a quiet supply gives
# the decisions, and a forced run drives them onto the DAC with the 50 mV
# 16 kHz supply tone and a 2.5 mV differential tone at 32 kHz, both with the
# input at common mode and both starting after 20 cycles. The closed loop is
# the quiet reference (doc/accuracy.rst).
namespace eval characterise {
    variable supply_tone 0.05
    variable supply_frequency 16e3
    variable input_frequency 32e3
    variable tone_start_cycles 20
    variable drive 2k
    variable drive_ramp 1e-9
    variable error_limit 1.8e-4
    variable early_limit 1e-3
    variable growth_limit 20e-6
}

# Deck text shared by the closed loop and the forced runs, with the supply
# bench's own breakpoints in place of the modulator's
proc characterise::forced_circuit {title v vb trtol} {
    global env
    variable root
    variable start
    variable period
    variable supply_frequency
    variable input_frequency
    variable tone_start_cycles
    set chan [open [file join $root benches fixture.inc] r]
    set fixture [read $chan]
    close $chan

    # Swap the breakpoints and delay the differential tone
    set include ".include $root/benches/supply_breakpoints.inc"
    if {![regsub -line {^\.include breakpoints\.inc$} $fixture $include fixture]} {
        error "benches/fixture.inc has no line \".include breakpoints.inc\""
    }
    if {[regsub -all {\{fin\} \{tclk\} 0 \{phase\}} $fixture {{input_frequency} {tone_start} 0 {phase}} fixture] != 2} {
        error "benches/fixture.inc no longer has its two input sources as the supply bench expects"
    }

    # Keep Gear over the configuration's method, because the record, step and
    # departure checks of doc/accuracy.rst were run with it
    set tone_start [expr {$start + $tone_start_cycles * $period}]
    set text [head $title ".option method=gear trtol=$trtol"]
    append text ".param vdd=$env(SIGNOFF_VDD)
.param amplitude=0 level=0 fin=$supply_frequency input_frequency=$input_frequency phase=0
.param tclk=100n supply_tone=0 tone_start=[format %.6e $tone_start]
$fixture
vdd vdd 0 sin({vdd} {supply_tone} {fin} {tone_start})

[int1_loop $v $vb]"
}

# Return the PWL points of a driver that repeats a logic waveform, high at
# the supply of the run and low at ground. The drivers stand in for the
# comparator's SR latch with 1 ns edges at the instants where the closed loop
# crossed VDD/2. The supply tone of fin starts at tclk unless tone_start (s)
# is given.
proc characterise::driver_pwl {time values stop {tone_start ""}} {
    global env
    variable drive_ramp
    variable period
    variable start
    set ramp $drive_ramp
    set threshold [expr {$env(SIGNOFF_VDD) / 2.0}]

    # Find the crossings of VDD/2. The latch leaves the operating point at
    # about VDD/2 at some corners and can cross it twice within a driver edge
    # in the first cycle, which no read instant sees, so such a pulse is held
    # at its level there. A later one is an error.
    set high [expr {[lindex $values 0] >= $threshold}]
    set state $high
    set edges {}
    foreach crossing [jolcif::meas::crossings $time $values $threshold] {
        if {[llength $edges] && $crossing - [lindex $edges end 0] < 2 * $ramp} {
            if {$crossing >= $start + $period} {
                error "V crossed VDD/2 twice within [expr {2 * $ramp}] s near $crossing s"
            }
            puts "note: held a [format %.3f [expr {($crossing - [lindex $edges end 0]) * 1e9}]] ns\
                pulse of the latch at [format %.3f [expr {[lindex $edges end 0] * 1e9}]] ns"
            set edges [lrange $edges 0 end-1]
            set state [expr {!$state}]
            continue
        }
        set state [expr {!$state}]
        lappend edges [list $crossing $state]
    }

    # Follow the run's supply at every half cycle between the edges. The
    # corners fall on the ends of phase 2, so that the solver steps onto the
    # instants where I1 is read, where it is still settling.
    set points [list [list 0.0 [DriverLevel $high 0.0 $tone_start]]]
    set grid [expr {$start - 1e-9}]
    set level $high
    foreach edge [concat $edges [list [list [expr {$stop + 2 * $ramp}] $state]]] {
        lassign $edge crossing next
        while {$grid < min($crossing - $ramp, $stop)} {
            lappend points [list $grid [DriverLevel $level $grid $tone_start]]
            set grid [expr {$grid + $period / 2}]
        }
        if {$crossing > $stop} break
        set before [expr {$crossing - $ramp / 2}]
        set after [expr {$crossing + $ramp / 2}]
        lappend points [list $before [DriverLevel $level $before $tone_start]] \
            [list $after [DriverLevel $next $after $tone_start]]
        set level $next
        while {$grid < $after + $ramp} {
            set grid [expr {$grid + $period / 2}]
        }
    }
    set last [expr {$stop + $ramp}]
    lappend points [list $last [DriverLevel $level $last $tone_start]]
    join [lmap point $points {format "%.6e %s" {*}$point}] "\n+ "
}

proc characterise::DriverLevel {high instant tone_start} {
    if {!$high} {
        return 0
    }
    if {$tone_start eq ""} {
        if {$instant <= 100e-9} {
            return {{vdd}}
        }
        return [format {{vdd + supply_tone*sin(6.283185307179586*fin*(%.6e - tclk))}} $instant]
    }
    if {$instant <= $tone_start} {
        return {{vdd}}
    }
    format {{vdd + supply_tone*sin(6.283185307179586*fin*(%.6e - %.6e))}} $instant $tone_start
}

# Write the closed loop of a forced-decision record as NAME_loop.sp
proc characterise::forced_loop_deck {name settle count cap trtol} {
    global env
    set stop [ForcedStop $settle $count]
    set chan [open [file join $env(SIGNOFF_DIR) ${name}_loop.sp] w]
    puts $chan [forced_circuit "JOLCIF supply coupling: closed loop" v vb $trtol]
    puts $chan ".control
set num_threads=1
save v(i1p) v(i1n) v(v) v(vb)
tran 10n $stop 0 $cap
write ${name}_loop.raw v(i1p) v(i1n) v(v) v(vb)
.endc
.end"
    close $chan
}

proc characterise::ForcedStop {settle count} {
    variable start
    variable period
    expr {$start + ($settle + $count) * $period + 5e-9}
}

# Write a deck that forces the closed loop's decisions in one run for each
# {run supply_tone input_tone} of runs, at one integration setting
proc characterise::forced_deck {deck drivers stop cap trtol runs} {
    global env
    set chan [open [file join $env(SIGNOFF_DIR) $deck.sp] w]
    puts $chan [forced_circuit "JOLCIF supply coupling: forced decisions" v_latch vb_latch $trtol]
    puts $chan "* DAC drivers
$drivers

.control
set num_threads=1"
    foreach run $runs {
        lassign $run name supply input
        puts $chan "alterparam supply_tone = $supply
alterparam amplitude = $input
reset
save v(i1p) v(i1n) v(v) v(v_latch) v(vb_latch)
tran 10n $stop 0 $cap
write $name.raw v(i1p) v(i1n) v(v) v(v_latch) v(vb_latch)
"
    }
    puts $chan ".endc
.end"
    close $chan
}

# After NAME_loop.sp has run, force its decisions and return the figures of
# the forced runs. Options: -trtol, -input_tone, -checks (any of quiet,
# reference and double), -reference (cap and trtol of the reference setting),
# -windows ({first last} step ranges to fit besides the record), -exclude
# (steps left out of every fit), -refit (read the raw files of an earlier run)
# and -parallel (simulations at once).
proc characterise::forced_supply {name settle count cap args} {
    global env
    variable period
    variable fullscale
    variable rate
    variable supply_tone
    variable supply_frequency
    variable input_frequency
    variable tone_start_cycles
    variable start
    variable drive
    variable error_limit
    variable early_limit
    variable growth_limit
    set options [dict merge {-trtol 2 -input_tone 0.0025 -checks {} -reference {} -windows {}
        -exclude {} -refit 0 -parallel 3} $args]
    dict with options {}
    set folder $env(SIGNOFF_DIR)
    set stop [ForcedStop $settle $count]
    set last [expr {$settle + $count}]
    set instants [phase_ends 0 $last]
    set inputs [lmap instant [lrange $instants 0 end-1] {expr {$instant + $period / 2}}]
    set threshold [expr {$env(SIGNOFF_VDD) / 2.0}]
    set loop_raw [file join $folder ${name}_loop.raw]
    set loop [jolcif::meas::integrator_record $loop_raw $instants $threshold 0 $inputs]

    # Name the forced runs of the bench and of its checks
    set decks [list ${name}_forced [list [list ${name}_tone $supply_tone ${-input_tone}]] $cap ${-trtol}]
    set pairs [list record ${name}_tone]
    foreach check ${-checks} {
        switch -exact -- $check {
            quiet {
                lappend decks ${name}_forced_quiet [list [list ${name}_quiet 0 0]] $cap ${-trtol}
            }
            reference {
                if {"quiet" ni ${-checks}} {
                    error "the reference check needs the quiet check"
                }
                lassign ${-reference} reference_cap reference_trtol
                lappend decks ${name}_reference_quiet [list [list ${name}_reference_quiet 0 0]] \
                    $reference_cap $reference_trtol \
                    ${name}_reference_tone [list [list ${name}_reference_tone $supply_tone ${-input_tone}]] \
                    $reference_cap $reference_trtol
            }
            double {
                lappend decks ${name}_double_supply \
                    [list [list ${name}_double_supply [expr {2 * $supply_tone}] ${-input_tone}]] $cap ${-trtol} \
                    ${name}_double_input \
                    [list [list ${name}_double_input $supply_tone [expr {2 * ${-input_tone}}]]] $cap ${-trtol}
            }
            default {
                error "unknown check \"$check\": must be quiet, reference or double"
            }
        }
    }

    # Force the closed loop's decisions on the DAC
    if {!${-refit}} {
        set vectors [jolcif::meas::raw_vectors $loop_raw]
        set time [dict get $vectors time]
        set tone_start [expr {$start + $tone_start_cycles * $period}]
        set drivers "vforcev v_source 0 pwl([driver_pwl $time [dict get $vectors v(v)] $stop $tone_start])
rforcev v_source v $drive
vforcevb vb_source 0 pwl([driver_pwl $time [dict get $vectors v(vb)] $stop $tone_start])
rforcevb vb_source vb $drive"
        set names {}
        foreach {deck runs deck_cap deck_trtol} $decks {
            forced_deck $deck $drivers $stop $deck_cap $deck_trtol $runs
            lappend names $deck
        }
        for {set n 0} {$n < [llength $names]} {incr n ${-parallel}} {
            run_all [lrange $names $n [expr {$n + ${-parallel} - 1}]]
        }
    }

    # Read every forced run. Its own comparator must decide as driven, or as
    # the closed loop's comparator did on the same input, from the third
    # decision on, after the start from the operating point.
    set records [dict create loop $loop]
    set result [dict create left {}]
    foreach {deck runs deck_cap deck_trtol} $decks {
        foreach run $runs {
            set run_name [lindex $run 0]
            set key [string range $run_name [string length $name]+1 end]
            set record [jolcif::meas::integrator_record [file join $folder $run_name.raw] \
                $instants $threshold 1 $inputs]
            if {[dict get $record decisions] ne [dict get $loop decisions]} {
                error "$run_name.raw was not driven with the closed loop's decisions"
            }
            dict set result left $key [jolcif::meas::latch_check $loop $record 2]
            dict set records $key $record
        }
    }

    # Bound the tone run's departure from the closed loop before its tones.
    # The first cycle from the operating point departs by about 1 mV at every
    # step tried, and recovers in the next, so it is reported apart.
    lassign [jolcif::meas::departure $loop [dict get $records tone] $tone_start_cycles 2] early
    lassign [jolcif::meas::departure $loop [dict get $records tone] 1] start_departure
    if {$early > $early_limit} {
        error "the forced run departs from the closed loop by [format %.3g $early] V\
            in cycles 2 to $tone_start_cycles"
    }
    dict set result start_departure $start_departure

    # Fit the record and the windows asked for
    set fit {jolcif::meas::supply_rejection}
    set common [list $fullscale $supply_frequency $input_frequency $rate]
    dict set result early $early
    foreach window [concat [list [list $settle $last]] ${-windows}] {
        lassign $window first end
        set record [{*}$fit $loop [dict get $records tone] $supply_tone ${-input_tone} {*}$common \
            $first $end $error_limit ${-exclude}]
        if {abs([dict get $record drift]) >= $growth_limit} {
            error "the forced run parts from the closed loop by\
                [format %.3g [expr {1e6 * [dict get $record drift]}]] uV a cycle over steps $first to $end"
        }
        dict set result windows $window $record
    }
    set bench [dict get $result windows [list $settle $last]]

    # Checks: the forced quiet run as the reference, the reference setting,
    # and each tone doubled. Their own standard errors are not judged.
    set limit [expr {$error_limit * [dict get $bench input_gain]}]
    foreach check ${-checks} {
        switch -exact -- $check {
            quiet {
                lassign [jolcif::meas::departure $loop [dict get $records quiet] $tone_start_cycles 2] \
                    quiet_early quiet_growth
                set against [{*}$fit [dict get $records quiet] [dict get $records tone] $supply_tone \
                    ${-input_tone} {*}$common $settle $last Inf ${-exclude}]
                dict set result quiet [dict create early $quiet_early growth $quiet_growth \
                    rejection_db [dict get $against rejection_db] \
                    error [jolcif::meas::supply_gain_change $bench $against] limit $limit]
            }
            reference {
                set quiet [{*}$fit [dict get $records quiet] [dict get $records tone] $supply_tone \
                    ${-input_tone} {*}$common $settle $last Inf ${-exclude}]
                set against [{*}$fit [dict get $records reference_quiet] [dict get $records reference_tone] \
                    $supply_tone ${-input_tone} {*}$common $settle $last Inf ${-exclude}]
                dict set result reference [dict create rejection_db [dict get $against rejection_db] \
                    error [jolcif::meas::supply_gain_change $quiet $against] limit $limit]
            }
            double {
                set supply [{*}$fit $loop [dict get $records double_supply] [expr {2 * $supply_tone}] \
                    ${-input_tone} {*}$common $settle $last Inf ${-exclude}]
                set input [{*}$fit $loop [dict get $records double_input] $supply_tone \
                    [expr {2 * ${-input_tone}}] {*}$common $settle $last Inf ${-exclude}]
                dict set result double [dict create \
                    supply_rejection_db [dict get $supply rejection_db] \
                    input_rejection_db [dict get $input rejection_db] \
                    input_gain_db [expr {20 * log10([dict get $supply input_gain] / [dict get $bench input_gain])}] \
                    supply_gain_db [expr {20 * log10([dict get $input supply_gain] / [dict get $bench supply_gain])}]]
            }
        }
    }
    return $result
}

# Ends of the phases 2 of cycles first to last, 1 ns before each cycle ends
proc characterise::phase_ends {first last} {
    variable period
    variable start
    set ends {}
    for {set n $first} {$n <= $last} {incr n} {
        lappend ends [expr {$start + $n * $period - 1e-9}]
    }
    return $ends
}

# Differential output of OTA 1 or 2 from the vectors of a raw file
proc characterise::differential {vectors ota} {
    lmap p [dict get $vectors v(i${ota}p)] n [dict get $vectors v(i${ota}n)] {expr {$p - $n}}
}

# Tone fit of one supply run, with the DAC level's part at dac_frequencies
proc characterise::supply_fit {path settle count frequencies {dac_frequencies {}}} {
    global env
    variable period
    variable fullscale
    variable rate
    set vectors [jolcif::meas::raw_vectors $path]
    set time [dict get $vectors time]
    set instants [phase_ends $settle [expr {$settle + $count}]]
    set integrator [lmap p [jolcif::meas::sample_waveform $time [dict get $vectors v(i1p)] $instants] \
                         n [jolcif::meas::sample_waveform $time [dict get $vectors v(i1n)] $instants] \
                         {expr {$p - $n}}]
    set bits [jolcif::meas::sample_bitstream $time [dict get $vectors v(dout)] \
        [lmap t $instants {expr {$t + $period}}] [expr {$env(SIGNOFF_VDD) / 2.0}]]
    jolcif::meas::tone_fit $integrator $bits $fullscale $frequencies $rate $dac_frequencies
}

# Rejection in dB, differential gain, the DAC level's change in FS per volt of
# supply and the first integrator's offset in FS from the two runs of a supply
# deck. The DAC part is fitted as the supply bench fits it, by the tone times V.
proc characterise::supply {name settle count supply_frequency input_frequency tone} {
    global env
    variable fullscale
    set frequencies [list $supply_frequency $input_frequency]
    set with [supply_fit [file join $env(SIGNOFF_DIR) ${name}_tone.raw] $settle $count \
        $frequencies $supply_frequency]
    set without [supply_fit [file join $env(SIGNOFF_DIR) ${name}_quiet.raw] $settle $count \
        $frequencies $supply_frequency]
    set supply_gain [expr {$fullscale * [jolcif::meas::added_tones $with $without $supply_frequency] / $tone}]
    set input_gain [expr {$fullscale * [jolcif::meas::added_tones $with $without $input_frequency] / $tone}]
    if {$supply_gain <= 0.0 || $input_gain <= 0.0} {
        error "supply run found no tone"
    }
    dict create supply_rejection_db [expr {20.0 * log10($input_gain / $supply_gain)}] \
        supply_input_gain $input_gain \
        supply_dac_fs_per_v [expr {[jolcif::meas::added_dac_tones $with $without $supply_frequency] / $tone}] \
        offset_fs [dict get $without offset_fs]
}

# The loop benches' fixture with the first integrator left to the run's netlist
proc characterise::loop_fixture {} {
    variable root
    set chan [open [file join $root benches loopfixture.inc] r]
    set text [read $chan]
    close $chan
    set text [regsub -line {^\.include \$ROOT/spice/int1\.spice$} $text "* int1 from the run's netlist"]
    if {[string first "int1.spice" $text] >= 0} {
        error "benches/loopfixture.inc still includes spice/int1.spice"
    }
    string map [list {$ROOT} $root] $text
}

# First integrator of the run's netlist: its elements and the branches around
# its summing nodes
proc characterise::int1_network {} {
    global env
    set chan [open $env(SIGNOFF_NETLIST) r]
    set text [read $chan]
    close $chan
    set elements [jolcif::meas::flat_elements [jolcif::meas::netlist_subckts $text] int1]
    list $elements [jolcif::meas::int1_network $elements]
}

# Sampled noise and loop gain of both OTAs from one settle. KLU stops .noise,
# so this deck selects the sparse solver after the header.
proc characterise::loop_deck {name network} {
    global env
    variable root
    set plates [dict get $network plates]
    set chan [open [file join $env(SIGNOFF_DIR) $name.sp] w]
    puts $chan [head "JOLCIF model characterisation: loop gains and noise" ".option sparse"]
    puts $chan [loop_fixture]
    puts $chan "* voltage across each Cs and on both plates, for the charge sampled in phase 1
ecsp csp 0 xint1.[dict get $plates tpp] xint1.[dict get $plates bpp] 1
ecsn csn 0 xint1.[dict get $plates tpn] xint1.[dict get $plates bpn] 1
etop top 0 xint1.[dict get $plates tpp] xint1.[dict get $plates tpn] 1
ebottom bottom 0 xint1.[dict get $plates bpp] xint1.[dict get $plates bpn] 1"
    puts $chan "* poly resistor of the DAC alone, for its noise
ipoly 0 rpoly dc 1u ac 1
xrpoly rpoly 0 0 sky130_fd_pr__res_high_po_0p35 l=50
cpoly rpoly 0 1p"
    puts $chan ".control
set num_threads=1
source $root/benches/loopsettle.ngs
write settle.raw v(i1p) v(i1n) v(i2p) v(i2n)

* capacitors and input devices around the summing nodes
reset
op"
    foreach path [dict get $network units] {
        puts $chan "print @c.xint1.$path.c1\[capacitance\]"
    }
    dict for {path model} [dict get $network gates] {
        puts $chan "print @m.xint1.$path.m$model\[cgg\]"
    }
    puts $chan "
* sampled noise of the first integrator in phase 2 with each device's share,
* ahead of the AC runs because a noise run after them did not converge
noise v(i1p,i1n) vpr1p dec 20 10k 1g 100000
setplot noise2
let int1_noise = onoise_total
echo \"int1_noise_v = \$&int1_noise\"
print all > noise_contributions.txt

* noise sampled in phase 1 across Cs, on the top plates and on the bottom
* plates, with CLK held high
alterparam clk_start_level = 1
reset
noise v(csp,csn) vpr1p dec 20 10k 10g
setplot noise4
let int1_sampled = onoise_total
echo \"int1_sampled_noise_v = \$&int1_sampled\"
noise v(top) vpr1p dec 20 10k 10g
setplot noise6
let int1_top = onoise_total
echo \"int1_top_noise_v = \$&int1_top\"
noise v(bottom) vpr1p dec 20 10k 10g
setplot noise8
let int1_bottom = onoise_total
echo \"int1_bottom_noise_v = \$&int1_bottom\"
alterparam clk_start_level = 0"
    # ngspice numbers the plots by one counter, which moves on only when a
    # plot's name is taken, so after the four noise runs the voltage runs land
    # in ac8 and ac10 and the poly spectrum in noise11
    foreach ota {1 2} ac_voltage {8 10} {
        puts $chan "
* OTA $ota, voltage and current injection with CLK held low
alterparam vinj$ota = 0.5
reset
save all
ac dec 20 1 1g
let tv = -(v(s${ota}p) - v(s${ota}n))/(v(g${ota}p) - v(g${ota}n))
let ota = (v(i${ota}p) - v(i${ota}n))/(v(g${ota}p) - v(g${ota}n))
alterparam vinj$ota = 0
alterparam iinj$ota = 0.5
reset
ac dec 20 1 1g
let iret = -(vpr${ota}p#branch - vpr${ota}n#branch)
let ti = iret/(1 - iret)
alterparam iinj$ota = 0
let tl = (ac${ac_voltage}.tv*ti - 1)/(ac${ac_voltage}.tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let gain_db = db(ac${ac_voltage}.ota\[0\])
echo \"ota${ota}_gain_db = \$&gain_db\"
meas ac ugf_hz when tdb=0
meas ac phase_ugf find tph when tdb=0
let pm_deg = 180 + phase_ugf
echo \"ota${ota}_ugf_hz = \$&ugf_hz\"
echo \"ota${ota}_pm_deg = \$&pm_deg\""
    }
    puts $chan "
* poly resistor noise at 1 kHz against its resistance
reset
op
let poly_ohm = v(rpoly)/1u
echo \"poly_ohm = \$&poly_ohm\"
noise v(rpoly) ipoly dec 10 1k 10k
setplot noise11
let poly_density = onoise_spectrum\[0\]
echo \"poly_noise_v_per_rthz = \$&poly_density\"
.endc
.end"
    close $chan
}

# Swing of both OTAs: V held high with the input at -FS, so the first
# integrator steps by 0.6 FS a cycle into its limit and drags the second
proc characterise::step_deck {name cycles} {
    global env
    variable root
    variable period
    variable start
    set stop [expr {$start + $cycles * $period}]
    set chan [open [file join $env(SIGNOFF_DIR) $name.sp] w]
    puts $chan [head "JOLCIF model characterisation: output swing"]
    puts $chan [loop_fixture]
    puts $chan ".control
set num_threads=1
alterparam level = -0.9
alterparam r_cmp = 1e12
alterparam r_hold = 1
reset
save v(i1p) v(i1n) v(i2p) v(i2n)
tran 10n $stop 0 5n
write $name.raw v(i1p) v(i1n) v(i2p) v(i2n)
.endc
.end"
    close $chan
}

# Swing in FS as the largest value at the ends of the phases 2
proc characterise::swings {path cycles} {
    variable fullscale
    set vectors [jolcif::meas::raw_vectors $path]
    set time [dict get $vectors time]
    set ends [phase_ends 1 [expr {$cycles - 1}]]
    set result {}
    foreach ota {1 2} {
        set output [differential $vectors $ota]
        dict set result ota${ota}_swing_fs [expr {[jolcif::meas::plateau_swing $time $output $ends] / $fullscale}]
    }
    return $result
}

# Slew in V/us as the fastest 30-70% step of a phase 2 in the loop's settle.
# Only steps of at least the given size in FS count, because a small step
# settles linearly and would read low.
proc characterise::slews {path cycles least} {
    variable period
    variable start
    variable fullscale
    set vectors [jolcif::meas::raw_vectors $path]
    set time [dict get $vectors time]
    set result {}
    foreach ota {1 2} smallest $least {
        set output [differential $vectors $ota]
        set slew 0.0
        for {set n 1} {$n < $cycles} {incr n} {
            set begin [expr {$start + $n * $period - $period / 2 + 2e-9}]
            set end [expr {$start + $n * $period - 1e-9}]
            lassign [jolcif::meas::sample_waveform $time $output [list $begin $end]] from to
            if {abs($to - $from) < $smallest * $fullscale} continue
            set slew [expr {max($slew, [jolcif::meas::step_slew $time $output $begin $end])}]
        }
        if {$slew <= 0.0} {
            error "OTA $ota made no step of $smallest FS in $cycles cycles"
        }
        dict set result ota${ota}_slew_v_per_us [expr {$slew * 1e-6}]
    }
    return $result
}

# Run several decks at once, failing if any fails. Returns name -> log text.
proc characterise::run_all {names} {
    global env
    variable pending
    variable logs
    variable failed
    set folder $env(SIGNOFF_DIR)
    set failed [dict create]
    set pending {}
    set logs [dict create]
    foreach name $names {
        puts "running $name.sp"
        set chan [open [list | sh -c {cd "$1" && exec ngspice -b "$2.sp"} run $folder $name 2>@1] r]
        fconfigure $chan -blocking 0
        dict set logs $name ""
        lappend pending $name
        fileevent $chan readable [list characterise::Collect $chan $name]
    }
    flush stdout
    while {[llength $pending]} {
        vwait characterise::pending
    }
    set failures {}
    dict for {name text} $logs {
        set out [open [file join $folder $name.log] w]
        puts -nonewline $out $text
        close $out
        if {[dict exists $characterise::failed $name]} {
            lappend failures "ngspice failed on $name.sp: [dict get $characterise::failed $name]"
            continue
        }
        foreach pattern {{(?i)\merror\M} {(?i)\mfatal\M} {(?i)singular matrix} {(?i)timestep too small}} {
            if {[regexp -line $pattern $text line]} {
                lappend failures "ngspice reported \"$line\" in $name.sp"
            }
        }
    }
    if {[llength $failures]} {
        error "[join $failures \n] (logs in $folder)"
    }
    return $logs
}

proc characterise::Collect {chan name} {
    variable pending
    variable logs
    variable failed
    dict append logs $name [read $chan]
    if {[eof $chan]} {
        fconfigure $chan -blocking 1
        if {[catch {close $chan} message]} {
            dict set failed $name $message
        }
        set pending [lsearch -all -inline -not -exact $pending $name]
    }
}

# Build the model and its testbench in the run folder
proc characterise::model_build {} {
    global env
    variable root
    set binary [file join $env(SIGNOFF_DIR) model.vvp]
    exec iverilog -g2012 -o $binary [file join $root model jolcif_model.sv] \
        [file join $root model model_tb.sv] 2>@1
    return $binary
}

# Run the model for settle + count cycles and return the last count bits as +1/-1
proc characterise::model_run {binary params settle count name} {
    global env
    set folder $env(SIGNOFF_DIR)
    set params_path [file join $folder ${name}_params.txt]
    set bits_path [file join $folder ${name}_bits.txt]
    jolcif::meas::write_params $params_path $params
    set output [exec vvp -n $binary +cycles=[expr {$settle + $count}] \
        +params=$params_path +bits=$bits_path 2>@1]
    if {[regexp -line {(?i)^.*(fatal|error).*$} $output line]} {
        error "model run $name: $line"
    }
    set chan [open $bits_path r]
    set lines [split [string trim [read $chan]] \n]
    close $chan
    if {[llength $lines] != $settle + $count} {
        error "model run $name wrote [llength $lines] bits, not [expr {$settle + $count}]"
    }
    lmap line [lrange $lines $settle end] {
        switch -exact -- $line {
            1 {expr {1}}
            0 {expr {-1}}
            default {error "model run $name wrote \"$line\" as a bit"}
        }
    }
}

# CPU seconds of this process and of every child it has waited for
proc characterise::cpu_seconds {} {
    set chan [open /proc/self/stat r]
    set fields [split [lindex [split [read $chan] )] end]]
    close $chan
    set ticks [exec getconf CLK_TCK]
    set fields [lrange [string trim [join $fields " "]] 0 end]
    expr {([lindex $fields 11] + [lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14]) / double($ticks)}
}
