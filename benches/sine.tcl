# Sine bench spectrum
lappend auto_path [file join [pwd] meas]
package require jolcif::meas
namespace import jolcif::meas::*

set period 500e-9
set start 100e-9
set settle 64
set count 1024

# sample DOUT at each CLK rising edge, one decision per cycle
set vectors [raw_vectors [file join $env(SIGNOFF_DIR) sine.raw]]
set instants {}
for {set n 0} {$n < $count} {incr n} {
    lappend instants [expr {$start + ($settle + $n + 1) * $period}]
}
set bits [sample_bitstream [dict get $vectors time] [dict get $vectors v(dout)] \
    $instants [expr {$env(SIGNOFF_VDD) / 2.0}]]

# in-band SNDR on bin 2
set result [inband_sndr $bits 2e6 16e3 2]
puts "sndr_db = [format %.2f [dict get $result sndr_db]]"
puts "amplitude_fs = [format %.4f [dict get $result amplitude_fs]]"
