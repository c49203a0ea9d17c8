# Measurement tests

package require tcltest 2.5
tcltest::configure {*}$argv
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] meas]
package require jolcif::meas
namespace import jolcif::meas::*

set pi [expr {acos(-1.0)}]

proc close_to {expected actual tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

# Run the ideal second-order CIFF loop (k1 0.75, k2 0.25) on a sine
proc ciff_bitstream {amplitude bin count {settle 0}} {
    global pi
    set first 0.0
    set second 0.0
    set bits {}
    for {set n -$settle} {$n < $count} {incr n} {
        set input [expr {$amplitude * sin(2.0 * $pi * $bin * $n / $count)}]
        set bit [expr {$input + 0.75 * $first + 0.25 * $second >= 0.0 ? 1 : -1}]
        set second [expr {$second + $first}]
        set first [expr {$first + $input - $bit}]
        if {$n >= 0} {
            lappend bits $bit
        }
    }
    return $bits
}

# Add seeded uniform noise of a given rms to a coherent sine
proc noisy_sine {amplitude bin count rms seed} {
    global pi
    expr {srand($seed)}
    set half_width [expr {sqrt(3.0) * $rms}]
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        lappend values [expr {$amplitude * sin(2.0 * $pi * $bin * $n / $count)
            + $half_width * (2.0 * rand() - 1.0)}]
    }
    return $values
}

proc indices {count} {
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        lappend result $n
    }
    return $result
}

proc instants {count rate} {
    lmap n [indices $count] {expr {double($n) / $rate}}
}

puts "sampling"

test meas-1.1 {waveform is interpolated between two points} -body {
    set values [sample_waveform {0 1e-6 2e-6 3e-6} {0.0 1.0 3.0 -1.0} {1.5e-6 0.25e-6 2.75e-6}]
    lmap expected {2.0 0.25 0.0} value $values {close_to $expected $value 1e-12}
} -result {1 1 1}

test meas-1.2 {waveform reads its own end points} -body {
    sample_waveform {0 1e-6 2e-6} {0.5 1.0 3.0} {0 2e-6}
} -result {0.5 3.0}

test meas-1.3 {instant after the record fails} -body {
    sample_waveform {0 1e-6 2e-6} {0.0 1.0 3.0} {1e-6 2.1e-6}
} -returnCodes error -match glob -result {instant 2.1e-6 lies outside the record*}

test meas-1.4 {instant before the record fails} -body {
    sample_waveform {1e-6 2e-6} {0.0 1.0} {0.9e-6}
} -returnCodes error -match glob -result {instant 0.9e-6 lies outside the record*}

test meas-1.5 {bitstream reads logic levels as +1 and -1} -body {
    sample_bitstream {0 1 2 3 4 5} {0.0 1.8 1.8 0.0 0.3 1.5} {1 1.5 3 4 5} 0.9
} -result {1 1 -1 -1 1}

test meas-1.6 {bitstream rejects a mid-level value} -body {
    sample_bitstream {0 1 2} {0.0 1.8 1.8} {1.5 0.5} 0.9
} -returnCodes error -match glob -result {level 0.9 at 0.5 is not a logic level*}

test meas-1.7 {bitstream rejects a level just inside the 20% mark} -body {
    sample_bitstream {0 1} {0.38 0.38} {0.5} 0.9
} -returnCodes error -match glob -result {level 0.38 at 0.5 is not a logic level*}

puts "in-band SNDR"

test meas-2.1 {sine in white noise matches the closed-form SNDR} -body {
    # Noise of variance rms^2 spreads over count/2 bins, and the band
    # keeps band_bin + 1 of them less the three signal bins.
    set count 4096
    set amplitude 0.5
    set rms 0.01
    set result [inband_sndr [noisy_sine $amplitude 101 $count $rms 11] 1.0 0.25 101]
    set band_noise [expr {$rms * $rms * ([dict get $result band_bin] - 2) / ($count / 2.0)}]
    set expected [expr {10.0 * log10($amplitude * $amplitude / 2.0 / $band_noise)}]
    list [close_to $expected [dict get $result sndr_db] 0.5] \
        [close_to $amplitude [dict get $result amplitude_fs] 0.005] \
        [dict get $result signal_bins] [dict get $result band_bin]
} -result {1 1 {100 101 102} 1024}

