# refbuf_comp layout

puts "refbuf_comp: placing devices"
drc off
units internal
snap internal
file mkdir build/mag build/gds
load refbuf_comp

source layout/draw.tcl

# Rows from the top: the vdd well (MR1, MR3 and the clamps), the nulling device beside its
# replica units, then the servo sink with MFS and the follower side by side. Straps run inside
# the rows on a 1.6 um grid, gate buses in the channels between rows. Mz's drain leaves at the
# replica row's centre on the right, the side that faces stage2's Miller plates, under the
# servo plate, which stands beside the vdd row.
set vdd_y 15.0
set replica_y 0
set sink_y -16.0

# Every finger is 7 um wide or more, where the kit's models use the bin of the schematic's
# single devices. MFS and the clamps keep the schematic's own width.
set unit_width 10
set mz_width 13.25

# left-hand risers over the row ends, and the servo riser between Mz and the follower
set vss_x -2.0
set vdd_x -0.8
set vrg_x 0.4
set e_x 15.3

# place the replica units and Mz in one orientation (name drain source)
set unit_pitch 2.42
set replica_row {
    MR2E vss s4
    MR2D s4  s3
    MR2C s3  s2
    MR2B s2  s1
    MR2A s1  r1
}
set column 0
foreach {name drain source} $replica_row {
    set x [expr {$column * $unit_pitch}]
    device pfet_01v8_lvt $name $x $replica_y $unit_width 0.35 2 bottom [expr {$replica_y - 8.48}] \
        $drain vrg $source r1
    incr column
}

# Mz sits in its own well, which must clear the replica well and the vdd well by 1.27 um.
set mz_x 14.5
device pfet_01v8_lvt MZ $mz_x $replica_y $mz_width 0.35 2 bottom [expr {$replica_y - 8.48}] \
    nz vrg out1 out1

# Place the vdd row, MR1 and MR3 as an ABBA quad between the clamps. The clamps are shorter,
# so each has a ring of its own 0.5 um from the quad's, inside the same well.
set quad_pitch 2.93
set quad_x 8.615
set quad_row {
    MR1A r1
    MR3A e
    MR3B e
    MR1B r1
}
set column 0
foreach {name drain} $quad_row {
    set x [expr {$quad_x + ($column - 1.5) * $quad_pitch}]
    device pfet_01v8_lvt $name $x $vdd_y 8.75 1.5 1 bottom [expr {$vdd_y - 7.23}] $drain r1 vdd vdd
    incr column
}
set quad_left [expr {$quad_x - 2 * $quad_pitch}]
set quad_right [expr {$quad_x + 2 * $quad_pitch}]
set ms5_x [expr {$quad_left - 0.5 - 0.965}]
set ms6_x [expr {$quad_right + 0.5 + 0.965}]
device pfet_01v8 MS5 $ms5_x $vdd_y 1 0.5 1 bottom [expr {$vdd_y - 3.6}] vrg pdb vdd vdd
device pfet_01v8 MS6 $ms6_x $vdd_y 1 0.5 1 bottom [expr {$vdd_y - 3.6}] vdd pdb e vdd

# tie each clamp's vdd strip to its outer ring side, and its ring to the quad's, in metal1
foreach {strip_x ring_x} [list [expr {$ms5_x - 0.395}] [expr {$ms5_x - 0.965}] \
                              [expr {$ms6_x + 0.395}] [expr {$ms6_x + 0.965}] \
                              [expr {$ms5_x + 0.965}] $quad_left \
                              [expr {$ms6_x - 0.965}] $quad_right] {
    paint_box metal1 [expr {min($strip_x, $ring_x) - 0.115}] [expr {$vdd_y - 0.2}] \
        [expr {max($strip_x, $ring_x) + 0.115}] [expr {$vdd_y + 0.2}]
}

# place the sink, two series pairs with the upper units in the middle (name drain source)
set sink_x 8.0
set sink_pitch 3.72
set sink_row {
    MRS1B sk1 vss
    MRS1A e   sk1
    MRS2A e   sk2
    MRS2B sk2 vss
}
set column 0
foreach {name drain source} $sink_row {
    set x [expr {$sink_x + ($column - 1.5) * $sink_pitch}]
    device nfet_01v8 $name $x $sink_y $unit_width 1 2 top [expr {$sink_y + 7.185}] \
        $drain nbias $source vss
    incr column
}

# MFS is shorter than the sink units, so its ring stands 0.5 um apart
set mfs_x [expr {$sink_x - 2 * $sink_pitch - 0.5 - 1.215}]
device nfet_01v8 MFS $mfs_x $sink_y 4 1 1 top [expr {$sink_y + 7.185}] vss nbias vrg vss

# place the follower right of the servo riser
set mf_x 20.95
device nfet_01v8_lvt MF $mf_x $sink_y $unit_width 1 4 bottom [expr {$sink_y - 7.185}] vdd e vrg vss

# Place the servo plate right of the servo riser, clear of the nz strap under it, and take its
# bottom plate down to the sink row's vss strap right of the follower.
set servo_x 16.9
set servo_y 3.6
set servo_size 16
set servo_vss_x 25.0
plate XCE $servo_x $servo_y $servo_size

# nz leaves at the right-hand edge, in metal4
set nz_x 34.6

puts "refbuf_comp: drawing straps"

