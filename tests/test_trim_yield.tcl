#!/usr/bin/env tclsh
# Trim yield tests

package require tcltest 2.5
namespace import tcltest::test

tcltest::configure -verbose {pass error}
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl trim_yield.tcl]
set cases [file join $here cases yield]

# Return a script's error message, or a marker when it passes
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

test offsets-known "the offsets of ten runs are read in order of their files" -body {
    lsort -real [yield::offsets [file join $cases offsets]]
} -result {1.0 2.0 3.0 4.0 5.0 6.0 7.0 8.0 9.0 10.0}

test offsets-garbled "a garbled offset fails" -body {
    string match "no single offset_mv*" [failure {yield::offsets [file join $cases garbled]}]
} -result 1

test offsets-missing "a folder without runs fails" -body {
    string match "only 0 offset runs*" [failure {yield::offsets [file join $cases nothing]}]
} -result 1

test statistics-known "mean and sample sigma of 1 to 10" -body {
    lassign [yield::statistics {1 2 3 4 5 6 7 8 9 10}] mean sigma
    format "%.4f %.4f" $mean $sigma
} -result {5.5000 3.0277}

test statistics-order "the order of the values does not matter" -body {
    expr {[yield::statistics {10 1 7 3}] eq [yield::statistics {1 3 7 10}]}
} -result 1

test parameters-known "parameters are read by name" -body {
    lassign [yield::parameters [file join $cases params_good]] path parameters
    list [dict get $parameters RZ] [dict get $parameters VOS] [dict size $parameters]
} -result {1800 -1.5e-4 10}

test parameters-garbled "a value with a unit fails" -body {
    string match "garbled parameter line*" [failure {yield::parameters [file join $cases params_garbled]}]
} -result 1

test parameters-missing "a missing trim parameter fails" -body {
    string match "model parameter TRIM_LOWER is missing*" \
        [failure {yield::parameters [file join $cases params_missing]}]
} -result 1

test draws-repeat "a seed always draws the same offsets" -body {
    expr {[yield::draws 5 0.0 1.0 3] eq [yield::draws 5 0.0 1.0 3]}
} -result 1

test draws-seeds "another seed draws other offsets" -body {
    expr {[yield::draws 5 0.0 1.0 3] ne [yield::draws 5 0.0 1.0 4]}
} -result 1

test draws-scale "mean and sigma shift and scale the draws" -body {
    set unit [yield::draws 3 0.0 1.0 7]
    set scaled [yield::draws 3 2.0 3.0 7]
    set error 0.0
    foreach a $unit b $scaled {
        set error [expr {max($error, abs($b - (2.0 + 3.0 * $a)))}]
    }
    expr {$error < 1e-12}
} -result 1

test draws-spread "200 draws have a mean near 0, a sigma near 1 and both signs" -body {
    set draws [yield::draws 200 0.0 1.0 1]
    lassign [yield::statistics $draws] mean sigma
    set negative [llength [lsearch -all -exact [lmap value $draws {expr {$value < 0}}] 1]]
    expr {abs($mean) < 0.2 && $sigma > 0.85 && $sigma < 1.15 && $negative > 70 && $negative < 130}
} -result 1

test summary-known "parts within, the failing ones, the worst residual and the largest code" -body {
    set rows {
        {1 0.5 -1 0.200 1 ""}
        {2 -9.0 13 -0.450 1 ""}
        {3 16.0 -31 1.200 0 ""}
        {4 2.0 - - 0 "no meter reading for code 0"}
        {5 -3.0 4 0.300 1 ""}
    }
    lassign [yield::summary $rows] passed failing worst largest
    list $passed [lmap row $failing {lindex $row 0}] $worst $largest
} -result {3 {3 4} 0.45 31}

test summary-order "the worst residual and the largest code do not depend on the order" -body {
    set rows {{1 0.5 -7 -0.400 1 ""} {2 -9.0 12 0.100 1 ""}}
    expr {[yield::summary $rows] eq [yield::summary [lreverse $rows]]}
} -result 1

# Report and set the exit status
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
