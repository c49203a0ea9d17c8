# Model measurement tests

package require tcltest 2.5
tcltest::configure {*}$argv
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root meas]
package require jolcif::meas
namespace import jolcif::meas::*

set pi [expr {acos(-1.0)}]

proc close_to {expected actual tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

# Run a first-order loop with integrator gain a1 on an input with tones
# {frequency amplitude phase}, returning {integrator bits} in volts
proc first_order {a1 offset tones count} {
    global pi
    set state 0.0
    set integrator {}
    set bits {}
    for {set n 0} {$n <= $count} {incr n} {
        set input $offset
        foreach {frequency amplitude phase} $tones {
            set input [expr {$input + $amplitude * sin(2.0 * $pi * $frequency * $n / 2e6 + $phase)}]
        }
        set bit [expr {$state >= 0.0 ? 1 : -1}]
        lappend integrator [expr {0.9 * $state}]
        lappend bits $bit
        set state [expr {$state + $a1 * ($input - $bit)}]
    }
    list $integrator $bits
}

# The same loop with its DAC level moved by dac {frequency relative phase}:
# the feedback is V (1 + relative sin(...))
proc dac_order {a1 offset tones dac count} {
    global pi
    lassign $dac dac_frequency relative dac_phase
    set state 0.0
    set integrator {}
    set bits {}
    for {set n 0} {$n <= $count} {incr n} {
        set input $offset
        foreach {frequency amplitude phase} $tones {
            set input [expr {$input + $amplitude * sin(2.0 * $pi * $frequency * $n / 2e6 + $phase)}]
        }
        set bit [expr {$state >= 0.0 ? 1 : -1}]
        lappend integrator [expr {0.9 * $state}]
        lappend bits $bit
        set level [expr {1.0 + $relative * sin(2.0 * $pi * $dac_frequency * $n / 2e6 + $dac_phase)}]
        set state [expr {$state + $a1 * ($input - $bit * $level)}]
    }
    list $integrator $bits
}

puts "tone fit"

test model-1.1 {tone fit finds gain, offset and two tones of a short record} -body {
    lassign [first_order 0.3 0.01 {125e3 0.002 0.3 208333.3333 0.05 1.1} 48] integrator bits
    set result [tone_fit $integrator $bits 0.9 {125e3 208333.3333} 2e6]
    lassign [dict get $result tones 125e3] sine cosine
    list [close_to 0.3 [dict get $result a1] 1e-9] \
        [close_to 0.01 [dict get $result offset_fs] 1e-9] \
        [close_to 0.002 [expr {hypot($sine, $cosine)}] 1e-9] \
        [close_to 0.3 [expr {atan2($cosine, $sine)}] 1e-6]
} -result {1 1 1 1}

test model-1.2 {added tone cancels what both records share} -body {
    lassign [first_order 0.3 0.004 {125e3 0.001 0.0 208333.3333 0.05 0.2} 48] integrator bits
    set with [tone_fit $integrator $bits 0.9 {125e3 208333.3333} 2e6]
    lassign [first_order 0.3 0.004 {125e3 0.0 0.0 208333.3333 0.0 0.2} 48] integrator bits
    set without [tone_fit $integrator $bits 0.9 {125e3 208333.3333} 2e6]
    list [close_to 0.001 [added_tones $with $without 125e3] 1e-9] \
        [close_to 0.05 [added_tones $with $without 208333.3333] 1e-9]
} -result {1 1}

test model-1.3 {tone fit of a loop with its sign swapped fails} -body {
    lassign [first_order 0.3 0.0 {125e3 0.01 0.0} 48] integrator bits
    tone_fit $integrator [lmap bit $bits {expr {-$bit}}] 0.9 {125e3} 2e6
} -returnCodes error -match glob -result {fitted integrator gain * is not positive}

test model-1.4 {tone fit rejects a garbled sample} -body {
    tone_fit {0 0.1 0.2 0.1x 0.1 0.0 0.1} {1 -1 1 -1 1 -1 1} 0.9 {125e3} 2e6
} -returnCodes error -match glob -result {tone fit got "0.1x", not a number}

test model-1.5 {tone fit rejects unequal lengths} -body {
    tone_fit {0 0.1 0.2 0.3 0.1 0.0 0.1} {1 -1 1 -1 1 -1} 0.9 {125e3} 2e6
} -returnCodes error -match glob -result {tone fit needs at least six integrator samples*}

test model-1.6 {added tone at a frequency not fitted fails} -body {
    lassign [first_order 0.3 0.0 {125e3 0.01 0.0} 48] integrator bits
    set fit [tone_fit $integrator $bits 0.9 {125e3} 2e6]
    added_tones $fit $fit 16e3
} -returnCodes error -match glob -result {tone fit has no tone at 16e3 Hz}

test model-1.7 {DAC tone reads its size and sign beside the supply tone} -body {
    lassign [dac_order 0.3 0.002 {125e3 0.001 0.3 187.5e3 0.05 1.1} {125e3 0.004 0.7} 40] integrator bits
    set with [tone_fit $integrator $bits 0.9 {125e3 187.5e3} 2e6 125e3]
    lassign [dac_order 0.3 0.002 {} {125e3 0.0 0.0} 40] integrator bits
    set without [tone_fit $integrator $bits 0.9 {125e3 187.5e3} 2e6 125e3]
    lassign [dict get $with dac_tones 125e3] sine cosine
    list [close_to 0.004 [added_dac_tones $with $without 125e3] 1e-9] \
        [close_to 0.7 [expr {atan2($cosine, $sine)}] 1e-6] \
        [close_to 0.001 [added_tones $with $without 125e3] 1e-9] \
        [close_to 0.05 [added_tones $with $without 187.5e3] 1e-9]
} -result {1 1 1 1}

test model-1.8 {DAC tone of twice the size reads twice} -body {
    lassign [dac_order 0.3 0.0 {} {125e3 0.008 0.0} 40] integrator bits
    set with [tone_fit $integrator $bits 0.9 {125e3} 2e6 125e3]
    lassign [dac_order 0.3 0.0 {} {125e3 0.0 0.0} 40] integrator bits
    set without [tone_fit $integrator $bits 0.9 {125e3} 2e6 125e3]
    close_to 0.008 [added_dac_tones $with $without 125e3] 1e-9
} -result 1

test model-1.9 {DAC tone at a frequency not fitted fails} -body {
    lassign [first_order 0.3 0.0 {125e3 0.01 0.0} 48] integrator bits
    set fit [tone_fit $integrator $bits 0.9 {125e3} 2e6]
    added_dac_tones $fit $fit 125e3
} -returnCodes error -match glob -result {tone fit has no DAC tone at 125e3 Hz}

puts "steps"

# Ramp from a value to another between two instants, with a kick the wrong way
proc ramp {from to rise_start rise_stop kick} {
    set time {}
    set values {}
    for {set n 0} {$n <= 500} {incr n} {
        set t [expr {$n * 1e-9}]
        lappend time $t
        if {$t < $rise_start} {
            set value $from
        } elseif {$t < $rise_stop} {
            set value [expr {$from + ($to - $from) * ($t - $rise_start) / ($rise_stop - $rise_start)}]
        } else {
            set value $to
        }
        if {$n >= 10 && $n < 13} {
            set value [expr {$value - $kick * ($to - $from)}]
        }
        lappend values $value
    }
    list $time $values
}

test model-2.1 {slew of a linear ramp ignores the kick before it} -body {
    lassign [ramp 0.0 0.5 20e-9 120e-9 0.3] time values
    list [close_to 5e6 [step_slew $time $values 5e-9 490e-9] 1e3] \
        [close_to 2.5e6 [step_slew {*}[ramp 0.1 -0.4 20e-9 220e-9 0.3] 5e-9 490e-9] 1e3]
} -result {1 1}

test model-2.2 {slew of a flat record fails} -body {
    lassign [ramp 0.2 0.2 20e-9 120e-9 0.0] time values
    step_slew $time $values 5e-9 490e-9
} -returnCodes error -match glob -result {no step between*}

test model-2.3 {slew window outside the record fails} -body {
    lassign [ramp 0.0 0.5 20e-9 120e-9 0.0] time values
    step_slew $time $values 5e-9 600e-9
} -returnCodes error -match glob -result {step window * lies outside the record}

test model-2.4 {swing is the largest magnitude in either order} -body {
    list [plateau_swing {0 1 2 3} {0.1 -0.5 0.4 0.3} {1 2 3}] \
        [plateau_swing {0 1 2 3} {0.1 0.5 -0.4 0.3} {1 2 3}]
} -result {0.5 0.5}

puts "spur and parameters"

test model-3.1 {spur reads a -40 dBFS tone beside a large sine} -body {
    set bits {}
    for {set n 0} {$n < 8192} {incr n} {
        lappend bits [expr {0.7 * sin(2.0 * $pi * 19 * $n / 8192) + 0.01 * sin(2.0 * $pi * 1000 * $n / 2e6 + 0.4)}]
    }
    close_to -40.0 [spur_dbfs $bits 2e6 1000] 0.2
} -result 1

test model-3.2 {spur of a half-size tone reads 6 dB lower} -body {
    set bits {}
    for {set n 0} {$n < 8192} {incr n} {
        lappend bits [expr {0.005 * sin(2.0 * $pi * 1000 * $n / 2e6)}]
    }
    close_to -46.02 [spur_dbfs $bits 2e6 1000] 0.2
} -result 1

test model-3.3 {spur needs a power-of-two record} -body {
    spur_dbfs [lrepeat 1000 1] 2e6 1000
} -returnCodes error -match glob -result {spur needs a power-of-two record*}

test model-3.4 {parameters round-trip through a file} -setup {
    set path [tcltest::makeFile {} params.txt]
} -body {
    write_params $path {ota1_gain_db 78.3 offset_fs -0.0012}
    read_params $path
} -cleanup {
    tcltest::removeFile params.txt
} -result {ota1_gain_db 78.3 offset_fs -0.0012}

test model-3.5 {garbled parameter line fails} -setup {
    set path [tcltest::makeFile "ota1_gain_db 78.3\nota1_ugf_hz twelve\n" params.txt]
} -body {
    read_params $path
} -cleanup {
    tcltest::removeFile params.txt
} -returnCodes error -match glob -result {*:2: "ota1_ugf_hz twelve" is not a name and a number}

test model-3.6 {missing parameter file fails} -body {
    read_params [file join $here cases no_such_params.txt]
} -returnCodes error -match glob -result {couldn't open*}

# A -3 dBFS sine on bin 19 of 8192 with tones {frequency amplitude} beside it
proc signal_with {tones} {
    global pi
    set signal [expr {19 * 2e6 / 8192}]
    set bits {}
    for {set n 0} {$n < 8192} {incr n} {
        set value [expr {0.708 * sin(2.0 * $pi * $signal * $n / 2e6)}]
        foreach {frequency amplitude} $tones {
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $frequency * $n / 2e6 + 0.3)}]
        }
        lappend bits $value
    }
    return $bits
}
set signal [expr {19 * 2e6 / 8192}]

