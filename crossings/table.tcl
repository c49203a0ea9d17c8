# Corner crossing table

if {$argc != 2} {
    puts stderr "usage: tclsh crossings/table.tcl VALUES_CSV TABLE_RST"
    exit 2
}
lassign $argv source target

# Read the figures by row and corner
set file [open $source]
set lines [lrange [split [string trim [read $file]] \n] 1 end]
close $file
set rows {}
set corners {}
foreach line $lines {
    lassign [split $line ,] row corner value unit netlist
    if {$corner ni $corners} {
        lappend corners $corner
    }
    dict set rows $row unit $unit
    dict set rows $row $corner $value
}
if {![dict size $rows]} {
    puts stderr "no figures in $source"
    exit 1
}

# Lay them out with one column per corner
set header [concat Row Unit $corners]
set body {}
dict for {row values} $rows {
    set cells [list $row [dict get $values unit]]
    foreach corner $corners {
        lappend cells [expr {[dict exists $values $corner] ? [dict get $values $corner] : "-"}]
    }
    lappend body $cells
}
set widths [lmap title $header {string length $title}]
foreach cells $body {
    set widths [lmap width $widths cell $cells {expr {max($width, [string length $cell])}}]
}
set rule [join [lmap width $widths {string repeat = $width}] "  "]
set text [list $rule [string trimright [join [lmap width $widths cell $header {format %-${width}s $cell}] "  "]] $rule]
foreach cells $body {
    lappend text [string trimright [join [lmap width $widths cell $cells {format %-${width}s $cell}] "  "]]
}
lappend text $rule

# Print and keep it
puts [join $text \n]
set file [open $target w]
puts $file [join $text \n]
close $file
puts "table written to $target"
