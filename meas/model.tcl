# Model characterisation measurements

namespace eval jolcif::meas {
    namespace export tone_fit added_tones added_dac_tones input_offset step_slew plateau_swing \
        read_params write_params spur_dbfs supply_spur
    variable pi [expr {acos(-1.0)}]
}

# Fit the integrator steps of a first-order loop to several tones at once. The
# steps (I1[n+1] - I1[n]) / FS are regressed on V[n], a DC term and a sine and
# cosine per frequency, and each tone is scaled by the fitted integrator gain.
# At each of dac_frequencies the sine and cosine times V[n] are fitted too,
# the part of a tone that moves the DAC level.
# Return a dict with a1, offset_fs and, per frequency, {sine_fs cosine_fs}
# under tones and under dac_tones.
proc jolcif::meas::tone_fit {integrator bits fullscale frequencies sample_rate {dac_frequencies {}}} {
    variable pi
    set count [llength $integrator]
    if {[llength $bits] != $count || $count < 6} {
        error "tone fit needs at least six integrator samples, one per bit"
    }
    foreach value [concat $integrator $bits $frequencies $dac_frequencies] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "tone fit got \"$value\", not a number"
        }
    }

    # Collect the steps and the regressors
    set steps {}
    for {set n 0} {$n < $count - 1} {incr n} {
        lappend steps [expr {([lindex $integrator $n+1] - [lindex $integrator $n]) / double($fullscale)}]
    }
    set columns [list [lrange $bits 0 end-1] [lrepeat [expr {$count - 1}] 1.0]]
    foreach frequency $frequencies {
        set sine {}
        set cosine {}
        for {set n 0} {$n < $count - 1} {incr n} {
            set angle [expr {2.0 * $pi * $frequency * $n / $sample_rate}]
            lappend sine [expr {sin($angle)}]
            lappend cosine [expr {cos($angle)}]
        }
        lappend columns $sine $cosine
    }
    foreach frequency $dac_frequencies {
        set sine {}
        set cosine {}
        for {set n 0} {$n < $count - 1} {incr n} {
            set angle [expr {2.0 * $pi * $frequency * $n / $sample_rate}]
            set bit [lindex $bits $n]
            lappend sine [expr {$bit * sin($angle)}]
            lappend cosine [expr {$bit * cos($angle)}]
        }
        lappend columns $sine $cosine
    }

    # Fit steps = a1 (c + sum of tones - V (1 + sum of DAC tones))
    set solution [LeastSquares $columns $steps]
    set gain [expr {-[lindex $solution 0]}]
    if {$gain <= 0.0} {
        error "fitted integrator gain $gain is not positive"
    }
    set result [dict create a1 $gain offset_fs [expr {[lindex $solution 1] / $gain}]]
    set tones {}
    set last [expr {1 + 2 * [llength $frequencies]}]
    foreach frequency $frequencies {sine cosine} [lrange $solution 2 $last] {
        dict set tones $frequency [list [expr {$sine / $gain}] [expr {$cosine / $gain}]]
    }
    dict set result tones $tones
    set tones {}
    foreach frequency $dac_frequencies {sine cosine} [lrange $solution $last+1 end] {
        dict set tones $frequency [list [expr {-$sine / $gain}] [expr {-$cosine / $gain}]]
    }
    dict set result dac_tones $tones
    return $result
}

# Return the amplitude in FS that one tone_fit result adds to another at a frequency
proc jolcif::meas::added_tones {with without frequency {kind tones}} {
    foreach result [list $with $without] {
        if {![dict exists $result $kind $frequency]} {
            error "tone fit has no [expr {$kind eq "tones" ? "tone" : "DAC tone"}] at $frequency Hz"
        }
    }
    lassign [dict get $with $kind $frequency] sine_with cosine_with
    lassign [dict get $without $kind $frequency] sine_without cosine_without
    expr {hypot($sine_with - $sine_without, $cosine_with - $cosine_without)}
}

# Return the relative change of the DAC level that one tone_fit result adds
# to another at a frequency
proc jolcif::meas::added_dac_tones {with without frequency} {
    added_tones $with $without $frequency dac_tones
}

# Mean rate of a step between 30% and 70% of its way from the start value to
# the end value, in volts per second. The DAC feedthrough kicks the output the
# wrong way first, so the peak slope would read the kick, not the slew.
proc jolcif::meas::step_slew {time values begin end} {
    set count [llength $time]
    if {$count < 2 || [llength $values] != $count} {
        error "step needs at least two points and one value per time point"
    }
    if {$end <= $begin || $begin < [lindex $time 0] || $end > [lindex $time end]} {
        error "step window $begin to $end lies outside the record"
    }
    lassign [sample_waveform $time $values [list $begin $end]] from to
    set swing [expr {$to - $from}]
    if {$swing == 0.0} {
        error "no step between $begin and $end"
    }
    set instants {}
    foreach fraction {0.3 0.7} {
        set level [expr {$from + $fraction * $swing}]
        set found {}
        set previous_time {}
        foreach t $time v $values {
            if {$t < $begin} continue
            if {$t > $end} break
            if {$previous_time ne "" && ($v - $level) * ($previous_value - $level) <= 0.0
                && $v != $previous_value
                && ($swing > 0 ? $v >= $previous_value : $v <= $previous_value)} {
                set found [expr {$previous_time + ($level - $previous_value) \
                    * ($t - $previous_time) / ($v - $previous_value)}]
            }
            set previous_time $t
            set previous_value $v
        }
        if {$found eq ""} {
            error "the step never crosses [expr {int($fraction * 100)}]% of its way"
        }
        lappend instants $found
    }
    lassign $instants early late
    if {$late <= $early} {
        error "the step crosses 70% before 30% of its way"
    }
    expr {0.4 * abs($swing) / ($late - $early)}
}

