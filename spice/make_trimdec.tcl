#!/usr/bin/env tclsh
# Trim decoder netlist writer

proc fail {text} {
    puts stderr "make_trimdec: $text"
    exit 1
}

if {$argc > 2} {
    fail "usage: tclsh spice/make_trimdec.tcl \[ROUTED_DEF \[OUTPUT\]\]"
}
set def build/flow/results/sky130hd/refbuf_trimdec/base/6_final.def
set output spice/refbuf_trimdec.spice
if {$argc > 0} {
    set def [lindex $argv 0]
}
if {$argc > 1} {
    set output [lindex $argv 1]
}
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set kit_spice $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set design refbuf_trimdec
set ports {vdd vss trim5 trim4 trim3 trim2 trim1 trim0 trim_sign trim_mag4 trim_mag3 trim_mag2
    trim_mag1 trim_mag0}

# Read the pin order of every kit cell and whether it holds a device
# Taps and fill cells are empty subcircuits in the kit, so LVS finds nothing of them in the GDS.
if {[catch {open $kit_spice} file]} {
    fail "no kit cell netlist $kit_spice"
}
set text [string map {"\n+" " "} [read $file]]
close $file
set cell ""
foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt"} {
        set cell [lindex $words 1]
        set pin_order($cell) [lrange $words 2 end]
        set devices($cell) 0
    } elseif {$first eq ".ends"} {
        set cell ""
    } elseif {$cell ne "" && $first ne "" && ![string match {[*.]*} $first]} {
        incr devices($cell)
    }
}

