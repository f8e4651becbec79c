# refbuf_stage1 layout

puts "refbuf_stage1: placing devices"
drc off
units internal
snap internal
file mkdir build/mag build/gds
load refbuf_stage1

# Every device has L = 1. Strip pitch, pad sizes and ring offsets are those of the kit's
# generator at that length, and the gate contact offset differs between nfet and pfet.
set length 1
set pitch [expr {$length + 0.29}]
set contact_offset {nfet 0.275 pfet 0.32}

# vertical metal1 (strips, ring sides, gate stubs) and metal2 straps, by net
set verticals {}
set straps {}

proc paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1_at {x y} {
    box values [expr {$x - 0.13}]um [expr {$y - 0.29}]um [expr {$x + 0.13}]um [expr {$y + 0.29}]um
    sky130::via1_draw
}

proc via2_at {x y} {
    box values [expr {$x - 0.14}]um [expr {$y - 0.29}]um [expr {$x + 0.14}]um [expr {$y + 0.29}]um
    sky130::via2_draw
}

# Place one generated device centred at x y. Strips alternate source and drain from the left,
# the guard ring is the body tap, and the gate pads are joined by a bar with a stub that
# runs from the gate side to stub_end.
proc device {type name x y width fingers side stub_end drain gate source body} {
    global length pitch contact_offset verticals
    set polarity [string range $type 0 3]
    set half_width [expr {$fingers * $pitch / 2.0 + 0.57}]
    set pad_offset [expr {$width / 2.0 + [dict get $contact_offset $polarity]}]
    set half_height [expr {$pad_offset + 0.51}]
    box values [expr {$x - $half_width}]um [expr {$y - $half_height}]um \
        [expr {$x - $half_width}]um [expr {$y - $half_height}]um
    magic::gencell sky130::sky130_fd_pr__$type $name w $width l $length nf $fingers \
        guard 1 viagl 100 viagr 100

    # record strips and ring sides
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set strip_x [expr {$x + ($strip - $fingers / 2.0) * $pitch}]
        set net [expr {$strip % 2 ? $drain : $source}]
        lappend verticals [list $net $strip_x [expr {$y - $width / 2.0}] [expr {$y + $width / 2.0}]]
    }
    foreach ring_x [list [expr {$x - $half_width}] [expr {$x + $half_width}]] {
        lappend verticals [list $body $ring_x [expr {$y - $half_height}] [expr {$y + $half_height}]]
    }

    # join the gate pads and run the stub out
    set sign [expr {$side eq "top" ? 1 : -1}]
    set pad_y [expr {$y + $sign * $pad_offset}]
    set bar_half [expr {$fingers * $pitch / 2.0 - 0.165}]
    paint_box metal1 [expr {$x - $bar_half}] [expr {$pad_y - 0.115}] \
        [expr {$x + $bar_half}] [expr {$pad_y + 0.115}]
    set stub_start [expr {$pad_y - $sign * 0.115}]
    paint_box metal1 [expr {$x - 0.16}] [expr {min($stub_start, $stub_end)}] \
        [expr {$x + 0.16}] [expr {max($stub_start, $stub_end)}]
    lappend verticals [list $gate $x [expr {min($stub_start, $stub_end)}] [expr {max($stub_start, $stub_end)}]]
}

# Draw a horizontal metal2 strap with a via1 on every vertical of its net that it crosses.
proc strap {net y x1 x2} {
    global verticals straps
    paint_box metal2 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
    foreach vertical $verticals {
        lassign $vertical vertical_net x bottom top
        if {$vertical_net eq $net && $x > $x1 && $x < $x2 && $y - 0.3 >= $bottom && $y + 0.3 <= $top} {
            paint_box metal1 [expr {$x - 0.16}] [expr {$y - 0.32}] [expr {$x + 0.16}] [expr {$y + 0.32}]
            via1_at $x $y
        }
    }
    lappend straps [list $net $y $x1 $x2]
}

# Draw a vertical metal3 riser with a via2 on every strap of its net that it crosses.
proc riser {net x y1 y2} {
    global straps
    paint_box metal3 [expr {$x - 0.3}] [expr {$y1 - 0.4}] [expr {$x + 0.3}] [expr {$y2 + 0.4}]
    foreach strap $straps {
        lassign $strap strap_net y left right
        if {$strap_net eq $net && $y >= $y1 && $y <= $y2 && $x > $left && $x < $right} {
            via2_at $x $y
        }
    }
}

