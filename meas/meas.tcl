# Waveform and bitstream measurements

package require math::fourier

namespace eval jolcif::meas {
    namespace export sample_waveform sample_bitstream inband_sndr \
        fit_known_sine settled_peak raw_peak pick_worst \
        integrator_record latch_check step_tone supply_rejection departure \
        supply_gain_change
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
# from a raw file with v(i1p), v(i1n) and v(v). With inputs, a list of the
# instants where the comparator decides, the dict also holds the comparator's
# input there (inputs). With latch set, the file must also hold the
# comparator's own outputs v(v_latch) and v(vb_latch), and the dict holds its
# decisions as +1/-1 at the instants after the first (latch).
proc jolcif::meas::integrator_record {path instants threshold {latch 0} {inputs {}}} {
    set vectors [raw_vectors $path]
    set names {v(i1p) v(i1n) v(v)}
    if {$latch} {
        lappend names v(v_latch) v(vb_latch)
    }
    foreach name $names {
        if {![dict exists $vectors $name]} {
            error "raw file \"$path\" has no $name"
        }
    }
    set time [dict get $vectors time]
    set record [dict create integrator [Differential $vectors $time $instants]]
    set later [lrange $instants 1 end]
    dict set record decisions [sample_bitstream $time [dict get $vectors v(v)] $later $threshold]
    if {[llength $inputs]} {
        dict set record inputs [Differential $vectors $time $inputs]
    }
    if {$latch} {
        set own [sample_bitstream $time [dict get $vectors v(v_latch)] $later $threshold]
        set own_bar [sample_bitstream $time [dict get $vectors v(vb_latch)] $later $threshold]
        foreach decided $own bar $own_bar n [Indices [llength $own]] {
            if {$bar != -$decided} {
                error "v(v_latch) and v(vb_latch) agree at decision $n in \"$path\""
            }
        }
        dict set record latch $own
    }
    return $record
}

proc jolcif::meas::Differential {vectors time instants} {
    lmap p [sample_waveform $time [dict get $vectors v(i1p)] $instants] \
         n [sample_waveform $time [dict get $vectors v(i1n)] $instants] {expr {$p - $n}}
}

# Check that a forced run's own comparator decided as V was driven at every
# decision from first on, or, where it did not, as the closed loop's
# comparator decided on the same input: above every input on which the loop
# decided -1, or below every input on which it decided +1. Both records need
# inputs (the comparator's input at its decisions) and the forced one latch.
# Returns the decisions where the forced run's comparator left the drive.
proc jolcif::meas::latch_check {loop forced first} {
    foreach {name record keys} [list "closed loop" $loop {inputs decisions} "forced run" $forced {inputs decisions latch}] {
        foreach key $keys {
            if {![dict exists $record $key]} {
                error "the $name record has no $key"
            }
        }
    }
    set count [llength [dict get $loop decisions]]
    if {[llength [dict get $loop inputs]] != $count || [llength [dict get $forced latch]] != $count
            || [llength [dict get $forced inputs]] != $count || $first >= $count} {
        error "latch check needs one input and one decision of each record at every instant after $first"
    }

    # Bracket the loop's threshold
    set below -Inf
    set above Inf
    foreach input [lrange [dict get $loop inputs] $first end] v [lrange [dict get $loop decisions] $first end] {
        if {$v < 0} {
            set below [expr {max($below, $input)}]
        } else {
            set above [expr {min($above, $input)}]
        }
    }
    if {$below >= $above} {
        error "the closed loop decided -1 on [format %.3g $below] V and +1 on [format %.3g $above] V"
    }

    # Compare each decision of the forced run's comparator
    set left {}
    foreach input [dict get $forced inputs] driven [dict get $forced decisions] \
            decided [dict get $forced latch] n [Indices $count] {
        if {$n < $first || $decided == $driven} continue
        if {($decided > 0 && $input > $below) || ($decided < 0 && $input < $above)} {
            lappend left $n
            continue
        }
        error "the forced run's comparator decided $decided at decision $n on [format %.4g $input] V,\
            where V was driven to $driven and the closed loop decided -1 up to [format %.4g $below] V\
            and +1 from [format %.4g $above] V"
    }
    return $left
}

# Return the regressors of the supply fit for step n of a record: for each
# frequency, sine and cosine, the same two times V (the DAC's charge moved by
# the tone with V's state) and times q = (V[n] + V[n-1]) / 2 (its departure
# from the state model where V repeats; q spans V's transition with V).
proc jolcif::meas::SupplyColumns {decisions n frequencies sample_rate} {
    variable pi
    set v [lindex $decisions $n]
    set repeat [expr {($v + [lindex $decisions $n-1]) / 2.0}]
    set row [list 1.0 $v]
    set tail {}
    foreach frequency $frequencies {
        set angle [expr {2.0 * $pi * $frequency * $n / $sample_rate}]
        set s [expr {sin($angle)}]
        set c [expr {cos($angle)}]
        lappend row $s $c [expr {$v * $s}] [expr {$v * $c}]
        lappend tail [expr {$repeat * $s}] [expr {$repeat * $c}]
    }
    concat $row $tail
}

proc jolcif::meas::SupplyNames {frequencies} {
    set names {constant state}
    set tail {}
    foreach frequency $frequencies {
        lappend names "sine $frequency" "cosine $frequency" "state_sine $frequency" "state_cosine $frequency"
        lappend tail "repeat_sine $frequency" "repeat_cosine $frequency"
    }
    concat $names $tail
}

# Fit the steps n = first .. last-1 of a record less its reference (one DAC
# sequence) with a constant, V, and at each frequency the tone and its DAC
# parts. Steps listed in excluded stay out. Returns a dict with coefficients
# (name -> value), covariance (name -> name -> value), condition (of all
# but the repeat terms), rows,
# repeats, residual_rms, dropped (columns that the record cannot tell from
# the others, such as the repeat terms of a record where V never repeats) and
# drift, the fitted part that is no tone, averaged over the record.
proc jolcif::meas::step_tone {integrator reference decisions frequencies sample_rate first last {excluded {}}} {
    set count [llength $decisions]
    if {[llength $integrator] != $count + 1 || [llength $reference] != $count + 1} {
        error "step tone needs two records one sample longer than the decisions"
    }
    if {$first < 1 || $last > $count || $last - $first < 16} {
        error "step tone needs steps 1 to [expr {$count - 1}] and at least 16 of them, got $first to $last"
    }

    # Collect the steps of the difference and the regressors
    set steps {}
    set rows {}
    set repeats 0
    set mean_state 0.0
    for {set n $first} {$n < $last} {incr n} {
        if {$n in $excluded} continue
        lappend steps [expr {[lindex $integrator $n+1] - [lindex $reference $n+1]
            - [lindex $integrator $n] + [lindex $reference $n]}]
        lappend rows [SupplyColumns $decisions $n $frequencies $sample_rate]
        if {[lindex $decisions $n] == [lindex $decisions $n-1]} {
            incr repeats
        }
        set mean_state [expr {$mean_state + [lindex $decisions $n]}]
    }
    set mean_state [expr {$mean_state / [llength $steps]}]
    set names [SupplyNames $frequencies]
    set columns [lmap k [Indices [llength $names]] {lmap row $rows {lindex $row $k}}]

    # A repeat term is nonzero at the few repeats alone, so it stays out of
    # the condition number, which then reads how well the tones are told apart
    set fit [FitColumns $names $columns $steps [lsearch -all -inline -not $names repeat_*]]
    set coefficients [dict get $fit coefficients]
    set drift [expr {[dict get $coefficients constant] + [dict get $coefficients state] * $mean_state}]
    dict set fit repeats $repeats
    dict set fit drift $drift
    return $fit
}

# Least-squares fit with its covariance. Columns that lie within 1e-9 of the
# span of the columns before them are dropped and read as zero. The
# condition number is that of the conditioned columns, or of all.
proc jolcif::meas::FitColumns {names columns values {conditioned {}}} {
    set rows [llength $values]

    # Find the columns that the record can tell apart
    set basis {}
    set kept {}
    set dropped {}
    foreach name $names column $columns {
        if {[llength $column] != $rows} {
            error "fit column $name has [llength $column] values, not $rows"
        }
        set norm [expr {sqrt([Dot $column $column])}]
        set residual $column
        foreach unit $basis {
            set projection [Dot $residual $unit]
            set residual [lmap x $residual u $unit {expr {$x - $projection * $u}}]
        }
        set left [expr {sqrt([Dot $residual $residual])}]
        if {$norm == 0.0 || $left <= 1e-9 * $norm} {
            lappend dropped $name
            continue
        }
        lappend basis [lmap x $residual {expr {$x / $left}}]
        lappend kept $name $column
    }
    set size [expr {[llength $kept] / 2}]
    if {$rows <= $size} {
        error "fit of $size terms needs more than $rows values"
    }

    # Solve the normal equations and invert them
    set gram {}
    dict for {a column_a} $kept {
        lappend gram [lmap {b column_b} $kept {Dot $column_a $column_b}]
    }
    set inverse [Invert $gram]
    set right [lmap {name column} $kept {Dot $column $values}]
    set solution [lmap row $inverse {Dot $row $right}]

    # Residual and covariance
    set fitted [lrepeat $rows 0.0]
    foreach {name column} $kept value $solution {
        set fitted [lmap f $fitted x $column {expr {$f + $value * $x}}]
    }
    set residual_sum 0.0
    foreach f $fitted y $values {
        set residual_sum [expr {$residual_sum + ($y - $f) ** 2}]
    }
    set variance [expr {$residual_sum / ($rows - $size)}]
    set coefficients [dict create]
    set covariance [dict create]
    foreach name $names {
        dict set coefficients $name 0.0
        foreach other $names {
            dict set covariance $name $other 0.0
        }
    }
    set kept_names [dict keys $kept]
    foreach a $kept_names value $solution row $inverse {
        dict set coefficients $a $value
        foreach b $kept_names element $row {
            dict set covariance $a $b [expr {$variance * $element}]
        }
    }
    set kept_conditioned {}
    foreach a $kept_names row $gram {
        if {![llength $conditioned] || $a in $conditioned} {
            lappend kept_conditioned [lmap b $kept_names element $row {
                if {[llength $conditioned] && $b ni $conditioned} continue
                set element
            }]
        }
    }
    set eigenvalues [SymmetricEigenvalues $kept_conditioned]
    dict create coefficients $coefficients covariance $covariance \
        condition [expr {sqrt([tcl::mathfunc::max {*}$eigenvalues] / [tcl::mathfunc::min {*}$eigenvalues])}] \
        rows $rows residual_rms [expr {sqrt($residual_sum / $rows)}] dropped $dropped
}

# Invert a symmetric positive definite matrix by Gauss-Jordan elimination
proc jolcif::meas::Invert {matrix} {
    set size [llength $matrix]
    set work {}
    for {set i 0} {$i < $size} {incr i} {
        set unit [lrepeat $size 0.0]
        lset unit $i 1.0
        lappend work [concat [lindex $matrix $i] $unit]
    }
    for {set i 0} {$i < $size} {incr i} {
        set pivot $i
        for {set r [expr {$i + 1}]} {$r < $size} {incr r} {
            if {abs([lindex $work $r $i]) > abs([lindex $work $pivot $i])} {
                set pivot $r
            }
        }
        if {[lindex $work $pivot $i] == 0.0} {
            error "least-squares fit is singular"
        }
        set row [lindex $work $pivot]
        lset work $pivot [lindex $work $i]
        set divisor [lindex $row $i]
        set row [lmap x $row {expr {$x / $divisor}}]
        lset work $i $row
        for {set r 0} {$r < $size} {incr r} {
            if {$r == $i} continue
            set factor [lindex $work $r $i]
            lset work $r [lmap x [lindex $work $r] y $row {expr {$x - $factor * $y}}]
        }
    }
    lmap row $work {lrange $row $size end}
}

# Eigenvalues of a symmetric matrix by cyclic Jacobi rotations
proc jolcif::meas::SymmetricEigenvalues {matrix} {
    set size [llength $matrix]
    for {set sweep 0} {$sweep < 100} {incr sweep} {
        set off 0.0
        set diagonal 0.0
        for {set i 0} {$i < $size} {incr i} {
            set diagonal [expr {$diagonal + [lindex $matrix $i $i] ** 2}]
            for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
                set off [expr {$off + [lindex $matrix $i $j] ** 2}]
            }
        }
        if {$off <= 1e-30 * $diagonal} break
        for {set p 0} {$p < $size - 1} {incr p} {
            for {set q [expr {$p + 1}]} {$q < $size} {incr q} {
                set apq [lindex $matrix $p $q]
                if {$apq == 0.0} continue
                set theta [expr {([lindex $matrix $q $q] - [lindex $matrix $p $p]) / (2.0 * $apq)}]
                set t [expr {($theta >= 0 ? 1.0 : -1.0) / (abs($theta) + sqrt($theta * $theta + 1.0))}]
                set c [expr {1.0 / sqrt($t * $t + 1.0)}]
                set s [expr {$t * $c}]
                for {set k 0} {$k < $size} {incr k} {
                    set akp [lindex $matrix $k $p]
                    set akq [lindex $matrix $k $q]
                    lset matrix $k $p [expr {$c * $akp - $s * $akq}]
                    lset matrix $k $q [expr {$s * $akp + $c * $akq}]
                }
                for {set k 0} {$k < $size} {incr k} {
                    set apk [lindex $matrix $p $k]
                    set aqk [lindex $matrix $q $k]
                    lset matrix $p $k [expr {$c * $apk - $s * $aqk}]
                    lset matrix $q $k [expr {$s * $apk + $c * $aqk}]
                }
            }
        }
    }
    lmap i [Indices $size] {lindex $matrix $i $i}
}

