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

puts "reconstructed input"

# Integrate u - V into the first integrator, in volts
proc integrate {inputs bits a1 fullscale} {
    set state 0.0
    set integrator {}
    foreach input $inputs bit $bits {
        lappend integrator $state
        set state [expr {$state + $a1 * $fullscale * ($input - $bit)}]
    }
    return $integrator
}

# Run a first-order loop in volts with a given true integrator gain
proc first_order {inputs a1 fullscale} {
    set state 0.0
    set integrator {}
    set bits {}
    foreach input $inputs {
        set bit [expr {$state >= 0.0 ? 1 : -1}]
        lappend integrator $state
        lappend bits $bit
        set state [expr {$state + $a1 * $fullscale * ($input - $bit)}]
    }
    list $integrator $bits
}

test meas-5.1 {tone of a first-order loop comes back within 1%} -body {
    set inputs [lmap n [indices 251] {expr {0.3 + 0.05 * sin(2.0 * $pi * 16e3 * $n / 2e6 + 0.3)}}]
    lassign [first_order $inputs 0.3 0.9] integrator bits
    set result [fitted_tone $integrator $bits 0.9 16e3 2e6]
    list [close_to 0.05 [dict get $result amplitude_fs] 0.0005] \
        [close_to 0.3 [dict get $result a1] 0.0015]
} -result {1 1}

test meas-5.2 {a gain error of the integrator keeps the bits out} -body {
    # A DC input of 0.0123 FS puts an idle tone of the loop near 12 kHz. With
    # a1 11% low, the nominal rebuild u = dI1/(0.3 FS) + V reads that tone at
    # 16 kHz; the fit reads nothing there.
    set inputs [lrepeat 251 0.0123]
    lassign [first_order $inputs 0.267 0.9] integrator bits
    set result [fitted_tone $integrator $bits 0.9 16e3 2e6]
    set nominal [lmap this [lrange $integrator 0 end-1] next [lrange $integrator 1 end] bit [lrange $bits 0 end-1] {
        expr {($next - $this) / (0.3 * 0.9) + $bit}
    }]
    set leak [expr {hypot([fit_known_sine $nominal [instants 250 2e6] 16e3 0.0 1.0],
        [fit_known_sine $nominal [instants 250 2e6] 16e3 [expr {$pi / 2}] 1.0])}]
    list [expr {[dict get $result amplitude_fs] < 1e-6}] [expr {$leak > 5e-4}] \
        [close_to 0.267 [dict get $result a1] 0.0005]
} -result {1 1 1}

test meas-5.3 {bits with their own tone leave the input tone alone} -body {
    # Square-wave bits at 16 kHz carry far more tone than the input, so a
    # reversed difference or a dropped bit term reads far off.
    set bits [lmap n [indices 251] {expr {$n % 125 < 62 ? 1 : -1}}]
    set inputs [lmap n [indices 251] {expr {0.05 * sin(2.0 * $pi * 16e3 * $n / 2e6 + 1.0)}}]
    set integrator [integrate $inputs $bits 0.3 0.9]
    close_to 0.05 [dict get [fitted_tone $integrator $bits 0.9 16e3 2e6] amplitude_fs] 0.0005
} -result 1

test meas-5.4 {a doubled tone reads double} -body {
    set bits [lmap n [indices 251] {expr {$n % 125 < 62 ? 1 : -1}}]
    set inputs [lmap n [indices 251] {expr {0.1 * sin(2.0 * $pi * 16e3 * $n / 2e6 + 1.0)}}]
    set integrator [integrate $inputs $bits 0.3 0.9]
    close_to 0.1 [dict get [fitted_tone $integrator $bits 0.9 16e3 2e6] amplitude_fs] 0.001
} -result 1

test meas-5.5 {swapped integrator outputs fail} -body {
    set bits [lmap n [indices 251] {expr {$n % 125 < 62 ? 1 : -1}}]
    set integrator [integrate [lrepeat 251 0.0] $bits 0.3 0.9]
    fitted_tone [lmap value $integrator {expr {-$value}}] $bits 0.9 16e3 2e6
} -returnCodes error -match glob -result {fitted integrator gain * is not positive}

test meas-5.6 {unequal record lengths fail} -body {
    fitted_tone {0 0.1 0.2 0.1 0 0.1} {1 -1 1 -1 1} 0.9 16e3 2e6
} -returnCodes error -match glob -result {tone needs*one per bit}

proc square_record {inputs} {
    set bits [lmap n [indices 251] {expr {$n % 125 < 62 ? 1 : -1}}]
    set integrator [integrate $inputs $bits 0.3 0.9]
    fitted_tone $integrator $bits 0.9 16e3 2e6
}

proc tone {amplitude phase} {
    global pi
    lmap n [indices 251] {expr {$amplitude * sin(2.0 * $pi * 16e3 * $n / 2e6 + $phase)}}
}

proc sum_of {first second} {
    lmap a $first b $second {expr {$a + $b}}
}

test meas-5.7 {a sine input reads as sine, a cosine input as cosine} -body {
    global pi
    set sine [square_record [tone 0.05 0.0]]
    set cosine [square_record [tone -0.03 [expr {$pi / 2}]]]
    list [close_to 0.05 [dict get $sine sine_fs] 0.0005] [close_to 0.0 [dict get $sine cosine_fs] 0.0005] \
        [close_to 0.0 [dict get $cosine sine_fs] 0.0005] [close_to -0.03 [dict get $cosine cosine_fs] 0.0005]
} -result {1 1 1 1}

test meas-5.8 {the added tone leaves out what both records share} -body {
    set shared [tone 0.03 1.1]
    set with [square_record [sum_of $shared [tone 0.02 0.4]]]
    set without [square_record $shared]
    close_to 0.02 [added_tone $with $without] 0.0002
} -result 1

test meas-5.9 {a tone of the same size and opposite sign adds twice} -body {
    global pi
    set with [square_record [tone 0.05 0.7]]
    set without [square_record [tone 0.05 [expr {0.7 + $pi}]]]
    close_to 0.1 [added_tone $with $without] 0.001
} -result 1

test meas-5.10 {the added tone is the same in both orders} -body {
    set first [square_record [tone 0.04 0.2]]
    set second [square_record [tone 0.01 2.5]]
    expr {abs([added_tone $first $second] - [added_tone $second $first]) < 1e-12
        && [added_tone $first $second] > 0.03}
} -result 1

test meas-5.11 {a fit without its parts fails} -body {
    added_tone {amplitude_fs 0.05 a1 0.3} [square_record [tone 0.01 0.0]]
} -returnCodes error -match glob -result {tone fit has no number for sine_fs}

test meas-5.12 {a garbled part fails} -body {
    set good [square_record [tone 0.01 0.0]]
    added_tone $good [dict replace $good cosine_fs abc]
} -returnCodes error -match glob -result {tone fit has no number for cosine_fs}

cleanupTests