proc port_label {net index layer x y} {
    box values [expr {$x - 0.2}]um [expr {$y - 0.2}]um [expr {$x + 0.2}]um [expr {$y + 0.2}]um
    label $net c $layer
    port make $index
}

# Rows are built around x = 0. The pair sits at y = 0, the mirror above it and the tail below,
# with the gate buses of both rows in the channel between them. Neighbours in a row share a
# guard ring side.
set row_pitch [expr {2 * $pitch + 1.14}]
set pair_y 0
set mirror_y 20
set tail_y -15.57

# place the input pair row (name drain gate source)
set pair_row {
    D1  vss  vss    vss
    M1A mir  vsense tail
    M2A out1 vref   tail
    M2B out1 vref   tail
    M1B mir  vsense tail
    D2  vss  vss    vss
}
set column 0
foreach {name drain gate source} $pair_row {
    set x [expr {($column - 2.5) * $row_pitch}]
    device nfet_01v8_lvt $name $x $pair_y 15 2 top 13.2 $drain $gate $source vss
    incr column
}

# place the mirror row (name drain gate source)
set mirror_row {
    D3  vdd  vdd vdd
    M3A mir  mir vdd
    M4A out1 mir vdd
    M4B out1 mir vdd
    M3B mir  mir vdd
    D4  vdd  vdd vdd
}
set column 0
foreach {name drain gate source} $mirror_row {
    set x [expr {($column - 2.5) * $row_pitch}]
    device pfet_01v8_lvt $name $x $mirror_y 5 2 bottom 14.0 $drain $gate $source vdd
    incr column
}

# place the tail under the pair's common source
device nfet_01v8 M5 0 $tail_y 10 8 bottom [expr {$tail_y - 7.4}] tail nbias vss vss

puts "refbuf_stage1: drawing straps"

# strap the pair, mir and out1 at equal length
strap mir 2.4 -12.8 12.8
strap out1 0.8 -12.8 12.8
strap tail -0.8 -12.8 12.8
strap vss -2.4 -14.0 14.0

# strap the gate buses of both rows
strap vss 9.6 -14.0 14.0
strap vref 11.2 -12.8 12.8
strap vsense 12.8 -12.8 12.8
strap mir 14.4 -12.8 12.8
strap vdd 16.0 -15.2 15.2

# strap the mirror, mir and out1 at equal length and the same offset as in the pair
strap mir [expr {$mirror_y + 1.6}] -12.8 12.8
strap out1 $mirror_y -12.8 12.8
strap vdd [expr {$mirror_y - 1.6}] -15.2 15.2

# strap the tail and its gate
strap tail [expr {$tail_y + 0.8}] -6.0 6.0
strap vss [expr {$tail_y - 0.8}] -14.0 14.0
strap nbias [expr {$tail_y - 7.0}] -6.0 6.0

# join the rows with mirrored risers
riser tail 0 [expr {$tail_y + 0.8}] -0.8
riser mir -12.5 2.4 [expr {$mirror_y + 1.6}]
riser out1 12.5 0.8 $mirror_y
foreach x {-13.7 13.7} {
    riser vss $x [expr {$tail_y - 0.8}] 9.6
}
foreach x {-14.9 14.9} {
    riser vdd $x 16.0 [expr {$mirror_y - 1.6}]
}

puts "refbuf_stage1: labelling ports"

# label the ports in schematic order
port_label vdd 1 metal3 -14.9 [expr {$mirror_y - 1.6}]
port_label vss 2 metal3 -13.7 -2.4
port_label vsense 3 metal2 0 12.8
port_label vref 4 metal2 0 11.2
port_label mir 5 metal3 -12.5 8.0
port_label out1 6 metal3 12.5 8.0
port_label nbias 7 metal2 0 [expr {$tail_y - 7.0}]

# check and write
select top cell
drc on
drc check
drc catchup
puts "refbuf_stage1: [drc listall count total] Magic DRC errors"
cellname filepath refbuf_stage1 build/mag
save
gds write build/gds/refbuf_stage1.gds
puts "refbuf_stage1: wrote build/gds/refbuf_stage1.gds"
quit -noprompt
