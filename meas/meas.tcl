# Waveform and bitstream measurements

package require math::fourier

namespace eval jolcif::meas {
    namespace export sample_waveform sample_bitstream inband_sndr \
        fit_known_sine settled_peak raw_peak pick_worst fitted_tone added_tone
    variable pi [expr {acos(-1.0)}]
}

# Interpolate a waveform linearly at each instant
proc jolcif::meas::sample_waveform {time values instants} {
    set count [llength $time]
    if {$count < 2 || [llength $values] != $count} {
        error "waveform needs at least two points and one value per time point"
    }
    set first [lindex $time 0]
    set last [lindex $time end]

    lmap instant $instants {
        if {$instant < $first || $instant > $last} {
            error "instant $instant lies outside the record ($first to $last)"
        }
        set index [lsearch -sorted -real -bisect $time $instant]
        if {$index == $count - 1} {
            incr index -1
        }
        lassign [lrange $time $index $index+1] t0 t1
        lassign [lrange $values $index $index+1] v0 v1
        if {$t1 == $t0} {
            set v0
        } else {
            expr {$v0 + ($v1 - $v0) * ($instant - $t0) / ($t1 - $t0)}
        }
    }
}

# Read a logic waveform as +1/-1 at each instant. A level between 20% and
# 80% of the supply (twice the threshold) is an error, never a guess.
proc jolcif::meas::sample_bitstream {time values instants threshold} {
    set low [expr {0.4 * $threshold}]
    set high [expr {1.6 * $threshold}]
    lmap value [sample_waveform $time $values $instants] instant $instants {
        if {$value >= $high} {
            expr {1}
        } elseif {$value <= $low} {
            expr {-1}
        } else {
            error "level $value at $instant is not a logic level (threshold $threshold)"
        }
    }
}

# Return a dict with sndr_db, amplitude_fs (1.0 for a full-scale sine on a
# +1/-1 scale), signal_bins and band_bin
proc jolcif::meas::inband_sndr {bits sample_rate band_edge bin} {
    variable pi
    set count [llength $bits]
    if {$count < 64 || ($count & ($count - 1))} {
        error "SNDR needs a power-of-two record of at least 64 points, got $count"
    }
    set band [expr {int(floor(double($band_edge) / $sample_rate * $count))}]
    if {$band >= $count / 2} {
        error "band edge $band_edge is not below half the sample rate"
    }
    if {![string is entier -strict $bin] || $bin < 2 || $bin + 1 > $band} {
        error "signal bin $bin is outside the band (bins 2 to [expr {$band - 1}])"
    }

    # Remove the windowed mean and apply a periodic Hann window. The plain
    # mean of a short bitstream is a multiple of 2/N and would leave a
    # windowed step in bin 0.
    set weights {}
    for {set n 0} {$n < $count} {incr n} {
        lappend weights [expr {0.5 - 0.5 * cos(2.0 * $pi * $n / $count)}]
    }
    set weighted_sum 0.0
    foreach weight $weights value $bits {
        set weighted_sum [expr {$weighted_sum + $weight * $value}]
    }
    set mean [expr {$weighted_sum / [tcl::mathop::+ {*}$weights]}]
    set windowed {}
    set window_power 0.0
    foreach weight $weights value $bits {
        lappend windowed [expr {$weight * ($value - $mean)}]
        set window_power [expr {$window_power + $weight * $weight}]
    }
    set spectrum [math::fourier::dft $windowed]

    # Split the in-band bins into signal and noise
    set signal 0.0
    set noise 0.0
    for {set k 0} {$k <= $band} {incr k} {
        lassign [lindex $spectrum $k] re im
        if {abs($k - $bin) <= 1} {
            set signal [expr {$signal + $re * $re + $im * $im}]
        } else {
            set noise [expr {$noise + $re * $re + $im * $im}]
        }
    }
    if {$noise <= 0.0} {
        error "no noise in band, SNDR is undefined"
    }

    return [dict create \
        sndr_db [expr {10.0 * log10($signal / $noise)}] \
        amplitude_fs [expr {2.0 * sqrt($signal / ($count * $window_power))}] \
        signal_bins [list [expr {$bin - 1}] $bin [expr {$bin + 1}]] \
        band_bin $band]
}

# Fit a*sin(2 pi f t + phase) + c to the values and return a / reference
proc jolcif::meas::fit_known_sine {values instants frequency phase reference} {
    variable pi
    if {[llength $values] != [llength $instants] || [llength $values] < 3} {
        error "sine fit needs at least three values, one per instant"
    }
    set sine [lmap instant $instants {
        expr {sin(2.0 * $pi * $frequency * $instant + $phase)}
    }]
    set ones [lrepeat [llength $values] 1.0]
    lassign [LeastSquares [list $sine $ones] $values] amplitude
    return [expr {$amplitude / double($reference)}]
}

# Return {peak instant} of the largest absolute value at the given instants
proc jolcif::meas::settled_peak {time values instants} {
    if {![llength $instants]} {
        error "settled peak needs at least one instant"
    }
    set peak -1.0
    foreach value [sample_waveform $time $values $instants] instant $instants {
        if {abs($value) > $peak} {
            set peak [expr {abs($value)}]
            set at $instant
        }
    }
    return [list $peak $at]
}

