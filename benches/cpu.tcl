# CPU time per clock cycle
set log [open [file join $env(SIGNOFF_DIR) run.log]]
set text [read $log]
close $log

# read ngspice's analysis time for the 40 cycles
if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds]} {
    puts stderr "run.log holds no analysis time"
    exit 1
}
puts "seconds_per_cycle = [format %.3f [expr {$seconds / 40.0}]]"
