# First-integrator steps under forced decisions

namespace eval jolcif::meas {
    namespace export step_record step_error
}

# Return a dict of integrator, the first integrator's differential output at
# each instant, decisions, V as +1/-1 at every instant after the first, and
# latch_differs, the count of those instants where the comparator's own latch
# output (the net named by latch, if any) disagrees with V. The nets read are
# v(PREFIXi1p), v(PREFIXi1n), v(PREFIXv) and v(PREFIXLATCH).
proc jolcif::meas::step_record {path instants threshold {prefix ""} {latch ""}} {
    set vectors [raw_vectors $path]
    set names [list v(${prefix}i1p) v(${prefix}i1n) v(${prefix}v)]
    if {$latch ne ""} {
        lappend names v($prefix$latch)
    }
    foreach name $names {
        if {![dict exists $vectors $name]} {
            error "raw file \"$path\" has no $name"
        }
    }
    set time [dict get $vectors time]
    set integrator [lmap p [sample_waveform $time [dict get $vectors v(${prefix}i1p)] $instants] \
                         n [sample_waveform $time [dict get $vectors v(${prefix}i1n)] $instants] {expr {$p - $n}}]
    set decisions [sample_bitstream $time [dict get $vectors v(${prefix}v)] [lrange $instants 1 end] $threshold]
    set result [dict create integrator $integrator decisions $decisions]

    # A latch halfway between levels counts as a disagreement
    if {$latch ne ""} {
        set differs 0
        foreach level [sample_waveform $time [dict get $vectors v($prefix$latch)] [lrange $instants 1 end]] \
                decision $decisions {
            if {abs($level - $threshold) < 0.6 * $threshold
                    || ($level > $threshold ? 1 : -1) != $decision} {
                incr differs
            }
        }
        dict set result latch_differs $differs
    }
    return $result
}

# Compare the steps of a run with a reference run under the same decisions.
# Returns a dict with a1 (fitted on the reference's steps against V, a
# constant and, for a nonzero frequency, the input's sine and cosine), errors
# (every input-referred step difference), rms and worst (with its index
# worst_at) over the steps from skip on, start (the first skip errors),
# accumulated (the sum of every error, the integrators' difference at the end
# over a1) and fit_rms (the reference fit's residual, input-referred).
proc jolcif::meas::step_error {run reference fullscale skip {frequency 0.0} {sample_rate 2e6}} {
    variable pi
    set records [dict create run $run reference $reference]
    CheckRecords $records record
    set decisions [dict get $reference decisions]
    set count [llength $decisions]
    if {[llength [dict get $run decisions]] != $count} {
        error "the run has [llength [dict get $run decisions]] decisions, the reference $count"
    }
    set own [dict get $run decisions]
    for {set n 0} {$n < $count} {incr n} {
        if {[lindex $own $n] != [lindex $decisions $n]} {
            error "the run's decisions differ from the reference's at step $n"
        }
    }
    if {$count < $skip + 8} {
        error "step error needs at least [expr {$skip + 8}] steps, not $count"
    }

    # Take the steps of both runs
    foreach name {run reference} {
        set samples [dict get [dict get $records $name] integrator]
        set steps($name) [lmap a [lrange $samples 0 end-1] b [lrange $samples 1 end] {expr {$b - $a}}]
    }

    # Fit a1 on the reference's judged steps
    set columns [list {} {}]
    if {$frequency != 0.0} {
        lappend columns {} {}
    }
    set values {}
    for {set n $skip} {$n < $count} {incr n} {
        set row [list [lindex $decisions $n] 1.0]
        if {$frequency != 0.0} {
            set angle [expr {2.0 * $pi * $frequency * $n / $sample_rate}]
            lappend row [expr {sin($angle)}] [expr {cos($angle)}]
        }
        set columns [lmap column $columns value $row {linsert $column end $value}]
        lappend values [expr {[lindex $steps(reference) $n] / double($fullscale)}]
    }
    set solution [LeastSquares $columns $values]
    set a1 [expr {-[lindex $solution 0]}]
    if {$a1 <= 0.0} {
        error "fitted integrator gain $a1 is not positive"
    }
    set residual 0.0
    for {set index 0} {$index < [llength $values]} {incr index} {
        set fitted [tcl::mathop::+ {*}[lmap coefficient $solution column $columns {
            expr {$coefficient * [lindex $column $index]}
        }]]
        set residual [expr {$residual + ([lindex $values $index] - $fitted) ** 2}]
    }

    # Refer the step differences to the input
    set errors [lmap a $steps(run) b $steps(reference) {expr {($a - $b) / $a1}}]
    set sum 0.0
    set worst 0.0
    set worst_at $skip
    for {set n $skip} {$n < $count} {incr n} {
        set value [lindex $errors $n]
        set sum [expr {$sum + $value * $value}]
        if {abs($value) > abs($worst)} {
            set worst $value
            set worst_at $n
        }
    }
    dict create a1 $a1 errors $errors \
        rms [expr {sqrt($sum / ($count - $skip))}] worst $worst worst_at $worst_at \
        start [lrange $errors 0 [expr {$skip - 1}]] \
        accumulated [tcl::mathop::+ 0.0 {*}$errors] \
        fit_rms [expr {$fullscale * sqrt($residual / ($count - $skip)) / $a1}]
}
