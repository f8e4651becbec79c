#!/usr/bin/env tclsh
# Routed DEF test case writer

# The decoder netlist tests need routed DEFs with known connections. This writes one from a
# netlist case in the form that spice/make_trimdec.tcl writes, with the die and the empty cells
# that its header names (40 x 40 um and none where it names them not), so that writing the good
# case back must give that netlist again.
proc fail {text} {
    puts stderr "def_case: $text"
    exit 1
}

if {$argc != 2} {
    fail "usage: def_case.tcl NETLIST DEF"
}
lassign $argv netlist output
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set kit_spice $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set supplies {VGND VNB VPB VPWR}

# Read the pin order of every kit cell
set file [open $kit_spice]
set text [string map {"\n+" " "} [read $file]]
close $file
foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} $line]
    if {[string tolower [lindex $words 0]] eq ".subckt"} {
        set pin_order([lindex $words 1]) [lrange $words 2 end]
    }
}

# Read the netlist case
set file [open $netlist]
set lines [split [read $file] \n]
close $file
set ports {}
set instances {}
set empty {}
set die {40 40}
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {[regexp {^\* \d+ \S+ cells on a die of (\S+) x (\S+) um$} $line -> width height]} {
        set die [list $width $height]
    } elseif {[regexp {^\* left out as empty in the kit: (.*)$} $line -> list] && $list ne "none"} {
        foreach item [split $list ,] {
            lassign [string trim $item] count master
            lappend empty sky130_fd_sc_hd__$master $count
        }
    } elseif {[lindex $words 0] eq ".subckt"} {
        set ports [lrange $words 2 end]
    } elseif {[string match X* [lindex $words 0]]} {
        lappend instances $words
    }
}
if {$ports eq "" || $instances eq ""} {
    fail "$netlist is not a decoder netlist as make_trimdec.tcl writes it"
}

# Name a port as the flow does, with bus bits in brackets
proc pin_name {port} {
    if {[regexp {^(trim|trim_mag)(\d)$} $port -> base bit]} {
        return "$base\[$bit\]"
    }
    return $port
}

# Place the cells, the empty ones first
set components {}
set index 0
foreach {master count} $empty {
    for {set copy 0} {$copy < $count} {incr copy} {
        lappend components "- EMPTY_$index $master + SOURCE DIST + PLACED ( 0 0 ) N"
        incr index
    }
}
foreach words $instances {
    set instance [string range [lindex $words 0] 1 end]
    set master [lindex $words end]
    set nets [lrange $words 1 end-1]
    if {![info exists pin_order($master)] || [llength $pin_order($master)] != [llength $nets]} {
        fail "$instance: $master does not take [llength $nets] pins"
    }
    lappend components "- $instance $master + PLACED ( 0 0 ) N"
    foreach pin $pin_order($master) net $nets {
        if {$pin in $supplies} {
            if {$net ne [expr {$pin in {VPB VPWR} ? "vdd" : "vss"}]} {
                fail "$instance: supply pin $pin is on $net"
            }
        } elseif {$net in {vdd vss}} {
            fail "$instance: pin $pin is on the supply $net"
        } else {
            dict lappend connections $net "( $instance $pin )"
        }
    }
}

# List the pins and the nets
set pins [list "- VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER" \
    "- VSS + NET VSS + SPECIAL + DIRECTION INOUT + USE GROUND"]
set nets {}
foreach port [lrange $ports 2 end] {
    set pin [pin_name $port]
    set direction [expr {[string match {trim[0-9]} $port] ? "INPUT" : "OUTPUT"}]
    lappend pins "- $pin + NET $pin + DIRECTION $direction + USE SIGNAL"
}
dict for {net list} $connections {
    if {$net in $ports} {
        set pin [pin_name $net]
        lappend nets "- $pin ( PIN $pin ) [join $list] + USE SIGNAL"
    } else {
        lappend nets "- $net [join $list] + USE SIGNAL"
    }
}

# Write the DEF
lassign $die width height
set out [list "VERSION 5.8 ;" "DESIGN refbuf_trimdec ;" "UNITS DISTANCE MICRONS 1000 ;" \
    [format "DIEAREA ( 0 0 ) ( %d %d ) ;" [expr {round($width * 1000)}] [expr {round($height * 1000)}]]]
foreach {section statements} [list COMPONENTS $components PINS $pins NETS $nets] {
    if {$section eq "NETS"} {
        lappend out "SPECIALNETS 2 ;" "    - VDD ( PIN VDD ) ( * VPB ) ( * VPWR ) + USE POWER ;" \
            "    - VSS ( PIN VSS ) ( * VNB ) ( * VGND ) + USE GROUND ;" "END SPECIALNETS"
    }
    lappend out "$section [llength $statements] ;"
    foreach statement $statements {
        lappend out "    $statement ;"
    }
    lappend out "END $section"
}
lappend out "END DESIGN"
set file [open $output w]
puts $file [join $out \n]
close $file
