# JOLCIF first integrator layout

# Devices: model, total width, length, fingers, drain, gate, source (um)
set devices {
    XMREF      pfet_01v8     10   2    4 IB           IB        VDD
    XMBIASN    pfet_01v8     2.5  2    1 cascode_n    IB        VDD
    XMBIASP    pfet_01v8     2.5  2    1 diode_n      IB        VDD
    XMREPSRC   pfet_01v8     2.5  2    1 replica_fold IB        VDD
    XMSRCN     pfet_01v8     20   2    8 fold_n       IB        VDD
    XMSRCP     pfet_01v8     20   2    8 fold_p       IB        VDD
    XMCASPN    pfet_01v8     10   1    4 OUTN         cascode_p fold_n
    XMCASPP    pfet_01v8     10   1    4 OUTP         cascode_p fold_p
    XMREPCASP  pfet_01v8     2.5  1    1 CMREF        cascode_p replica_fold
    XMSTACKP   pfet_01v8     2.5  1    1 cascode_p    cascode_p stack_p
    XMDROPP    pfet_01v8     0.5  6    1 stack_p      cascode_p VDD
    XMSINKN    nfet_01v8     4    2    4 sink_n       CMC       VSS
    XMSINKP    nfet_01v8     4    2    4 sink_p       CMC       VSS
    XMTAIL     nfet_01v8     8    2    8 tail         CMREF     VSS
    XMSINKBIAS nfet_01v8     1    2    1 cascode_p    diode_n   VSS
    XMDIODEN   nfet_01v8     1    2    1 diode_n      diode_n   VSS
    XMREPSINK  nfet_01v8     1    2    1 replica_sink CMREF     VSS
    XMDROPN    nfet_01v8     0.42 8    1 stack_n      cascode_n VSS
    XMCASNN    nfet_01v8     4    1    4 OUTN         cascode_n sink_n
    XMCASNP    nfet_01v8     4    1    4 OUTP         cascode_n sink_p
    XMREPCASN  nfet_01v8     1    1    1 CMREF        cascode_n replica_sink
    XMSTACKN   nfet_01v8     1    1    1 cascode_n    cascode_n stack_n
    XMINP      nfet_01v8     6    1.5  2 fold_n       GN        tail
    XMINN      nfet_01v8     6    1.5  2 fold_p       GP        tail

    XMNSHAREPT nfet_01v8_lvt 0.42 0.15 1 refresh_p_top    P1  OUTP
    XMPSHAREPT pfet_01v8_lvt 0.42 0.35 1 refresh_p_top    P1B OUTP
    XMNSHAREPB nfet_01v8_lvt 0.42 0.15 1 refresh_p_bottom P1  CMC
    XMPSHAREPB pfet_01v8_lvt 0.42 0.35 1 refresh_p_bottom P1B CMC
    XMNSHARENT nfet_01v8_lvt 0.42 0.15 1 refresh_n_top    P1  OUTN
    XMPSHARENT pfet_01v8_lvt 0.42 0.35 1 refresh_n_top    P1B OUTN
    XMNSHARENB nfet_01v8_lvt 0.42 0.15 1 refresh_n_bottom P1  CMC
    XMPSHARENB pfet_01v8_lvt 0.42 0.35 1 refresh_n_bottom P1B CMC
    XMNLOADPT  nfet_01v8_lvt 0.42 0.15 1 refresh_p_top    P2  VCM
    XMPLOADPT  pfet_01v8_lvt 0.42 0.35 1 refresh_p_top    P2B VCM
    XMNLOADPB  nfet_01v8_lvt 0.42 0.15 1 refresh_p_bottom P2  CMREF
    XMPLOADPB  pfet_01v8_lvt 0.42 0.35 1 refresh_p_bottom P2B CMREF
    XMNLOADNT  nfet_01v8_lvt 0.42 0.15 1 refresh_n_top    P2  VCM
    XMPLOADNT  pfet_01v8_lvt 0.42 0.35 1 refresh_n_top    P2B VCM
    XMNLOADNB  nfet_01v8_lvt 0.42 0.15 1 refresh_n_bottom P2  CMREF
    XMPLOADNB  pfet_01v8_lvt 0.42 0.35 1 refresh_n_bottom P2B CMREF

    XMNINP     nfet_01v8_lvt 0.42 0.15 1 INP   P1D   BPP
    XMPINP     pfet_01v8_lvt 0.84 0.35 1 INP   P1DB  BPP
    XMNCMP     nfet_01v8_lvt 0.42 0.15 1 TPP   P1    VCM
    XMPCMP     pfet_01v8_lvt 0.84 0.35 1 TPP   P1B   VCM
    XMNSUMP    nfet_01v8_lvt 0.42 0.15 1 TPP   P2    SP
    XMPSUMP    pfet_01v8_lvt 0.84 0.35 1 TPP   P2B   SP
    XMNRHP     nfet_01v8_lvt 0.42 0.15 1 DACP  DACH  VREFP
    XMPRHP     pfet_01v8_lvt 0.84 0.35 1 DACP  DACHB VREFP
    XMNRLP     nfet_01v8_lvt 0.42 0.15 1 DACP  DACL  VREFN
    XMPRLP     pfet_01v8_lvt 0.84 0.35 1 DACP  DACLB VREFN
    XMNINN     nfet_01v8_lvt 0.42 0.15 1 INN   P1D   BPN
    XMPINN     pfet_01v8_lvt 0.84 0.35 1 INN   P1DB  BPN
    XMNCMN     nfet_01v8_lvt 0.42 0.15 1 TPN   P1    VCM
    XMPCMN     pfet_01v8_lvt 0.84 0.35 1 TPN   P1B   VCM
    XMNSUMN    nfet_01v8_lvt 0.42 0.15 1 TPN   P2    SN
    XMPSUMN    pfet_01v8_lvt 0.84 0.35 1 TPN   P2B   SN
    XMNRHN     nfet_01v8_lvt 0.42 0.15 1 DACN  DACL  VREFP
    XMPRHN     pfet_01v8_lvt 0.84 0.35 1 DACN  DACLB VREFP
    XMNRLN     nfet_01v8_lvt 0.42 0.15 1 DACN  DACH  VREFN
    XMPRLN     pfet_01v8_lvt 0.84 0.35 1 DACN  DACHB VREFN
    XMNADACH   nfet_01v8     0.42 0.15 1 DACHB P2D   XDACH
    XMNBDACH   nfet_01v8     0.42 0.15 1 XDACH V     VSS
    XMPADACH   pfet_01v8     0.42 0.15 1 DACHB P2D   VDD
    XMPBDACH   pfet_01v8     0.42 0.15 1 DACHB V     VDD
    XMNIDACH   nfet_01v8     0.42 0.15 1 DACH  DACHB VSS
    XMPIDACH   pfet_01v8     0.84 0.15 1 DACH  DACHB VDD
    XMNADACL   nfet_01v8     0.42 0.15 1 DACLB P2D   XDACL
    XMNBDACL   nfet_01v8     0.42 0.15 1 XDACL VB    VSS
    XMPADACL   pfet_01v8     0.42 0.15 1 DACLB P2D   VDD
    XMPBDACL   pfet_01v8     0.42 0.15 1 DACLB VB    VDD
    XMNIDACL   nfet_01v8     0.42 0.15 1 DACL  DACLB VSS
    XMPIDACL   pfet_01v8     0.84 0.15 1 DACL  DACLB VDD
}

