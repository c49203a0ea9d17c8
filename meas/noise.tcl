# Sampled-noise referral of the first integrator

namespace eval jolcif::meas {
    namespace export spice_number netlist_subckts flat_elements int1_network int1_capacitance \
        noise_contributions noise_blocks refer_noise instance_values injected_gain \
        charge_noise
    variable spice_scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# Number of a SPICE value with an optional scale suffix (2.5f, 1meg)
proc jolcif::meas::spice_number {text} {
    variable spice_scales
    set text [string tolower [string trim $text]]
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {[regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpf])[a-z]*$} $text - mantissa suffix]
        && [string is double -strict $mantissa]} {
        return [expr {$mantissa * [dict get $spice_scales $suffix]}]
    }
    error "\"$text\" is not a SPICE number"
}

# Subcircuits of a netlist as name -> {ports lines}, names and nets in lower case
proc jolcif::meas::netlist_subckts {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "netlist starts with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    set subckts [dict create]
    set name ""
    foreach line $lines {
        set words [string tolower [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set name [lindex $words 1]
                set ports [lmap word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} break
                    set word
                }]
                dict set subckts $name [list $ports {}]
            }
            .ends {
                set name ""
            }
            .* {}
            default {
                if {$name ne ""} {
                    dict set subckts $name [list [lindex [dict get $subckts $name] 0] \
                        [concat [lindex [dict get $subckts $name] 1] [list $words]]]
                }
            }
        }
    }
    return $subckts
}

# Leaf elements of a subcircuit, flattened through the netlist's own
# subcircuits: a list of {path nets model value block}. Paths and inner nets
# join with "." as ngspice does. The block is the model of the first-level
# subcircuit instance (sc1, ota, cmfb) or, in a flat extracted netlist, the
# prefix of its inner nets (xsc, xota, xcmfb).
proc jolcif::meas::flat_elements {subckts name} {
    if {![dict exists $subckts $name]} {
        error "the netlist holds no subcircuit $name"
    }
    FlatElements $subckts $name {} {} {}
}

proc jolcif::meas::FlatElements {subckts name prefix map block} {
    set elements {}
    foreach words [lindex [dict get $subckts $name] 1] {
        set element [lindex $words 0]
        set path $prefix$element
        set fields [lmap word [lrange $words 1 end] {
            if {[string first = $word] >= 0} break
            set word
        }]
        set nets {}
        switch -glob -- $element {
            x* {
                set model [lindex $fields end]
                set nets [lrange $fields 0 end-1]
                set value ""
            }
            c* - r* {
                lassign $fields first second value
                set nets [list $first $second]
                set model [string index $element 0]
            }
            m* {
                set nets [lrange $fields 0 3]
                set model [lindex $fields 4]
                set value ""
            }
            default continue
        }
        set nets [lmap net $nets {
            if {[dict exists $map $net]} {
                dict get $map $net
            } elseif {$net in {0 gnd}} {
                set net
            } else {
                string cat $prefix $net
            }
        }]
        if {[string match x* $element] && [dict exists $subckts $model]} {
            set ports [lindex [dict get $subckts $model] 0]
            if {[llength $ports] != [llength $nets]} {
                error "$path connects [llength $nets] nets to $model, which has [llength $ports] ports"
            }
            set inner [dict create]
            foreach port $ports net $nets {
                dict set inner $port $net
            }
            set inner_block [expr {$block eq "" ? $model : $block}]
            lappend elements {*}[FlatElements $subckts $model $path. $inner $inner_block]
            continue
        }
        set own $block
        if {$own eq ""} {
            foreach net $nets {
                if {[regexp {^(xsc|xota|xcmfb)[._]} $net - own]} break
            }
            set own [dict get {"" int1 xsc sc1 xota ota xcmfb cmfb} $own]
        }
        lappend elements [list $path $nets $model $value $own]
    }
    return $elements
}

