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

# Cell, pin and load from the command line
proc setup {arguments} {
    bench::configure $arguments
    list $bench::cell $bench::pin $bench::load
}

# Write a deck from the project's root and return its lines
proc deck {arguments} {
    bench::configure $arguments
    set path [file join [tcltest::temporaryDirectory] deck.sp]
    set folder [pwd]
    cd [file join $::here ..]
    try {
        bench::write_deck $path header.spice cells.spice
    } finally {
        cd $folder
    }
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    file delete $path
    return $lines
}

test arguments-default {no arguments give refbuf_amp on vref with 2 pF} -body {
    setup {}
} -result {refbuf_amp vref 2p}

test arguments-ramp {all three arguments are taken} -body {
    setup {rampbuf_amp vramp 10p}
} -cleanup {setup {}} -result {rampbuf_amp vramp 10p}

test arguments-partial {missing arguments keep refbuf's} -body {
    setup {rampbuf_amp vramp}
} -cleanup {setup {}} -result {rampbuf_amp vramp 2p}

test arguments-reset {an earlier run leaves no argument behind} -body {
    setup {rampbuf_amp vramp 10p}
    setup {}
} -result {refbuf_amp vref 2p}

test arguments-too-many {a fourth argument fails} -body {
    setup {rampbuf_amp vramp 10p 1.8}
} -cleanup {setup {}} -returnCodes error -match glob -result {expected at most*}

test arguments-load {a load that is not a capacitance fails} -body {
    setup {rampbuf_amp vramp 10pF}
} -cleanup {setup {}} -returnCodes error -result {load "10pF" is not a capacitance such as 10p}

test arguments-name {a cell name that is no SPICE name fails} -body {
    setup {rampbuf-amp vramp 10p}
} -cleanup {setup {}} -returnCodes error -match glob -result {cell "rampbuf-amp"*}

test deck-default {the default deck holds refbuf_amp, vref and 2 pF} -body {
    set lines [deck {}]
    list [lindex $lines 0] [lsearch -inline -glob $lines Rref*] [lsearch -inline -glob $lines Xdut*] \
        [lsearch -inline -glob $lines Cload*]
} -result [list "* refbuf_amp trim search" "Rref vrefsrc vref 5k" \
    "Xdut vdd 0 ibias vref vout vout pd trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 refbuf_amp" \
    "Cload vout 0 2p"]

test deck-ramp {the ramp deck holds rampbuf_amp, vramp and 10 pF} -body {
    set lines [deck {rampbuf_amp vramp 10p}]
    list [lsearch -inline -glob $lines *rampbuf_amp.spice*] [lsearch -inline -glob $lines Rref*] \
        [lsearch -inline -glob $lines Xdut*] [lsearch -inline -glob $lines Cload*]
} -cleanup {setup {}} -result [list ".include \"[file normalize [file join $here .. spice rampbuf_amp.spice]]\"" \
    "Rref vrefsrc vramp 5k" \
    "Xdut vdd 0 ibias vramp vout vout pd trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 rampbuf_amp" \
    "Cload vout 0 10p"]

test deck-wrong-pin {a pin that the cell does not have in that place fails} -body {
    deck {rampbuf_amp vref 10p}
} -cleanup {setup {}} -returnCodes error -match glob -result {rampbuf_amp has pins*}

test deck-no-schematic {a cell with no schematic fails} -body {
    deck {nobuf_amp vref 2p}
} -cleanup {setup {}} -returnCodes error -match glob -result {no schematic*}

# Report and set the exit status
set failed [expr {$tcltest::numTests(Failed) > 0}]
tcltest::cleanupTests
exit $failed