# Capacitor units and DAC resistor segments per side (um)
set mim_unit 5
set cs_units 3
set ci_units 10
set load_units 5
set bottom_units 3
set cmfb_unit 3
set sense_units 2
set refresh_units 1
set dac_segments 2
set dac_segment_length 50
set dac_width 0.35

# Device rows from the bottom up (a bar leaves a gap between threshold flavours)
set rows {
    {XMNSHAREPT XMNSHAREPB XMNLOADPT XMNLOADPB XMNLOADNB XMNLOADNT XMNSHARENB XMNSHARENT
     XMNINP XMNCMP XMNSUMP XMNRHP XMNRLP XMNRLN XMNRHN XMNSUMN XMNCMN XMNINN |
     XMNADACH XMNBDACH XMNIDACH XMNIDACL XMNBDACL XMNADACL}
    {XMPSHAREPT XMPSHAREPB XMPLOADPT XMPLOADPB XMPLOADNB XMPLOADNT XMPSHARENB XMPSHARENT
     XMPINP XMPCMP XMPSUMP XMPRHP XMPRLP XMPRLN XMPRHN XMPSUMN XMPCMN XMPINN |
     XMPADACH XMPBDACH XMPIDACH XMPIDACL XMPBDACL XMPADACL}
    {XRP* | XRN*}
    {XMDIODEN XMSINKBIAS XMSINKN XMSINKP XMTAIL XMTAIL XMSINKP XMSINKN XMTAIL XMTAIL
     XMTAIL XMTAIL XMSINKN XMSINKP XMTAIL XMTAIL XMSINKP XMSINKN XMREPSINK | XMDROPN}
    {XMSTACKN XMCASNN XMCASNP XMCASNP XMCASNN XMINP XMINN XMINN XMINP
     XMCASNN XMCASNP XMCASNP XMCASNN XMREPCASN}
    {XMDROPP | XMSTACKP XMCASPN XMCASPP XMCASPP XMCASPN XMCASPN XMCASPP XMCASPP XMCASPN
     XMREPCASP}
    {XMBIASN XMBIASP XMSRCN XMSRCP XMSRCN XMSRCP XMSRCP XMSRCN XMSRCP XMSRCN
     XMREF XMREF XMREF XMREF XMSRCN XMSRCP XMSRCN XMSRCP XMSRCP XMSRCN XMSRCP XMSRCN
     XMREPSRC}
}

