# refbuf_bias layout

puts "refbuf_bias: placing devices"
drc off
units internal
snap internal
file mkdir build/mag build/gds
load refbuf_bias

source layout/draw.tcl

# Rows from the top: the PMOS mirror between MI2 and MS3, the input mirror and its copy with
# the cascode MB1C on their right, then the small NMOS row. The two mirrors share one column
# pitch, so pg rises straight through both. Straps run inside the rows, and the gate buses
# in the channels between them and over the top.
set pmos_y 11.8
set nmos_y 0
set small_y -11.0
set top_bus_y [expr {$pmos_y + 4.0}]
set pg_bus_y 7.1
set nbias_bus_y -7.1
set pd_bus_y -8.7

# risers
set pd_x -7.0
set pdb_x -5.6
set ibias_x -0.965
set pg_x 0
set ncas_x 5.55
set vss_x 8.0

# Place a mirror row of four single-finger L = 1 units centred on x = 0, every unit in one
# orientation with its source and body on the supply (name drain).
set pitch 2.43
proc place_row {row type y width stub_end gate supply} {
    global pitch
    set column 0
    foreach {name drain} $row {
        device $type $name [expr {($column - 1.5) * $pitch}] $y $width 1 1 bottom $stub_end \
            $drain $gate $supply $supply
        incr column
    }
}

# place the PMOS mirror, two units a side in ABBA
set pmos_row {
    MP1A pg
    MP2A ncas
    MP2B ncas
    MP1B pg
}
place_row $pmos_row pfet_01v8_lvt $pmos_y 5 [expr {$pg_bus_y - 0.4}] pg vdd

# MI2 and the clamp MS3 are shorter, so each has a ring of its own 0.5 um from the mirror's,
# inside the same well. MS3 is drawn with its pg strip on the left, beside the mirror.
set mirror_edge [expr {2 * $pitch}]
set mi2_x [expr {-$mirror_edge - 0.5 - 0.965}]
set ms3_x [expr {$mirror_edge + 0.5 + 0.965}]
device pfet_01v8 MI2 $mi2_x $pmos_y 1 0.5 1 bottom [expr {$pg_bus_y - 0.4}] pdb pd vdd vdd
device pfet_01v8 MS3 $ms3_x $pmos_y 1 0.5 1 top [expr {$top_bus_y + 0.4}] vdd pdb pg vdd

# tie their vdd strips to their rings, and their rings to the mirror's, in metal1
foreach {left right} [list \
        [expr {$mi2_x - 0.965}] [expr {$mi2_x - 0.395}] \
        [expr {$mi2_x + 0.965}] [expr {-$mirror_edge}] \
        $mirror_edge [expr {$ms3_x - 0.965}] \
        [expr {$ms3_x + 0.395}] [expr {$ms3_x + 0.965}]] {
    paint_box metal1 [expr {$left - 0.115}] [expr {$pmos_y - 0.2}] [expr {$right + 0.115}] [expr {$pmos_y + 0.2}]
}

# Place the input mirror and its copy, two units each in ABBA, all in one orientation. The
# units are single 10 um fingers like the other nbias sinks, because 5 um fingers copy about
# 7% high into a 20 um sink.
set nmos_row {
    MB1A xb1
    MB2A pg
    MB2B pg
    MB1B xb1
}
place_row $nmos_row nfet_01v8 $nmos_y 10 [expr {$nbias_bus_y - 0.4}] nbias vss

# the cascode shares the mirror row's ring
set mb1c_x [expr {$mirror_edge + 1.36}]
device nfet_01v8 MB1C $mb1c_x $nmos_y 10 0.5 2 bottom [expr {$nbias_bus_y - 0.4}] ibias ncas xb1 vss

# Place the small NMOS row with shared ring sides, leaving a gap for Rnb under MB1A's gate
# stub. Each device is listed with the nets of its left and right strips, and its vss strip
# is tied to the ring beside it.
set small_row {
    MI1  0.15 1.58 pd   pdb   vss
    gap  0    1.7  {}   {}    {}
    MS1A 0.5  1.93 pd   vss   ibias
    MS1B 0.5  1.93 pd   ibias vss
    MS2  0.5  1.93 pd   vss   ncas
    MNC  4    5.43 ncas ncas  vss
}
set rnb_x [expr {-1.5 * $pitch}]
set x [expr {$rnb_x - 0.6 - 1.58}]
foreach {name length width gate left right} $small_row {
    if {$name eq "gap"} {
        set x [expr {$x + $width}]
        continue
    }
    set center [expr {$x + $width / 2.0}]
    set stub_end [expr {$gate eq "ncas" ? $nbias_bus_y + 0.4 : $pd_bus_y + 0.4}]
    device nfet_01v8 $name $center $small_y 1 $length 1 top $stub_end $right $gate $left vss
    set half_pitch [expr {($length + 0.29) / 2.0}]
    if {$left eq "vss"} {
        set tie [list $x [expr {$center - $half_pitch}]]
    } else {
        set tie [list [expr {$center + $half_pitch}] [expr {$x + $width}]]
    }
    paint_box metal1 [expr {[lindex $tie 0] - 0.115}] [expr {$small_y - 0.2}] \
        [expr {[lindex $tie 1] + 0.115}] [expr {$small_y + 0.2}]

    # Join the gate pads on the far side with a pad as wide as the stub, because at L = 0.15
    # the bar that device draws there is narrower than the metal1 minimum width.
    if {$length < 0.35} {
        set far_y [expr {$small_y - 0.775}]
        paint_box metal1 [expr {$center - 0.16}] [expr {$far_y - 0.245}] [expr {$center + 0.16}] \
            [expr {$far_y + 0.115}]
    }
    set x [expr {$x + $width}]
}
set small_right $x

