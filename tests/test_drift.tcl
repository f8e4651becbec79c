#!/usr/bin/env tclsh
# Drift bench tests

package require tcltest 2.5
namespace import tcltest::test

tcltest::configure -verbose {pass error}
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches drift.tcl]

# Pick one figure out of the printed lines
proc figure {lines name} {
    foreach line $lines {
        if {[regexp "^$name = (\\S+)$" $line -> value]} {
            return $value
        }
    }
    return missing
}

# Known readings
test figures-known {drift is the reading minus the trimmed offset, signed} -body {
    set lines [drift::figures 0.2 {-20 0.5 85 -0.1}]
    list [figure $lines drift_cold_mv] [figure $lines drift_hot_mv] [figure $lines offset_hot_mv]
} -result {0.3000 -0.3000 -0.1000}

test figures-worst-cold {the worst drift is the larger magnitude, cold side larger} -body {
    figure [drift::figures 0.0 {-20 -0.8 85 0.3}] drift_mv
} -result 0.8000

test figures-worst-hot {the worst drift is the larger magnitude, hot side larger} -body {
    figure [drift::figures 0.0 {-20 0.3 85 -0.8}] drift_mv
} -result 0.8000

test figures-trimmed-sign {a negative trimmed offset is subtracted with its sign} -body {
    figure [drift::figures -0.4 {-20 0.2 85 -0.4}] drift_mv
} -result 0.6000

test figures-order {the readings may come in either order} -body {
    figure [drift::figures 0.1 {85 0.6 -20 0.0}] drift_mv
} -result 0.5000

# Missing and garbled readings
test figures-missing {a missing temperature fails} -body {
    drift::figures 0.0 {-20 0.1}
} -returnCodes error -result {no reading at 85 C}

test figures-garbled {a reading that is not a number fails} -body {
    drift::figures 0.0 {-20 0.1 85 vdiff?}
} -returnCodes error -match glob -result {reading "vdiff?" at 85 C*}

test figures-garbled-trim {a trimmed offset that is not a number fails} -body {
    drift::figures {} {-20 0.1 85 0.2}
} -returnCodes error -match glob -result {trimmed offset*}

# Repeat check
test repeat-held {a repeat within 5 uV passes} -body {
    drift::check_repeat 3 0.120 0.123
} -result {}

test repeat-moved {a repeat that moved fails} -body {
    drift::check_repeat 3 0.120 0.240
} -returnCodes error -match glob -result {code 3 reads 0.2400 mV*}

# Report and set the exit status
set failed [expr {$tcltest::numTests(Failed) > 0}]
tcltest::cleanupTests
exit $failed
