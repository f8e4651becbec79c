#!/usr/bin/env tclsh
# Logic bench

set root [pwd]
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set folder $::env(SIGNOFF_DIR)
} else {
    set folder [file join $root build logic]
}
file mkdir $folder

# Compile the decoder, the model and the testbench
set image [file join $folder logic_tb.vvp]
set sources [lmap name {rtl/refbuf_trimdec.sv model/refbuf_model.sv benches/logic_tb.sv} {
    file join $root $name
}]
puts stderr "logic: compiling [llength $sources] sources"
if {[catch {exec iverilog -g2012 -Wall -o $image {*}$sources 2>@1} message]} {
    puts stderr "logic: iverilog failed: $message"
    exit 1
}

# Run it and keep the log
puts stderr "logic: running 64 codes twice from power-up, then once checked"
if {[catch {exec vvp -n $image 2>@1} output]} {
    puts stderr "logic: vvp failed: $output"
    exit 1
}
set log [open [file join $folder logic.log] w]
puts $log $output
close $log

# Pass on the two figures, which must each appear once
set status 0
foreach figure {failures unknown_outputs} {
    set found [regexp -all -line "^$figure = \[0-9\]+\$" $output]
    if {$found != 1} {
        puts stderr "logic: $figure printed $found times"
        set status 1
    }
}
foreach line [split $output \n] {
    if {[regexp {^(code |step |failures = |unknown_outputs = |step_mv = )} $line]} {
        puts $line
    }
}
exit $status
