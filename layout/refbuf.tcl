# refbuf macro layout

puts "refbuf: reading refbuf_amp and the routed decoder"
drc off
units internal
snap internal
file mkdir build/gds build/lef
gds readonly true
gds read build/gds/refbuf_amp.gds
gds read build/gds/refbuf_trimdec.gds
load refbuf -silent

source layout/draw.tcl

# The decoder's outputs reach the DAC's trim inputs in a channel of metal4 tracks under
# refbuf_amp, because refbuf_amp leaves no free metal4 between the decoder and those inputs.
set channel 5.2
set track_pitch 0.8
set track_top [expr {$channel - 0.6}]

# Place a cell with its own origin at x y, name the instance, and keep the shift.
proc place {cell instance x y} {
    global shift
    box values 0 0 0 0
    getcell $cell child 0 0 parent [expr {round($x * 200)}] [expr {round($y * 200)}]
    identify $instance
    dict set shift $cell [list $x $y]
}

# top-cell coordinates of a point given in a cell's own
proc at {cell x y} {
    global shift
    lassign [dict get $shift $cell] dx dy
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

# centre of a label in a cell's own coordinates
proc label_at {cell name} {
    load $cell
    select top cell
    findlabel $name
    lassign [lmap value [box values] {expr {$value / 200.0}}] x1 y1 x2 y2
    load refbuf
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# via3 with its pads laid along a horizontal track
proc via3_across {point} {
    lassign $point x y
    box values [expr {$x - 0.32}]um [expr {$y - 0.16}]um [expr {$x + 0.32}]um [expr {$y + 0.16}]um
    sky130::via3_draw
}

puts "refbuf: placing refbuf_amp and the decoder"

# The decoder stands in the space that refbuf_amp leaves inside its ring right of the DAC, 1.4 um
# clear of the DAC. It sits 3 um above refbuf_amp's lower edge, so that its vss can pass under the
# inner ring below it.
place refbuf_amp xamp 0 $channel
place refbuf_trimdec xdec [lindex [at refbuf_amp 56.1 0] 0] [lindex [at refbuf_amp 0 3.0] 1]

# take the outline from refbuf_amp's over the channel
load refbuf_amp
select top cell
lassign [lmap value [box values] {expr {$value / 200.0}}] amp_left amp_bottom amp_right amp_top
load refbuf
set width [lindex [at refbuf_amp $amp_right 0] 0]
set height [lindex [at refbuf_amp 0 $amp_top] 1]

# Fix the outline at the channel's lower edge, which the tracks' vias stop short of.
property FIXED_BBOX "0 0 [expr {round($width * 200)}] [expr {round($height * 200)}]"

# Check that the flow left each decoder pin on the edge that its strap leaves from.
set edges {
    trim\[5\] right trim\[4\] right trim\[3\] right trim\[2\] right trim\[1\] right trim\[0\] right
    trim_sign right trim_mag\[4\] right trim_mag\[2\] right trim_mag\[1\] right
    trim_mag\[0\] top trim_mag\[3\] bottom
}
foreach {pin edge} $edges {
    lassign [label_at refbuf_trimdec $pin] x y
    set found [dict get {right 29.5 top 40.0 bottom 0.0} $edge]
    set offset [expr {$edge eq "right" ? $x - $found : $y - $found}]
    if {abs($offset) > 0.5} {
        puts "refbuf: the decoder's $pin is no longer on its $edge edge, so its strap must be redrawn"
        quit -noprompt
    }
    dict set pins $pin [list $x $y]
}

puts "refbuf: tying the decoder's supply"

# Run the vdd strap down onto the inner ring.
lassign [at refbuf_trimdec 27.6 5.4] x y
paint_box metal4 [expr {$x - 0.8}] [lindex [at refbuf_amp 0 1.2] 1] [expr {$x + 0.8}] $y

# Take the vss strap under the inner ring in metal3 to the outer one.
lassign [at refbuf_trimdec 14.03 2.6] x y
set hop [lindex [at refbuf_amp 0 2.75] 1]
set ring [lindex [at refbuf_amp 0 0.45] 1]
paint_box metal4 [expr {$x - 0.8}] [expr {$hop - 0.32}] [expr {$x + 0.8}] $y
wire metal3 0.6 [list $x $hop] [list $x $ring]
via3_at $x $hop
via3_at $x $ring

puts "refbuf: drawing the trim straps"

# Carry each input straight out under the ring to the macro's right edge.
foreach bit {5 4 3 2 1 0} {
    set point [at refbuf_trimdec 29.2 [lindex [dict get $pins trim\[$bit\]] 1]]
    wire metal3 0.3 $point [list [expr {$width - 0.15}] [lindex $point 1]]
}

# Drop an output on a metal2 line to its track in the channel, and carry the DAC's input column
# down to meet it. The lines run between the decoder and the ring and under it, where refbuf_amp
# has no metal2.
proc track {net line_x line_top index} {
    global track_top track_pitch
    set y [expr {$track_top - $index * $track_pitch}]
    wire metal2 0.3 $line_top [list $line_x $y]
    via2_at $line_x $y
    via3_across [list $line_x $y]
    lassign [label_at refbuf_amp $net] column_x
    set column [at refbuf_amp $column_x 0.3]
    wire metal4 0.4 [list $line_x $y] [list [lindex $column 0] $y]
    wire metal3 0.6 $column [list [lindex $column 0] $y]
    via3_across [list [lindex $column 0] $y]
}

# outputs on the decoder's right edge
set index 0
foreach {pin net line_x} {trim_sign trim_sign 86.4 trim_mag\[1\] trim_mag1 87.1
    trim_mag\[2\] trim_mag2 87.8 trim_mag\[4\] trim_mag4 88.5} {
    set pin_point [at refbuf_trimdec 29.2 [lindex [dict get $pins $pin] 1]]
    set line_top [list [lindex [at refbuf_amp $line_x 0] 0] [lindex $pin_point 1]]
    wire metal3 0.3 $pin_point $line_top
    via2_at {*}$line_top
    track $net [lindex $line_top 0] $line_top $index
    incr index
}

# trim_mag0 from the top edge, along it to the outermost line
set pin_x [lindex [dict get $pins trim_mag\[0\]] 0]
set bend [at refbuf_trimdec $pin_x 40.6]
set line_top [list [lindex [at refbuf_amp 89.2 0] 0] [lindex $bend 1]]
wire metal2 0.3 [at refbuf_trimdec $pin_x 39.6] $bend
wire metal2 0.3 $bend $line_top
track trim_mag0 [lindex $line_top 0] $line_top $index
incr index

# trim_mag3 drops straight from the bottom edge
set pin_x [lindex [dict get $pins trim_mag\[3\]] 0]
set line_top [at refbuf_trimdec $pin_x 0.6]
track trim_mag3 [lindex $line_top 0] $line_top $index

puts "refbuf: labelling ports"

# Label a pin on a square of its metal at the edge, in the top cell.
proc edge_port {net index layer x y} {
    paint_box $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    port_label $net $index $layer $x $y
}

# refbuf_amp's pins on the top edge, then the code on the right edge
set index 1
foreach {net layer} {vdd metal3 vss metal4 ibias metal3 vref metal3 vsense metal3 vout metal3 pd metal3} {
    set x [lindex [at refbuf_amp {*}[label_at refbuf_amp $net]] 0]
    edge_port $net $index $layer $x [expr {$height - 0.2}]
    incr index
}
foreach bit {5 4 3 2 1 0} {
    set y [lindex [at refbuf_trimdec 0 [lindex [dict get $pins trim\[$bit\]] 1]] 1]
    edge_port trim$bit $index metal3 [expr {$width - 0.2}] $y
    incr index
}

# Check a flattened copy with the full rules.
flatten refbuf_flat
load refbuf_flat
select top cell
drc style drc(full)
drc on
drc check
drc catchup
puts "refbuf: [drc listall count total] Magic DRC errors"
foreach {error boxes} [drc listall why] {
    foreach box $boxes {
        puts "refbuf: $error at [lmap value $box {expr {$value / 200.0}}] um"
    }
}

# write the cell and its abstract
load refbuf
select top cell
puts "refbuf: [format %.2f $width] x [format %.2f $height] um"
gds write build/gds/refbuf.gds
puts "refbuf: wrote build/gds/refbuf.gds"
lef write build/lef/refbuf.lef -hide
puts "refbuf: wrote build/lef/refbuf.lef"
quit -noprompt