test meas-2.2 {square bitstream reads its third harmonic as the only error} -body {
    # A +1/-1 square wave of bin 4 has odd harmonics of 1/m. The band
    # ends at bin 13, so the third harmonic (bins 11 to 13) is in band and
    # the fifth is not, and the SNDR is 20 log10(3).
    set bits {}
    for {set n 0} {$n < 1024} {incr n} {
        lappend bits [expr {$n % 256 < 128 ? 1 : -1}]
    }
    set result [inband_sndr $bits 2e6 26e3 4]
    list [close_to [expr {20.0 * log10(3.0)}] [dict get $result sndr_db] 0.1] \
        [close_to [expr {4.0 / $pi}] [dict get $result amplitude_fs] 0.005] \
        [dict get $result band_bin]
} -result {1 1 13}

test meas-2.3 {ideal loop at -3 dBFS reads its input amplitude} -body {
    set amplitude [expr {10.0 ** (-3.0 / 20.0)}]
    set result [inband_sndr [ciff_bitstream $amplitude 19 8192] 2e6 16e3 19]
    list [close_to $amplitude [dict get $result amplitude_fs] 0.007] \
        [expr {[dict get $result sndr_db] > 60.0}] [dict get $result band_bin]
} -result {1 1 65}

test meas-2.3b {a record whose bits do not sum to zero keeps its SNDR} -body {
    # After 3 cycles of settling the 1024 bits sum to -2. Removing their plain
    # mean leaves a windowed step in bin 0 that read 46.9 dB.
    set amplitude [expr {10.0 ** (-3.0 / 20.0)}]
    set bits [ciff_bitstream $amplitude 2 1024 3]
    list [tcl::mathop::+ {*}$bits] \
        [expr {[dict get [inband_sndr $bits 2e6 16e3 2] sndr_db] > 60.0}]
} -result {-2 1}

test meas-2.4 {offset does not count as noise} -body {
    set plain [inband_sndr [noisy_sine 0.5 101 4096 0.01 11] 1.0 0.25 101]
    set offset [inband_sndr [lmap value [noisy_sine 0.5 101 4096 0.01 11] {
        expr {$value + 0.3}
    }] 1.0 0.25 101]
    close_to [dict get $plain sndr_db] [dict get $offset sndr_db] 0.01
} -result 1

test meas-2.5 {window keeps a far tone between bins out of the band} -body {
    # Without the Hann window this tone leaks into the band at about 48 dB
    set values {}
    for {set n 0} {$n < 4096} {incr n} {
        lappend values [expr {0.5 * sin(2.0 * $pi * 101 * $n / 4096)
            + 0.5 * sin(2.0 * $pi * 1800.5 * $n / 4096)}]
    }
    expr {[dict get [inband_sndr $values 1.0 0.25 101] sndr_db] > 75.0}
} -result 1

test meas-2.6 {empty record fails} -body {
    inband_sndr {} 2e6 16e3 3
} -returnCodes error -match glob -result {SNDR needs a power-of-two record*got 0}

test meas-2.7 {record that is not a power of two fails} -body {
    inband_sndr [lrepeat 1000 1] 2e6 16e3 3
} -returnCodes error -match glob -result {SNDR needs a power-of-two record*got 1000}

test meas-2.8 {record that is too short fails} -body {
    inband_sndr [lrepeat 32 1] 2e6 500e3 3
} -returnCodes error -match glob -result {SNDR needs a power-of-two record*got 32}

test meas-2.9 {signal bin at the band edge fails} -body {
    inband_sndr [ciff_bitstream 0.5 8 1024] 2e6 16e3 8
} -returnCodes error -result {signal bin 8 is outside the band (bins 2 to 7)}

test meas-2.10 {signal bin next to DC fails} -body {
    inband_sndr [ciff_bitstream 0.5 1 1024] 2e6 16e3 1
} -returnCodes error -result {signal bin 1 is outside the band (bins 2 to 7)}

puts "polarity"