# Read the routed DEF without its comments
puts "reading $def"
if {[catch {open $def} file]} {
    fail "no routed DEF $def"
}
set text [regsub -all -line {#.*$} [read $file] ""]
close $file
if {![regexp -line {^DESIGN\s+(\S+)\s*;} $text -> name] || $name ne $design} {
    fail "$def holds no design $design"
}

# Read one DEF section as a list of statements, each a list of words
# A section whose statement count differs from its header is refused, so a cut file fails.
proc section {name} {
    global text def
    if {![regexp -line -indices "^\\s*$name\\s+(\\d+)\\s*;\\s*$" $text head count]
            || ![regexp -line -indices "^\\s*END\\s+$name\\s*$" $text tail]
            || [lindex $tail 0] < [lindex $head 1]} {
        fail "$def has no complete $name section"
    }
    set count [string range $text {*}$count]
    set body [string range $text [expr {[lindex $head 1] + 1}] [expr {[lindex $tail 0] - 1}]]
    set statements {}
    foreach statement [lrange [split $body ";"] 0 end-1] {
        set words [regexp -all -inline {\S+} $statement]
        if {[lindex $words 0] ne "-" || [llength $words] < 2} {
            fail "$def has a garbled $name statement: [string trim $statement]"
        }
        lappend statements [lrange $words 1 end]
    }
    if {[llength $statements] != $count} {
        fail "$def lists [llength $statements] of $count $name"
    }
    return $statements
}

# Turn a DEF name into a SPICE word
# Bus bits lose their brackets (trim\[5\] is trim5), and other marks become underscores.
proc spice_name {name} {
    regsub -all {\\} $name "" name
    regsub {\[(\d+)\]$} $name {\1} name
    regsub -all {[^A-Za-z0-9_]} $name "_" name
    return $name
}

# Read the (instance pin) pairs of a net up to its first option
proc connections {words} {
    set pairs {}
    set index 1
    while {$index < [llength $words] && [lindex $words $index] ne "+"} {
        lassign [lrange $words $index [expr {$index + 3}]] open instance pin close
        if {$open ne "(" || $close ne ")"} {
            fail "net [lindex $words 0] has a garbled connection near '[lrange $words $index end]'"
        }
        lappend pairs $instance $pin
        incr index 4
    }
    return $pairs
}

# Place every component
set components {}
foreach words [section COMPONENTS] {
    lassign $words instance master
    if {![info exists pin_order($master)]} {
        fail "$instance is a $master, which is not in $kit_spice"
    }
    if {[info exists master_of($instance)]} {
        fail "$instance is placed twice"
    }
    set master_of($instance) $master
    lappend components $instance
}

# Name the ports from the pins
foreach words [section PINS] {
    set pin [lindex $words 0]
    set use [expr {[regexp {\+ USE (\w+)} $words -> use] ? $use : "SIGNAL"}]
    switch -- $use {
        POWER {set port_of($pin) vdd}
        GROUND {set port_of($pin) vss}
        default {set port_of($pin) [spice_name $pin]}
    }
}
set pin_ports [lsort [lmap pin [array names port_of] {set port_of($pin)}]]
if {$pin_ports ne [lsort $ports]} {
    fail "$def has the ports {$pin_ports}, not {[lsort $ports]}"
}

# Join one cell pin to a net, once
proc connect {instance pin net} {
    global master_of pin_order net_of
    if {![info exists master_of($instance)]} {
        fail "net $net reaches $instance, which is not placed"
    }
    if {$pin ni $pin_order($master_of($instance))} {
        fail "net $net reaches pin $pin, which $master_of($instance) does not have"
    }
    if {[info exists net_of($instance,$pin)] && $net_of($instance,$pin) ne $net} {
        fail "pin $pin of $instance is on both $net_of($instance,$pin) and $net"
    }
    set net_of($instance,$pin) $net
}

# Put the supply pins on vdd and vss
# The special nets reach every cell through a wildcard, as in ( * VPWR ).
foreach words [section SPECIALNETS] {
    set name [lindex $words 0]
    if {[regexp {\+ USE POWER} $words]} {
        set net vdd
    } elseif {[regexp {\+ USE GROUND} $words]} {
        set net vss
    } else {
        fail "special net $name is neither power nor ground"
    }
    foreach {instance pin} [connections $words] {
        if {$instance eq "PIN"} {
            if {![info exists port_of($pin)] || $port_of($pin) ne $net} {
                fail "special net $name reaches pin $pin, which is not its $net port"
            }
        } elseif {$instance eq "*"} {
            foreach each $components {
                if {$pin in $pin_order($master_of($each))} {
                    connect $each $pin $net
                }
            }
        } else {
            connect $instance $pin $net
        }
    }
}

# Wire the signal nets, each named after its port or else after itself
set names {}
foreach words [section NETS] {
    set pairs [connections $words]
    set pins {}
    foreach {instance pin} $pairs {
        if {$instance eq "PIN"} {
            lappend pins $pin
        }
    }
    if {[llength $pins] > 1} {
        fail "net [lindex $words 0] joins the ports $pins, which a subcircuit cannot hold"
    }
    if {[llength $pins] == 1} {
        set net $port_of([lindex $pins 0])
    } else {
        set net [spice_name [lindex $words 0]]
        if {$net in $ports} {
            fail "inner net [lindex $words 0] takes the name of port $net"
        }
    }
    if {$net in $names} {
        fail "two nets are both named $net"
    }
    lappend names $net
    foreach {instance pin} $pairs {
        if {$instance ne "PIN"} {
            connect $instance $pin $net
        }
    }
}

# Write each cell with devices in the kit's pin order
set instances {}
set used {}
set empty {}
foreach instance $components {
    set master $master_of($instance)
    if {$devices($master) == 0} {
        dict incr empty [regsub {^sky130_fd_sc_hd__} $master ""]
        continue
    }
    set nets {}
    foreach pin $pin_order($master) {
        if {![info exists net_of($instance,$pin)]} {
            fail "pin $pin of $instance ($master) is left open"
        }
        lappend nets $net_of($instance,$pin)
    }
    set name X[spice_name $instance]
    if {$name in [lmap line $instances {lindex $line 0}]} {
        fail "two instances are both named $name"
    }
    lappend instances "$name [join $nets] $master"
    lappend used {*}$nets
}
foreach port $ports {
    if {$port ni $used} {
        fail "port $port reaches no cell with devices"
    }
}

# Write the netlist
set corners {\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)}
if {![regexp "DIEAREA\\s+$corners" $text -> x0 y0 x1 y1]
        || ![regexp {UNITS DISTANCE MICRONS (\d+)} $text -> units]} {
    fail "$def gives no die area"
}
set width [expr {double($x1 - $x0) / $units}]
set height [expr {double($y1 - $y0) / $units}]
set left_out [join [lmap {master count} $empty {format "%d %s" $count $master}] ", "]
set lines [list "* refbuf trim decoder" \
    "* written from the routed DEF by make trimdec, so edit the RTL or flow/ and run it again" \
    [format "* %d sky130_fd_sc_hd cells on a die of %g x %g um" [llength $instances] $width $height] \
    "* left out as empty in the kit: [expr {$left_out eq "" ? "none" : $left_out}]" "" \
    ".subckt $design [join $ports]"]
lappend lines {*}$instances ".ends $design"

set file [open $output w]
puts $file [join $lines \n]
close $file
puts "wrote $output, [llength $instances] cells"