set ports {INP INN VREFP VREFN VCM OUTP OUTN SP SN GP GN CMC IB V VB
           P1 P1B P1D P1DB P2 P2B P2D VDD VSS}

# Wire pitches, wide enough to keep coupling between signal tracks low
set track_pitch 0.7
set mim_pitch 1.6
set trunk_pitch 1.6
set near_rows {CMREF refresh_p_bottom refresh_n_bottom refresh_p_top refresh_n_top CMC}

# Switching nets and the supply carry the supply tone. Their tracks and trunks
# are kept together and held a gap away from every other net, because a
# coupling of a few femtofarads onto one bottom plate turned the tone into an
# input error.
set switching {P1 P1B P1D P1DB P2 P2B P2D V VB DACH DACHB DACL DACLB XDACH XDACL VDD}
set quiet {VSS VCM VREFP VREFN IB cascode_n cascode_p diode_n stack_n stack_p}
set gap_pitches 3

set cell_dir build/layout/cells
file mkdir $cell_dir
cellname create int1
load int1
set vias {}

# Geometry helpers (um, on the 5 nm grid)
proc q {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [q $x0]um [q $y0]um [q $x1]um [q $y1]um
    paint $layer
}

# Vias are painted last, so that no later wire paints over a cut
proc via {layer x y} {
    global vias
    switch $layer {
        via1 {set half 0.13; set lower {m1 0.18 0.13}; set upper {m2 0.13 0.18}}
        pin1 {set half 0.13; set lower {m1 0.13 0.18}; set upper {m2 0.13 0.18}}
        via2 {set half 0.14; set lower {m2 0.14 0.19}; set upper {m3 0.25 0.25}}
        via3 {set half 0.16; set lower {m3 0.25 0.25}; set upper {m4 0.25 0.25}}
    }
    foreach {metal dx dy} [concat $lower $upper] {
        rect $metal [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
    lappend vias [list [string map {pin1 via1} $layer] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

proc paint_vias {} {
    global vias
    foreach cut $vias {
        lassign $cut layer x0 y0 x1 y1
        rect $layer $x0 $y0 $x1 $y1
    }
    set vias {}
}

# Read back a generated cell and merge its rectangles on some layers
proc cell_shapes {cell layers} {
    global cell_dir
    cellname filepath $cell $cell_dir
    writeall force $cell
    set file [open $cell_dir/$cell.mag]
    set layer ""
    set shapes {}
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {($layers eq "all" && $layer ni {checkpaint nwell}) || $layer in $layers} {
            if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
                lappend shapes [list [expr {$x0 * 0.005}] [expr {$y0 * 0.005}] \
                    [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]]
            }
        }
    }
    close $file
    if {$layers eq "all"} {
        return [list [merge_all $shapes]]
    }
    return [merge_touching $shapes]
}

proc merge_all {shapes} {
    lassign [lindex $shapes 0] x0 y0 x1 y1
    foreach shape $shapes {
        lassign $shape a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    list $x0 $y0 $x1 $y1
}

proc merge_touching {shapes} {
    set changed 1
    while {$changed} {
        set changed 0
        set merged {}
        foreach shape $shapes {
            lassign $shape a b c d
            set hit -1
            set index 0
            foreach other $merged {
                lassign $other e f g h
                if {$a <= $g && $e <= $c && $b <= $h && $f <= $d} {set hit $index; break}
                incr index
            }
            if {$hit < 0} {
                lappend merged $shape
            } else {
                lset merged $hit [merge_all [list $shape [lindex $merged $hit]]]
                set changed 1
            }
        }
        set shapes $merged
    }
    return $shapes
}

proc center {shape} {
    lassign $shape x0 y0 x1 y1
    list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]
}

# Generate one finger and find its terminals
proc finger_cell {model width length} {
    global finger_cache
    set key "$model $width $length"
    if {[info exists finger_cache($key)]} {return $finger_cache($key)}
    if {[string match cap* $model]} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $width l $length nx 1 ny 1]
        set up {}
        set down {}
    } elseif {[string match res* $model]} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $width l $length nx 1 guard 0]
        set pins [lsort -real -index 1 [lmap shape [cell_shapes $cell {metal1 viali}] {
            lassign $shape x0 y0 x1 y1
            list [expr {($x0 + $x1) / 2.0}] [expr {$y0 + 0.18}] [expr {$y1 - 0.18}]
        }]]
        # bottom end leaves downwards, top end upwards
        lassign [lindex $pins 0] x y
        set down [list $x $y]
        lassign [lindex $pins 1] x - y
        set up [list [list $x $y]]
    } else {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $width l $length nf 1 m 1 guard 0 topc 0 botc 1]
        set shapes [lsort -real -index 1 [cell_shapes $cell {metal1 viali}]]
        set down [center [lindex $shapes 0]]
        set up {}
        foreach shape [lsort -real -index 0 [lrange $shapes 1 end]] {
            lassign $shape x0 y0 x1 y1
            lappend up [list [expr {($x0 + $x1) / 2.0}] [expr {$y1 - 0.18}]]
        }
    }
    set finger_cache($key) [list $cell [lindex [cell_shapes $cell all] 0] $up $down]
}