test meas-3.1 {known-phase fit reads +1 on the right polarity} -body {
    set amplitude [expr {10.0 ** (-3.0 / 20.0)}]
    set bits [ciff_bitstream $amplitude 19 8192]
    set gain [fit_known_sine $bits [instants 8192 2e6] [expr {19 * 2e6 / 8192}] 0.0 $amplitude]
    close_to 1.0 $gain 0.02
} -result 1

test meas-3.2 {known-phase fit reads -1 on a swapped polarity} -body {
    set amplitude [expr {10.0 ** (-3.0 / 20.0)}]
    set bits [lmap bit [ciff_bitstream $amplitude 19 8192] {expr {-$bit}}]
    set gain [fit_known_sine $bits [instants 8192 2e6] [expr {19 * 2e6 / 8192}] 0.0 $amplitude]
    list [close_to -1.0 $gain 0.02] [expr {$gain > 0.9}]
} -result {1 0}

test meas-3.3 {known-phase fit ignores the offset and scales by the reference} -body {
    set times [instants 300 2e6]
    set values [lmap t $times {expr {0.1 + 0.2 * sin(2.0 * $pi * 4.4e3 * $t + 0.7)}}]
    list [close_to 0.5 [fit_known_sine $values $times 4.4e3 0.7 0.4] 1e-9] \
        [close_to -1.0 [fit_known_sine $values $times 4.4e3 [expr {0.7 + $pi}] 0.2] 1e-9]
} -result {1 1}

puts "peaks and worst cases"

# A differential waveform with a feedthrough spike between the sampling
# instants, then a settled negative peak
set peak_time {0 1 2 3 4 5 6 7 8}
set peak_values {0.1 0.3 0.9 0.35 0.2 -0.2 -0.4 -0.1 0.05}

test meas-4.1 {settled peak with a positive peak} -body {
    settled_peak $peak_time $peak_values {1 3 4 7}
} -result {0.35 3}

test meas-4.2 {settled peak with a negative peak} -body {
    settled_peak $peak_time $peak_values {1 3 6 7}
} -result {0.4 6}

test meas-4.3 {raw peak finds the spike in its window} -body {
    raw_peak $peak_time $peak_values 0 8
} -result {0.9 2}

test meas-4.4 {raw peak finds a negative peak and leaves out the rest} -body {
    raw_peak $peak_time $peak_values 4 8
} -result {0.4 6}

test meas-4.5 {raw peak with an empty window fails} -body {
    raw_peak $peak_time $peak_values 8.5 9
} -returnCodes error -result {no waveform point between 8.5 and 9}

test meas-4.6 {largest value, largest first} -body {
    pick_worst largest {typ 0.41 slow 0.38 fast 0.36}
} -result {typ 0.41}

test meas-4.7 {largest value, largest last} -body {
    pick_worst largest {fast 0.36 slow 0.38 typ 0.41}
} -result {typ 0.41}

test meas-4.8 {smallest value, smallest first} -body {
    pick_worst smallest {slow 55.2 typ 61.0 fast 58.4}
} -result {slow 55.2}

test meas-4.9 {smallest value, smallest last} -body {
    pick_worst smallest {typ 61.0 fast 58.4 slow 55.2}
} -result {slow 55.2}

test meas-4.10 {negative values pick by value} -body {
    list [pick_worst largest {a -3 b -1 c -2}] [pick_worst smallest {a -3 b -1 c -2}]
} -result {{b -1} {a -3}}

test meas-4.11 {unknown mode fails} -body {
    pick_worst worst {a 1}
} -returnCodes error -match glob -result {bad mode "worst"*}

test meas-4.12 {nothing to pick fails} -body {
    pick_worst largest {}
} -returnCodes error -result {no values to pick from}

puts "forced-decision supply runs"

# Idle decisions alternate, with a repeat every 11 as the offset makes
proc idle_decisions {count {period 11}} {
    lmap n [indices $count] {expr {($n + $n / $period) % 2 ? -1 : 1}}
}

