#!/usr/bin/env tclsh
# Trim DAC netlist writer

# Format one MOS line with its junction areas
proc fet {name drain gate source body kind width length} {
    set area [format %g [expr {round($width * 0.29 * 1e4) / 1e4}]]
    set perimeter [format %g [expr {round(2 * ($width + 0.29) * 1e4) / 1e4}]]
    return "$name $drain $gate $source $body sky130_fd_pr__$kind W=$width L=$length\
ad=$area as=$area pd=$perimeter ps=$perimeter"
}

set inputs {trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0}
set lines {}

# Write the header
lappend lines "* refbuf trim dac" \
    "* written by spice/make_trimdac.tcl, so edit that script and run it again" "" \
    ".subckt refbuf_trimdac vdd vss nbias $inputs mir out1" "" \
    "* Units are W=1.45 L=4 for 0.28 uA each (tail/144) on the 0.5 uA/um nbias line." \
    "* The long channel is for matching and output resistance. Steer and dump switches" \
    "* are minimum size, as they pass at most 4.5 uA in triode. Those that are off sit on sum" \
    "* and the legs, which reach out1 or mir only through an on sign switch, and leak under" \
    "* 2 pA at 85 C, so they keep L = 0.15."

# Write each bit as repeated units with a steer and dump pair
for {set bit 4} {$bit >= 0} {incr bit -1} {
    set units [expr {1 << $bit}]
    lappend lines "" "* bit $bit, $units unit[expr {$units > 1 ? "s" : ""}]"
    for {set unit 1} {$unit <= $units} {incr unit} {
        lappend lines [fet [format XMU%d_%02d $bit $unit] leg$bit nbias vss vss nfet_01v8 1.45 4]
    }
    lappend lines [fet XMS$bit sum trim_mag$bit leg$bit vss nfet_01v8 0.42 0.15]
    lappend lines [fet XMD$bit vdd trim_mag${bit}_n leg$bit vss nfet_01v8 0.42 0.15]
}

# Write the sign pair
lappend lines "" \
    "* Sign switches are W=1 L=0.5, so they sit near saturation and cascode the sum node" \
    "* while adding only a few fF to out1 and mir. Note that the cascode fades once vdd - out1" \
    "* nears 0.8 V, where the switches enter triode and Rout drops toward 10 Mohm." \
    [fet XMPOS out1 trim_sign_n sum vss nfet_01v8 1 0.5] \
    [fet XMNEG mir trim_sign sum vss nfet_01v8 1 0.5]

# Write the input inverters
lappend lines "" "* input inverters, minimum NMOS" \
    "* Standard-threshold PMOS as in the pd inverter, because an lvt one leaks about 0.7 uA" \
    "* while its bit is high (fs, 1.62 V, 85 C), and a trimmed part would miss the pd current."
foreach input $inputs {
    set tag [string toupper [string range $input 5 end]]
    lappend lines [fet XMIN_$tag ${input}_n $input vss vss nfet_01v8 0.42 0.15]
    lappend lines [fet XMIP_$tag ${input}_n $input vdd vdd pfet_01v8 1 0.5]
}

lappend lines ".ends refbuf_trimdac"

set output [expr {$argc > 0 ? [lindex $argv 0] : "spice/refbuf_trimdac.spice"}]
set file [open $output w]
puts $file [join $lines \n]
close $file
puts "wrote $output"