# strap the replica row
strap vss [expr {$replica_y + 3.2}] [expr {$vss_x - 0.5}] 0.35
strap r1 [expr {$replica_y + 3.2}] 6.5 11.3
strap out1 [expr {$replica_y + 3.2}] [expr {$mz_x - 1.61}] [expr {$mz_x + 1.61}]
strap s4 [expr {$replica_y + 1.6}] -0.99 2.77
strap s2 [expr {$replica_y + 1.6}] 3.85 7.61
strap s3 $replica_y 1.43 5.19
strap s1 $replica_y 6.27 10.03
strap nz $replica_y [expr {$mz_x - 0.35}] [expr {$nz_x + 0.5}]
strap vrg [expr {$replica_y - 8.08}] [expr {$vrg_x - 0.5}] [expr {$mz_x + 0.6}]

# strap the vdd row
strap r1 [expr {$vdd_y - 6.83}] [expr {$quad_left + 0.8}] [expr {$quad_right - 0.8}]
strap vdd [expr {$vdd_y + 3.2}] [expr {$vdd_x - 0.5}] [expr {$quad_right + 0.4}]
strap r1 [expr {$vdd_y + 1.6}] [expr {$quad_left + 1.5}] [expr {$quad_right - 0.2}]
strap vrg $vdd_y [expr {$vrg_x - 0.5}] [expr {$ms5_x + 0.67}]
strap e $vdd_y [expr {$quad_x - 1.0}] [expr {$e_x + 0.5}]
strap pdb [expr {$vdd_y - 3.2}] [expr {$ms5_x - 0.6}] [expr {$ms6_x + 0.6}]

# strap the sink row and the follower
set sink_end [expr {$sink_x + 2 * $sink_pitch}]
strap nbias [expr {$sink_y + 6.785}] [expr {$mfs_x - 0.6}] [expr {$sink_end - 1.26}]
strap e [expr {$sink_y + 3.2}] [expr {$sink_x - 2.21}] [expr {$e_x + 0.5}]
strap sk1 [expr {$sink_y + 1.6}] [expr {$sink_x - 5.93}] [expr {$sink_x - 0.22}]
strap sk2 [expr {$sink_y + 1.6}] [expr {$sink_x + 0.22}] [expr {$sink_x + 5.93}]
strap vrg $sink_y [expr {$mfs_x - 1.0}] [expr {$mf_x + 2.93}]
strap vss [expr {$sink_y - 1.6}] [expr {$vss_x - 0.5}] [expr {$servo_vss_x + 0.4}]
strap vdd [expr {$sink_y - 3.2}] [expr {$vdd_x - 0.5}] [expr {$mf_x + 1.64}]
strap e [expr {$sink_y - 6.785}] [expr {$e_x - 0.5}] [expr {$mf_x + 0.6}]

puts "refbuf_comp: drawing risers and plate wiring"

# join the rows
riser vrg $vrg_x $sink_y $vdd_y
riser vdd $vdd_x [expr {$sink_y - 3.2}] [expr {$vdd_y + 3.2}]
riser vss $vss_x [expr {$sink_y - 1.6}] [expr {$replica_y + 3.2}]
riser r1 7.0 [expr {$replica_y + 3.2}] [expr {$vdd_y + 1.6}]
riser e $e_x [expr {$sink_y - 6.785}] $vdd_y

# take e across to the servo top plate in metal4
set servo_tap_y [expr {$servo_y + 6.0}]
via3_at $e_x $servo_tap_y
paint_box metal4 [expr {$e_x - 0.5}] [expr {$servo_tap_y - 0.5}] [expr {$servo_x + 3.0}] \
    [expr {$servo_tap_y + 0.5}]

# run the servo bottom plate's riser up from the vss strap into the plate's metal3
riser vss $servo_vss_x [expr {$sink_y - 1.6}] [expr {$servo_y + 0.2}]

# bring nz up to metal4 at the right-hand edge
via2_at $nz_x $replica_y
via3_at $nz_x $replica_y
paint_box metal4 [expr {$nz_x - 0.5}] [expr {$replica_y - 0.5}] [expr {$nz_x + 0.5}] \
    [expr {$replica_y + 0.5}]

puts "refbuf_comp: labelling ports"

# label the ports in schematic order
port_label vdd 1 metal3 $vdd_x [expr {$vdd_y - 4.0}]
port_label vss 2 metal3 $vss_x [expr {$replica_y - 4.0}]
port_label out1 3 metal2 $mz_x [expr {$replica_y + 3.2}]
port_label nz 4 metal4 $nz_x $replica_y
port_label nbias 5 metal2 $sink_x [expr {$sink_y + 6.785}]
port_label pdb 6 metal2 $quad_x [expr {$vdd_y - 3.2}]

# Check a flattened copy with the full rules. The kit's gate pads at L = 0.35 are below the
# metal1 minimum area inside their own cells, and only the bars drawn here cover them.
flatten refbuf_comp_flat
load refbuf_comp_flat
select top cell
drc style drc(full)
drc on
drc check
drc catchup
puts "refbuf_comp: [drc listall count total] Magic DRC errors"
foreach {error boxes} [drc listall why] {
    foreach box $boxes {
        puts "refbuf_comp: $error at [lmap value $box {expr {$value / 200.0}}] um"
    }
}

# write the cell
load refbuf_comp
cellname filepath refbuf_comp build/mag
save
gds write build/gds/refbuf_comp.gds
puts "refbuf_comp: wrote build/gds/refbuf_comp.gds"
quit -noprompt