# DAC resistor chains, one segment a finger
foreach side {P N} {
    for {set segment 0} {$segment < $dac_segments} {incr segment} {
        set from [expr {$segment == 0 ? "DAC$side" : "DAC$side$segment"}]
        set to [expr {$segment == $dac_segments - 1 ? "BP$side" : "DAC$side[expr {$segment + 1}]"}]
        if {$segment % 2} {lassign [list $to $from] from to}
        lappend devices XR$side$segment res_high_po_0p35 $dac_width $dac_segment_length 1 \
            $from - $to
    }
}
foreach {name model width length fingers drain gate source} $devices {
    set device($name) [list $model [expr {double($width) / $fingers}] $length $fingers \
        $drain $gate $source]
}

# Place the fingers of each row and collect their terminals
set row_index 0
foreach row $rows {
    set tokens {}
    foreach token $row {
        if {$token eq "|"} {
            lappend tokens $token
        } else {
            lappend tokens {*}[lsort -dictionary [array names device $token]]
        }
    }
    set x 0
    set fingers {}
    foreach token $tokens {
        if {$token eq "|"} {set x [expr {$x + 1.5}]; continue}
        lassign $device($token) model width length count drain gate source
        lassign [finger_cell $model $width $length] cell bbox up down
        lassign $bbox x0 y0 x1 y1
        set origin [expr {$x - $x0}]
        # a resistor has one end up and one down, a transistor its drain and source up, gate down
        if {[llength $up] == 1} {
            set pins [list [list $drain {*}[lindex $up 0] up] [list $source {*}$down down]]
        } else {
            set pins [list [list $drain {*}[lindex $up 0] up] [list $source {*}[lindex $up 1] up] \
                [list $gate {*}$down down]]
        }
        set pins [lmap pin $pins {lset pin 1 [expr {$origin + [lindex $pin 1]}]}]
        lappend fingers [list $token $cell $origin $y0 $y1 $pins]
        incr used($token)
        set x [expr {$x + ($x1 - $x0) + 0.4}]
    }
    set row_fingers($row_index) $fingers
    set row_width($row_index) [expr {$x - 0.4}]
    set row_kind($row_index) [expr {[string match pfet* [lindex $device([lindex $fingers 0 0]) 0]] ? "p" : "n"}]
    incr row_index
}
set row_count $row_index
foreach name [array names device] {
    if {![info exists used($name)] || $used($name) != [lindex $device($name) 3]} {
        set placed [expr {[info exists used($name)] ? $used($name) : 0}]
        error "$name has [lindex $device($name) 3] fingers but is placed $placed times"
    }
}

# Channel r holds the terminals leaving row r upwards, then those leaving row r+1 downwards
proc group_nets {row direction} {
    global row_fingers
    set nets {}
    if {![info exists row_fingers($row)]} {return $nets}
    foreach finger $row_fingers($row) {
        foreach pin [lindex $finger 5] {
            lassign $pin net x y dir
            if {$dir eq $direction && $net ni $nets} {lappend nets $net}
        }
    }
    return $nets
}
# Order a group by class: 0 other nets, 1 quiet nets, 2 switching nets
proc net_class {net} {
    global switching quiet
    expr {$net in $switching ? 2 : ($net in $quiet ? 1 : 0)}
}

proc order_by_class {nets classes} {
    set result {}
    foreach class $classes {
        foreach net $nets {
            if {[net_class $net] == $class} {lappend result $net}
        }
    }
    return $result
}

