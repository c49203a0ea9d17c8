package ifneeded jolcif::meas 1.0 [list apply {{dir} {
    source [file join $dir raw.tcl]
    source [file join $dir meas.tcl]
    source [file join $dir edges.tcl]
    source [file join $dir model.tcl]
    source [file join $dir noise.tcl]
    source [file join $dir steps.tcl]
    package provide jolcif::meas 1.0
}} $dir]