# join MI1's ring to the rest across the gap in li1, under Rnb
paint_box li [expr {$rnb_x - 0.6}] [expr {$small_y - 1.37}] [expr {$rnb_x + 1.1}] [expr {$small_y - 1.2}]

# Continue MB1A's gate stub down as Rnb, a metal1 strap with a 2 um resistor body, to the
# ibias strap of the small row.
paint_box metal1 [expr {$rnb_x - 0.25}] [expr {$small_y - 0.4}] [expr {$rnb_x + 0.25}] \
    [expr {$nbias_bus_y + 0.32}]
paint_box rm1 [expr {$rnb_x - 0.25}] [expr {$small_y + 0.55}] [expr {$rnb_x + 0.25}] \
    [expr {$small_y + 2.55}]
lappend verticals [list ibias $rnb_x [expr {$small_y - 0.4}] [expr {$small_y + 0.5}]]

puts "refbuf_bias: drawing straps"

# strap the PMOS row and its gate buses
strap pdb $top_bus_y [expr {$pdb_x - 0.45}] [expr {$ms3_x + 0.6}]
strap ncas [expr {$pmos_y + 1.6}] -0.97 [expr {$ncas_x + 0.4}]
strap pdb $pmos_y [expr {$mi2_x + 0.395 - 0.4}] [expr {$pdb_x + 0.45}]
strap pg $pmos_y -3.4 [expr {$ms3_x - 0.395 + 0.4}]
strap vdd [expr {$pmos_y - 1.6}] -4.7 4.7
strap pd $pg_bus_y [expr {$pd_x - 0.45}] [expr {$mi2_x + 0.4}]
strap pg $pg_bus_y -4.1 4.1

# strap the mirror row
strap ibias [expr {$nmos_y + 2.4}] [expr {$ibias_x - 0.45}] [expr {$mb1c_x + 0.4}]
strap pg [expr {$nmos_y + 0.8}] -0.97 2.26
strap xb1 [expr {$nmos_y - 0.8}] -3.4 [expr {$mb1c_x + 1.19}]
strap vss [expr {$nmos_y - 2.4}] -5.2 [expr {$vss_x + 0.4}]

# strap the gate buses under the mirror row
strap nbias $nbias_bus_y -4.05 4.05
strap ncas $nbias_bus_y [expr {$ncas_x - 1.04}] [expr {$mb1c_x + 0.4}]
strap pd $pd_bus_y [expr {$pd_x - 0.45}] 2.68

# strap the small row
strap pdb $small_y [expr {$pdb_x - 0.45}] -4.86
strap ibias $small_y [expr {$rnb_x - 0.4}] 0.45
strap ncas $small_y 1.22 [expr {$ncas_x + 0.4}]
strap vss $small_y [expr {$small_right - 0.96}] [expr {$vss_x + 0.4}]

puts "refbuf_bias: drawing risers"

# join the rows
riser pd $pd_x $pd_bus_y $pg_bus_y
riser pdb $pdb_x $small_y $top_bus_y
riser ibias $ibias_x $small_y [expr {$nmos_y + 2.4}]
riser pg $pg_x [expr {$nmos_y + 0.8}] $pmos_y
riser ncas $ncas_x $small_y [expr {$pmos_y + 1.6}]
riser vss $vss_x $small_y [expr {$nmos_y - 2.4}]

puts "refbuf_bias: labelling ports"

# label the ports in schematic order
port_label vdd 1 metal2 -2.0 [expr {$pmos_y - 1.6}]
port_label vss 2 metal3 $vss_x -5.0
port_label ibias 3 metal3 $ibias_x -5.0
port_label pd 4 metal3 $pd_x 0
port_label pdb 5 metal3 $pdb_x 0
port_label nbias 6 metal2 0 $nbias_bus_y
port_label ncas 7 metal3 $ncas_x -5.0

# Check a flattened copy with the full rules. The kit's gate pads at short L are below the
# metal1 minimum area inside their own cells, and only the bars drawn here cover them.
flatten refbuf_bias_flat
load refbuf_bias_flat
select top cell
drc style drc(full)
drc on
drc check
drc catchup
puts "refbuf_bias: [drc listall count total] Magic DRC errors"
foreach {error boxes} [drc listall why] {
    foreach box $boxes {
        puts "refbuf_bias: $error at [lmap value $box {expr {$value / 200.0}}] um"
    }
}

# write the cell
load refbuf_bias
cellname filepath refbuf_bias build/mag
save
gds write build/gds/refbuf_bias.gds
puts "refbuf_bias: wrote build/gds/refbuf_bias.gds"
quit -noprompt
