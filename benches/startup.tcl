# Start-up common-mode error
lappend auto_path [file join [pwd] meas]
package require jolcif::meas
namespace import jolcif::meas::*

set period 500e-9
set start 10e-6
set vcm 0.9

set vectors [raw_vectors [file join $env(SIGNOFF_DIR) startup.raw]]
set time [dict get $vectors time]

# phase ends over cycles 20 to 29 after the ramp
set instants {}
for {set k 20} {$k < 30} {incr k} {
    set cycle [expr {$start + $k * $period}]
    lappend instants [expr {$cycle + 0.5 * $period - 1e-9}] [expr {$cycle + $period - 1e-9}]
}

# worst common-mode error of either OTA
set errors {}
foreach stage {i1 i2} {
    set common [lmap p [dict get $vectors v(xdut.${stage}p)] n [dict get $vectors v(xdut.${stage}n)] {
        expr {1e3 * (($p + $n) / 2.0 - $vcm)}
    }]
    lassign [settled_peak $time $common $instants] error
    dict set errors $stage $error
}
lassign [pick_worst largest $errors] stage worst
puts "cm_error_mv = [format %.2f $worst]"
puts "note: worst common mode on the $stage output"