# A gap goes wherever a switching net meets any other net
proc needs_gap {previous net} {
    expr {([net_class $previous] == 2) != ([net_class $net] == 2)}
}

proc with_gaps {nets} {
    set result {}
    foreach net $nets {
        if {[llength $result] && [needs_gap [lindex $result end] $net]} {
            lappend result |
        }
        lappend result $net
    }
    return $result
}

proc track_height {nets} {
    global track_pitch gap_pitches
    set height 0
    foreach net $nets {
        set height [expr {$height + ($net eq "|" ? $gap_pitches - 1 : 1) * $track_pitch}]
    }
    return $height
}

for {set row -1} {$row < $row_count} {incr row} {
    set lower [order_by_class [group_nets $row up] {0 1 2}]
    set upper [order_by_class [group_nets [expr {$row + 1}] down] {2 1 0}]
    set gapped_lower [with_gaps $lower]
    if {[llength $lower] && [llength $upper] && [needs_gap [lindex $lower end] [lindex $upper 0]]} {
        lappend gapped_lower |
    }
    set channel_groups($row) [list $gapped_lower [with_gaps $upper]]
}

# Capacitor arrays in common centroid, point symmetric, with a ring of dummies
proc centroid_grid {groups} {
    set total 0
    foreach {name count positive negative} $groups {incr total $count}
    set columns [expr {int(ceil(sqrt(2.0 * $total)))}]
    set rows [expr {int(ceil(2.0 * $total / $columns))}]
    set slots {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set mirror [expr {($rows - 1 - $r) * $columns + ($columns - 1 - $c)}]
            if {$r * $columns + $c < $mirror} {
                set distance [expr {hypot($r - ($rows - 1) / 2.0, $c - ($columns - 1) / 2.0)}]
                lappend slots [list $distance $r $c]
            }
        }
    }
    set slots [lsort -real -index 0 $slots]
    for {set r -1} {$r <= $rows} {incr r} {
        for {set c -1} {$c <= $columns} {incr c} {set cell($r,$c) {VSS VSS}}
    }
    foreach {name count positive negative} $groups {set placed($name) 0}
    # each slot goes to the group furthest behind its share, which spreads every group evenly
    for {set step 0} {$step < $total} {incr step} {
        set best ""
        foreach {name count positive negative} $groups {
            set lag [expr {$count * ($step + 1.0) / $total - $placed($name)}]
            if {$best eq "" || $lag > $best_lag + 1e-9} {
                set best $name; set best_lag $lag; set pair [list $positive $negative]
            }
        }
        lassign [lindex $slots $step] distance r c
        if {$placed($best) % 2} {set pair [lreverse $pair]}
        set cell($r,$c) [lindex $pair 0]
        set cell([expr {$rows - 1 - $r}],[expr {$columns - 1 - $c}]) [lindex $pair 1]
        incr placed($best)
    }
    set grid {}
    for {set r -1} {$r <= $rows} {incr r} {
        set line {}
        for {set c -1} {$c <= $columns} {incr c} {lappend line $cell($r,$c)}
        lappend grid $line
    }
    return $grid
}

proc ordered_union {lists} {
    set result {}
    foreach item [concat {*}$lists] {if {$item ni $result} {lappend result $item}}
    return $result
}

