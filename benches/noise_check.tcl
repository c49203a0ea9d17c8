# Transient check of the noise referral
#
# tclsh benches/noise_check.tcl RUN_FOLDER OUT_FOLDER ?TMAX?
#
# RUN_FOLDER is a model bench run folder: its header.spice sets the corner,
# its cells.spice holds the extracted first integrator and its command.log
# the capacitances that the referral used. Six decks run the supply
# bench's first-order loop (comparator on I1), once quiet and once each with
# a seeded sequence in phase 2 in series with the gates of the OTA input
# devices on GP, as a current across those devices and between the positive
# Cs bottom plate and its switches, and in phase 1 between that plate and its
# switches and between the positive top plate's switch and VCM.
lappend auto_path [file join [pwd] meas]
package require jolcif::meas

lassign $argv run_folder out_folder step_cap
if {$out_folder eq ""} {
    puts stderr "usage: tclsh benches/noise_check.tcl RUN_FOLDER OUT_FOLDER ?TMAX?"
    exit 2
}
if {$step_cap eq ""} {
    set step_cap 1n
}
set root [pwd]
set run_folder [file normalize $run_folder]
set out_folder [file normalize $out_folder]
foreach name {header.spice cells.spice command.log} {
    if {![file exists [file join $run_folder $name]]} {
        puts stderr "noise check: no $name in $run_folder"
        exit 1
    }
}
file mkdir $out_folder