test model-3.7 {supply spur reads the upper sideband when it is the largest} -body {
    set bits [signal_with [list 1000 1e-4 [expr {$signal - 1000}] 3e-4 [expr {$signal + 1000}] 7e-4]]
    set result [supply_spur $bits 2e6 1000 $signal]
    list [close_to -63.10 [dict get $result dbfs] 0.2] [close_to [expr {$signal + 1000}] [dict get $result frequency] 1e-6] \
        [close_to -80.0 [dict get $result levels 1000] 0.2]
} -result {1 1 1}

test model-3.8 {supply spur reads the lower sideband when it is the largest} -body {
    set bits [signal_with [list 1000 1e-4 [expr {$signal - 1000}] 7e-4 [expr {$signal + 1000}] 3e-4]]
    set result [supply_spur $bits 2e6 1000 $signal]
    list [close_to -63.10 [dict get $result dbfs] 0.2] [close_to [expr {$signal - 1000}] [dict get $result frequency] 1e-6]
} -result {1 1}

test model-3.9 {supply spur reads the tone itself when the sidebands are smaller} -body {
    set bits [signal_with [list 1000 7e-4 [expr {$signal - 1000}] 1e-4 [expr {$signal + 1000}] 3e-4]]
    set result [supply_spur $bits 2e6 1000 $signal]
    list [close_to -63.10 [dict get $result dbfs] 0.2] [dict get $result frequency]
} -result {1 1000}