# Draw one array as its own cell and return its exits and size
proc mim_array {name size grid} {
    global mim_pitch
    lassign [finger_cell cap_mim_m3_1 $size $size] cell bbox
    set plates [cell_shapes $cell {metal4 via3 mimcapcontact}]
    cellname create $name
    load $name
    set x 0
    set y 0
    set plates [lsort -real -decreasing -index 0 [lmap shape $plates {
        lassign $shape x0 y0 x1 y1
        list [expr {($x1 - $x0) * ($y1 - $y0)}] {*}$shape
    }]]
    lassign [lrange [lindex $plates 0] 1 end] tx0 ty0 tx1 ty1
    lassign [lrange [lindex $plates 1] 1 end] bx0 by0 bx1 by1
    lassign $bbox ux0 uy0 ux1 uy1
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    set top_nets [ordered_union [lmap line $grid {lmap unit $line {lindex $unit 0}}]]
    set bottom_nets [ordered_union [lmap line $grid {lmap unit $line {lindex $unit 1}}]]
    set row_tracks {}
    foreach line $grid {lappend row_tracks [ordered_union [list [lmap unit $line {lindex $unit 0}]]]}
    set column_tracks {}
    for {set c 0} {$c < $columns} {incr c} {
        lappend column_tracks [ordered_union [list [lmap line $grid {lindex $line $c 1}]]]
    }
    set most_rows [tcl::mathfunc::max {*}[lmap tracks $row_tracks {llength $tracks}]]
    set most_columns [tcl::mathfunc::max {*}[lmap tracks $column_tracks {llength $tracks}]]
    # unrelated metal3 keeps 1.45 um from every bottom plate
    set pitch_x [expr {$ux1 - $ux0 + 2.9 + ($most_columns - 1) * $mim_pitch}]
    set pitch_y [expr {$uy1 - $uy0 + 3.7 + ($most_rows - 1) * $mim_pitch}]
    set bar_y0 [expr {$y + 0.6}]
    set grid_y [expr {$bar_y0 + [llength $bottom_nets] * $mim_pitch + 0.6}]
    set grid_right [expr {$x + $columns * $pitch_x}]

    # units
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set ox($c) [expr {$x + $c * $pitch_x - $ux0}]
            set oy($r) [expr {$grid_y + $r * $pitch_y - $uy0}]
            box values 0 0 0 0
            getcell $cell child 0 0 parent [q $ox($c)]um [q $oy($r)]um
        }
    }

    # top plates up to the row tracks, through metal3 past the bottom plate
    foreach line $grid tracks $row_tracks r [lsort -integer [array names oy]] {
        set unit_top [expr {$oy($r) + $uy1}]
        set span {}
        for {set c 0} {$c < $columns} {incr c} {
            set net [lindex $line $c 0]
            set track_y [expr {$unit_top + 2.25 + [lsearch $tracks $net] * $mim_pitch}]
            set stub_x [expr {$ox($c) + ($tx0 + $tx1) / 2.0}]
            rect m4 [expr {$stub_x - 0.3}] [expr {$oy($r) + $ty1 - 0.1}] [expr {$stub_x + 0.3}] [expr {$unit_top + 1.7}]
            via via3 $stub_x [expr {$unit_top + 1.45}]
            rect m3 [expr {$stub_x - 0.2}] [expr {$unit_top + 1.45}] [expr {$stub_x + 0.2}] $track_y
            via via3 $stub_x $track_y
            dict lappend span $net $stub_x
        }
        dict for {net xs} $span {
            set edge_x [expr {$grid_right + 0.6 + [lsearch $top_nets $net] * $mim_pitch}]
            set track_y [expr {$unit_top + 2.25 + [lsearch $tracks $net] * $mim_pitch}]
            rect m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$track_y - 0.2}] $edge_x [expr {$track_y + 0.2}]
            via via3 $edge_x $track_y
            dict lappend edge_span $net $track_y
        }
    }

    # bottom plates across to the column tracks
    foreach tracks $column_tracks c [lsort -integer [array names ox]] {
        set unit_right [expr {$ox($c) + $ux1}]
        for {set r 0} {$r < $rows} {incr r} {
            set net [lindex $grid $r $c 1]
            set track_x [expr {$unit_right + 1.45 + [lsearch $tracks $net] * $mim_pitch}]
            set unit_y [expr {$oy($r) + ($by0 + $by1) / 2.0}]
            rect m4 [expr {$ox($c) + $bx0}] [expr {$unit_y - 0.25}] [expr {$track_x + 0.2}] [expr {$unit_y + 0.25}]
            via via3 $track_x $unit_y
            dict lappend column_span $c,$net $unit_y
        }
        foreach net $tracks {
            set track_x [expr {$unit_right + 1.45 + [lsearch $tracks $net] * $mim_pitch}]
            set bar_y [expr {$bar_y0 + [lsearch $bottom_nets $net] * $mim_pitch}]
            rect m3 [expr {$track_x - 0.2}] [expr {$bar_y - 0.2}] [expr {$track_x + 0.2}] \
                [expr {[tcl::mathfunc::max {*}[dict get $column_span $c,$net]] + 0.25}]
            via via3 $track_x $bar_y
            dict lappend bar_span $net $track_x
        }
    }

    # bars below the array and edge bars to its right lead out at the right side
    set width [expr {$grid_right + 0.6 + [llength $top_nets] * $mim_pitch}]
    set exits {}
    foreach net $bottom_nets {
        set bar_y [expr {$bar_y0 + [lsearch $bottom_nets $net] * $mim_pitch}]
        rect m4 [expr {[tcl::mathfunc::min {*}[dict get $bar_span $net]] - 0.2}] [expr {$bar_y - 0.2}] \
            $width [expr {$bar_y + 0.2}]
        lappend exits [list $net $bar_y]
    }
    set slot 0
    foreach net $top_nets {
        set edge_x [expr {$grid_right + 0.6 + [lsearch $top_nets $net] * $mim_pitch}]
        set r [expr {$slot % $rows}]
        set exit_y [expr {$oy($r) + ($uy0 + $uy1) / 2.0 + ($slot / $rows) * $mim_pitch}]
        incr slot
        set ys [concat [dict get $edge_span $net] $exit_y]
        rect m3 [expr {$edge_x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {$edge_x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        via via3 $edge_x $exit_y
        rect m4 $edge_x [expr {$exit_y - 0.2}] $width [expr {$exit_y + 0.2}]
        lappend exits [list $net $exit_y]
    }
    set height [expr {$grid_y + $rows * $pitch_y}]
    paint_vias
    load int1
    list $exits $width $height
}

# Arrays: unit pairs as top and bottom plate nets, positive side first
set cmfb_grid [centroid_grid [list \
    sense $sense_units {OUTP CMC} {OUTN CMC} \
    refresh $refresh_units {refresh_p_top refresh_p_bottom} {refresh_n_top refresh_n_bottom}]]
set sc1_grid [centroid_grid [list \
    cs $cs_units {TPP BPP} {TPN BPN} \
    ci $ci_units {SP OUTP} {SN OUTN} \
    load $load_units {OUTP VSS} {OUTN VSS} \
    bottom $bottom_units {BPP VSS} {BPN VSS}]]
lassign [mim_array int1_cmfb_caps $cmfb_unit $cmfb_grid] cmfb_exits cmfb_width cmfb_height
lassign [mim_array int1_sc1_caps $mim_unit $sc1_grid] sc1_exits sc1_width sc1_height

# Trunks on metal2, one for each net that leaves its channel
foreach net [concat $ports VDD VSS] {incr uses($net) 2}
for {set row -1} {$row < $row_count} {incr row} {
    foreach net [concat {*}$channel_groups($row)] {
        if {$net ne "|"} {incr uses($net)}
    }
}
foreach exit [concat $cmfb_exits $sc1_exits] {incr uses([lindex $exit 0]) 2}
set trunk_nets [lsort -dictionary [lmap net [array names uses] {
    expr {$uses($net) > 1 ? $net : [continue]}
}]]
# high-impedance nets take the trunks next to the rows, so their tracks across the band stay short
set far_nets [lmap net $trunk_nets {expr {$net in $near_rows ? [continue] : $net}}]
set trunk_nets [concat [order_by_class $far_nets {0 1 2}] $near_rows]
set index 0
foreach net [with_gaps $trunk_nets] {
    if {$net eq "|"} {
        set index [expr {$index + $gap_pitches - 1}]
        continue
    }
    set trunk_x($net) [expr {0.6 + $index * $trunk_pitch}]
    set trunk_ys($net) {}
    incr index
}
set rows_x [expr {0.6 + $index * $trunk_pitch + 1.0}]

proc to_trunk {net y} {
    global trunk_x trunk_ys
    if {![info exists trunk_x($net)]} {return {}}
    lappend trunk_ys($net) $y
    return $trunk_x($net)
}

# Arrays sit left of the trunks and lead out on metal4
set array_y 0
foreach {cell exits width height} [list \
        int1_cmfb_caps $cmfb_exits $cmfb_width $cmfb_height \
        int1_sc1_caps $sc1_exits $sc1_width $sc1_height] {
    set array_x [expr {-1.0 - $width}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [q $array_x]um [q $array_y]um
    foreach exit $exits {
        lassign $exit net y
        set y [expr {$array_y + $y}]
        set x [to_trunk $net $y]
        rect m4 -1.2 [expr {$y - 0.2}] $x [expr {$y + 0.2}]
        via via3 $x $y
        via via2 $x $y
    }
    puts "int1: $cell at [q $array_y] um, [q $width] by [q $height] um"
    set array_y [expr {$array_y + $height + 2.0}]
}

# Tracks of one channel group on metal1, joined to the terminals by metal2 stubs
proc draw_group {nets y row direction} {
    global row_fingers track_y track_pitch gap_pitches
    foreach net $nets {
        if {$net eq "|"} {
            set y [expr {$y + ($gap_pitches - 1) * $track_pitch}]
            continue
        }
        set track_y($net) $y
        set y [expr {$y + $track_pitch}]
    }
    set spans {}
    if {[info exists row_fingers($row)]} {
        foreach finger $row_fingers($row) {
            foreach pin [lindex $finger 5] {
                lassign $pin net x pin_y dir
                if {$dir ne $direction} continue
                set to $track_y($net)
                rect m2 [expr {$x - 0.13}] [expr {min($pin_y, $to) - 0.18}] \
                    [expr {$x + 0.13}] [expr {max($pin_y, $to) + 0.18}]
                via [expr {$dir eq "up" ? "pin1" : "via1"}] $x $pin_y
                via via1 $x $to
                dict lappend spans $net $x
            }
        }
    }
    dict for {net xs} $spans {
        set trunk [to_trunk $net $track_y($net)]
        if {$trunk ne ""} {
            lappend xs $trunk
            via via1 $trunk $track_y($net)
        }
        rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.18}] [expr {$track_y($net) - 0.13}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.18}] [expr {$track_y($net) + 0.13}]
    }
    return $y
}

