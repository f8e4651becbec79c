#!/usr/bin/env tclsh
# Routed netlist against the committed one

proc note {text} {
    puts stderr "flow: $text"
}

proc fail {text} {
    note $text
    exit 1
}

if {$argc != 2} {
    fail "usage: flow/compare_netlists.tcl ROUTED_SPICE COMMITTED_SPICE"
}
lassign $argv routed committed
set kit_spice [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
    sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]

# Read the pin count of every kit cell
if {[catch {open $kit_spice} file]} {
    fail "no kit cell netlist $kit_spice"
}
set text [string map {"\n+" " "} [read $file]]
close $file
foreach line [split $text \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        set pin_count($cell) [llength [regexp -all -inline {\S+} $pins]]
    }
}

# Read one decoder netlist as its ports and a count of each instance line
# Instance names are dropped, so that a renamed instance still matches. A line that is not a
# comment, the subcircuit's own line or a kit cell instance with the kit's pin count is refused.
proc read_netlist {path} {
    global pin_count
    if {[catch {open $path} file]} {
        fail "no netlist $path"
    }
    set text [string map {"\n+" " "} [read $file]]
    close $file
    set ports {}
    set ended 0
    set instances [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        if {$ended} {
            fail "$path line $number follows .ends"
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$ports ne ""} {
                fail "$path holds a second .subckt at line $number"
            }
            set ports [lrange $words 1 end]
            if {[llength $ports] < 2} {
                fail "$path line $number names no ports"
            }
        } elseif {$first eq ".ends"} {
            if {$ports eq ""} {
                fail "$path line $number ends no subcircuit"
            }
            set ended 1
        } elseif {[string index $first 0] eq "x" && $ports ne ""} {
            set cell [lindex $words end]
            set nets [lrange $words 1 end-1]
            if {![info exists pin_count($cell)]} {
                fail "$path line $number: $cell is not a kit cell"
            }
            if {[llength $nets] != $pin_count($cell)} {
                fail "$path line $number: $cell takes $pin_count($cell) nets, not [llength $nets]"
            }
            dict incr instances "$nets $cell"
        } else {
            fail "$path line $number is not an instance of the subcircuit: $line"
        }
    }
    if {!$ended} {
        fail "$path has no complete subcircuit"
    }
    return [list $ports $instances]
}

lassign [read_netlist $routed] routed_ports routed_instances
lassign [read_netlist $committed] committed_ports committed_instances
note "comparing $routed with $committed"

# Count the port list once and every unmatched instance
set differences 0
if {$routed_ports ne $committed_ports} {
    note "ports differ: routed '$routed_ports', committed '$committed_ports'"
    incr differences
}
foreach key [lsort -unique [concat [dict keys $routed_instances] [dict keys $committed_instances]]] {
    set have 0
    set want 0
    if {[dict exists $routed_instances $key]} {
        set have [dict get $routed_instances $key]
    }
    if {[dict exists $committed_instances $key]} {
        set want [dict get $committed_instances $key]
    }
    if {$have > $want} {
        note "only routed: [expr {$have - $want}] x $key"
    } elseif {$want > $have} {
        note "only committed: [expr {$want - $have}] x $key"
    }
    incr differences [expr {abs($have - $want)}]
}
puts "routed_netlist_differences = $differences"