# A forced run of the first integrator: its input carries a supply share,
# a DAC part that follows V's state and, where V repeats, its transition,
# a differential tone at 32 kHz and a constant
proc forced_run {decisions supply dac transition input constant {noise 0.0} {seed 1}} {
    global pi
    expr {srand($seed)}
    set state 0.05
    set integrator [list $state]
    set previous [lindex $decisions 0]
    foreach v $decisions n [indices [llength $decisions]] {
        set angle [expr {2.0 * $pi * 16e3 * $n / 2e6}]
        set repeat [expr {($v + $previous) / 2.0}]
        set added [expr {$supply * sin($angle + 1.1) + $v * $dac * sin($angle + 0.4)
            + $repeat * $transition * sin($angle + 0.4) + $input * sin(2.0 * $angle + 0.2)
            + $constant + $noise * (2.0 * rand() - 1.0)}]
        set state [expr {$state + 0.33 * (0.9 * (0.002 - $v) + $added)}]
        lappend integrator $state
        set previous $v
    }
    dict create integrator $integrator decisions $decisions
}

# Reference and tone run with a supply gain, the differential gain 0.95 and
# the DAC part of 0.018 a volt of supply
proc forced_pair {supply_gain args} {
    set options [dict merge {-count 170 -transition 0.0 -constant 0.0 -noise 0.0 -period 11} $args]
    set decisions [idle_decisions [dict get $options -count] [dict get $options -period]]
    list [forced_run $decisions 0 0 0 0 0] \
        [forced_run $decisions [expr {$supply_gain * 0.05}] [expr {0.018 * 0.05}] \
            [dict get $options -transition] [expr {0.95 * 0.005}] [dict get $options -constant] \
            [dict get $options -noise]]
}

proc rejection {reference tone {first 20} {last 145} {limit 1.8e-4}} {
    supply_rejection $reference $tone 0.05 0.005 0.9 16e3 32e3 2e6 $first $last $limit
}

test meas-9.1 {a known supply share gives its rejection within 0.1 dB} -body {
    lassign [forced_pair 3e-4] reference tone
    set result [rejection $reference $tone]
    list [close_to [expr {20 * log10(0.95 / 3e-4)}] [dict get $result rejection_db] 0.1] \
        [close_to 0.33 [dict get $result a1] 1e-6] [close_to 0.018 [dict get $result supply_dac_gain] 1e-5] \
        [close_to 0.95 [dict get $result input_gain] 1e-4]
} -result {1 1 1 1}

test meas-9.2 {a supply tone of twice the size reads 6.02 dB less} -body {
    lassign [forced_pair 3e-4] reference tone
    set single [dict get [rejection $reference $tone] rejection_db]
    lassign [forced_pair 6e-4] reference tone
    set double [dict get [rejection $reference $tone] rejection_db]
    close_to 6.02 [expr {$single - $double}] 0.01
} -result 1

test meas-9.3 {the part that follows V stays out of the share} -body {
    lassign [forced_pair 1e-5] reference tone
    close_to [expr {20 * log10(0.95 / 1e-5)}] [dict get [rejection $reference $tone] rejection_db] 0.1
} -result 1

test meas-9.4 {a constant step offset moves neither the figure nor the drift's sign} -body {
    lassign [forced_pair 3e-4 -constant 5e-5] reference tone
    set result [rejection $reference $tone]
    list [close_to [expr {20 * log10(0.95 / 3e-4)}] [dict get $result rejection_db] 0.1] \
        [close_to [expr {0.33 * 5e-5}] [dict get $result drift] 1e-7]
} -result {1 1}

test meas-9.5 {a DAC part that follows V's transition at each repeat stays out} -body {
    lassign [forced_pair 3e-4 -transition 0.02] reference tone
    set result [rejection $reference $tone]
    list [close_to [expr {20 * log10(0.95 / 3e-4)}] [dict get $result rejection_db] 0.1] \
        [expr {[dict get $result repeats] > 2}]
} -result {1 1}

test meas-9.6 {the transition terms leave a record without repeats} -body {
    lassign [forced_pair 3e-4 -period 100000] reference tone
    set result [rejection $reference $tone]
    list [dict get $result repeats] [llength [dict get $result dropped]] \
        [close_to [expr {20 * log10(0.95 / 3e-4)}] [dict get $result rejection_db] 0.1]
} -result {0 4 1}

