#!/usr/bin/env tclsh
# Model bench tests

package require tcltest 2.5
namespace import tcltest::test

tcltest::configure -verbose {pass error}
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches model.tcl]
set cases [file join $here cases model_bench]

# Return a script's error message, or a marker when it passes
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Read a parameter set written as NAME = VALUE lines
proc parameters {name} {
    set file [open [file join $::cases $name]]
    set text [read $file]
    close $file
    set result {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^([A-Z][A-Z0-9_]*) = (\S+)$} $line -> key value]} {
            error "bad line in $name: $line"
        }
        dict set result $key $value
    }
    return $result
}

# Complex numbers as {re im}, kept apart from the bench's own helpers
proc complex_add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc complex_times {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc complex_over {a b} {
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    complex_times $a [list [expr {$br / $norm}] [expr {-$bi / $norm}]]
}

proc complex_scale {a factor} {
    list [expr {[lindex $a 0] * $factor}] [expr {[lindex $a 1] * $factor}]
}

# Give the first stage's transadmittance per unit GM1, doublet times pole, at one frequency
proc first_stage {frequency mirror pole} {
    set doublet [complex_over [list 1.0 [expr {$frequency / (2 * $mirror)}]] \
        [list 1.0 [expr {$frequency / $mirror}]]]
    complex_over $doublet [list 1.0 [expr {$frequency / $pole}]]
}

# Write the readings that the transistor runs would give for a parameter set, from the
# model's own equations
proc readings {params} {
    dict with params {}
    set vref 0.9

    # held two-port and pair at both frequencies, as ngspice's i(V), which is minus the
    # injected current
    set held {}
    foreach band {low high} frequency [list $bench::low_hz $bench::high_hz] {
        set omega [expr {2 * acos(-1) * $frequency}]
        set capacitor [list 0.0 [expr {$omega * $CC}]]
        set miller [complex_over $capacitor [complex_add {1.0 0.0} [complex_scale $capacitor $RZ]]]
        set y11 [complex_add [list $GO1 [expr {$omega * $C1}]] $miller]
        set y12 [complex_scale $miller -1.0]
        set y21 [complex_add [list $GM6 0.0] $y12]
        set y22 [complex_add [list $GO2 [expr {$omega * $C2}]] $miller]
        set pair [complex_scale [first_stage $frequency $FM $FP] $GM1]
        foreach {name value} [list pair_out1 $pair \
                first_out1 [complex_scale $y11 -1.0] first_vout [complex_scale $y21 -1.0] \
                second_out1 [complex_scale $y12 -1.0] second_vout [complex_scale $y22 -1.0]] {
            dict set held ${band}_${name}_re [format %.15g [lindex $value 0]]
            dict set held ${band}_${name}_im [format %.15g [lindex $value 1]]
        }
    }

    # DC holds, steered tail, sink and swing, with unequal rise and fall
    dict set held hold_first_out1 3e-15
    dict set held hold_second_vout -2e-15
    dict set held rise_out1 [format %.15g [expr {-$ITAIL * 1.012}]]
    dict set held fall_out1 [format %.15g [expr {$ITAIL * 0.988}]]
    dict set held sink_vout [format %.15g [expr {-$ISINK}]]
    dict set held high_vout $VOUT_MAX
    dict set held low_vout $VOUT_MIN

    # closed-loop offsets, the trim shift scaled by A / (1 + A)
    set gain [expr {$GM1 / $GO1 * $GM6 / $GO2}]
    set closed [expr {$gain / (1 + $gain)}]
    set points {}
    foreach code $bench::codes {
        set units 0.0
        for {set bit 0} {$bit <= 4} {incr bit} {
            if {(abs($code) >> $bit) & 1} {
                set units [expr {$units + [set WEIGHT$bit]}]
            }
        }
        set shift [expr {$code < 0 ? -$TRIM_LOWER * $units : $TRIM_RAISE * $units}]
        set offset [expr {$VOS + $closed * $shift}]
        dict set points $code offset [format %.15g $offset]
        dict set points $code vout [format %.15g [expr {$code == 0 ? $VOQ : $vref + $offset}]]
        dict set points $code out1 [expr {$code == 0 ? $V1Q : $V1Q + 1e-4 * $code}]
    }
    return [list $points $held $VDD]
}

# List the parameters that differ from the expected set by more than one part in a million
proc mismatches {derived expected} {
    set wrong {}
    foreach name [dict keys $expected] {
        if {![dict exists $derived $name]} {
            lappend wrong "$name missing"
            continue
        }
        set want [dict get $expected $name]
        set got [dict get $derived $name]
        if {abs($got - $want) > 1e-6 * abs($want)} {
            lappend wrong "$name $got, not $want"
        }
    }
    return $wrong
}

# Derive from readings with one entry replaced or removed
proc derive_changed {params which key {value {}}} {
    lassign [readings $params] points held vdd
    if {$which eq "held"} {
        if {$value eq {}} {
            dict unset held $key
        } else {
            dict set held $key $value
        }
    } else {
        if {$value eq {}} {
            dict unset points {*}$key
        } else {
            dict set points {*}$key $value
        }
    }
    bench::derive $points $held $vdd
}

set known [parameters known_params.txt]
set changed [parameters changed_params.txt]

# Parameter derivation
test derive-known "readings from the known set give that set back" -body {
    mismatches [bench::derive {*}[readings $known]] $known
} -result {}

test derive-changed "RZ halved, C2, GO1 and ITAIL doubled and VOS positive are all followed" -body {
    mismatches [bench::derive {*}[readings $changed]] $changed
} -result {}

test derive-strict "the comparison sees RZ halved and VOS negated" -body {
    set wrong $known
    dict set wrong RZ [expr {[dict get $known RZ] / 2}]
    dict set wrong VOS [expr {-[dict get $known VOS]}]
    llength [mismatches [bench::derive {*}[readings $known]] $wrong]
} -result 2

test derive-written "every parameter that the model runs take is derived" -body {
    set derived [bench::derive {*}[readings $known]]
    set missing {}
    foreach name $bench::names {
        if {![dict exists $derived $name]} {
            lappend missing $name
        }
    }
    set missing
} -result {}

test derive-missing-held "a missing held reading fails" -body {
    failure {derive_changed $known held high_pair_out1_im}
} -result {no reading of high_pair_out1_im}

test derive-missing-point "a missing operating point fails" -body {
    failure {derive_changed $known points -16}
} -result {no offset in the operating point at code -16}

test derive-garbled-held "a reading with a unit fails" -body {
    failure {derive_changed $known held low_first_out1_re 7.5e-6A}
} -result {reading low_first_out1_re is not a finite number: 7.5e-6A}

test derive-garbled-point "a non-numeric offset fails" -body {
    failure {derive_changed $known points {8 offset} nan}
} -result {offset at code 8 is not a finite number: nan}

test derive-off-point "a hold that carries current fails" -body {
    string match "hold_second_vout carries*" \
        [failure {derive_changed $known held hold_second_vout 2e-7}]
} -result 1

# Doublet and pole
test fit-twin "a reading from a high mirror frequency gives its low twin, with the same transadmittance" -body {
    set reading [first_stage 20e6 9.0e8 1.16e8]
    lassign [bench::fit_pair $reading 20e6] mirror pole
    set again [first_stage 20e6 $mirror $pole]
    list [expr {$mirror < 2e8}] \
        [expr {abs([lindex $again 0] - [lindex $reading 0]) < 1e-12
            && abs([lindex $again 1] - [lindex $reading 1]) < 1e-12}]
} -result {1 1}

test fit-above-dc "a transadmittance above its DC value fails" -body {
    string match "no doublet and pole*" [failure {bench::fit_pair {1.01 -0.01} 20e6}]
} -result 1

test fit-leading "a leading transadmittance fails" -body {
    string match "no mirror doublet with a lagging pole*" [failure {bench::fit_pair {0.98 0.05} 20e6}]
} -result 1

# Unity crossing and phase margin
test unity-known "an integrator read at 15 and 25 MHz crosses at 20 MHz" -body {
    set above [list 15e6 [expr {log(20.0 / 15)}] -95.0]
    set below [list 25e6 [expr {log(20.0 / 25)}] -100.0]
    lassign [bench::unity $above $below] hz margin
    set fraction [expr {log(20.0 / 15) / log(25.0 / 15)}]
    list [expr {abs($hz - 20e6) < 1e-3}] [expr {abs($margin - (85.0 - 5.0 * $fraction)) < 1e-9}]
} -result {1 1}

test unity-swapped "readings given in the wrong order fail" -body {
    set above [list 15e6 [expr {log(20.0 / 15)}] -95.0]
    set below [list 25e6 [expr {log(20.0 / 25)}] -100.0]
    string match "*do not bracket 1" [failure {bench::unity $below $above}]
} -result 1

# DC loop gain
test gain-known "a closed-loop offset falling by step / 4001 is a gain of 4000" -body {
    set after [expr {-0.15 - 0.05 / 4001 * 1e3}]
    expr {abs([bench::dc_gain_db -0.15 $after 0.05] - 20 * log10(4000)) < 1e-6}
} -result 1

test gain-sign "an offset that rises with the reference fails" -body {
    string match "the offset moved by*" [failure {bench::dc_gain_db -0.15 -0.13 0.05}]
} -result 1

test gain-garbled "a garbled offset fails" -body {
    failure {bench::dc_gain_db -0.15 {} 0.05}
} -result {offset after the reference step is not a finite number: }

# Trim steps
proc ramp {gaps} {
    set offsets {}
    set level -20.0
    for {set code -31} {$code <= 31} {incr code} {
        if {[dict exists $gaps $code]} {
            set level [expr {$level + [dict get $gaps $code]}]
        } elseif {$code > -31} {
            set level [expr {$level + 0.68}]
        }
        dict set offsets $code $level
    }
    return $offsets
}

test steps-late-rise "a wide step at +16 and a narrow one at -19" -body {
    lmap value [bench::step_range [ramp {16 3.4 -19 0.31}]] {format %.4f $value}
} -result {0.3100 3.4000}

test steps-early-rise "a wide step at -19 and a narrow one at +16" -body {
    lmap value [bench::step_range [ramp {-19 3.4 16 0.31}]] {format %.4f $value}
} -result {0.3100 3.4000}

test steps-fall "a falling step is the smallest" -body {
    lmap value [bench::step_range [ramp {16 -4.8}]] {format %.4f $value}
} -result {-4.8000 0.6800}

test steps-missing "a missing code fails" -body {
    failure {bench::step_range [dict remove [ramp {}] 7]}
} -result {no model offset at code 7}

test steps-garbled "a garbled offset fails" -body {
    failure {bench::step_range [dict replace [ramp {}] 7 0,68]}
} -result {model offset at code 7 is not a finite number: 0,68}

# Offset against the transistors
proc transistor_points {offsets_v} {
    set points {}
    foreach {code offset} $offsets_v {
        dict set points $code offset $offset
    }
    return $points
}

test offset-worst-high "the worst difference at +31 is found" -body {
    set model {0 -0.15 31 21.4 -31 -20.8}
    set points [transistor_points {0 -0.00015 31 0.0212 -31 -0.0207}]
    format %.4f [bench::offset_error $model $points {0 31 -31}]
} -result 0.2000

test offset-worst-low "the worst difference at -31 is found" -body {
    set model {0 -0.15 31 21.3 -31 -21.0}
    set points [transistor_points {0 -0.00015 31 0.0212 -31 -0.0207}]
    format %.4f [bench::offset_error $model $points {0 31 -31}]
} -result 0.3000

test offset-sign "a negated offset counts twice its size" -body {
    set model {0 0.15 31 21.2 -31 -20.7}
    set points [transistor_points {0 -0.00015 31 0.0212 -31 -0.0207}]
    format %.4f [bench::offset_error $model $points {0 31 -31}]
} -result 0.3000

test offset-missing "a code missing on the transistors fails" -body {
    set model {0 -0.15 31 21.2 -31 -20.7}
    set points [transistor_points {0 -0.00015 31 0.0212}]
    failure {bench::offset_error $model $points {0 31 -31}}
} -result {no offset in the operating point at code -31}

test offset-garbled "a garbled model offset fails" -body {
    set model {0 -0.15 31 x -31 -20.7}
    set points [transistor_points {0 -0.00015 31 0.0212 -31 -0.0207}]
    failure {bench::offset_error $model $points {0 31 -31}}
} -result {model offset at code 31 is not a finite number: x}

# Report and set the exit status
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
