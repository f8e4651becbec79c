#!/usr/bin/env tclsh
# Offset drift after trim

source [file join [file dirname [file normalize [info script]]] trim_search.tcl]

namespace eval drift {
    # the tester's temperature, then the ends of the operating range
    variable trim_temperature 27
    variable read_temperatures {-20 85}

    # A second reading at the trim temperature must repeat the first to this, or the sample or
    # the code has changed between the readings.
    variable repeat_mv 0.005
}

# Turn the readings at each end into figures, the worst drift last
proc drift::figures {trimmed readings} {
    variable trim_temperature
    variable read_temperatures

    if {![string is double -strict $trimmed]} {
        error "trimmed offset \"$trimmed\" is not a number"
    }
    set lines {}
    set worst 0.0
    foreach temperature $read_temperatures {
        if {![dict exists $readings $temperature]} {
            error "no reading at $temperature C"
        }
        set offset [dict get $readings $temperature]
        if {![string is double -strict $offset]} {
            error "reading \"$offset\" at $temperature C is not a number"
        }
        set change [expr {$offset - $trimmed}]
        set name [expr {$temperature < $trim_temperature ? "cold" : "hot"}]
        lappend lines [format "offset_%s_mv = %.4f" $name $offset] \
            [format "drift_%s_mv = %.4f" $name $change]
        set worst [expr {max($worst, abs($change))}]
    }
    lappend lines [format "trimmed_mv = %.4f" $trimmed] [format "drift_mv = %.4f" $worst]
    return $lines
}

# Check that a second reading at the trim temperature repeats the first
proc drift::check_repeat {code before after} {
    variable repeat_mv
    variable trim_temperature

    if {abs($after - $before) > $repeat_mv} {
        error [format "code %d reads %.4f mV at %g C after the temperature readings, %.4f mV before" \
            $code $after $trim_temperature $before]
    }
}

proc drift::main {arguments} {
    variable trim_temperature
    variable read_temperatures

    bench::configure $arguments
    set header [file normalize [bench::setting SIGNOFF_HEADER]]
    set netlist [file normalize [bench::setting SIGNOFF_NETLIST]]
    set folder [bench::setting SIGNOFF_DIR]

    set deck [file join $folder drift.sp]
    bench::write_deck $deck $header $netlist
    cd $folder

    # Trim the sample as the tester does
    bench::start drift.sp
    set bench::temperature $trim_temperature
    bench::note "trimming $bench::cell at $trim_temperature C in [pwd]"
    set result [trim::search bench::measure]
    set code [dict get $result code]
    set trimmed [dict get $result residual_mv]

    # Read the same code at each end of the range
    set readings {}
    foreach temperature $read_temperatures {
        set bench::temperature $temperature
        dict set readings $temperature [bench::measure $code]
        bench::note "read code $code at $temperature C"
    }

    # Check that the sample and code held
    set bench::temperature $trim_temperature
    check_repeat $code $trimmed [bench::measure $code]
    bench::finish

    puts "code = $code"
    puts [join [figures $trimmed $readings] \n]
}

# Run the bench unless a test has sourced this file for its procedures
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

if {[catch {drift::main $::argv} message]} {
    bench::abandon
    puts stderr "drift failed: $message"
    exit 1
}