test meas-9.7 {the condition number is 1.41 over whole periods and larger over a fifth} -body {
    lassign [forced_pair 3e-4 -period 100000 -count 300] reference tone
    set whole [dict get [rejection $reference $tone 1 251] condition]
    set short [dict get [rejection $reference $tone 1 25 1.0] condition]
    list [close_to 1.414 $whole 0.01] [expr {$short > 10}]
} -result {1 1}

test meas-9.8 {the standard error follows the residual and fails past its limit} -body {
    lassign [forced_pair 3e-4 -noise 2e-4 -count 300] reference tone
    set result [rejection $reference $tone 20 270 1.0]
    # uniform noise of 2e-4 V has an rms of 1.155e-4, and the error of one tone
    # amplitude over 250 steps is that times sqrt(2 / 250), over the gain 0.05
    set expected [expr {2e-4 / sqrt(3.0) * sqrt(2.0 / 250) / 0.05}]
    list [expr {[dict get $result supply_gain_error] / $expected > 0.7
                && [dict get $result supply_gain_error] / $expected < 1.4}] \
        [catch {rejection $reference $tone 20 270} message] $message
} -match glob -result {1 1 {the supply gain's standard error * exceeds 0.00018 of the differential gain*}}

test meas-9.9 {runs with another DAC sequence fail} -body {
    lassign [forced_pair 3e-4] reference tone
    dict set tone decisions [lreplace [dict get $tone decisions] 17 17 \
        [expr {-[lindex [dict get $tone decisions] 17]}]]
    rejection $reference $tone
} -returnCodes error -result {the tone run's DAC sequence differs from the reference's at decision 17}

test meas-9.10 {a run without its last integrator sample fails} -body {
    lassign [forced_pair 3e-4] reference tone
    dict set tone integrator [lrange [dict get $tone integrator] 0 end-1]
    rejection $reference $tone
} -returnCodes error -match glob -result {the tone run needs one more integrator sample*}

test meas-9.11 {a tone run equal to the reference fails} -body {
    lassign [forced_pair 3e-4] reference tone
    rejection $reference $reference
} -returnCodes error -result {the tone run added no tone to the reference}

test meas-9.12 {departure reads its early size and its growth a cycle} -body {
    set loop [dict create integrator [lmap n [indices 60] {expr {0.1 * ($n % 2)}}]]
    set forced [dict create integrator [lmap n [indices 60] {
        expr {0.1 * ($n % 2) + ($n < 20 ? 4e-4 * sin($n) : 3e-4 - 5e-6 * ($n - 20))}
    }]]
    lassign [departure $loop $forced 20] early growth
    lassign [departure $loop $forced 20 19] later
    list [close_to 3.97e-4 $early 1e-5] [close_to -5e-6 $growth 1e-9] [close_to 3.0e-4 $later 1e-5]
} -result {1 1 1}

test meas-9.13 {a change of supply vector reads as the length of the difference} -body {
    list [supply_gain_change {supply_vector {3e-4 4e-4}} {supply_vector {0 0}}] \
        [supply_gain_change {supply_vector {0 0}} {supply_vector {-3e-4 4e-4}}]
} -result {0.0005 0.0005}

# Write an ascii raw file of the first integrator and V
proc write_record {path points} {
    set chan [open $path w]
    puts $chan "Title: supply record\nDate: none\nPlotname: Transient Analysis\nFlags: real"
    puts $chan "No. Variables: 4\nNo. Points: [llength $points]\nVariables:"
    puts $chan "\t0\ttime\ttime\n\t1\tv(i1p)\tvoltage\n\t2\tv(i1n)\tvoltage\n\t3\tv(v)\tvoltage"
    puts $chan "Values:"
    set index 0
    foreach point $points {
        puts $chan " $index\t[lindex $point 0]"
        foreach value [lrange $point 1 end] {
            puts $chan "\t$value"
        }
        puts $chan ""
        incr index
    }
    close $chan
}

close [file tempfile record_folder jolcif_record]
file delete $record_folder
file mkdir $record_folder
set record_points {}
foreach n [indices 9] {
    lappend record_points [list [expr {$n * 1e-7}] [expr {0.9 + 0.01 * $n}] [expr {0.9 - 0.01 * $n}] \
        [expr {$n % 2 ? 1.8 : 0.0}]]
}
write_record [file join $record_folder good.raw] $record_points
write_record [file join $record_folder short.raw] $record_points
set chan [open [file join $record_folder short.raw] r]
set text [read $chan]
close $chan
set chan [open [file join $record_folder short.raw] w]
puts -nonewline $chan [string range $text 0 end-60]
close $chan

test meas-9.14 {a record reads I1 and V at the instants} -body {
    set result [integrator_record [file join $record_folder good.raw] {1e-7 3e-7 6e-7} 0.9]
    list [lmap value [dict get $result integrator] {format %.3f $value}] [dict get $result decisions]
} -result {{0.020 0.060 0.120} {1 -1}}

test meas-9.15 {a missing raw file fails} -body {
    integrator_record [file join $record_folder missing.raw] {1e-7 3e-7} 0.9
} -returnCodes error -match glob -result {raw file *missing.raw*}

test meas-9.16 {a truncated raw file fails} -body {
    integrator_record [file join $record_folder short.raw] {1e-7 3e-7} 0.9
} -returnCodes error -match glob -result {raw file *truncated data*}

set latch_instants {1e-7 2e-7 3e-7 4e-7 5e-7 6e-7}
set latch_inputs [lrange $latch_instants 1 end]

proc latch_records {forced_file} {
    global here latch_instants latch_inputs
    set loop [integrator_record [file join $here cases forced_latch.raw] $latch_instants 0.9 0 $latch_inputs]
    set forced [integrator_record [file join $here cases $forced_file] $latch_instants 0.9 1 $latch_inputs]
    list $loop $forced
}

test meas-9.17 {a forced run whose comparator decided as driven passes} -body {
    lassign [latch_records forced_latch.raw] loop forced
    list [dict get $forced latch] [latch_check $loop $forced 0]
} -result {{-1 1 -1 1 -1} {}}

test meas-9.18 {a forced run whose comparator flipped one decision fails} -body {
    lassign [latch_records forced_latch_flip.raw] loop forced
    latch_check $loop $forced 0
} -returnCodes error -result {the forced run's comparator decided -1 at decision 3 on 0.02 V, where V was driven to 1 and the closed loop decided -1 up to -0.02 V and +1 from 0.02 V}

test meas-9.19 {a forced run without the comparator's outputs fails} -body {
    integrator_record [file join $record_folder good.raw] {1e-7 3e-7} 0.9 1
} -returnCodes error -match glob -result {raw file *good.raw" has no v(v_latch)}

test meas-9.20 {a decision left where the input crossed the loop's threshold is listed, on either side} -body {
    set loop [dict create inputs {-0.01 0.01 -0.01 0.01} decisions {-1 1 -1 1}]
    set low [dict create inputs {-0.01 0.01 -0.01 -0.02} decisions {-1 1 -1 1} latch {-1 1 -1 -1}]
    set high [dict create inputs {0.03 0.01 -0.01 0.01} decisions {-1 1 -1 1} latch {1 1 -1 1}]
    list [latch_check $loop $low 0] [latch_check $loop $high 0]
} -result {3 0}

test meas-9.21 {a flipped decision before the first one judged is not counted} -body {
    set loop [dict create inputs {-0.01 0.01 -0.01 0.01} decisions {-1 1 -1 1}]
    set forced [dict create inputs {-0.01 0.01 -0.01 0.01} decisions {-1 1 -1 1} latch {1 1 -1 1}]
    list [latch_check $loop $forced 1] [catch {latch_check $loop $forced 0}]
} -result {{} 1}

test meas-9.22 {a closed loop that decided both ways on overlapping inputs fails} -body {
    set loop [dict create inputs {-0.01 0.01 0.02 0.01} decisions {-1 1 -1 1}]
    latch_check $loop [dict create inputs {0 0 0 0} decisions {-1 1 -1 1} latch {-1 1 -1 1}] 0
} -returnCodes error -result {the closed loop decided -1 on 0.02 V and +1 on 0.01 V}

test meas-9.23 {a forced record without the comparator's decisions fails} -body {
    latch_check [dict create inputs {0 0} decisions {-1 1}] [dict create inputs {0 0} decisions {-1 1}] 0
} -returnCodes error -result {the forced run record has no latch}

file delete -force $record_folder

cleanupTests