test model-3.10 {supply spur of half-size sidebands reads 6 dB lower} -body {
    set bits [signal_with [list [expr {$signal - 1000}] 3.5e-4 [expr {$signal + 1000}] 3.5e-4]]
    close_to -69.12 [dict get [supply_spur $bits 2e6 1000 $signal] dbfs] 0.2
} -result 1

test model-3.11 {supply spur without the signal frequency fails} -body {
    supply_spur [signal_with {}] 2e6 1000 {}
} -returnCodes error -match glob -result {supply spur needs a positive signal frequency*}

test model-3.12 {supply spur of a short record fails} -body {
    supply_spur [lrange [signal_with {}] 0 99] 2e6 1000 $signal
} -returnCodes error -match glob -result {*power-of-two record*}

test model-3.13 {supply spur on the signal's bins fails} -body {
    supply_spur [signal_with {}] 2e6 200 $signal
} -returnCodes error -match glob -result {*falls within the signal's bins}

puts "model in Icarus"

# Build a copy of the model, patched if asked, and return count bits (1 or 0)
# after settle cycles with the given parameter lines
proc model_bits {patch params settle count} {
    global root
    set folder [file join [tcltest::temporaryDirectory] model_copy]
    file delete -force $folder
    file mkdir [file join $folder model]
    foreach name {jolcif_model.sv model_tb.sv} {
        file copy [file join $root model $name] [file join $folder model $name]
    }
    try {
        if {$patch ne ""} {
            exec patch -s -p1 -d $folder -i [file join $root tests cases $patch]
        }
        set chan [open [file join $folder params.txt] w]
        puts $chan $params
        close $chan
        exec iverilog -g2012 -o [file join $folder sim] \
            [file join $folder model jolcif_model.sv] [file join $folder model model_tb.sv]
        exec vvp -n [file join $folder sim] +cycles=[expr {$settle + $count}] \
            +params=[file join $folder params.txt] +bits=[file join $folder bits.txt]
        set chan [open [file join $folder bits.txt] r]
        set bits [lrange [split [string trim [read $chan]] \n] $settle end]
        close $chan
    } finally {
        file delete -force $folder
    }
    return $bits
}

proc model_mean {patch params settle count} {
    set bits [model_bits $patch $params $settle $count]
    expr {([llength [lsearch -all $bits 1]] - [llength [lsearch -all $bits 0]]) / double($count)}
}

# Largest supply spur of the ideal model with a 20 mV 1 kHz supply tone
proc model_supply_spur {dac_fs_per_v} {
    set bits [model_bits "" "supply_amplitude_v 0.02\nsupply_dac_fs_per_v $dac_fs_per_v" 512 8192]
    supply_spur [lmap bit $bits {expr {2 * $bit - 1}}] 2e6 1000 [expr {19 * 2e6 / 8192}]
}

set dc_params "input_amplitude_fs 0\ninput_dc_fs 0.5"

test model-4.1 {ideal model reads half scale as a mean of 0.5} -body {
    close_to 0.5 [model_mean "" $dc_params 50 400] 0.01
} -result 1

test model-4.2 {ideal model reads a negative quarter scale} -body {
    close_to -0.25 [model_mean "" "input_amplitude_fs 0\ninput_dc_fs -0.25" 50 400] 0.01
} -result 1

test model-4.3 {swapped DAC polarity moves the mean} -body {
    expr {abs([model_mean model_dac_polarity.patch $dc_params 50 400] - 0.5) > 0.1}
} -result 1

test model-4.5 {a DAC level that follows the supply puts sidebands beside the signal} -body {
    set result [model_supply_spur 0.1]
    list [close_to -63.0 [dict get $result dbfs] 0.5] \
        [expr {abs([dict get $result frequency] - 19 * 2e6 / 8192) > 999}]
} -result {1 1}

test model-4.6 {half the DAC share reads 6 dB lower} -body {
    close_to -69.0 [dict get [model_supply_spur 0.05] dbfs] 0.5
} -result 1

test model-4.7 {without a DAC share the supply makes no sideband} -body {
    expr {[dict get [model_supply_spur 0.0] dbfs] < -90.0}
} -result 1

test model-4.4 {unknown parameter stops the model} -body {
    model_mean "" "ota1_gian_db 40" 10 64
} -returnCodes error -match glob -result {*unknown parameter ota1_gian_db*}


puts "noise referral"

proc read_case {name} {
    global here
    set chan [open [file join $here cases $name] r]
    set text [read $chan]
    close $chan
    return $text
}

proc case_elements {name} {
    flat_elements [netlist_subckts [read_case $name]] int1
}

# Cs 50f, Ci 50f less 5f to the other output, gates 20f, wiring as in the case
proc case_values {} {
    dict create x0 50e-15 x1 50e-15 x2 50e-15 x3 50e-15 x4 20e-15 x5 20e-15
}

test model-5.1 {SPICE numbers take their scale suffix} -body {
    list [close_to 2.5e-15 [spice_number 2.5f] 1e-27] [spice_number 1meg] [spice_number 3e-3] [spice_number 4K]
} -result {1 1000000.0 0.003 4000.0}

test model-5.2 {a garbled SPICE number fails} -body {
    spice_number 2.5x
} -returnCodes error -match glob -result {*not a SPICE number*}

test model-5.3 {flat int1 elements fall in the block of their inner nets} -body {
    lmap element [case_elements int1_noise_flat.spice] {
        string cat [lindex $element 0] : [lindex $element 4]
    }
} -result {x0:sc1 x1:sc1 x2:int1 x3:int1 x4:ota x5:ota x6:sc1 x7:cmfb x8:sc1 x9:int1 cw0:int1 cw1:sc1 cw2:int1 cw3:int1 cw4:sc1 cw5:sc1}

test model-5.4 {schematic int1 elements take the block of their subcircuit} -body {
    set elements [case_elements int1_noise_hier.spice]
    list [lmap element $elements {string cat [lindex $element 0] : [lindex $element 4]}] \
        [dict get [int1_network $elements] plates]
} -result {{xsc.xcsp0:sc1 xsc.xcsn0:sc1 xsc.xcip0:sc1 xsc.xcin0:sc1 xsc.xmnsump:sc1 xota.xminp:ota xota.xminn:ota} {tpp xsc.tpp bpp xsc.bpp tpn xsc.tpn bpn xsc.bpn}}

test model-5.5 {capacitances of the positive half with wiring to both halves} -body {
    set network [int1_network [case_elements int1_noise_flat.spice]]
    set result [int1_capacitance $network [case_values]]
    list [close_to 50e-15 [dict get $result sampling] 1e-20] \
        [close_to 45e-15 [dict get $result integrating] 1e-20] \
        [close_to 160e-15 [dict get $result summing] 1e-20] \
        [close_to [expr {45.0 / 160.0}] [dict get $result beta] 1e-9] \
        [close_to 70e-15 [dict get $result top] 1e-20]
} -result {1 1 1 1 1}

test model-5.6 {a wiring capacitor to the other output raises Ci by nothing and beta less} -body {
    set network [int1_network [case_elements int1_noise_flat.spice]]
    set branches [lmap branch [dict get $network branches] {
        if {[lrange $branch 1 2] eq {sp outn}} {lset branch 2 outp}
        set branch
    }]
    dict set network branches $branches
    set result [int1_capacitance $network [case_values]]
    list [close_to 55e-15 [dict get $result integrating] 1e-20] \
        [close_to [expr {55.0 / 160.0}] [dict get $result beta] 1e-9]
} -result {1 1}

test model-5.7 {a missing MIM value fails} -body {
    set network [int1_network [case_elements int1_noise_flat.spice]]
    int1_capacitance $network [dict remove [case_values] x2]
} -returnCodes error -match glob -result {*no capacitance for x2*}

test model-5.8 {an int1 without Cs plates fails} -body {
    int1_network [lmap element [case_elements int1_noise_flat.spice] {
        lset element 1 [lmap net [lindex $element 1] {string map {xsc_ other_} $net}]
    }]
} -returnCodes error -match glob -result {*no net for the plate*}

set contribution_lines {onoise_total = 5.0000e-04
onoise_total.m.xint1.x4.msky130_fd_pr__nfet_01v8 = 4.0000e-04
onoise_total.m.xint1.x4.msky130_fd_pr__nfet_01v8.id = 3.9000e-04
onoise_total.m.xint1.x4.msky130_fd_pr__nfet_01v8.1overf = 0.8888e-04
onoise_total_r.xint1.x8.x0.rbody = 2.0000e-04
onoise_total_r.xint1.x8.x0.rbody_thermal = 2.0000e-04
onoise_total_rclk = 1.0000e-04
onoise_total_rclk_thermal = 1.0000e-04
onoise_total.m.xint1.x6.msky130_fd_pr__nfet_01v8_lvt = 2.0000e-04}

test model-5.9 {noise contributions keep device totals and drop their generators} -body {
    set result [noise_contributions $contribution_lines]
    list [dict get $result total] [lsort [dict keys [dict get $result devices]]]
} -result {5.0000e-04 {m.xint1.x4.msky130_fd_pr__nfet_01v8 m.xint1.x6.msky130_fd_pr__nfet_01v8_lvt r.xint1.x8.x0.rbody rclk}}

test model-5.10 {noise contributions that miss a device fail} -body {
    noise_contributions [regsub -all -line {^onoise_total_r\.xint1\.x8\.x0\.rbody.*$} $contribution_lines {}]
} -returnCodes error -match glob -result {*not the total*}

test model-5.11 {a garbled noise line fails} -body {
    noise_contributions [string map {"rclk = 1.0000e-04" "rclk =Note: gmin"} $contribution_lines]
} -returnCodes error -match glob -result {*unreadable noise line*}

test model-5.12 {noise lines without a total fail} -body {
    noise_contributions [regsub -line {^onoise_total = .*$} $contribution_lines {}]
} -returnCodes error -match glob -result {*no onoise_total*}

test model-5.13 {noise powers add up by block} -body {
    set devices [dict get [noise_contributions $contribution_lines] devices]
    set blocks [noise_blocks $devices [case_elements int1_noise_flat.spice] xint1]
    lmap block {sc1 ota outside cmfb} {format %.3g [expr {sqrt([dict get $blocks $block])}]}
} -result {0.000283 0.0004 0.0001 0}

test model-5.14 {a noise device that int1 lacks fails} -body {
    noise_blocks {m.xint1.x99.msky130_fd_pr__nfet_01v8 1e-4} [case_elements int1_noise_flat.spice] xint1
} -returnCodes error -match glob -result {*not an element of xint1*}

test model-5.15 {series and loop sources refer through their own ratios} -body {
    set capacitance {a1 0.3 beta 0.5 top 200e-15 sampling 150e-15}
    set result [refer_noise {sc1 9e-8 ota 16e-8 outside 0.0} sc1 4e-4 $capacitance 0.9]
    list [close_to [expr {3e-4 / 0.3}] [dict get $result series_input_v] 1e-12] \
        [close_to [expr {4e-4 * 0.5 * 200.0 / 150.0}] [dict get $result loop_input_v] 1e-12] \
        [close_to [expr {sqrt(1e-3 ** 2 + (4e-4 / 1.5) ** 2 + 4e-4 ** 2) / 0.9}] [dict get $result noise_fs_rms] 1e-12]
} -result {1 1 1}

test model-5.16 {noise referral without the series block fails} -body {
    refer_noise {ota 16e-8} sc1 4e-4 {a1 0.3 beta 0.5 top 200e-15 sampling 150e-15} 0.9
} -returnCodes error -match glob -result {*no noise of the block sc1*}

test model-5.17 {noise referral with a zero beta fails} -body {
    refer_noise {sc1 9e-8} sc1 4e-4 {a1 0.3 beta 0.0 top 200e-15 sampling 150e-15} 0.9
} -returnCodes error -match glob -result {*positive beta*}

test model-5.18 {printed capacitances and gate capacitances by element} -body {
    set text "@c.xint1.x17.c1\[capacitance\] = 5.3e-14\n@m.xint1.x6.msky130_fd_pr__nfet_01v8\[cgg\] = 2.25e-14\nother"
    list [instance_values $text xint1 capacitance] [instance_values $text xint1 cgg]
} -result {{x17 5.3e-14} {x6 2.25e-14}}

test model-5.19 {a garbled printed capacitance fails} -body {
    instance_values "@c.xint1.x17.c1\[capacitance\] = nan" xint1 capacitance
} -returnCodes error -match glob -result {*unreadable value*}

test model-5.20 {charge noise of independent plates adds Ctop / Cs times the top} -body {
    close_to [expr {hypot(1.4 * 100e-6, 50e-6)}] [charge_noise 100e-6 50e-6 [expr {hypot(100e-6, 50e-6)}] 1.4] 1e-12
} -result 1

test model-5.21 {charge noise keeps the correlation of the plates} -body {
    # vb = 0.5 vt + an independent 30 uV, so the charge is 0.9 vt less that part
    set bottom [expr {hypot(50e-6, 30e-6)}]
    set across [expr {hypot(50e-6, 30e-6)}]
    list [close_to [expr {hypot(0.9 * 100e-6, 30e-6)}] [charge_noise 100e-6 $bottom $across 1.4] 1e-12] \
        [close_to [expr {hypot(0.5 * 100e-6, 30e-6)}] [charge_noise 100e-6 $bottom $across 1.0] 1e-12]
} -result {1 1}

test model-5.22 {charge noise with the plates swapped reads otherwise} -body {
    set one [charge_noise 100e-6 50e-6 [expr {hypot(100e-6, 50e-6)}] 1.4]
    set two [charge_noise 50e-6 100e-6 [expr {hypot(100e-6, 50e-6)}] 1.4]
    expr {$two < 0.85 * $one}
} -result 1

test model-5.23 {charge noise without the noise across Cs fails} -body {
    charge_noise 100e-6 50e-6 {} 1.4
} -returnCodes error -match glob -result {*rms noise across*}

test model-5.24 {charge noise that no correlation can give fails} -body {
    charge_noise 100e-6 50e-6 200e-6 1.4
} -returnCodes error -match glob -result {*does not fit*}

test model-5.25 {charge noise with Ctop below Cs fails} -body {
    charge_noise 100e-6 50e-6 120e-6 0.7
} -returnCodes error -match glob -result {*Ctop / Cs of at least 1*}

puts "injected gain"

# Samples of I1 a cycle apart, quiet and with a sequence that adds gain
# times each value, on top of steps of a loop
proc injected_runs {gain sequence} {
    set quiet {0.1}
    foreach step {0.27 -0.27 -0.27 0.27 0.27} {
        lappend quiet [expr {[lindex $quiet end] + $step}]
    }
    set with [lindex $quiet 0]
    foreach before [lrange $quiet 0 end-1] after [lrange $quiet 1 end] value $sequence {
        lappend with [expr {[lindex $with end] + ($after - $before) + $gain * $value}]
    }
    list [lrange $with 0 end-1] [lrange $quiet 0 end-1] [lrange $with 1 end] [lrange $quiet 1 end]
}
set injected {1e-3 -2e-3 0.5e-3 1.5e-3 -1e-3}

test model-6.1 {an injected sequence's gain keeps its size and sign} -body {
    set result [injected_gain {*}[injected_runs -0.316 $injected] $injected]
    list [close_to -0.316 [dict get $result gain] 1e-9] [close_to 0.0 [dict get $result residual_v_rms] 1e-12]
} -result {1 1}

test model-6.2 {an injected gain with a missing sample fails} -body {
    lassign [injected_runs 0.5 $injected] a b c d
    injected_gain $a $b [lrange $c 0 end-1] $d $injected
} -returnCodes error -match glob -result {*5 samples in after_with, not 4*}

test model-6.3 {an injected gain with a garbled sample fails} -body {
    lassign [injected_runs 0.5 $injected] a b c d
    injected_gain $a [lreplace $b 2 2 nan] $c $d $injected
} -returnCodes error -match glob -result {*not a number*}

test model-6.4 {an injected gain without a sequence fails} -body {
    injected_gain {*}[injected_runs 0.5 $injected] {0 0 0 0 0}
} -returnCodes error -match glob -result {*singular*}

cleanupTests
