# Model bench: block characterisation, then the model
source [file join [pwd] benches characterise.tcl]

set folder $env(SIGNOFF_DIR)
set settle 512
set count 8192
set bin 19

# Supply record: 8 + 32 cycles with the supply tone at 125 kHz and the
# differential tone at 187.5 kHz in the same run, against a quiet run. See
# doc/model.rst for how it compares with the supply bench.
set supply_settle 8
set supply_count 32
set supply_frequency [expr {2 * 2e6 / $supply_count}]
set input_frequency [expr {3 * 2e6 / $supply_count}]

if {[catch {

    # write and run the block decks
    lassign [characterise::int1_network] int1_elements int1_network
    characterise::loop_deck loop $int1_network
    characterise::step_deck step 7
    characterise::supply_deck supply $supply_settle $supply_count $supply_frequency $input_frequency 0.05
    set logs [characterise::run_all {loop step supply}]
    set loop_log [dict get $logs loop]
    if {![regexp {Using SPARSE 1\.3} $loop_log]} {
        error "the .noise deck did not run on the sparse solver (see [file join $folder loop.log])"
    }

    # loop gain of both OTAs
    set params [dict create]
    foreach name {ota1_gain_db ota1_ugf_hz ota1_pm_deg ota2_gain_db ota2_ugf_hz ota2_pm_deg} {
        dict set params $name [characterise::figure $loop_log $name loop.sp]
    }

    # slew from the settle, swing from the step run
    set params [dict merge $params \
        [characterise::slews [file join $folder settle.raw] 20 {0.2 0.1}] \
        [characterise::swings [file join $folder step.raw] 7]]

    # supply coupling and offset
    set params [dict merge $params [characterise::supply supply $supply_settle $supply_count \
        $supply_frequency $input_frequency 0.05]]

    # Refer the noise of phase 2 by source: the switches and DAC resistor of
    # sc1 in series with Cs through a1, every other device through the
    # summing node. Add the charge sampled on Cs in phase 1.
    set noise_v [characterise::figure $loop_log int1_noise_v loop.sp]
    foreach name {sampled top bottom} {
        set phase1($name) [characterise::figure $loop_log int1_${name}_noise_v loop.sp]
    }
    set chan [open [file join $folder noise_contributions.txt] r]
    set listing [read $chan]
    close $chan
    set contributions [jolcif::meas::noise_contributions $listing]
    if {abs([dict get $contributions total] - $noise_v) > 1e-3 * $noise_v} {
        error "the noise contributions add up to [dict get $contributions total] V, not $noise_v V"
    }
    set blocks [jolcif::meas::noise_blocks [dict get $contributions devices] $int1_elements xint1]
    set values [dict merge [jolcif::meas::instance_values $loop_log xint1 capacitance] \
        [jolcif::meas::instance_values $loop_log xint1 cgg]]
    set capacitance [jolcif::meas::int1_capacitance $int1_network $values]
    set top_ratio [expr {[dict get $capacitance top] / [dict get $capacitance sampling]}]
    set sampled_v [jolcif::meas::charge_noise $phase1(top) $phase1(bottom) $phase1(sampled) $top_ratio]
    set referred [jolcif::meas::refer_noise $blocks sc1 $sampled_v $capacitance 0.9]
    dict set params noise_estimate_across_cs_v $phase1(sampled)
    dict set params noise_estimate_int1_v_rms $noise_v
    dict for {block power} $blocks {
        dict set params noise_estimate_${block}_output_v_rms [expr {sqrt($power)}]
    }
    foreach name {a1 beta} {
        dict set params int1_$name [dict get $capacitance $name]
    }
    foreach name {sampling integrating summing top} {
        dict set params int1_${name}_ff [expr {1e15 * [dict get $capacitance $name]}]
    }
    foreach name {series_ratio loop_ratio series_input_v loop_input_v sampling_input_v} {
        dict set params noise_estimate_$name [dict get $referred $name]
    }
    dict set params noise_estimate_fs_rms [dict get $referred noise_fs_rms]

    # check that the poly resistor makes its thermal noise
    set poly_ohm [characterise::figure $loop_log poly_ohm loop.sp]
    set poly_density [characterise::figure $loop_log poly_noise_v_per_rthz loop.sp]
    set thermal [expr {sqrt(4.0 * 1.380649e-23 * ($env(SIGNOFF_TEMP) + 273.15) * $poly_ohm)}]
    puts "poly_ohm = [format %.4g $poly_ohm]"
    puts "poly_noise_v_per_rthz = [format %.4g $poly_density]"
    puts "poly_thermal_v_per_rthz = [format %.4g $thermal]"
    if {$poly_density < 0.5 * $thermal} {
        error "the poly resistor is silent in .noise ($poly_density against $thermal V/rtHz)"
    }

    # print every parameter taken
    dict for {name value} $params {
        puts "$name = [format %.6g $value]"
    }
    puts "note: the noise figures are an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient"

    # model on the specification's record
    set model_params [dict create]
    foreach name {ota1_gain_db ota1_ugf_hz ota1_slew_v_per_us ota1_swing_fs
                  ota2_gain_db ota2_ugf_hz ota2_slew_v_per_us ota2_swing_fs
                  supply_rejection_db supply_dac_fs_per_v offset_fs} {
        dict set model_params $name [dict get $params $name]
    }
    dict set model_params noise_fs_rms [dict get $params noise_estimate_fs_rms]
    dict set model_params seed 1
    jolcif::meas::write_params [file join $folder model_params.txt] $model_params
    set binary [characterise::model_build]
    puts "running the model for [expr {$settle + $count}] cycles"
    set bits [characterise::model_run $binary $model_params $settle $count main]
    set chan [open [file join $folder model_bits.txt] w]
    puts $chan [join $bits \n]
    close $chan
    set result [jolcif::meas::inband_sndr $bits 2e6 16e3 $bin]
    puts "sndr_db = [format %.2f [dict get $result sndr_db]]"
    puts "amplitude_fs = [format %.4f [dict get $result amplitude_fs]]"

    # again with a 20 mV 1 kHz supply tone
    set tone_params $model_params
    dict set tone_params supply_amplitude_v 0.02
    dict set tone_params supply_freq_hz 1000
    set bits [characterise::model_run $binary $tone_params $settle $count supply]
    set spur [jolcif::meas::supply_spur $bits 2e6 1000 [expr {$bin * 2e6 / $count}]]
    dict for {frequency level} [dict get $spur levels] {
        puts "note: supply spur at [format %.1f $frequency] Hz [format %.2f $level] dBFS"
    }
    puts "supply_spur_dbfs = [format %.2f [dict get $spur dbfs]]"

} message]} {
    puts stderr "model bench failed: $message"
    exit 1
}

puts "cpu_s = [format %.1f [characterise::cpu_seconds]]"
