#!/usr/bin/env tclsh
# Trim search bench

source [file join [file dirname [file normalize [info script]]] .. tcl trim.tcl]

namespace eval bench {
    variable channel {}
    variable log {}
    variable state {}
    variable transcript {}
    variable pending {}
    variable fault {}
    variable sequence 0

    # Temperature of the readings in C, or empty for the corner's own. A reset restores the
    # deck's temperature, so it is set again after every reset.
    variable temperature {}

    # An operating point takes seconds, so a reading this late means ngspice
    # is stuck and the bench gives up.
    variable timeout_ms 300000

    # amplifier under test, its reference pin and its line, refbuf's unless the command line
    # names others
    variable defaults {refbuf_amp vref 2p}
    variable cell [lindex $defaults 0]
    variable pin [lindex $defaults 1]
    variable load [lindex $defaults 2]
}

proc bench::note {text} {
    puts stderr "trim_search: $text"
}

# Fetch a required setting
proc bench::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# Take the cell, pin and load from the command line
proc bench::configure {arguments} {
    variable defaults
    variable cell
    variable pin
    variable load

    if {[llength $arguments] > 3} {
        error "expected at most a cell, a reference pin and a load, got \"$arguments\""
    }
    lassign [concat $arguments [lrange $defaults [llength $arguments] end]] newCell newPin newLoad

    foreach {what name} [list cell $newCell "reference pin" $newPin] {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            error "$what \"$name\" is not a SPICE name"
        }
    }
    if {![regexp -nocase {^([0-9]+\.?[0-9]*|\.[0-9]+)(e[+-]?[0-9]+)?[fpnu]?$} $newLoad]} {
        error "load \"$newLoad\" is not a capacitance such as 10p"
    }
    set cell $newCell
    set pin $newPin
    set load $newLoad
}

# Read the pins of a subcircuit from its schematic
proc bench::ports {schematic cell} {
    set file [open $schematic]
    set text [read $file]
    close $file

    # Join continuation lines first
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    error "$schematic holds no subcircuit $cell"
}

# Write the testbench deck
proc bench::write_deck {path header netlist} {
    variable cell
    variable pin
    variable load

    set root [pwd]
    set schematic [file join $root spice $cell.spice]
    if {![file readable $schematic]} {
        error "no schematic $schematic for $cell"
    }

    # Check the pin order that the instance below assumes
    set wanted [list vdd vss ibias $pin vsense vout pd trim_sign trim_mag4 trim_mag3 trim_mag2 \
        trim_mag1 trim_mag0]
    set found [ports $schematic $cell]
    if {$found ne $wanted} {
        error "$cell has pins \"$found\", not \"$wanted\""
    }

    set lines [list "* $cell trim search" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".include \"$schematic\"" \
        ".include \"$root/benches/fixture/supply.spice\"" \
        ".include \"$root/benches/fixture/code.spice\"" \
        "" \
        "Vref vrefsrc 0 0.9" \
        "Rref vrefsrc $pin 5k" \
        "" \
        "Xdut vdd 0 ibias $pin vout vout pd trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 $cell" \
        "Cload vout 0 $load" \
        "" \
        "* tight tolerances for sub-millivolt readings" \
        ".options reltol=1e-6 vntol=1e-9" \
        ".end"]

    set file [open $path w]
    puts $file [join $lines \n]
    close $file
}

# Start one ngspice for the whole search
proc bench::start {deck} {
    variable channel
    variable log

    set file [open .spiceinit w]
    puts $file "set num_threads=1"
    puts $file "set ngbehavior=hsa"
    puts $file "set ng_nomodcheck"
    close $file

    set log [open trim_search.log w]

    # Line-buffer stdout so that a message on stderr never splits a meter line.
    set channel [open |[list stdbuf -oL ngspice -p $deck 2>@1] r+]
    chan configure $channel -buffering line -blocking 0
}

