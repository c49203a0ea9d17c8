# Level bench: half-scale DC input
source [file join [pwd] benches characterise.tcl]
namespace import jolcif::meas::*

set root [pwd]
set folder $env(SIGNOFF_DIR)
set period 500e-9
set start 100e-9
set settle 50
set count 400

# write the transistor deck
set deck [open [file join $folder level.sp] w]
puts $deck "JOLCIF level at half scale
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/spice/int2.spice
.include $root/spice/jolcif.spice
.include $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=$env(SIGNOFF_VDD)
.param amplitude=0 level=0.45 fin=4400 phase=0 tclk=100n
.include $root/benches/fixture.inc
vdd vdd 0 {vdd}
xdut inp inn vrefp vrefn vcm ibias clk dout vdd 0 jolcif
xload clk dout 0 0 vdd vdd dload sky130_fd_sc_hd__dfxtp_1
.control
set num_threads=1
save v(dout)
tran 10n [expr {$start + ($settle + $count + 1) * $period + 100e-9}] 0 5n
write level.raw v(dout)
.endc
.end"
close $deck

# The mean depends on the first integrator's offset alone, so the model takes
# only that, from the quiet run of the supply coupling loop.
characterise::supply_deck offset 20 48 125e3 208333.3 0.05 quiet

# run the transistors and the offset loop
puts "running the modulator for [expr {$settle + $count}] cycles"
if {[catch {characterise::run_all {level offset}} message]} {
    puts stderr $message
    exit 1
}
set raw [file join $folder level.raw]
if {![file exists $raw]} {
    puts stderr "ngspice wrote no raw file (see [file join $folder level.log])"
    exit 1
}

# mean of the bitstream in units of full scale
set vectors [raw_vectors $raw]
set instants {}
for {set n 0} {$n < $count} {incr n} {
    lappend instants [expr {$start + ($settle + $n + 1) * $period}]
}
set bits [sample_bitstream [dict get $vectors time] [dict get $vectors v(dout)] \
    $instants [expr {$env(SIGNOFF_VDD) / 2.0}]]
set sum 0.0
foreach bit $bits {
    set sum [expr {$sum + $bit}]
}
set mean [expr {$sum / $count}]
puts "mean = [format %.4f $mean]"

# the model on the same record
if {[catch {
    set quiet [characterise::supply_fit [file join $folder offset_quiet.raw] 20 48 {125e3 208333.3}]
    set offset [dict get $quiet offset_fs]
    puts "offset_fs = [format %.6g $offset]"
    set params [dict create offset_fs $offset input_amplitude_fs 0 input_dc_fs 0.5]
    set model_bits [characterise::model_run [characterise::model_build] $params $settle $count level]
    set model_mean [expr {[tcl::mathop::+ {*}$model_bits] / double($count)}]
} message]} {
    puts stderr "model run failed: $message"
    exit 1
}
puts "model_mean = [format %.4f $model_mean]"
puts "model_error = [format %.4f [expr {abs($mean - $model_mean)}]]"
