# Layout drawing procedures

# Strip pitch, pad sizes and ring offsets follow the kit's generator at L = 0.35 and 1 um.
# The gate contact offset differs between nfet and pfet.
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

proc via3_at {x y} {
    box values [expr {$x - 0.16}]um [expr {$y - 0.32}]um [expr {$x + 0.16}]um [expr {$y + 0.32}]um
    sky130::via3_draw
}

# Place one generated device centred at x y. Strips alternate source and drain from the left,
# the guard ring is the body tap, and the gate pads are joined by a bar with a stub that
# runs from the gate side to stub_end.
proc device {type name x y width length fingers side stub_end drain gate source body} {
    global contact_offset verticals
    set polarity [string range $type 0 3]
    set pitch [expr {$length + 0.29}]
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

    # Join the pads on the far side too, widened outwards, because a lone pad at L = 0.35 is
    # below the metal1 minimum area.
    if {$length >= 0.5} {
        return
    }
    set far_y [expr {$y - $sign * $pad_offset}]
    paint_box metal1 [expr {$x - $bar_half}] [expr {min($far_y - 0.115, $far_y - $sign * 0.245)}] \
        [expr {$x + $bar_half}] [expr {max($far_y + 0.115, $far_y - $sign * 0.245)}]
}

# Place one MIM plate with its lower left corner at x y. The bottom plate (metal3) reaches
# 0.2 past the plate and carries a metal4 contact column on its right.
proc plate {name x y width} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $width l $width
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

# Draw a straight wire between two points on one axis, its ends squared off half a width beyond.
proc wire {layer width from to} {
    lassign $from x1 y1
    lassign $to x2 y2
    set half [expr {$width / 2.0}]
    paint_box $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc port_label {net index layer x y} {
    box values [expr {$x - 0.2}]um [expr {$y - 0.2}]um [expr {$x + 0.2}]um [expr {$y + 0.2}]um
    label $net c $layer
    port make $index
}