# Branches around the first integrator's summing nodes as a list of
# {element net net}, with the value of a plain capacitor in place of its
# path. A kit MIM unit is a capacitor whose value the run reports, and each
# OTA input device (gates: path -> model) is a capacitor from its gate to
# ground.
proc jolcif::meas::int1_network {elements} {
    set plates [dict create]
    foreach element $elements {
        foreach net [lindex $element 1] {
            if {[regexp {^xsc[._]([tb]p[pn])$} $net - plate]} {
                dict set plates $plate $net
            }
        }
    }
    foreach plate {tpp tpn bpp bpn} {
        if {![dict exists $plates $plate]} {
            error "the first integrator has no net for the plate $plate of Cs"
        }
    }
    set near [list sp sn gp gn [dict get $plates tpp] [dict get $plates tpn]]
    set branches {}
    set units {}
    set gates [dict create]
    foreach element $elements {
        lassign $element path nets model value
        lassign $nets first second
        if {[string match *cap_mim* $model] || $model eq "c"} {
            if {$first ni $near && $second ni $near} continue
            if {$model eq "c"} {
                lappend branches [list [spice_number $value] $first $second]
            } else {
                lappend branches [list $path $first $second]
                lappend units $path
            }
        } elseif {[string match *fet* $model] && [lindex $nets 1] in {gp gn}} {
            lappend branches [list $path [lindex $nets 1] 0]
            dict set gates $path $model
        }
    }
    if {[dict size $gates] < 2} {
        error "the first integrator shows [dict size $gates] OTA input devices, fewer than 2"
    }
    dict create plates $plates branches $branches units $units gates $gates
}

# Role and side of a net of the first integrator in phase 2
proc jolcif::meas::NetRole {net plates} {
    foreach {role side nets} [list \
        summing p [list sp gp [dict get $plates tpp]] summing n [list sn gn [dict get $plates tpn]] \
        output p outp output n outn bottom p [dict get $plates bpp] bottom n [dict get $plates bpn]] {
        if {$net in $nets} {
            return [list $role $side [expr {$net eq [dict get $plates tp$side]}]]
        }
    }
    list other "" 0
}

# Capacitances of the positive half of the first integrator in phase 2,
# differential, from its branches and the values of MIM units and input
# devices (path -> farad). A branch to the other half counts twice or with
# the opposite sign as the differential voltages make it. Returns Cs and Ci,
# beta = Ci / (everything on the summing node) and the capacitance of the
# top-plate side that leaves with Cs when phase 2 ends.
proc jolcif::meas::int1_capacitance {network values} {
    set plates [dict get $network plates]
    set sampling 0.0
    set integrating 0.0
    set summing 0.0
    set top {}
    foreach branch [dict get $network branches] {
        lassign $branch element first second
        if {[string is double -strict $element]} {
            set capacitance $element
        } elseif {[dict exists $values $element]} {
            set capacitance [dict get $values $element]
        } else {
            error "no capacitance for $element"
        }
        if {![string is double -strict $capacitance] || $capacitance < 0.0} {
            error "capacitance of $element is \"$capacitance\""
        }
        set one [NetRole $first $plates]
        set two [NetRole $second $plates]
        if {[lrange $one 0 1] ne {summing p}} {
            lassign [list $one $two] two one
        }
        if {[lrange $one 0 1] ne {summing p}} continue
        lassign $one - - leaves
        lassign $two role side
        if {$role eq "summing" && $side eq "p"} continue
        set sign [expr {$side eq "n" ? -1.0 : 1.0}]
        switch -- $role {
            output {
                set integrating [expr {$integrating + $sign * $capacitance}]
                set summing [expr {$summing + $capacitance}]
                set weight [list 1.0 [expr {-$sign}]]
            }
            summing {
                set summing [expr {$summing + 2.0 * $capacitance}]
                set weight {2.0 0.0}
            }
            bottom {
                if {$leaves} {
                    set sampling [expr {$sampling + $sign * $capacitance}]
                }
                set summing [expr {$summing + $capacitance}]
                set weight {1.0 0.0}
            }
            default {
                set summing [expr {$summing + $capacitance}]
                set weight {1.0 0.0}
            }
        }
        if {$leaves} {
            lappend top [expr {[lindex $weight 0] * $capacitance}] [expr {[lindex $weight 1] * $capacitance}]
        }
    }
    if {$sampling <= 0.0 || $integrating <= 0.0} {
        error "the first integrator shows Cs = $sampling F and Ci = $integrating F"
    }
    set beta [expr {$integrating / $summing}]
    set leaving 0.0
    foreach {fixed per_output} $top {
        set leaving [expr {$leaving + $fixed + $per_output / $beta}]
    }
    dict create sampling $sampling integrating $integrating summing $summing \
        beta $beta a1 [expr {$sampling / $integrating}] top $leaving
}