# Largest absolute value at the given instants, for an output held at its limit
proc jolcif::meas::plateau_swing {time values instants} {
    if {![llength $instants]} {
        error "swing needs at least one instant"
    }
    set peak 0.0
    foreach value [sample_waveform $time $values $instants] {
        set peak [expr {max($peak, abs($value))}]
    }
    return $peak
}

# Read a model parameter file (lines "name value", # for comments)
proc jolcif::meas::read_params {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set params [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "$path:$number: \"$line\" is not a name and a number"
        }
        dict set params {*}$line
    }
    if {![dict size $params]} {
        error "$path holds no parameter"
    }
    return $params
}

proc jolcif::meas::write_params {path params} {
    set chan [open $path w]
    dict for {name value} $params {
        puts $chan "$name $value"
    }
    close $chan
}

# Level of the in-band spur at a frequency, relative to a full-scale sine on
# the +1/-1 scale. The nearest bin and its two neighbours are summed under the
# same Hann window that inband_sndr applies.
proc jolcif::meas::spur_dbfs {bits sample_rate frequency} {
    variable pi
    set count [llength $bits]
    if {$count < 64 || ($count & ($count - 1))} {
        error "spur needs a power-of-two record of at least 64 points, got $count"
    }
    set bin [expr {int(round(double($frequency) / $sample_rate * $count))}]
    if {$bin < 2 || $bin > $count / 2 - 2} {
        error "spur frequency $frequency Hz lies outside the record's bins"
    }
    set window_power 0.0
    set weights {}
    for {set n 0} {$n < $count} {incr n} {
        set weight [expr {0.5 - 0.5 * cos(2.0 * $pi * $n / $count)}]
        lappend weights $weight
        set window_power [expr {$window_power + $weight * $weight}]
    }

    # Correlate the windowed bits with each of the three bins directly
    set power 0.0
    foreach k [list [expr {$bin - 1}] $bin [expr {$bin + 1}]] {
        set re 0.0
        set im 0.0
        set n 0
        foreach weight $weights value $bits {
            set angle [expr {2.0 * $pi * $k * $n / $count}]
            set re [expr {$re + $weight * $value * cos($angle)}]
            set im [expr {$im - $weight * $value * sin($angle)}]
            incr n
        }
        set power [expr {$power + $re * $re + $im * $im}]
    }
    set amplitude [expr {2.0 * sqrt($power / ($count * $window_power))}]
    if {$amplitude <= 0.0} {
        return -400.0
    }
    expr {20.0 * log10($amplitude)}
}

# Largest in-band spur that a supply tone makes beside a signal: at the tone
# and at the signal plus and minus the tone, each read as spur_dbfs reads it.
# Return a dict with dbfs and frequency of the largest and levels, the level
# at each of the three frequencies.
proc jolcif::meas::supply_spur {bits sample_rate supply_frequency signal_frequency} {
    foreach {name value} [list supply $supply_frequency signal $signal_frequency] {
        if {![string is double -strict $value] || $value <= 0.0} {
            error "supply spur needs a positive $name frequency, not \"$value\""
        }
    }
    set count [llength $bits]
    if {$count < 64 || ($count & ($count - 1))} {
        error "spur needs a power-of-two record of at least 64 points, got $count"
    }
    set spacing [expr {double($sample_rate) / $count}]
    set frequencies [list $supply_frequency [expr {$signal_frequency - $supply_frequency}] \
        [expr {$signal_frequency + $supply_frequency}]]

    # Keep each spur's three bins off the signal's three bins
    set signal_bin [expr {round($signal_frequency / $spacing)}]
    foreach frequency $frequencies {
        if {abs(round(abs($frequency) / $spacing) - $signal_bin) < 3} {
            error "the spur at [format %.6g $frequency] Hz falls within the signal's bins"
        }
    }

    set levels {}
    foreach frequency $frequencies {
        set level [spur_dbfs $bits $sample_rate [expr {abs($frequency)}]]
        dict set levels [expr {abs($frequency)}] $level
        if {![info exists worst] || $level > $worst} {
            set worst $level
            set at [expr {abs($frequency)}]
        }
    }
    dict create dbfs $worst frequency $at levels $levels
}
