# Transient check of the noise referral
#
# tclsh benches/noise_check.tcl RUN_FOLDER OUT_FOLDER ?TMAX?
#
# RUN_FOLDER is a model bench run folder (its header.spice sets the corner).
# The first integrator is simulated from its schematic, with a copy of sc1
# whose positive Cs units reach their bottom plate through a source.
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
set header [file join $run_folder header.spice]
set params_path [file join $run_folder model_params.txt]
foreach path [list $header [file join $root build xschem sc1.spice]] {
    if {![file exists $path]} {
        puts stderr "noise check: no $path"
        exit 1
    }
}
file mkdir $out_folder

# Run ngspice in the mode that signoff sets for the kit's models
set chan [open [file join $out_folder .spiceinit] w]
puts $chan "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
close $chan

set period 500e-9
set settle 20
set count 64
set amplitude 2e-3

# Seed the sequence, one value a cycle
expr {srand(7)}
set sequence {}
for {set n 0} {$n < $settle + $count} {incr n} {
    lappend sequence [expr {$n < $settle ? 0.0 : $amplitude * (2.0 * rand() - 1.0)}]
}

# Apply each value from 2 ns into phase 2 to 10 ns into the next phase 1
proc pwl {sequence period} {
    set points {0 0}
    set n 0
    foreach value $sequence {
        set on [expr {100e-9 + $n * $period + 250e-9 + 2e-9}]
        set off [expr {100e-9 + ($n + 1) * $period + 10e-9}]
        lappend points [format %.4e $on] 0 [format %.4e [expr {$on + 1e-9}]] $value \
            [format %.4e $off] $value [format %.4e [expr {$off + 1e-9}]] 0
        incr n
    }
    return "pwl([join $points])"
}

# Copy sc1 with a source in series with the positive Cs bottom plates
set chan [open [file join $root build xschem sc1.spice] r]
set sc1 [read $chan]
close $chan
set probe [regsub -all -line {^(XCSP[0-9]+ TPP) BPP } $sc1 {\1 BPPS }]
if {[regexp -all -line {^XCSP[0-9]+ TPP BPPS } $probe] != 3} {
    puts stderr "noise check: sc1 has no three XCSP units on TPP and BPP"
    exit 1
}
set probe [string map [list ".ends" "ebottom BPPS BPP bottom_source 0 1\n.ends"] $probe]
set chan [open [file join $out_folder sc1_probe.spice] w]
puts $chan $probe
close $chan

# Write and run one deck per injection
set stop [expr {100e-9 + ($settle + $count + 1) * $period}]
set results {}
foreach injection {gate bottom} {
    set gate_source [expr {$injection eq "gate" ? [pwl $sequence $period] : 0}]
    set bottom_source [expr {$injection eq "bottom" ? [pwl $sequence $period] : 0}]
    set deck [file join $out_folder $injection.sp]
    set chan [open $deck w]
    puts $chan "JOLCIF noise referral check: $injection
.include $header
.global bottom_source
.include $root/build/xschem/ota.spice
.include $root/build/xschem/cmfb.spice
.include [file join $out_folder sc1_probe.spice]
.include $root/spice/int1.spice
.include $root/build/xschem/bias.spice
.include $root/build/xschem/clkgen.spice
.include $root/build/xschem/comparator.spice
.param amplitude=0 level=0 fin=1000 phase=0 tclk=100n
.include $root/benches/fixture.inc
vdd vdd 0 {vdd}

xbias ibias ib1 ib2 vdd 0 bias
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen
xint1 inp inn vrefp vrefn vcm i1p i1n s1p s1n g1p s1n cmc1 ib1 v vb
+ p1 p1b p1d p1db p2 p2b p2d vdd 0 int1
xcmp i1p i1n p1b v vb dout vdd 0 comparator
cload1p i1p 0 250f
cload1n i1n 0 250f
cwi1p i1p 0 15f
cwi1n i1n 0 15f

* sources under test
vgate g1p s1p $gate_source
vbottom bottom_source 0 $bottom_source

.control
set num_threads=1
save v(dout) v(i1p) v(i1n)
tran 10n [format %.4e $stop] 0 $step_cap
write $injection.raw v(dout) v(i1p) v(i1n)
.endc
.end"
    close $chan
    puts "running $injection.sp"
    flush stdout
    if {[catch {exec sh -c {cd "$1" && ngspice -b "$2.sp" > "$2.log" 2>&1} run $out_folder $injection} message]} {
        puts stderr "noise check: ngspice failed on $injection.sp: $message"
        exit 1
    }
    set chan [open [file join $out_folder $injection.log] r]
    set log [read $chan]
    close $chan
    if {[regexp -line {(?i)^.*(error|singular matrix|timestep too small).*$} $log line]} {
        puts stderr "noise check: ngspice reported \"$line\" in $injection.sp"
        exit 1
    }

    # Sample I1 at the ends of phase 1, after the source is off again
    set vectors [jolcif::meas::raw_vectors [file join $out_folder $injection.raw]]
    set time [dict get $vectors time]
    set instants {}
    set decisions {}
    for {set n $settle} {$n <= $settle + $count} {incr n} {
        lappend instants [expr {100e-9 + $n * $period + 250e-9 - 1e-9}]
        lappend decisions [expr {100e-9 + $n * $period + $period - 1e-9}]
    }
    set integrator [lmap p [jolcif::meas::sample_waveform $time [dict get $vectors v(i1p)] $instants] \
                         n [jolcif::meas::sample_waveform $time [dict get $vectors v(i1n)] $instants] \
                         {expr {$p - $n}}]
    set vdd [lindex [regexp -inline {\.param vdd=(\S+)} [read [open $header r]]] 1]
    set bits [jolcif::meas::sample_bitstream $time [dict get $vectors v(dout)] $decisions [expr {$vdd / 2.0}]]

    # Fit each step of I1 to the decision, a constant and the sequence
    set steps {}
    for {set n 0} {$n < $count} {incr n} {
        lappend steps [expr {[lindex $integrator $n+1] - [lindex $integrator $n]}]
    }
    set columns [list [lrange $bits 0 end-1] [lrepeat $count 1.0] [lrange $sequence $settle end]]
    set solution [jolcif::meas::LeastSquares $columns $steps]
    set gain [lindex $solution 2]
    set residual 0.0
    foreach step $steps bit [lrange $bits 0 end-1] value [lrange $sequence $settle end] {
        set residual [expr {$residual + ($step - [lindex $solution 0] * $bit - [lindex $solution 1] - $gain * $value) ** 2}]
    }
    puts "${injection}_gain = [format %.4f $gain]"
    puts "${injection}_dac_step_v = [format %.4f [lindex $solution 0]]"
    puts "${injection}_residual_v_rms = [format %.3g [expr {sqrt($residual / $count)}]]"
    dict set results $injection $gain
}
puts "step_cap = $step_cap"
