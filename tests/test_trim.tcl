#!/usr/bin/env tclsh
# Trim search tests

package require tcltest 2.5
namespace import tcltest::test

tcltest::configure -verbose {pass error}
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl trim.tcl]

# Load a transcript from the cases folder
proc case {name} {
    set channel [open [file join $::here cases $name.txt]]
    set text [read $channel]
    close $channel
    return $text
}

# Run a script and return its error code
proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [dict get $options -errorcode]
    }
    return "no error"
}

# Model a part with a linear trim step
namespace eval part {
    variable calls 0
}

proc part::linear {offset step code} {
    variable calls
    incr calls
    return [expr {$offset + $step * $code}]
}

proc part::reversed {offset step code} {
    variable calls
    incr calls
    return [expr {$offset - $step * $code}]
}

proc part::garbage {code} {
    return "vdiff?"
}

proc near {value expected} {
    return [expr {abs($value - $expected) < 1e-9}]
}

# Reading parser
test reading-known {the code 7 reading converts to millivolts} -body {
    near [trim::parse_reading [case reading_known] 7] -1.25
} -result 1

test reading-other-codes {neighbouring codes are not confused} -body {
    set text [case reading_known]
    list [near [trim::parse_reading $text -7] 1.25] \
        [near [trim::parse_reading $text 17] -2.5] \
        [near [trim::parse_reading $text 3] 0.42]
} -result {1 1 1}

test reading-missing {no line for the code is an error} -body {
    failure {trim::parse_reading [case reading_missing] 7}
} -result {TRIM MISSING}

test reading-duplicate {two lines for the code are an error} -body {
    failure {trim::parse_reading [case reading_duplicate] 7}
} -result {TRIM DUPLICATE}

test reading-no-value {an empty value is an error} -body {
    failure {trim::parse_reading [case reading_no_value] 7}
} -result {TRIM GARBLED}

test reading-not-numeric {a value ngspice could not compute is an error} -body {
    failure {trim::parse_reading [case reading_not_numeric] 7}
} -result {TRIM GARBLED}

test reading-extra-junk {trailing text on a meter line is an error} -body {
    failure {trim::parse_reading [case reading_extra_junk] 7}
} -result {TRIM GARBLED}

test reading-bad-code {a garbled line for another code is still an error} -body {
    failure {trim::parse_reading [case reading_bad_code] 7}
} -result {TRIM GARBLED}

test reading-code-not-integer {the requested code must be an integer} -body {
    failure {trim::parse_reading [case reading_known] 7.0}
} -result {TRIM CODE}

# Best code
test best-forward {the smallest reading wins} -body {
    trim::best {{3 0.8} {-2 -0.3} {5 1.2}}
} -result {-2 -0.3}

test best-backward {the order of the pairs does not matter} -body {
    trim::best {{5 1.2} {-2 -0.3} {3 0.8}}
} -result {-2 -0.3}

test best-tie {a tie goes to the smaller code magnitude} -body {
    list [trim::best {{4 0.5} {-2 -0.5}}] [trim::best {{-2 -0.5} {4 0.5}}]
} -result {{-2 -0.5} {-2 -0.5}}

test best-empty {no pairs is an error} -body {
    failure {trim::best {}}
} -result {TRIM EMPTY}

# Search on fake parts
test search-positive-offset {a positive offset takes a negative code} -body {
    set result [trim::search {part::linear 5.0 0.65}]
    list [dict get $result code] [dict get $result within] \
        [near [dict get $result residual_mv] -0.2] [near [dict get $result offset_mv] 5.0]
} -result {-8 1 1 1}

test search-negative-offset {a negative offset takes a positive code} -body {
    set result [trim::search {part::linear -7.0 0.65}]
    list [expr {[dict get $result code] > 0}] [dict get $result within]
} -result {1 1}

test search-zero-offset {a part without offset keeps code 0} -body {
    set result [trim::search {part::linear 0.0 0.65}]
    list [dict get $result code] [dict get $result within]
} -result {0 1}

test search-out-of-range {an offset beyond the range ends outside the window} -body {
    set result [trim::search {part::linear 25.0 0.65}]
    list [dict get $result code] [dict get $result within]
} -result {-31 0}

test search-reversed {a reversed part stops the search} -body {
    failure {trim::search {part::reversed 5.0 0.65}}
} -result {TRIM POLARITY}

test search-bad-reading {a reading that is not a number stops the search} -body {
    failure {trim::search part::garbage}
} -result {TRIM READING}

test search-sweep {every offset in range is trimmed in seven readings or fewer} -body {
    set faults {}
    foreach step {0.6 0.65 0.75} {
        for {set tenths -180} {$tenths <= 180} {incr tenths 7} {
            set offset [expr {$tenths / 10.0}]
            set part::calls 0
            set result [trim::search [list part::linear $offset $step]]
            set count [dict get $result readings]
            if {$count > 7 || $count != $part::calls
                    || abs([dict get $result residual_mv]) > $step / 2 + 1e-9
                    || ![dict get $result within]} {
                lappend faults [list $step $offset $result]
            }
        }
    }
    set faults
} -result {}

# Report and set the exit status
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
