# Integration settings on forced first-integrator steps
source [file join [pwd] benches characterise.tcl]

# Options, step cap and breakpoints of each setting. The breakpoints are none
# or the offsets in ns after each CLK edge.
set two_ns {2 4 6 8 10 12 14 16 18 20 22 24 26}
set tenth_ns {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9}
set quarter_ns {0.25 0.5 0.75 1 1.25 1.5 1.75}
set one_ns {2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26}
set settings [dict create \
    reference [list "method=gear trtol=1 klu" 1.111n $two_ns] \
    gear_trtol2_5n [list "method=gear trtol=2 klu" 5n $two_ns] \
    gear_tenth_3n333 [list "method=gear klu" 3.333n [concat $tenth_ns $two_ns]] \
    gear_trtol1_10n [list "method=gear trtol=1 klu" 10n none] \
    gear_trtol1_3n333 [list "method=gear trtol=1 klu" 3.333n $two_ns] \
    gear_one_10n [list "method=gear klu" 10n $one_ns] \
    gear_two_10n [list "method=gear klu" 10n $two_ns] \
    gear_two_5n [list "method=gear klu" 5n $two_ns] \
    gear_two_3n333 [list "method=gear klu" 3.333n $two_ns] \
    gear_quarter_3n333 [list "method=gear klu" 3.333n [concat $quarter_ns $two_ns]] \
    gear_trtol2_reltol_5n [list "method=gear trtol=2 reltol=2e-3 klu" 5n $two_ns] \
    trap_trtol2_5n [list "method=trap trtol=2 klu" 5n $two_ns] \
    trap_tenth_5n [list "method=trap trtol=2 klu" 5n [concat $tenth_ns $two_ns]]]

# The closed loop keeps the setting of the runs in doc/accuracy.rst, so that
# their decks and raw files stay valid
set loop_setting gear_trtol2_5n

# Input-referred sampled noise of the first integrator in mV rms, the model
# bench's noise_estimate_fs_rms times FS in the clean-clone CI of 61f8b4c
set noise_mv {typ 0.3375 slow_cold 0.2844 fast_hot 0.3843}
set skip 2
set frequency 4400.0