# Return {peak instant} of the largest absolute value between start and stop
proc jolcif::meas::raw_peak {time values start stop} {
    if {[llength $values] != [llength $time]} {
        error "waveform needs one value per time point"
    }
    set peak -1.0
    foreach instant $time value $values {
        if {$instant >= $start && $instant <= $stop && abs($value) > $peak} {
            set peak [expr {abs($value)}]
            set at $instant
        }
    }
    if {$peak < 0.0} {
        error "no waveform point between $start and $stop"
    }
    return [list $peak $at]
}

# Return {name value} of the largest or smallest of a dict of named values
proc jolcif::meas::pick_worst {mode named} {
    if {$mode ni {largest smallest}} {
        error "bad mode \"$mode\": must be largest or smallest"
    }
    if {![dict size $named]} {
        error "no values to pick from"
    }
    dict for {name value} $named {
        if {![info exists worst]
                || ($mode eq "largest" && $value > $worst)
                || ($mode eq "smallest" && $value < $worst)} {
            set worst $value
            set worst_name $name
        }
    }
    return [list $worst_name $worst]
}

# Return a dict with amplitude_fs, the amplitude of the first integrator's
# input at one frequency in units of full scale, and a1, its gain fitted from
# the record. The steps (I1[n+1] - I1[n]) / FS are regressed on V[n], a DC term
# and a sine and cosine at the frequency. Fitting a1 keeps the bits out of the
# result, where u[n] = (I1[n+1] - I1[n]) / (a1 FS) + V[n] with the nominal a1
# passes the loop's own tones on in proportion to the gain error.
proc jolcif::meas::fitted_tone {integrator bits fullscale frequency sample_rate} {
    variable pi
    set count [llength $integrator]
    if {[llength $bits] != $count || $count < 6} {
        error "tone needs at least six integrator samples, one per bit"
    }

    # Collect the steps and the regressors
    set steps {}
    set sine {}
    set cosine {}
    for {set n 0} {$n < $count - 1} {incr n} {
        lappend steps [expr {([lindex $integrator $n+1] - [lindex $integrator $n]) / double($fullscale)}]
        set angle [expr {2.0 * $pi * $frequency * $n / $sample_rate}]
        lappend sine [expr {sin($angle)}]
        lappend cosine [expr {cos($angle)}]
    }
    set ones [lrepeat [expr {$count - 1}] 1.0]

    # Fit steps = a1 (c + s sin + k cos - V)
    lassign [LeastSquares [list [lrange $bits 0 end-1] $ones $sine $cosine] $steps] \
        bit_term - in_phase quadrature
    set gain [expr {-$bit_term}]
    if {$gain <= 0.0} {
        error "fitted integrator gain $gain is not positive"
    }
    return [dict create amplitude_fs [expr {hypot($in_phase, $quadrature) / $gain}] a1 $gain \
        sine_fs [expr {$in_phase / $gain}] cosine_fs [expr {$quadrature / $gain}]]
}

# Return the amplitude in FS of the tone that one record adds to another of
# the same loop, from the sine and cosine parts that fitted_tone gives. Content
# that both records share, such as the loop's own tones, cancels.
proc jolcif::meas::added_tone {with without} {
    foreach result [list $with $without] {
        foreach key {sine_fs cosine_fs} {
            if {![dict exists $result $key] || ![string is double -strict [dict get $result $key]]} {
                error "tone fit has no number for $key"
            }
        }
    }
    expr {hypot([dict get $with sine_fs] - [dict get $without sine_fs],
        [dict get $with cosine_fs] - [dict get $without cosine_fs])}
}

# Solve the least-squares fit of values to a sum of basis columns
proc jolcif::meas::LeastSquares {columns values} {
    set size [llength $columns]

    # Build the normal equations
    set matrix {}
    foreach a $columns {
        set row [lmap b $columns {Dot $a $b}]
        lappend row [Dot $a $values]
        lappend matrix $row
    }
    set scale 0.0
    for {set i 0} {$i < $size} {incr i} {
        set scale [expr {max($scale, [lindex $matrix $i $i])}]
    }

    # Eliminate with partial pivoting
    for {set i 0} {$i < $size} {incr i} {
        set pivot $i
        for {set r [expr {$i + 1}]} {$r < $size} {incr r} {
            if {abs([lindex $matrix $r $i]) > abs([lindex $matrix $pivot $i])} {
                set pivot $r
            }
        }
        if {abs([lindex $matrix $pivot $i]) <= 1e-12 * $scale} {
            error "least-squares fit is singular"
        }
        set row [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $i]
        lset matrix $i $row

        for {set r 0} {$r < $size} {incr r} {
            if {$r == $i} continue
            set factor [expr {[lindex $matrix $r $i] / [lindex $row $i]}]
            lset matrix $r [lmap x [lindex $matrix $r] y $row {expr {$x - $factor * $y}}]
        }
    }
    set solution {}
    for {set i 0} {$i < $size} {incr i} {
        lappend solution [expr {[lindex $matrix $i end] / [lindex $matrix $i $i]}]
    }
    return $solution
}

proc jolcif::meas::Dot {a b} {
    tcl::mathop::+ {*}[lmap x $a y $b {expr {$x * $y}}]
}