# Integrated output noise of each device from the lines that ngspice prints
# for a noise run with a summary ("onoise_total.m.xint1.x6.msky... = 1e-4").
# The generators within a device are dropped in favour of the device total,
# and the devices' powers must add up to the total.
proc jolcif::meas::noise_contributions {text} {
    set values [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match onoise_total* $line]} continue
        if {![regexp {^onoise_total([._]?)(\S*)\s*=\s*(\S+)$} $line - separator name value]
            || ![string is double -strict $value] || [string match -nocase *nan* $value]
            || $value < 0.0 || ($name eq "") != ($separator eq "")} {
            error "unreadable noise line \"$line\""
        }
        dict set values $name $value
    }
    if {![dict exists $values ""]} {
        error "no onoise_total among the noise lines"
    }
    set total [dict get $values ""]
    dict unset values ""
    set devices [dict create]
    dict for {name value} $values {
        set generator 0
        foreach cut [lreverse [regexp -all -indices -inline {[._]} $name]] {
            if {[dict exists $values [string range $name 0 [lindex $cut 0]-1]]} {
                set generator 1
                break
            }
        }
        if {!$generator} {
            dict set devices $name $value
        }
    }
    if {![dict size $devices]} {
        error "the noise lines name no device"
    }
    set power 0.0
    dict for {name value} $devices {
        set power [expr {$power + $value * $value}]
    }
    if {abs($power - $total * $total) > 0.02 * $total * $total} {
        error "the devices' noise adds up to [format %.4g [expr {sqrt($power)}]] V, not the total of $total V"
    }
    dict create total $total devices $devices
}

# Noise power of each block of an instance: devices under the instance by the
# block of their element, every other device under "outside"
proc jolcif::meas::noise_blocks {devices elements instance} {
    set blocks [dict create]
    set leaf [dict create]
    foreach element $elements {
        dict set blocks [lindex $element 4] 0.0
        dict set leaf [lindex $element 0] [lindex $element 4]
    }
    dict set blocks outside 0.0
    dict for {name value} $devices {
        set parts [split [string tolower $name] .]
        set block outside
        if {[lindex $parts 1] eq $instance} {
            set block ""
            for {set last 2} {$last < [llength $parts]} {incr last} {
                set path [join [lrange $parts 2 $last] .]
                if {[dict exists $leaf $path]} {
                    set block [dict get $leaf $path]
                    break
                }
            }
            if {$block eq ""} {
                error "noise device $name is not an element of $instance"
            }
        }
        dict set blocks $block [expr {[dict get $blocks $block] + $value * $value}]
    }
    return $blocks
}

# Input-referred sampled noise in FS from the noise powers of phase 2 by
# block, the rms noise of the charge sampled in phase 1 over Cs
# (charge_noise) and the capacitances of
# int1_capacitance. A source in series with Cs leaves a1 times its value at
# the output, and all of it stays in I1. Any other source moves the summing
# node by beta times the output, and only the charge of the top-plate side
# that leaves with Cs stays in I1.
proc jolcif::meas::refer_noise {blocks series sampled_v capacitance fullscale} {
    if {![string is double -strict $sampled_v] || $sampled_v < 0.0} {
        error "noise referral needs the noise sampled in phase 1, not \"$sampled_v\""
    }
    if {![string is double -strict $fullscale] || $fullscale <= 0.0} {
        error "noise referral needs a positive full scale, not \"$fullscale\""
    }
    foreach name {a1 beta top sampling} {
        if {![dict exists $capacitance $name] || [dict get $capacitance $name] <= 0.0} {
            error "noise referral needs a positive $name"
        }
    }
    foreach block $series {
        if {![dict exists $blocks $block]} {
            error "no noise of the block $block in series with Cs"
        }
    }
    set series_power 0.0
    set loop_power 0.0
    dict for {block power} $blocks {
        if {$block in $series} {
            set series_power [expr {$series_power + $power}]
        } else {
            set loop_power [expr {$loop_power + $power}]
        }
    }
    set series_ratio [expr {1.0 / [dict get $capacitance a1]}]
    set loop_ratio [expr {[dict get $capacitance beta] * [dict get $capacitance top] / [dict get $capacitance sampling]}]
    set series_v [expr {sqrt($series_power) * $series_ratio}]
    set loop_v [expr {sqrt($loop_power) * $loop_ratio}]
    set integrating_v [expr {hypot($series_v, $loop_v)}]
    dict create series_ratio $series_ratio loop_ratio $loop_ratio \
        series_output_v [expr {sqrt($series_power)}] loop_output_v [expr {sqrt($loop_power)}] \
        series_input_v $series_v loop_input_v $loop_v \
        integrating_input_v $integrating_v sampling_input_v $sampled_v \
        noise_fs_rms [expr {hypot($integrating_v, $sampled_v) / $fullscale}]
}

