#!/usr/bin/env tclsh
# Trim decoder netlist writer

set source rtl/refbuf_trimdec.sv
set corner tt_025C_1v80
set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $library/lib/sky130_fd_sc_hd__$corner.lib
set kit_spice $library/spice/sky130_fd_sc_hd.spice
set ports {vdd vss trim5 trim4 trim3 trim2 trim1 trim0 trim_sign trim_mag4 trim_mag3 trim_mag2
    trim_mag1 trim_mag0}
set supplies {VGND vss VNB vss VPB vdd VPWR vdd}

# Synthesise to kit cells
# The lpflow cells are for isolation, level shifting and keep-alive supplies, which the macro does
# not have, and the probe cells are for test only, so neither is mapped. trim_sign equals trim[5],
# and a subcircuit cannot join two ports without a device, so that output gets a buffer.
puts "synthesising $source at $corner"
set steps [join [list \
    "read_liberty -lib $liberty" \
    "read_slang $source" \
    "synth -top refbuf_trimdec -flatten" \
    "abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*" \
    "opt_clean -purge" \
    "insbuf -buf sky130_fd_sc_hd__buf_1 A X" \
    "check -assert" \
    "write_blif -noalias"] "; "]
set blif [exec yosys -q -p $steps]
set version [lindex [split [exec yosys -V] " "] 1]

# Read the SPICE pin order of every kit cell
set file [open $kit_spice]
set text [string map {"\n+" " "} [read $file]]
close $file
foreach line [split $text \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        set pin_order($cell) [regexp -all -inline {\S+} $pins]
    }
}

# Name a BLIF net as the netlist will
# Bus bits lose their brackets, and inner nets are numbered in order of first use.
set inner 0
proc net_name {blif_net} {
    global inner net_names
    if {[regexp {^\$(true|false|undef)$} $blif_net]} {
        error "constant net $blif_net in the gate netlist"
    }
    if {[regexp {^(\w+)\[(\d+)\]$} $blif_net -> base bit]} {
        return $base$bit
    }
    if {[regexp {^\w+$} $blif_net]} {
        return $blif_net
    }
    if {![info exists net_names($blif_net)]} {
        set net_names($blif_net) net[incr inner]
    }
    return $net_names($blif_net)
}

# Turn each cell into an instance line in the kit's pin order
set instances {}
set used {}
foreach line [split $blif \n] {
    set words [regexp -all -inline {\S+} $line]
    switch -- [lindex $words 0] {
        .names {
            if {[lindex $words 1] ni {$true $false $undef}} {
                error "logic left unmapped: $line"
            }
        }
        .subckt {
            set cell [lindex $words 1]
            if {![info exists pin_order($cell)]} {
                error "$cell is not in $kit_spice"
            }
            array unset connection
            array set connection $supplies
            foreach pair [lrange $words 2 end] {
                lassign [split $pair =] pin net
                if {$pin ni $pin_order($cell)} {
                    error "$cell has no pin $pin"
                }
                set connection($pin) [net_name $net]
            }
            set nets {}
            foreach pin $pin_order($cell) {
                if {![info exists connection($pin)]} {
                    error "pin $pin of $cell is left open"
                }
                lappend nets $connection($pin)
            }
            lappend instances "X[expr {[llength $instances] + 1}] [join $nets] $cell"
            lappend used {*}$nets
        }
    }
}

# Check that every port is wired
foreach port $ports {
    if {$port ni $used} {
        error "port $port is not wired in the gate netlist"
    }
}

# Write the netlist
set lines [list "* refbuf trim decoder" \
    "* written by spice/make_trimdec.tcl from $source, so edit those and run it again" \
    "* Yosys $version, sky130_fd_sc_hd at $corner, [llength $instances] cells" "" \
    ".subckt refbuf_trimdec [join $ports]"]
lappend lines {*}$instances ".ends refbuf_trimdec"

set output [expr {$argc > 0 ? [lindex $argv 0] : "spice/refbuf_trimdec.spice"}]
set file [open $output w]
puts $file [join $lines \n]
close $file
puts "wrote $output"
