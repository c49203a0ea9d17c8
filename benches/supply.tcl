# Supply rejection from the reconstructed input
lappend auto_path [file join [pwd] meas]
package require jolcif::meas
namespace import jolcif::meas::*

set period 500e-9
set start 100e-9
set first 20
set count 250
set fullscale 0.9
set tone 0.05
set frequency 16e3

# 16 kHz fit of the integrator input for one run
proc input_tone {path} {
    global period start first count fullscale frequency env
    set vectors [raw_vectors $path]
    set time [dict get $vectors time]
    set instants {}
    for {set n $first} {$n <= $first + $count} {incr n} {
        lappend instants [expr {$start + $n * $period - 1e-9}]
    }
    set integrator [lmap p [sample_waveform $time [dict get $vectors v(i1p)] $instants] \
                         n [sample_waveform $time [dict get $vectors v(i1n)] $instants] {expr {$p - $n}}]
    set bits [sample_bitstream $time [dict get $vectors v(dout)] \
        [lmap t $instants {expr {$t + $period}}] [expr {$env(SIGNOFF_VDD) / 2.0}]]
    set result [fitted_tone $integrator $bits $fullscale $frequency 2e6]
    puts "note: [file rootname [file tail $path]] integrator gain [format %.4f [dict get $result a1]]"
    return $result
}

# Compare the tone and quiet runs, which differ only in the supply, so that
# the loop's own content near 16 kHz (an idle tone set by the offset) cancels
set tone_run [input_tone [file join $env(SIGNOFF_DIR) supply_tone.raw]]
set quiet_run [input_tone [file join $env(SIGNOFF_DIR) supply_quiet.raw]]
set input_run [input_tone [file join $env(SIGNOFF_DIR) supply_input.raw]]
set supply [expr {$fullscale * [added_tone $tone_run $quiet_run]}]
set quiet [expr {$fullscale * [dict get $quiet_run amplitude_fs]}]
set input [expr {$fullscale * [dict get $input_run amplitude_fs]}]

# differential gain against supply gain
set gain [expr {$input / $tone}]
set supply_gain [expr {$supply / $tone}]
puts "input_gain = [format %.4f $gain]"
puts "supply_gain = [format %.3e $supply_gain]"
puts "quiet_tone_v = [format %.3e $quiet]"
puts "rejection_db = [format %.2f [expr {20 * log10($gain / $supply_gain)}]]"