# Rms noise of the charge that stays on Cs when phase 1 ends, over Cs, from
# the rms noise of three outputs of one operating point: the top plates vt,
# the bottom plates vb and the voltage across Cs, vt - vb. The charge is
# Cs (vt - vb) + Ct vt, so it reads (Ctop / Cs) vt - vb with Ctop = Cs + Ct.
# The third output gives the correlation of the other two.
proc jolcif::meas::charge_noise {top_v bottom_v across_v top_ratio} {
    foreach {name value} [list top $top_v bottom $bottom_v across $across_v] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || $value < 0.0} {
            error "charge noise needs the rms noise $name, not \"$value\""
        }
    }
    if {![string is double -strict $top_ratio] || $top_ratio < 1.0} {
        error "charge noise needs Ctop / Cs of at least 1, not \"$top_ratio\""
    }
    set cross [expr {($top_v ** 2 + $bottom_v ** 2 - $across_v ** 2) / 2.0}]
    if {abs($cross) > 1.001 * $top_v * $bottom_v} {
        error "the noise across Cs ($across_v V) does not fit the plates' $top_v V and $bottom_v V"
    }
    set power [expr {$top_ratio ** 2 * $top_v ** 2 + $bottom_v ** 2 - 2.0 * $top_ratio * $cross}]
    expr {sqrt(max($power, 0.0))}
}

# Values that a deck printed as "@c.xint1.x17.c1[capacitance] = 5e-14" or
# "@m.xint1.x6.msky130_fd_pr__nfet_01v8[cgg] = 2e-14", by element path
# under the instance (x17, x6)
proc jolcif::meas::instance_values {text instance parameter} {
    set values [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "@*\\\[$parameter\\\]*" $line]} continue
        if {![regexp "^@\[a-z\]\\.$instance\\.(\\S+)\\.\[^.\\s\]+\\\[$parameter\\\]\\s*=\\s*(\\S+)\$" \
                [string tolower $line] - path value]
            || ![string is double -strict $value] || [string match *nan* $value]} {
            error "unreadable value \"$line\""
        }
        dict set values $path $value
    }
    return $values
}

# Gain of a sequence injected once a cycle, from samples of a run with it
# and the same run without it (same decisions): the change from the samples
# before to those after, less the change without the sequence, fitted to the
# sequence by least squares. Returns the gain and the rms residual.
proc jolcif::meas::injected_gain {before_with before_without after_with after_without sequence} {
    set count [llength $sequence]
    if {$count < 2} {
        error "injected gain needs a sequence of at least two values"
    }
    foreach name {before_with before_without after_with after_without} {
        if {[llength [set $name]] != $count} {
            error "injected gain needs $count samples in $name, not [llength [set $name]]"
        }
    }
    set changes {}
    foreach a $before_with b $before_without c $after_with d $after_without value $sequence {
        foreach number [list $a $b $c $d $value] {
            if {![string is double -strict $number] || [string match -nocase *nan* $number]} {
                error "injected gain got \"$number\", not a number"
            }
        }
        lappend changes [expr {($c - $a) - ($d - $b)}]
    }
    set gain [lindex [LeastSquares [list $sequence] $changes] 0]
    set residual 0.0
    foreach change $changes value $sequence {
        set residual [expr {$residual + ($change - $gain * $value) ** 2}]
    }
    dict create gain $gain residual_v_rms [expr {sqrt($residual / $count)}]
}
