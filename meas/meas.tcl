# Waveform and bitstream measurements

package require math::fourier

namespace eval jolcif::meas {
    namespace export sample_waveform sample_bitstream inband_sndr \
        fit_known_sine settled_peak raw_peak pick_worst \
        integrator_record step_tone supply_rejection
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

# Return a dict of integrator, the first integrator's differential output at
# each instant, and decisions, V as +1/-1 at every instant after the first,
# from a raw file with v(i1p), v(i1n) and v(v)
proc jolcif::meas::integrator_record {path instants threshold} {
    set vectors [raw_vectors $path]
    foreach name {v(i1p) v(i1n) v(v)} {
        if {![dict exists $vectors $name]} {
            error "raw file \"$path\" has no $name"
        }
    }
    set time [dict get $vectors time]
    set integrator [lmap p [sample_waveform $time [dict get $vectors v(i1p)] $instants] \
                         n [sample_waveform $time [dict get $vectors v(i1n)] $instants] {expr {$p - $n}}]
    set decisions [sample_bitstream $time [dict get $vectors v(v)] [lrange $instants 1 end] $threshold]
    dict create integrator $integrator decisions $decisions
}

# Return a dict with the part at one frequency of the steps of an integrator
# record less a reference record, in the unit of the records: sine and cosine
# alone, and dac_sine and dac_cosine in proportion to V (+1/-1). Only records
# driven by the same DAC sequence may be compared, because their steps then
# differ by the added input alone.
#
# A supply tone moves the DAC's charge with the state of V, and that part
# alternates with the idle pattern, so it is fitted apart, with a constant of
# its own. No plain constant is fitted: over a record much shorter than the
# tone's period it can hardly be told from the cosine, and a tone adds none.
proc jolcif::meas::step_tone {integrator reference decisions frequency sample_rate} {
    variable pi
    set count [llength $decisions]
    if {[llength $integrator] != $count + 1 || [llength $reference] != $count + 1 || $count < 8} {
        error "step tone needs two records one sample longer than the decisions, at least eight"
    }

    # Collect the steps of the difference and the regressors
    set steps {}
    set columns [lrepeat 5 {}]
    for {set n 0} {$n < $count} {incr n} {
        lappend steps [expr {[lindex $integrator $n+1] - [lindex $reference $n+1]
            - [lindex $integrator $n] + [lindex $reference $n]}]
        set angle [expr {2.0 * $pi * $frequency * $n / $sample_rate}]
        set v [lindex $decisions $n]
        set row [list [expr {sin($angle)}] [expr {cos($angle)}] \
            [expr {$v * sin($angle)}] [expr {$v * cos($angle)}] $v]
        for {set k 0} {$k < 5} {incr k} {
            lset columns $k [concat [lindex $columns $k] [lindex $row $k]]
        }
    }

    lassign [LeastSquares $columns $steps] in_phase quadrature dac_in_phase dac_quadrature
    dict create sine $in_phase cosine $quadrature dac_sine $dac_in_phase dac_cosine $dac_quadrature
}

# Return a dict with rejection_db, supply_gain, input_gain, supply_dac_gain
# and a1 from three runs that share one DAC sequence: quiet, supply
# tone and differential tone. Each run is a dict of integrator (the first
# integrator's output at the ends of phase 2) and decisions (V in each phase 2
# between them, as +1/-1). The input of each run is
# u[n] = (I1[n+1] - I1[n]) / (a1 FS) + V[n], so with equal V only the steps of
# I1 remain in the differences, and a1, fitted on the quiet run, cancels from
# the rejection. The part that follows V is left out: it enters the band
# only through the mean of V, which the loop holds at the offset.
proc jolcif::meas::supply_rejection {quiet supply input supply_amplitude input_amplitude
                                     fullscale frequency sample_rate} {
    set runs [dict create quiet $quiet supply $supply input $input]
    dict for {name run} $runs {
        foreach key {integrator decisions} {
            if {![dict exists $run $key]} {
                error "the $name run has no $key"
            }
        }
        set count [llength [dict get $run decisions]]
        if {$count < 8 || [llength [dict get $run integrator]] != $count + 1} {
            error "the $name run needs one more integrator sample than its $count decisions, at least eight"
        }
    }

    # Require one DAC sequence
    set reference [dict get $quiet decisions]
    foreach name {supply input} {
        set decisions [dict get $runs $name decisions]
        if {[llength $decisions] != [llength $reference]} {
            error "the $name run has [llength $decisions] decisions, the quiet run [llength $reference]"
        }
        for {set n 0} {$n < [llength $reference]} {incr n} {
            if {[lindex $reference $n] != [lindex $decisions $n]} {
                error "the $name run's DAC sequence differs from the quiet run's at decision $n"
            }
        }
    }

    # Fit a1 on the quiet run
    set integrator [dict get $quiet integrator]
    set steps {}
    for {set n 0} {$n < [llength $reference]} {incr n} {
        lappend steps [expr {([lindex $integrator $n+1] - [lindex $integrator $n]) / double($fullscale)}]
    }
    set ones [lrepeat [llength $reference] 1.0]
    set a1 [expr {-[lindex [LeastSquares [list $reference $ones] $steps] 0]}]
    if {$a1 <= 0.0} {
        error "fitted integrator gain $a1 is not positive"
    }

    # Shares of the two tones at the integrator input
    foreach name {supply input} {
        set fit [step_tone [dict get $runs $name integrator] $integrator $reference \
            $frequency $sample_rate]
        set share($name) [expr {hypot([dict get $fit sine], [dict get $fit cosine]) / $a1}]
        set dac_share($name) [expr {hypot([dict get $fit dac_sine], [dict get $fit dac_cosine]) / $a1}]
    }
    if {$share(supply) <= 0.0 || $share(input) <= 0.0} {
        error "a tone run added no tone to the quiet run"
    }
    set supply_gain [expr {$share(supply) / $supply_amplitude}]
    set input_gain [expr {$share(input) / $input_amplitude}]
    dict create rejection_db [expr {20.0 * log10($input_gain / $supply_gain)}] \
        supply_gain $supply_gain input_gain $input_gain \
        supply_dac_gain [expr {$dac_share(supply) / $supply_amplitude}] a1 $a1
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