proc slurp {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

proc fail {message} {
    puts stderr "noise check: $message"
    exit 1
}

# Take the referral's capacitances from the model run
set log [slurp [file join $run_folder command.log]]
foreach name {int1_a1 int1_beta int1_sampling_ff int1_top_ff} {
    if {![regexp -line "^$name = (\\S+)\$" $log - value] || ![string is double -strict $value]} {
        fail "the model run printed no $name"
    }
    set capacitance($name) $value
}
set header [slurp [file join $run_folder header.spice]]
if {![regexp -line {^\.param vdd=(\S+)$} $header - vdd]} {
    fail "the header sets no vdd"
}

# Run ngspice in the mode that signoff sets for the kit's models
set chan [open [file join $out_folder .spiceinit] w]
puts $chan "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
close $chan

# Seed the sequence, one value a cycle
set period 500e-9
set start 100e-9
set settle 16
set count 48
set amplitude 2e-3
expr {srand(7)}
set sequence {}
for {set k 0} {$k < $count} {incr k} {
    lappend sequence [expr {$amplitude * (2.0 * rand() - 1.0)}]
}

# Hold each value from 20 ns into phase 2 to 20 ns into the next phase 1,
# or for the phase-1 sources from 20 ns into phase 1 to 20 ns into phase 2.
# Phase 1 of cycle n runs from start + n period for half a period. The nodes
# that a source drives are sampled at the end of its own phase only, each
# edge comes after the switches of the last phase have opened, and it has
# 230 ns, about ten time constants of the OTA's loop, to settle before the
# next end of a phase.
foreach phase {1 2} {
    set points {0 0}
    set n $settle
    foreach value $sequence {
        set on [expr {$start + $n * $period + ($phase - 1) * 0.5 * $period + 20e-9}]
        set off [expr {$on + 0.5 * $period}]
        foreach {time level} [list $on 0 [expr {$on + 5e-9}] $value $off $value [expr {$off + 5e-9}] 0] {
            lappend points [format %.6e $time] [format %.6e $level]
        }
        incr n
    }
    set source($phase) "pwl([join $points])"
}

# Copy the extracted int1 with sources where device noise sits: two in
# series between the positive Cs bottom plate net and the devices that drive
# it (input switches and DAC resistor), one for each phase, one between GP
# and the gates of the OTA input devices on it, a current across those
# devices as their channel noise, and one between VCM and the switch that
# holds the positive top plate in phase 1. The plates and GP keep their
# wiring capacitance, which the referral counts on the plates and the
# summing node.
set cells [slurp [file join $run_folder cells.spice]]
if {![regexp -line -indices {^\.subckt int1 .*$} $cells header_range]} {
    fail "cells.spice has no int1"
}
set first [lindex $header_range 0]
set last [string first "\n.ends" $cells $first]
set int1 [string range $cells $first [expr {$last + 5}]]
if {[regexp -line {^\+} $int1]} {
    fail "int1 has continued lines"
}
set probe {}
set drivers 0
set gates 0
set holds 0
foreach line [split $int1 \n] {
    if {[regexp {^X\S+ .*\mxsc_bpp\M} $line] && ![string match *cap_mim* $line]} {
        set line [regsub -all {\mxsc_bpp\M} $line xsc_bpp_probe]
        incr drivers
    }
    if {[regexp {^X\S+ (VCM \S+ xsc_tpp|xsc_tpp \S+ VCM) } $line]} {
        set line [regsub {\mVCM\M} $line xsc_vcm_probe]
        incr holds
    }
    if {[regexp {^(X\S+ xota_tail) GP (.*fet.*)$} $line - head tail]} {
        set line "$head xota_gate_probe $tail"
        incr gates
    }
    lappend probe $line
}
set probe [join $probe \n]
if {$drivers < 2 || ![regexp -line {^X\S+ .*\mxsc_bpp_probe\M.*res_} $probe]} {
    fail "the extracted int1 shows $drivers devices on the positive Cs bottom plate, not the switches and DAC resistor"
}
if {$gates == 0} {
    fail "the extracted int1 shows no OTA input device on GP"
}
if {![regexp -line {^X\S+ xota_tail xota_gate_probe xota_fold_p } $probe]} {
    fail "the OTA input devices on GP do not run from xota_tail to xota_fold_p"
}
if {$holds != 2} {
    fail "the extracted int1 shows $holds switches from VCM to the positive top plate, not 2"
}
set probe [regsub -line {^\.subckt int1 (.*)$} $probe {.subckt int1_probe \1 SEQUENCE SEQUENCE1}]
set probe [string map [list "\n.ends" "
ebottom xsc_bpp xsc_bpp_phase1 SEQUENCE VSS {bottom_gain}
ebottom1 xsc_bpp_phase1 xsc_bpp_probe SEQUENCE1 VSS {bottom1_gain}
etop1 xsc_vcm_probe VCM SEQUENCE1 VSS {top1_gain}
egate xota_gate_probe GP SEQUENCE VSS {gate_gain}
gchannel xota_fold_p xota_tail SEQUENCE VSS {channel_gain}
.ends"] $probe]
set chan [open [file join $out_folder int1_probe.spice] w]
puts $chan "* first integrator with sources at the positive Cs bottom plate and input devices\n$probe"
close $chan

# Write one deck per run
set stop [expr {$start + ($settle + $count + 1) * $period + 100e-9}]
set runs {quiet {0 0 0 0 0} gate {1 0 0 0 0} bottom {0 1 0 0 0} channel {0 0 1e-4 0 0}
          bottom1 {0 0 0 1 0} top1 {0 0 0 0 1}}
set plates {v(xint1.xsc_tpp) v(xint1.xsc_tpn) v(xint1.xsc_bpp) v(xint1.xsc_bpn)}
dict for {run gains} $runs {
    lassign $gains gate_gain bottom_gain channel_gain bottom1_gain top1_gain
    set chan [open [file join $out_folder $run.sp] w]
    puts $chan "JOLCIF noise referral check: $run
.include [file join $run_folder header.spice]
.include [file join $run_folder cells.spice]
.include [file join $out_folder int1_probe.spice]

.param amplitude=0 level=0 fin=16k phase=0 tclk=100n
.param gate_gain=$gate_gain bottom_gain=$bottom_gain channel_gain=$channel_gain
.param bottom1_gain=$bottom1_gain top1_gain=$top1_gain
.include $root/benches/fixture.inc
vdd vdd 0 {vdd}

* first-order loop: the comparator decides on the integrator output
xbias ibias ib1 ib2 vdd 0 bias
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen
xint1 inp inn vrefp vrefn vcm i1p i1n s1p s1n s1p s1n cmc1 ib1 v vb
+ p1 p1b p1d p1db p2 p2b p2d vdd 0 sequence sequence1 int1_probe
xcmp i1p i1n p1b v vb dout vdd 0 comparator
cload1p i1p 0 250f
cload1n i1n 0 250f
cwi1p i1p 0 15f
cwi1n i1n 0 15f

* injected sequences, in phase 2 and in phase 1
vsequence sequence 0 $source(2)
vsequence1 sequence1 0 $source(1)

.control
set num_threads=1
save v(dout) v(i1p) v(i1n) v(p1) v(p2) $plates
tran 10n [format %.6e $stop] 0 $step_cap
write $run.raw v(dout) v(i1p) v(i1n) v(p1) v(p2) $plates
.endc
.end"
    close $chan
}

# Run two decks at a time
puts "running [join [dict keys $runs] {, }] with the step cap at $step_cap"
flush stdout
set script {cd "$0" && /usr/bin/time -o "$1.cpu" -f %U ngspice -b "$1.sp" > "$1.log" 2>&1}
if {[catch {exec printf {%s\n} {*}[dict keys $runs] | xargs -P 2 -n 1 sh -c $script $out_folder} message]} {
    fail "ngspice failed: $message"
}
set vectors [dict create]
dict for {run gains} $runs {
    set text [slurp [file join $out_folder $run.log]]
    if {[regexp -line {(?i)^.*(error|singular matrix|timestep too small|true gmin stepping failed|source stepping failed).*$} $text line]} {
        fail "ngspice reported \"[string trim $line]\" in $run.sp"
    }
    set cpu($run) [string trim [slurp [file join $out_folder $run.cpu]]]
    dict set vectors $run [jolcif::meas::raw_vectors [file join $out_folder $run.raw]]
}

# Sample I1 at the ends of phase 1 and of phase 2, with the clock checked there
set ends1 {}
set ends2 {}
for {set n $settle} {$n <= $settle + $count} {incr n} {
    lappend ends1 [expr {$start + $n * $period + 0.5 * $period - 1e-9}]
    lappend ends2 [expr {$start + ($n + 1) * $period - 1e-9}]
}
set quiet [dict get $vectors quiet]
foreach phase {1 2} instants [list $ends1 $ends2] {
    foreach level [jolcif::meas::sample_waveform [dict get $quiet time] [dict get $quiet v(p$phase)] $instants] {
        if {$level < 0.5 * $vdd} {
            fail "P$phase is low at an instant taken as the end of phase $phase"
        }
    }
}
dict for {run gains} $runs {
    set data [dict get $vectors $run]
    set time [dict get $data time]
    foreach phase {1 2} instants [list $ends1 $ends2] {
        set integrator($run,$phase) [lmap p [jolcif::meas::sample_waveform $time [dict get $data v(i1p)] $instants] \
                                          n [jolcif::meas::sample_waveform $time [dict get $data v(i1n)] $instants] \
                                          {expr {$p - $n}}]
    }
    foreach plate {t b} {
        foreach side {p n} {
            set name v(xint1.xsc_${plate}p$side)
            if {![dict exists $data $name]} {
                fail "the $run run saved no $name"
            }
            set side_voltage($side) [jolcif::meas::sample_waveform $time [dict get $data $name] $ends1]
        }
        set plate_voltage($run,$plate) [lmap p $side_voltage(p) n $side_voltage(n) {expr {$p - $n}}]
    }
    set bits($run) [jolcif::meas::sample_bitstream $time [dict get $data v(dout)] \
        $ends2 [expr {$vdd / 2.0}]]
}

# Fit the gain in I1 and the jump at the end of phase 2 against the quiet run
set results {}
foreach run {gate bottom channel} {
    if {$bits($run) ne $bits(quiet)} {
        fail "the $run run made other decisions than the quiet run"
    }
    set kept [jolcif::meas::injected_gain [lrange $integrator($run,1) 0 end-1] [lrange $integrator(quiet,1) 0 end-1] \
        [lrange $integrator($run,1) 1 end] [lrange $integrator(quiet,1) 1 end] $sequence]
    set jump [jolcif::meas::injected_gain [lrange $integrator($run,1) 0 end-1] [lrange $integrator(quiet,1) 0 end-1] \
        [lrange $integrator($run,2) 0 end-1] [lrange $integrator(quiet,2) 0 end-1] $sequence]
    dict set results ${run}_gain [dict get $kept gain]
    dict set results ${run}_residual_v_rms [dict get $kept residual_v_rms]
    dict set results ${run}_phase2_gain [dict get $jump gain]
}

# Fit the phase-1 sources' gains in I1 and on both plates at the end of
# phase 1, where the charge that stays on Cs is taken
set zeros [lrepeat [llength $sequence] 0.0]
foreach run {bottom1 top1} {
    if {$bits($run) ne $bits(quiet)} {
        fail "the $run run made other decisions than the quiet run"
    }
    set kept [jolcif::meas::injected_gain [lrange $integrator($run,1) 0 end-1] [lrange $integrator(quiet,1) 0 end-1] \
        [lrange $integrator($run,1) 1 end] [lrange $integrator(quiet,1) 1 end] $sequence]
    dict set results ${run}_gain [dict get $kept gain]
    dict set results ${run}_residual_v_rms [dict get $kept residual_v_rms]
    foreach plate {t b} {
        set fit [jolcif::meas::injected_gain $zeros $zeros [lrange $plate_voltage($run,$plate) 0 end-1] \
            [lrange $plate_voltage(quiet,$plate) 0 end-1] $sequence]
        dict set results ${run}_${plate}p_gain [dict get $fit gain]
    }
}

# Expect the formulas' gains: minus a1 for the bottom plate, and for the
# gate a1 beta times its phase-2 output times Ctop / Cs or 1
set a1 $capacitance(int1_a1)
set beta $capacitance(int1_beta)
set top_ratio [expr {$capacitance(int1_top_ff) / $capacitance(int1_sampling_ff)}]
set phase2 [dict get $results gate_phase2_gain]
dict set results bottom_expected [expr {-$a1}]
dict set results gate_expected_cs [expr {$a1 * $beta * $phase2}]
dict set results gate_expected_top [expr {$a1 * $beta * $phase2 * $top_ratio}]
dict set results gate_phase2_expected [expr {-1.0 / $beta}]

# Expect the channel current's gain likewise from its phase-2 output
set phase2 [dict get $results channel_phase2_gain]
dict set results channel_expected_cs [expr {$a1 * $beta * $phase2}]
dict set results channel_expected_top [expr {$a1 * $beta * $phase2 * $top_ratio}]

# Expect the same from the summing node, which the gate source moves by
# minus its value, to check the charge that leaves with Cs on its own
dict set results gate_summing_expected_cs [expr {-$a1}]
dict set results gate_summing_expected_top [expr {-$a1 * $top_ratio}]

# Expect a1 times the charge over Cs for the phase-1 sources, from the plate
# voltages at the end of phase 1: vb - (Ctop / Cs) vt, or vb - vt across Cs.
# The bottom plate carries the input, so it enters with a plus sign.
foreach run {bottom1 top1} {
    set top [dict get $results ${run}_tp_gain]
    set bottom [dict get $results ${run}_bp_gain]
    dict set results ${run}_expected_cs [expr {$a1 * ($bottom - $top)}]
    dict set results ${run}_expected_top [expr {$a1 * ($bottom - $top_ratio * $top)}]
}

# Report
set chan [open [file join $out_folder noise_check.txt] w]
foreach {name value} [concat $results [list a1 $a1 beta $beta top_ratio $top_ratio \
        step_cap $step_cap \
        {*}[concat {*}[lmap run [dict keys $runs] {list cpu_${run}_s $cpu($run)}]]]] {
    set line "$name = [expr {[string is double -strict $value] && ![string is integer -strict $value] ? [format %.5g $value] : $value}]"
    puts $line
    puts $chan $line
}
close $chan

# Judge each source against the formulas with Ctop, within 10%
set failed {}
set chan [open [file join $out_folder noise_check.txt] a]
foreach {run expected} {bottom bottom_expected gate gate_expected_top channel channel_expected_top
                        bottom1 bottom1_expected_top top1 top1_expected_top} {
    set ratio [expr {[dict get $results ${run}_gain] / [dict get $results $expected]}]
    puts "${run}_ratio = [format %.4f $ratio]"
    puts $chan "${run}_ratio = [format %.4f $ratio]"
    if {abs($ratio - 1.0) > 0.1} {
        lappend failed $run
    }
}
close $chan
if {[llength $failed]} {
    fail "the referral misses the transient by more than 10% for [join $failed {, }]"
}
puts "the referral holds within 10% for the bottom plate, the gate, the channel and both plates in phase 1"
