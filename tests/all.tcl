# Measurement test runner

package require tcltest 2.5

tcltest::configure -testdir [file dirname [file normalize [info script]]] \
    -verbose {body pass error} {*}$argv

# Copy the totals before cleanupTests prints and clears them
trace add execution tcltest::cleanupTests enter [list apply {args {
    array set ::totals [array get tcltest::numTests]
}}]

set file_failed [tcltest::runAllTests]
puts "$totals(Passed) passed, $totals(Failed) failed"
exit [expr {$file_failed || $totals(Failed) > 0}]