# Rows and channels from the bottom up
set y 0
for {set row -1} {$row < $row_count} {incr row} {
    lassign $channel_groups($row) lower upper
    set next [expr {$row + 1}]
    set y [expr {$y + 0.6}]
    if {[info exists row_fingers($row)]} {
        set y [draw_group $lower $y $row up]
    }
    if {![info exists row_fingers($next)]} break
    set upper_y [expr {$y + 0.3}]
    set y [expr {$upper_y + [track_height $upper] + 0.4}]

    # tap along the bottom of the row
    set kind $row_kind($next)
    set x0 $rows_x
    set x1 [expr {$rows_x + $row_width($next)}]
    set tap_y [expr {$y + 0.55}]
    rect [expr {$kind eq "p" ? "nsd" : "psd"}] $x0 [expr {$tap_y - 0.25}] $x1 [expr {$tap_y + 0.25}]
    rect li [expr {$x0 + 0.05}] [expr {$tap_y - 0.085}] [expr {$x1 - 0.05}] [expr {$tap_y + 0.085}]
    rect [expr {$kind eq "p" ? "nsc" : "psc"}] [expr {$x0 + 0.13}] [expr {$tap_y - 0.085}] \
        [expr {$x1 - 0.13}] [expr {$tap_y + 0.085}]
    set supply [expr {$kind eq "p" ? "VDD" : "VSS"}]
    set trunk [to_trunk $supply $tap_y]
    rect m1 [expr {$trunk - 0.18}] [expr {$tap_y - 0.145}] [expr {$x1 - 0.14}] [expr {$tap_y + 0.145}]
    rect viali [expr {$x0 + 0.2}] [expr {$tap_y - 0.085}] [expr {$x1 - 0.2}] [expr {$tap_y + 0.085}]
    via via1 $trunk $tap_y

    # fingers, bottom aligned
    set base [expr {$tap_y + 0.8}]
    set top $base
    set count 0
    foreach finger $row_fingers($next) {
        lassign $finger name cell origin y0 y1 pins
        box values 0 0 0 0
        getcell $cell child 0 0 parent [q [expr {$rows_x + $origin}]]um [q [expr {$base - $y0}]]um
        identify ${name}_[incr count]
        set top [expr {max($top, $base + $y1 - $y0)}]
    }
    set row_fingers($next) [lmap finger $row_fingers($next) {
        lassign $finger name cell origin y0 y1 pins
        set dy [expr {$base - $y0}]
        lset finger 5 [lmap pin $pins {
            lassign $pin net x pin_y dir
            list $net [expr {$rows_x + $x}] [expr {$dy + $pin_y}] $dir
        }]
    }]
    draw_group $upper $upper_y $next down
    puts "int1: row $next from [q $tap_y] to [q $top] um, [llength $row_fingers($next)] fingers"
    if {$kind eq "p"} {
        rect nwell [expr {$x0 - 0.4}] [expr {$tap_y - 0.45}] [expr {$x1 + 0.4}] [expr {$top + 0.4}]
        set top [expr {$top + 0.4}]
    }
    set y [expr {$top + 0.3}]
}

# Trunks and port labels
foreach net $trunk_nets {
    if {$trunk_ys($net) eq ""} continue
    set x $trunk_x($net)
    set low [tcl::mathfunc::min {*}$trunk_ys($net)]
    set high [tcl::mathfunc::max {*}$trunk_ys($net)]
    rect m2 [expr {$x - 0.16}] [expr {$low - 0.2}] [expr {$x + 0.16}] [expr {$high + 0.2}]
    if {$net in $ports} {
        box values [q [expr {$x - 0.16}]]um [q [expr {$high - 0.2}]]um [q [expr {$x + 0.16}]]um [q [expr {$high + 0.2}]]um
        label $net c metal2
        port make
    }
}
paint_vias

# Write the layout
select top cell
puts "int1: [llength $trunk_nets] trunks, bounding box [box values]"
file mkdir build/layout
gds write build/layout/int1.gds
puts "int1: wrote build/layout/int1.gds"
quit -noprompt
