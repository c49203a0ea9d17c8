# First integrator sweep

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set build [file join build sweep int1]
set segment_kohm 46.5

# Defaults
set points {2:93 4:93 2:93:3 4:93:3}
set corners {typ slow_cold fast_hot}
set benches {swing supply mismatch loop1 power}
set samples 8
set cores 2
set report_only 0

proc usage {} {
    puts stderr "usage: tclsh sweep/int1.tcl ?-points {UA:KOHM ?:UNITS? ...}? ?-corners LIST?\
        ?-benches {swing supply mismatch loop1 power}? ?-samples N? ?-cores N? ?-report?"
    exit 2
}

# Read the options
for {set i 0} {$i < $argc} {incr i} {
    set option [lindex $argv $i]
    switch -- $option {
        -points - -corners - -benches - -samples - -cores {
            if {$i + 1 >= $argc} usage
            set [string range $option 1 end] [lindex $argv [incr i]]
        }
        -report {set report_only 1}
        default usage
    }
}
if {$cores < 1 || $cores > 8} {
    puts stderr "-cores takes 1 to 8 simulations at once"
    exit 2
}

proc point_name {point} {
    lassign [split $point :] current kohm units
    set name "ib${current}_r${kohm}"
    if {$units ne "" && $units > 0} {
        append name _cb$units
    }
    return $name
}

# Split a netlist into entries, each a device line with its continuation lines
proc read_entries {path} {
    set file [open $path]
    set lines [split [string trimright [read $file] \n] \n]
    close $file
    set entries {}
    foreach line $lines {
        if {[string match +* $line] && [llength $entries]} {
            lset entries end [concat [lindex $entries end] [list $line]]
        } else {
            lappend entries [list $line]
        }
    }
    return $entries
}

proc write_entries {path entries} {
    set file [open $path w]
    foreach entry $entries {
        puts $file [join $entry \n]
    }
    close $file
}

proc entry_name {entry} {
    return [lindex [split [lindex $entry 0]] 0]
}

# Rename the first word of an entry
proc rename_entry {entry name} {
    set first [lindex $entry 0]
    set rest [string range $first [string length [entry_name $entry]] end]
    return [lreplace $entry 0 0 "$name$rest"]
}

# Give IB1 one cascoded mirror unit of 1 uA for each microampere
proc bias_variant {source target current} {
    set kept {}
    foreach entry [read_entries $source] {
        set name [entry_name $entry]
        if {[string match XMOUT1CAS* $name]} {
            set cascode $entry
        } elseif {[string match XMOUT1SINK* $name]} {
            set sink $entry
        } else {
            if {$name eq "XMOUT2CAS"} {
                for {set unit 1} {$unit <= $current} {incr unit} {
                    lappend kept [rename_entry $cascode XMOUT1CAS$unit]
                    lappend kept [rename_entry $sink XMOUT1SINK$unit]
                }
            }
            lappend kept $entry
        }
    }
    write_entries $target $kept
}

# Chain the DAC resistor of each side from its segments, and load each
# bottom plate with its own count of MIM units to VSS
proc sc1_variant {source target segments units} {
    set kept {}
    foreach entry [read_entries $source] {
        set name [entry_name $entry]
        if {[string match XCB* $name]} continue
        if {[regexp {^XCS([PN])0$} $name -> side]} {
            set fields [split [lindex $entry 0]]
            for {set k 0} {$k < $units} {incr k} {
                lappend kept [list [join [concat XCB$side$k BP$side VSS [lrange $fields 3 end]]]]
            }
        }
        if {[regexp {^XR([PN])0$} $name -> side]} {
            set fields [split [lindex $entry 0]]
            set tail [lrange $fields 3 end]
            set node DAC$side
            for {set k 0} {$k < $segments} {incr k} {
                set next [expr {$k == $segments - 1 ? "BP$side" : "DAC$side[expr {$k + 1}]"}]
                lappend kept [concat [list [join [concat XR$side$k $next $node $tail]]] \
                    [lrange $entry 1 end]]
                set node $next
            }
        } elseif {![string match XR* $name]} {
            lappend kept $entry
        }
    }
    write_entries $target $kept
}

