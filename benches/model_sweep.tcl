# Model sweeps outside sign-off
source [file join [pwd] benches characterise.tcl]

lassign $argv mode params_path out transistor_raw
if {$mode ni {amplitude sine} || $out eq ""} {
    puts stderr "usage: tclsh benches/model_sweep.tcl amplitude|sine PARAMS OUTDIR ?SINE_RAW?"
    exit 2
}
set pi [expr {acos(-1.0)}]
file mkdir [file join $out $mode]
set env(SIGNOFF_DIR) [file normalize [file join $out $mode]]
set params [jolcif::meas::read_params $params_path]
set binary [characterise::model_build]

if {$mode eq "amplitude"} {

    # SNDR from -60 to 0 dBFS on the specification's record
    set chan [open [file join $out amplitude.csv] w]
    puts $chan "amplitude_dbfs,sndr_db"
    for {set level -60} {$level <= 0} {incr level 3} {
        set run $params
        dict set run input_amplitude_fs [expr {10.0 ** ($level / 20.0)}]
        set bits [characterise::model_run $binary $run 512 8192 amplitude]
        set sndr [dict get [jolcif::meas::inband_sndr $bits 2e6 16e3 19] sndr_db]
        puts "$level dBFS: sndr_db = [format %.2f $sndr]"
        puts $chan "$level,[format %.2f $sndr]"
    }
    close $chan
    exit 0
}

# Sine bench record: -3 dBFS on bin 2 of 1024 after 64 cycles. The transistor
# sine starts at the first rising edge, 250 ns before the model's first
# decision, so the model's sine starts at that phase.
set frequency [expr {2.0 * 2e6 / 1024}]
set chan [open [file join $out sine_seeds.csv] w]
puts $chan "seed,sndr_db"
set figures {}
for {set seed 1} {$seed <= 20} {incr seed} {
    set run $params
    dict set run seed $seed
    dict set run input_freq_hz $frequency
    dict set run input_phase_rad [expr {2.0 * $pi * $frequency * 250e-9}]
    set bits [characterise::model_run $binary $run 64 1024 sine_seed$seed]
    set sndr [dict get [jolcif::meas::inband_sndr $bits 2e6 16e3 2] sndr_db]
    lappend figures $sndr
    puts "seed $seed: sndr_db = [format %.2f $sndr]"
    puts $chan "$seed,[format %.2f $sndr]"
    if {$seed == 1} {
        set bits_chan [open [file join $out sine_bits_seed1.txt] w]
        puts $bits_chan [join $bits \n]
        close $bits_chan
    }
}
close $chan
set sorted [lsort -real $figures]
puts "model: sndr_db from [format %.2f [lindex $sorted 0]] to [format %.2f [lindex $sorted end]],\
    mean [format %.2f [expr {[tcl::mathop::+ {*}$figures] / [llength $figures]}]]"

# transistor figure from the sine bench's raw file, when there is one
if {$transistor_raw ne "" && [file exists $transistor_raw]} {
    set vectors [jolcif::meas::raw_vectors $transistor_raw]
    set instants {}
    for {set n 0} {$n < 1024} {incr n} {
        lappend instants [expr {100e-9 + (64 + $n + 1) * 500e-9}]
    }
    set bits [jolcif::meas::sample_bitstream [dict get $vectors time] [dict get $vectors v(dout)] \
        $instants 0.9]
    puts "transistors: sndr_db = [format %.2f [dict get [jolcif::meas::inband_sndr $bits 2e6 16e3 2] sndr_db]]"
} else {
    puts "transistors: no sine bench raw file at \"$transistor_raw\""
}
