# Flow report reader tests

package require tcltest 2.5
tcltest::configure {*}$argv
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] flow report.tcl]
namespace import flow::*

proc case {name} {
    set channel [open [file join $::here cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

set route [case flow_route.log]
set timing [case flow_timing.rpt]

puts "route and antenna counts"

test flow-1.1 {last detailed-route count, not the first} -body {
    route_violations $route
} -result 0

test flow-1.2 {a later nonzero count wins} -body {
    route_violations "$route\n\[INFO DRT-0199\]   Number of violations = 3.\n"
} -result 3

test flow-1.3 {last antenna check, nets plus pins} -body {
    antenna_violations $route
} -result 3

test flow-1.4 {a log without a route count fails} -body {
    route_violations [regsub -all -line {^.*Number of violations.*$} $route ""]
} -returnCodes error -match glob -result {no detailed-route violation count*}

test flow-1.5 {a log without the pin count fails} -body {
    antenna_violations [regsub -all -line {^.*pin violations.*$} $route ""]
} -returnCodes error -match glob -result {no antenna pin count*}

test flow-1.6 {a cut-off count line fails} -body {
    route_violations "\[INFO DRT-0199\]   Number of violations = "
} -returnCodes error -match glob -result {no detailed-route*}

puts "corner slacks"

test flow-2.1 {slacks read by corner and check} -body {
    set slacks [corner_slacks $timing]
    list [dict get $slacks slow setup] [dict get $slacks slow hold] \
        [dict get $slacks fast setup] [dict get $slacks fast hold]
} -result {194.5687 0.3733 198.3433 -0.0887}

test flow-2.2 {worst of setup and hold, hold the smaller} -body {
    set slacks [corner_slacks $timing]
    list [worst_slack $slacks slow] [worst_slack $slacks fast]
} -result {0.3733 -0.0887}

test flow-2.3 {worst of setup and hold, setup the smaller} -body {
    set slacks [corner_slacks "slack slow setup 0.25\nslack slow hold 4.5
slack fast setup -1.5\nslack fast hold 2e-3\n"]
    list [worst_slack $slacks slow] [worst_slack $slacks fast]
} -result {0.25 -1.5}

test flow-2.4 {a missing corner fails} -body {
    corner_slacks [regsub -all -line {^slack fast hold.*$} $timing ""]
} -returnCodes error -result {no hold slack at the fast corner}

test flow-2.5 {a garbled value fails} -body {
    corner_slacks [string map {0.3733 0.37x3} $timing]
} -returnCodes error -result {unparsed timing line: slack slow hold 0.37x3}

test flow-2.6 {an unknown line fails} -body {
    corner_slacks "$timing\nslack typ setup 3.0\n"
} -returnCodes error -result {unparsed timing line: slack typ setup 3.0}

test flow-2.7 {a repeated check fails} -body {
    corner_slacks "$timing\nslack slow setup 3.0\n"
} -returnCodes error -result {two setup slacks at the slow corner}

test flow-2.8 {an untimed check fails} -body {
    corner_slacks [string map {194.5687 1e+30} $timing]
} -returnCodes error -result {no setup path timed at the slow corner}

test flow-2.9 {an empty report fails} -body {
    corner_slacks ""
} -returnCodes error -result {no setup slack at the slow corner}

cleanupTests