proc jolcif::meas::Indices {count} {
    set list {}
    for {set n 0} {$n < $count} {incr n} {
        lappend list $n
    }
    return $list
}

# Return the amplitude of one tone of a step fit, in the unit of the steps,
# with its standard error and its {sine cosine} pair
proc jolcif::meas::ToneAmplitude {fit frequency {part ""}} {
    set coefficients [dict get $fit coefficients]
    set covariance [dict get $fit covariance]
    set sine "${part}sine $frequency"
    set cosine "${part}cosine $frequency"
    set s [dict get $coefficients $sine]
    set c [dict get $coefficients $cosine]
    set amplitude [expr {hypot($s, $c)}]
    if {$amplitude > 0.0} {
        set variance [expr {($s * $s * [dict get $covariance $sine $sine]
            + $c * $c * [dict get $covariance $cosine $cosine]
            + 2.0 * $s * $c * [dict get $covariance $sine $cosine]) / ($amplitude * $amplitude)}]
    } else {
        set variance 0.0
    }
    list $amplitude [expr {sqrt(max($variance, 0.0))}] [list $s $c]
}

# Return a dict with the supply rejection of one tone run against a reference
# that shares its DAC sequence (the closed loop or a forced quiet run). The
# tone run carries the supply tone and a differential tone at another
# frequency, and both are read over the steps first .. last-1 of the records
# (dicts of integrator and decisions). The input of each run is
# u[n] = (I1[n+1] - I1[n]) / (a1 FS) + V[n], so with equal V only the steps of
# I1 remain in the difference, and a1, fitted on the reference, cancels from
# the rejection. The keys are rejection_db, supply_gain, input_gain,
# supply_gain_error (standard error from the fit's residual), supply_vector
# ({sine cosine} of the supply gain), supply_dac_gain, a1, condition,
# repeats, residual_rms (V of I1 a step), drift (V of I1 a cycle, the part
# that is no tone) and dropped. The fit fails when the standard error exceeds
# error_limit times the differential gain.
proc jolcif::meas::supply_rejection {reference tone supply_amplitude input_amplitude fullscale
                                     supply_frequency input_frequency sample_rate first last
                                     error_limit {excluded {}}} {
    CheckRecords [dict create reference $reference tone $tone] run
    if {$supply_frequency == $input_frequency} {
        error "the supply and differential tones need different frequencies"
    }

    # Require one DAC sequence
    set decisions [dict get $reference decisions]
    set others [dict get $tone decisions]
    if {[llength $others] != [llength $decisions]} {
        error "the tone run has [llength $others] decisions, the reference [llength $decisions]"
    }
    foreach a $decisions b $others n [Indices [llength $decisions]] {
        if {$a != $b} {
            error "the tone run's DAC sequence differs from the reference's at decision $n"
        }
    }

    # Fit a1 on the reference
    set integrator [dict get $reference integrator]
    set steps {}
    set states {}
    for {set n $first} {$n < $last} {incr n} {
        lappend steps [expr {([lindex $integrator $n+1] - [lindex $integrator $n]) / double($fullscale)}]
        lappend states [lindex $decisions $n]
    }
    if {[llength $steps] < 16} {
        error "the record needs at least 16 steps, got [llength $steps]"
    }
    set a1 [expr {-[lindex [LeastSquares [list $states [lrepeat [llength $steps] 1.0]] $steps] 0]}]
    if {$a1 <= 0.0} {
        error "fitted integrator gain $a1 is not positive"
    }

    # Shares of the two tones at the integrator input
    set fit [step_tone [dict get $tone integrator] $integrator $decisions \
        [list $supply_frequency $input_frequency] $sample_rate $first $last $excluded]
    lassign [ToneAmplitude $fit $supply_frequency] supply_share supply_error supply_pair
    lassign [ToneAmplitude $fit $input_frequency] input_share
    lassign [ToneAmplitude $fit $supply_frequency state_] dac_share
    if {$supply_share <= 0.0 || $input_share <= 0.0} {
        error "the tone run added no tone to the reference"
    }
    set scale [expr {1.0 / ($a1 * $supply_amplitude)}]
    set supply_gain [expr {$supply_share * $scale}]
    set input_gain [expr {$input_share / ($a1 * $input_amplitude)}]
    set result [dict create rejection_db [expr {20.0 * log10($input_gain / $supply_gain)}] \
        supply_gain $supply_gain input_gain $input_gain \
        supply_gain_error [expr {$supply_error * $scale}] \
        supply_vector [lmap x $supply_pair {expr {$x * $scale}}] \
        supply_dac_gain [expr {$dac_share * $scale}] a1 $a1]
    foreach key {condition repeats residual_rms drift dropped} {
        dict set result $key [dict get $fit $key]
    }
    if {[dict get $result supply_gain_error] > $error_limit * $input_gain} {
        error "the supply gain's standard error [format %.3e [dict get $result supply_gain_error]]\
            exceeds [format %.3g $error_limit] of the differential gain [format %.4f $input_gain]"
    }
    return $result
}