# Read the arguments. The signoff folder is the --out folder of a swing run
# at the corner, and at most jobs decks run at once.
set jobs 1
if {[lindex $argv 0] eq "-jobs"} {
    set jobs [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] < 3 || ![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "usage: tclsh benches/forced_steps.tcl ?-jobs N? SIGNOFF_FOLDER OUT_FOLDER SETTING..."
    exit 2
}
lassign $argv signoff_folder out_folder
set names [lrange $argv 2 end]
foreach name $names {
    if {![dict exists $settings $name]} {
        puts stderr "unknown setting $name: [join [dict keys $settings] {, }]"
        exit 2
    }
}
set names [concat reference [lsearch -all -inline -not -exact $names reference]]

proc read_text {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

proc write_text {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

# Find the signoff run and its corner
set runs [glob -nocomplain -directory [file join $signoff_folder spec swing] */run.sp]
if {[llength $runs] != 1} {
    error "$signoff_folder holds [llength $runs] swing runs, not one"
}
set run_folder [file normalize [file dirname [lindex $runs 0]]]
set corner [file tail $run_folder]
if {![dict exists $noise_mv $corner]} {
    error "no noise figure for corner $corner"
}
foreach path [list [file join $run_folder cells.spice] [file join $signoff_folder spice .spiceinit]] {
    if {![file exists $path]} {
        error "$path is missing"
    }
}
file mkdir $out_folder
set out_folder [file normalize $out_folder]
set env(SIGNOFF_DIR) $out_folder
set env(SPICE_USERINIT_DIR) [file normalize [file join $signoff_folder spice]]

# Take the header up to the netlist
set run_text [read_text [lindex $runs 0]]
set cut [string first "\n.include cells.spice\n" $run_text]
if {$cut < 0} {
    error "[lindex $runs 0] does not include cells.spice"
}
set header [string range $run_text [expr {[string first "\n" $run_text] + 1}] $cut]
if {[regexp -all -line {^\.option .*$} $header] != 1
        || ![regexp -line {^\.option seed=(\S+) } $header -> seed]} {
    error "the header has no single .option line with a seed"
}
if {![regexp -line {^\.param vdd=([0-9.]+)$} $header -> vdd]} {
    error "the header sets no vdd"
}
set env(SIGNOFF_VDD) $vdd

# Breakpoint sources after each CLK edge and after the first falling edge
proc breakpoints {offsets} {
    if {$offsets eq "none"} {
        return "* no breakpoints\n"
    }
    set level 0
    set points {0 0}
    foreach edge {0 250} {
        foreach offset $offsets {
            set level [expr {!$level}]
            lappend points "[expr {$edge + $offset}]n $level"
        }
    }
    set first {0 0}
    set level 0
    foreach offset $offsets {
        set level [expr {!$level}]
        lappend first "${offset}n $level"
    }
    return "vbreak breakpoints 0 pwl([join $points { }] 500n 0) r=0 td={tclk}
rbreak breakpoints 0 1meg
vbreakstart breakstart 0 pwl([join $first { }]) td={tclk/2}
rbreakstart breakstart 0 1meg
"
}

# Replace one whole line of a text, or fail
proc replace_line {text line replacement what} {
    set lines [split $text \n]
    set index [lsearch -exact $lines $line]
    if {$index < 0 || [lsearch -exact [lrange $lines $index+1 end] $line] >= 0} {
        error "$what has no single line \"$line\""
    }
    join [lreplace $lines $index $index $replacement] \n
}

# Write the swing deck with a setting and a modulator text
proc swing_deck {name setting modulator saves} {
    global header seed settings run_folder
    lassign [dict get $settings $setting] options cap offsets
    set root $characterise::root
    set deck [read_text [file join $root benches swing.sp]]
    set fixture [read_text [file join $root benches fixture.inc]]
    set fixture [replace_line $fixture ".include breakpoints.inc" [string trimright [breakpoints $offsets]] \
        benches/fixture.inc]

    set deck [replace_line $deck {.include $ROOT/spice/int1.spice} "* int1 from cells.spice" benches/swing.sp]
    set deck [replace_line $deck \
        {.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice} \
        "* standard cells from cells.spice" benches/swing.sp]
    set deck [replace_line $deck {.include $ROOT/spice/jolcif.spice} [string trimright $modulator] benches/swing.sp]
    set deck [replace_line $deck {.include $ROOT/benches/fixture.inc} [string trimright $fixture] benches/swing.sp]
    set deck [string map [list {$ROOT} $root] $deck]
    if {![regexp -line {^tran 10n (\S+) 0 \S+$} $deck -> stop]} {
        error "benches/swing.sp has no tran line with a cap"
    }
    set start [string first ".control\n" $deck]
    set end [string first ".endc\n" $deck]
    if {$start < 0 || $end < $start} {
        error "benches/swing.sp has no control block"
    }
    set control ".control
set num_threads=1
save [join $saves { }]
tran 10n $stop 0 $cap
write $name.raw [join $saves { }]
rusage all
.endc
"
    set deck [string replace $deck $start [expr {$end + 5}] $control]
    set title "JOLCIF swing, $name\n"
    set head [regsub -line {^\.option .*$} $header ".option seed=$seed $options"]
    set deck [string replace $deck 0 [string first "\n" $deck] \
        "$title$head.include [file join $run_folder cells.spice]\n"]
    return [list $deck $stop]
}

# Deck text without comments, continuation lines or repeated blanks
proc deck_content {text} {
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*(\*|$)}]
    regsub -all {\n\+} [join $lines \n] " " text
    regsub -all {[ \t]+} $text " "
}

# Write a deck unless a deck of the same content is there with its raw file
proc stage_deck {name text} {
    global out_folder
    set path [file join $out_folder $name.sp]
    if {[file exists $path] && [deck_content [read_text $path]] eq [deck_content $text]
            && [file exists [file join $out_folder $name.raw]]} {
        puts "reusing $name.raw"
        return 0
    }
    file delete -force [file join $out_folder $name.raw]
    write_text $path $text
    return 1
}

# Run decks, at most jobs at once
proc run_decks {names} {
    global jobs
    for {set index 0} {$index < [llength $names]} {incr index $jobs} {
        characterise::run_all [lrange $names $index [expr {$index + $jobs - 1}]]
    }
}

# CPU and points of a run from its log
proc run_cost {name} {
    global out_folder
    set text [read_text [file join $out_folder $name.log]]
    set cost {}
    foreach {key pattern} {cpu {Total analysis time \(seconds\) = ([0-9.eE+-]+)}
                           points {Accepted timepoints = ([0-9]+)}
                           rejected {Rejected timepoints = ([0-9]+)}} {
        if {![regexp $pattern $text -> value]} {
            error "$name.log has no $key"
        }
        dict set cost $key $value
    }
    return $cost
}

# Closed loop with the adopted setting
set modulator_path [file join $characterise::root spice jolcif.spice]
set modulator [read_text $modulator_path]
lassign [swing_deck loop $loop_setting $modulator \
    {v(dout) v(xdut.i1p) v(xdut.i1n) v(xdut.i2p) v(xdut.i2n) v(xdut.v) v(xdut.vb)}] deck stop
if {[stage_deck loop $deck]} {
    run_decks loop
}
set stop [jolcif::meas::spice_number $stop]
set vectors [jolcif::meas::raw_vectors [file join $out_folder loop.raw]]
set time [dict get $vectors time]

# Force its decisions: the comparator keeps its inputs and drives its latch
# nets alone, and V and VB follow PWL drivers through 2 kohm
set threshold [expr {$vdd / 2.0}]
foreach net {v vb} {
    set drive($net) [characterise::driver_pwl $time [dict get $vectors v(xdut.$net)] $stop]
}
set forced [replace_line $modulator "xcmp YP YN P1B V VB DOUT VDD VSS comparator" \
    "xcmp YP YN P1B V_LATCH VB_LATCH DOUT VDD VSS comparator
vforcev v_source VSS pwl($drive(v))
rforcev v_source V $characterise::drive
vforcevb vb_source VSS pwl($drive(vb))
rforcevb vb_source VB $characterise::drive" spice/jolcif.spice]
set staged {}
foreach name $names {
    lassign [swing_deck $name $name $forced \
        {v(xdut.i1p) v(xdut.i1n) v(xdut.v) v(xdut.v_latch) v(xdut.i2p) v(xdut.i2n)}] deck
    set deck [string map [list ".param phase=" ".param supply_tone=0\n.param phase="] $deck]
    if {[stage_deck $name $deck]} {
        lappend staged $name
    }
}
run_decks $staged

# Judge each setting's steps against the reference's
set cycles [expr {int(floor(($stop - $characterise::start) / $characterise::period))}]
set instants [concat 0.0 [characterise::phase_ends 0 $cycles]]
set loop [jolcif::meas::step_record [file join $out_folder loop.raw] $instants $threshold xdut.]
foreach name $names {
    set record($name) [jolcif::meas::step_record [file join $out_folder $name.raw] $instants $threshold \
        xdut. v_latch]
    if {[dict get $record($name) decisions] ne [dict get $loop decisions]} {
        error "the forced run $name does not repeat the closed loop's decisions"
    }
}
set budget [expr {[dict get $noise_mv $corner] / 3.0}]
puts "corner = $corner"
puts "budget_mv_rms = [format %.4f $budget]"
puts "steps = [llength [dict get $loop decisions]], the first $skip reported apart"
set cost [run_cost reference]
puts [format "reference: %s, %s cap, %.1f s, %d points (%d rejected), latch differs %d" \
    {*}[lrange [dict get $settings reference] 0 1] [dict get $cost cpu] [dict get $cost points] \
    [dict get $cost rejected] [dict get $record(reference) latch_differs]]
foreach name [lrange $names 1 end] {
    set result [jolcif::meas::step_error $record($name) $record(reference) $characterise::fullscale \
        $skip $frequency [expr {1.0 / $characterise::period}]]
    set cost [run_cost $name]
    set rms [expr {1e3 * [dict get $result rms]}]
    puts "$name:"
    puts "  options = [lindex [dict get $settings $name] 0], cap [lindex [dict get $settings $name] 1]"
    puts [format "  cpu_s = %.1f (%.3f s a cycle), points = %d (%d rejected)" [dict get $cost cpu] \
        [expr {[dict get $cost cpu] / $cycles}] [dict get $cost points] [dict get $cost rejected]]
    puts [format "  a1 = %.4f, fit residual %.4f mV" [dict get $result a1] [expr {1e3 * [dict get $result fit_rms]}]]
    puts [format "  rms_mv = %.4f, worst_mv = %.4f at step %d" $rms \
        [expr {1e3 * [dict get $result worst]}] [dict get $result worst_at]]
    puts "  first_steps_mv = [lmap value [dict get $result start] {format %.4f [expr {1e3 * $value}]}]"
    puts [format "  accumulated_mv = %.4f (not judged)" [expr {1e3 * [dict get $result accumulated]}]]
    puts "  latch_differs = [dict get $record($name) latch_differs] of [llength [dict get $loop decisions]]"
    puts "  verdict = [expr {$rms <= $budget ? {within} : {over}}] the budget of [format %.4f $budget] mV"
}