# Write the configuration and the cells of each point
proc prepare {points} {
    global build segment_kohm
    file mkdir $build
    set file [open signoff/jolcif.toml]
    set text [read $file]
    close $file
    set pattern {schematic = "build/xschem/\{cell\}.spice"}
    if {![regsub $pattern $text "schematic = \"$build/\$variant/{cell}.spice\"" text]} {
        error "signoff/jolcif.toml has no schematic line to redirect"
    }

    # Simulate int1 from its leaf cells, because a drawn int1 would hide the sc1 variants
    regsub -all {(?:#[^\n]*\n)?\[\[cell\]\]\nname = "int1"\n(?:[^\n]+\n)*} $text "" text
    if {![regexp {\ncells = \[([^\]]*)\]} $text -> listed]} {
        error "signoff/jolcif.toml has no cells list"
    }
    set cells [lmap cell [split $listed ,] {string trim $cell " \""}]
    set cells [lsearch -all -inline -not -exact $cells int1]
    foreach cell {ota cmfb sc1} {
        if {$cell ni $cells} {
            lappend cells $cell
        }
    }
    set quoted [join [lmap cell $cells {format {"%s"} $cell}] ", "]
    regsub {\ncells = \[[^\]]*\]} $text "\ncells = \[$quoted\]" text
    set file [open [file join $build sweep.toml] w]
    puts -nonewline $file $text
    puts $file "\n\[vars\]\nvariant = \"[point_name [lindex $points 0]]\""
    close $file

    foreach point $points {
        lassign [split $point :] current kohm units
        if {$units eq ""} {
            set units 0
        }
        set segments [expr {round($kohm / $segment_kohm)}]
        if {$current < 1 || $segments < 1} {
            error "point $point needs at least 1 uA and one segment"
        }
        set folder [file join $build [point_name $point]]
        file mkdir $folder
        foreach source [glob build/xschem/*.spice] {
            file copy -force $source $folder
        }
        bias_variant build/xschem/bias.spice [file join $folder bias.spice] $current
        sc1_variant build/xschem/sc1.spice [file join $folder sc1.spice] $segments $units
        puts "prepared [point_name $point]: IB1 $current uA, DAC resistor $segments x $segment_kohm kohm,\
            $units bottom-plate units"
    }
}

# Build the job list
proc jobs {points corners benches samples} {
    global build cores
    set list {}
    foreach point $points {
        set name [point_name $point]
        foreach corner $corners {
            foreach bench $benches {
                set options [list --corner $corner]
                set run $bench
                set use 1
                switch -- $bench {
                    mismatch {
                        if {$corner ne "typ"} continue
                        set run supply
                        set use $cores
                        lappend options --samples $samples -j $use
                    }
                    supply {
                        if {$corner eq "typ" && "mismatch" in $benches} continue
                        lappend options --samples 0
                    }
                    power {
                        if {$corner ne "typ"} continue
                    }
                }
                set tag "${bench}_$corner"
                set out [file join $build $name runs $tag]
                set command [concat [list signoff sim [file join $build sweep.toml] $run] \
                    $options [list -D variant=$name --out $out]]
                lappend list [dict create name $name tag $tag command $command cores $use \
                    log [file join $build $name $tag.log]]
            }
        }
    }
    return $list
}

# Run the jobs, never more than the allowed cores at once
proc run_jobs {list} {
    global cores running used failures
    set running {}
    set used 0
    set failures 0
    set total [llength $list]
    set started 0
    while {[llength $list] || [dict size $running]} {
        if {[llength $list]} {
            set job [lindex $list 0]
            if {$used + [dict get $job cores] <= $cores} {
                set list [lrange $list 1 end]
                incr started
                start_job $job $started $total
                continue
            }
        }
        vwait ::finished
    }
    return $failures
}

proc start_job {job index total} {
    global running used
    set log [open [dict get $job log] w]
    set pipe [open |[concat [dict get $job command] [list 2>@1]] r]
    fconfigure $pipe -blocking 0 -buffering line
    dict set job pipe $pipe
    dict set job output $log
    dict set job started [clock seconds]
    dict set running $pipe $job
    incr used [dict get $job cores]
    puts "\[$index/$total\] start [dict get $job name] [dict get $job tag]"
    fileevent $pipe readable [list job_output $pipe]
}

proc job_output {pipe} {
    global running used failures
    set job [dict get $running $pipe]
    while {[gets $pipe line] >= 0} {
        puts [dict get $job output] $line
    }
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set status ok
    if {[catch {close $pipe}]} {
        set status "exited with an error"
        incr failures
    }
    close [dict get $job output]
    dict unset running $pipe
    incr used -[dict get $job cores]
    set minutes [expr {([clock seconds] - [dict get $job started]) / 60.0}]
    puts "done [dict get $job name] [dict get $job tag]: $status,\
        [format %.1f $minutes] min, see [dict get $job log]"
    set ::finished 1
}

# Collect the figures that one log printed, by run
proc read_figures {path} {
    set figures {}
    if {![file exists $path]} {
        return $figures
    }
    set file [open $path]
    foreach line [split [read $file] \n] {
        if {[regexp {^(\w+) (\w+): (.*)$} $line -> bench run values]} {
            foreach pair [split $values ,] {
                if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> key value]} {
                    dict set figures $run $key $value
                }
            }
        }
    }
    close $file
    return $figures
}

proc figure {figures run key {digits 3}} {
    if {[dict exists $figures $run $key]} {
        set value [dict get $figures $run $key]
        if {[string is double -strict $value]} {
            return [format %.${digits}f $value]
        }
        return $value
    }
    return -
}

# Worst rejection over the mismatch samples, read from each sample's own run
proc worst_sample {folder} {
    set worst -
    foreach path [glob -nocomplain [file join $folder runs mismatch_typ spec supply typ_sample_* post.log]] {
        regexp {typ_sample_(\d+)} $path -> sample
        set file [open $path]
        set found [regexp -line {^rejection_db = (\S+)} [read $file] -> value]
        close $file
        if {$found && ($worst eq "-" || $value < [lindex $worst 0])} {
            set worst [list $value $sample]
        }
    }
    if {$worst eq "-"} {
        return -
    }
    return "[format %.2f [lindex $worst 0]] (sample [lindex $worst 1])"
}

# Assemble the table from every log present
proc table {points corners} {
    global build
    set header {{IB1 (uA)} {R (kohm)} {Cb units} Corner {Waveform (FS)} {Settled (FS)} {Fit gain}
        {Supply (dB)} {Mismatch worst (dB)} {OTA1 UGF (MHz)} {OTA1 PM (deg)} {Power (uW)}}
    set rows {}
    foreach point $points {
        lassign [split $point :] current kohm units
        if {$units eq ""} {
            set units 0
        }
        set folder [file join $build [point_name $point]]
        set mismatch [read_figures [file join $folder mismatch_typ.log]]
        foreach corner $corners {
            set swing [read_figures [file join $folder swing_$corner.log]]
            set supply [read_figures [file join $folder supply_$corner.log]]
            set loop [read_figures [file join $folder loop1_$corner.log]]
            set power [read_figures [file join $folder power_$corner.log]]
            set rejection [figure $supply $corner rejection_db 2]
            set worst -
            if {$corner eq "typ"} {
                if {$rejection eq "-"} {
                    set rejection [figure $mismatch $corner rejection_db 2]
                }
                set worst [worst_sample $folder]
            }
            set ugf [figure $loop $corner ugf_hz]
            if {$ugf ne "-"} {
                set ugf [format %.1f [expr {$ugf / 1e6}]]
            }
            set total [figure $power $corner total_uw 1]
            lappend rows [list $current $kohm $units $corner \
                [figure $swing $corner waveform_peak_fs] [figure $swing $corner settled_peak_fs] \
                [figure $swing $corner fit_gain] $rejection $worst $ugf \
                [figure $loop $corner pm_deg 1] $total]
        }
    }

    # Lay it out as a simple reStructuredText table
    set widths [lmap title $header {string length $title}]
    foreach row $rows {
        set widths [lmap width $widths cell $row {expr {max($width, [string length $cell])}}]
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    lappend lines [join [lmap width $widths title $header {format %-${width}s $title}] "  "]
    lappend lines $rule
    foreach row $rows {
        lappend lines [string trimright [join [lmap width $widths cell $row {format %-${width}s $cell}] "  "]]
    }
    lappend lines $rule
    return [join $lines \n]
}

if {!$report_only} {
    prepare $points
    set list [jobs $points $corners $benches $samples]
    puts "running [llength $list] simulations, at most $cores at once"
    set failures [run_jobs $list]
} else {
    set failures 0
}

# Print and keep the table
set text [table $points {typ slow_cold fast_hot}]
puts $text
set file [open [file join $build table.rst] w]
puts $file $text
close $file
puts "table written to [file join $build table.rst]"
if {$failures} {
    puts "$failures simulations failed"
    exit 1
}