# Return {early growth} of the departure of a forced run's first integrator
# from the closed loop's: the largest difference over instants first ..
# early_count, and the least-squares slope of the difference a cycle after that
proc jolcif::meas::departure {loop forced early_count {first 0}} {
    set difference [lmap a [dict get $loop integrator] b [dict get $forced integrator] {expr {$b - $a}}]
    if {[llength $difference] < $early_count + 3 || $first > $early_count} {
        error "departure needs more than [expr {$early_count + 2}] samples, from one before $early_count"
    }
    set early 0.0
    foreach value [lrange $difference $first $early_count] {
        set early [expr {max($early, abs($value))}]
    }
    set later [lrange $difference $early_count end]
    set cycles [Indices [llength $later]]
    set growth [lindex [LeastSquares [list $cycles [lrepeat [llength $later] 1.0]] $later] 0]
    list $early $growth
}

# Return the error in supply gain of one fit against another, as the length
# of the difference of their supply vectors
proc jolcif::meas::supply_gain_change {result other} {
    lassign [dict get $result supply_vector] s1 c1
    lassign [dict get $other supply_vector] s2 c2
    expr {hypot($s1 - $s2, $c1 - $c2)}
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

# Fail unless each named record holds integrator samples and one decision
# fewer
proc jolcif::meas::CheckRecords {records kind} {
    dict for {name record} $records {
        foreach key {integrator decisions} {
            if {![dict exists $record $key]} {
                error "the $name $kind has no $key"
            }
        }
        set count [llength [dict get $record decisions]]
        if {[llength [dict get $record integrator]] != $count + 1} {
            error "the $name $kind needs one more integrator sample than its $count decisions"
        }
    }
}