# Collect output up to the marker line
proc bench::collect {marker} {
    variable channel
    variable log
    variable state
    variable transcript
    variable pending
    variable fault

    # Match the messages ngspice gives for a failed load or analysis
    set pattern {^\s*(Error|ERROR|Fatal|FATAL)\y|^\s*error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|Unable to open input file|could not find a valid modelname|Undefined parameter|Cannot compute substitute|Expression err|Formula\(\) error}

    # Split off whole lines and keep the rest for the next call
    append pending [read $channel]
    while {[set end [string first \n $pending]] >= 0} {
        set line [string range $pending 0 [expr {$end - 1}]]
        set pending [string range $pending [expr {$end + 1}] end]
        puts $log $line
        append transcript $line \n

        if {[regexp $pattern $line]} {
            set fault [string trim $line]
            set state fault
            return
        }
        if {[string trim $line] eq $marker} {
            set state done
            return
        }
    }

    # Stop at a y/n prompt, because it would take the next command as its answer
    if {[string match {*y/n*} $pending]} {
        set fault [string trim $pending]
        set state fault
    } elseif {[eof $channel]} {
        set state eof
    }
}

proc bench::await {marker} {
    variable channel
    variable state
    variable transcript
    variable fault
    variable timeout_ms

    set transcript {}
    set state waiting
    set timer [after $timeout_ms [list set [namespace current]::state timeout]]
    chan event $channel readable [list [namespace current]::collect $marker]
    while {$state eq "waiting"} {
        vwait [namespace current]::state
    }
    after cancel $timer
    chan event $channel readable {}

    switch $state {
        done {
            return $transcript
        }
        fault {
            error "ngspice: $fault"
        }
        eof {
            error "ngspice ended before the reading"
        }
        default {
            error "no reading from ngspice after [expr {$timeout_ms / 1000}] s"
        }
    }
}

# Read the offset at one code
proc bench::measure {code} {
    variable channel
    variable sequence
    variable temperature

    # Destroy old plots first, so a failed op cannot leave a stale vout behind
    set magnitude [expr {abs($code)}]
    set commands [list "destroy all" "alterparam sign_bit=[expr {$code < 0}]"]
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend commands "alterparam mag$bit=[expr {($magnitude >> $bit) & 1}]"
    }

    # Reset to apply the params, then mark the end of the reading
    incr sequence
    set marker "trim-sync $sequence"
    lappend commands reset
    if {$temperature ne ""} {
        lappend commands "option temp=$temperature"
    }
    lappend commands op \
        "let vdiff = v(vout)-v(vrefsrc)" \
        "echo meter code=$code vdiff=\$&vdiff" \
        "echo $marker"

    foreach command $commands {
        puts $channel $command
    }
    set text [await $marker]

    set reading [trim::parse_reading $text $code]
    if {[string match "*Transient op finished*" $text]} {
        note "code $code converged only through the transient operating point"
    }
    note [format "code %d reads %.4f mV" $code $reading]
    return $reading
}

# Quit ngspice and check its exit
proc bench::finish {} {
    variable channel
    variable log

    puts $channel quit
    chan configure $channel -blocking 1
    while {[gets $channel line] >= 0} {
        puts $log $line
    }
    set failed [catch {close $channel} message]
    set channel {}
    close $log
    if {$failed} {
        error "ngspice exited with an error: $message"
    }
}

# Kill ngspice after a failure
proc bench::abandon {} {
    variable channel

    if {$channel ne {}} {
        foreach id [pid $channel] {
            catch {exec kill $id}
        }
        chan configure $channel -blocking 1
        catch {close $channel}
        set channel {}
    }
}

proc bench::main {arguments} {
    configure $arguments
    set header [file normalize [setting SIGNOFF_HEADER]]
    set netlist [file normalize [setting SIGNOFF_NETLIST]]
    set folder [setting SIGNOFF_DIR]

    set deck [file join $folder trim_search.sp]
    write_deck $deck $header $netlist
    cd $folder
    if {[info exists ::env(SIGNOFF_VDD)]} {
        note "searching $bench::cell at vdd $::env(SIGNOFF_VDD) V in [pwd]"
    }

    start trim_search.sp
    set result [trim::search [namespace current]::measure]
    finish
    note "[dict get $result readings] readings"

    puts "within = [dict get $result within]"
    puts [format "offset_mv = %.4f" [dict get $result offset_mv]]
    puts [format "residual_mv = %.4f" [dict get $result residual_mv]]
    puts "code = [dict get $result code]"
}

# Run the search unless another bench has sourced this file for its procedures
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

if {[catch {bench::main $::argv} message]} {
    bench::abandon
    puts stderr "trim_search failed: $message"
    exit 1
}
