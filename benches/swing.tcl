# Swing bench peaks and fitted gain
lappend auto_path [file join [pwd] meas]
package require jolcif::meas
namespace import jolcif::meas::*

set period 500e-9
set start 100e-9
set first 50
set count 300
set fullscale 0.9
set amplitude [expr {pow(10, -3 / 20.0)}]
set frequency 4400.0
set pi [expr {acos(-1.0)}]
set phase [expr {(90 - 360 * $frequency * 200 * $period) * $pi / 180}]

set vectors [raw_vectors [file join $env(SIGNOFF_DIR) swing.raw]]
set time [dict get $vectors time]

# differential integrator outputs in full-scale units
foreach stage {i1 i2} {
    set $stage [lmap p [dict get $vectors v(xdut.${stage}p)] n [dict get $vectors v(xdut.${stage}n)] {
        expr {($p - $n) / $fullscale}
    }]
}

# ends of phase 1 and of phase 2d, just ahead of the CLK edges
set settled {}
set decisions {}
set samples {}
for {set k $first} {$k < $first + $count} {incr k} {
    set cycle [expr {$start + $k * $period}]
    lappend settled [expr {$cycle + 0.5 * $period - 1e-9}] [expr {$cycle + $period - 1e-9}]
    lappend decisions [expr {$cycle + 0.5 * $period}]
    lappend samples [expr {$cycle + $period}]
}

lassign [settled_peak $time $i1 $settled] peak peak_at
lassign [raw_peak $time $i1 [expr {$start + $first * $period}] \
    [expr {$start + ($first + $count) * $period}]] waveform waveform_at
lassign [settled_peak $time $i2 $settled] peak2

# signed gain of the input sine in the bitstream
set bits [sample_bitstream $time [dict get $vectors v(dout)] $samples [expr {$env(SIGNOFF_VDD) / 2.0}]]
set offsets [lmap t $decisions {expr {$t - $start}}]
set gain [fit_known_sine $bits $offsets $frequency $phase $amplitude]

puts "waveform_peak_fs = [format %.4f $waveform]"
puts "settled_peak_fs = [format %.4f $peak]"
puts "i2_peak_fs = [format %.4f $peak2]"
puts "fit_gain = [format %.4f $gain]"
puts "note: settled peak at [format %.3f [expr {$peak_at * 1e6}]] us, waveform peak at [format %.3f [expr {$waveform_at * 1e6}]] us"
