# refbuf_trimdac layout

puts "refbuf_trimdac: placing the unit array"
drc off
units internal
snap internal
file mkdir build/mag build/gds
load refbuf_trimdac

source layout/draw.tcl

# Unit map, top row first, one entry per unit: the bit that owns it, or d for a dummy. The
# active units form a common-centroid 4 x 8 core inside a ring of dummies. Bit 0 sits beside the
# centre with a dummy opposite it.
set columns 10
set unit_map {
    d d d d d d d d d d
    d 4 3 4 3 3 4 3 4 d
    d 4 2 4 1 0 4 2 4 d
    d 4 2 4 d 1 4 2 4 d
    d 4 3 4 3 3 4 3 4 d
    d d d d d d d d d d
}
set rows [expr {[llength $unit_map] / $columns}]

# Place one single-finger device with its diffusion centred at x y. The gate contact is on top
# only, so both strips can run down out of the guard ring, each to its own end (an empty end
# keeps the strip inside). The stub runs up from the gate pad to gate_end.
proc part {type name x y width length gate_end source_end drain_end drain gate source body} {
    global contact_offset verticals
    set polarity [string range $type 0 3]
    set pitch [expr {$length + 0.29}]
    set half_width [expr {$pitch / 2.0 + 0.57}]
    set bottom [expr {$y - $width / 2.0 - 0.475}]
    set top [expr {$y + $width / 2.0 + [dict get {nfet 0.785 pfet 0.835} $polarity]}]
    box values [expr {$x - $half_width}]um ${bottom}um [expr {$x - $half_width}]um ${bottom}um
    magic::gencell sky130::sky130_fd_pr__$type $name w $width l $length nf 1 \
        guard 1 viagl 100 viagr 100 botc 0

    # extend the strips and record them
    foreach net [list $source $drain] end [list $source_end $drain_end] side {-1 1} {
        set strip_x [expr {$x + $side * $pitch / 2.0}]
        set strip_bottom [expr {$y - $width / 2.0}]
        if {$end ne ""} {
            paint_box metal1 [expr {$strip_x - 0.115}] $end [expr {$strip_x + 0.115}] $strip_bottom
            set strip_bottom $end
        }
        lappend verticals [list $net $strip_x $strip_bottom [expr {$y + $width / 2.0}]]
    }

    # record the ring sides
    foreach ring_x [list [expr {$x - $half_width}] [expr {$x + $half_width}]] {
        lappend verticals [list $body $ring_x [expr {$bottom + 0.025}] [expr {$top - 0.025}]]
    }

    # run the gate stub up
    if {$gate_end eq ""} {
        return
    }
    set pad_bottom [expr {$y + $width / 2.0 + [dict get $contact_offset $polarity] - 0.115}]
    paint_box metal1 [expr {$x - 0.16}] $pad_bottom [expr {$x + 0.16}] $gate_end
    lappend verticals [list $gate $x $pad_bottom $gate_end]
}

# Units are 1.45/4 as in the schematic, long for matching and output resistance, and 5.43 um
# apart, so that neighbours share a guard ring side. Every row has its vss strap across the
# strips, its nbias strap 1.2 um above and, 1.2 um apart below it, one leg strap for each bit that
# it holds.
set unit_width 1.45
set unit_length 4
set unit_pitch 5.43
set most_legs 0
for {set row 0} {$row < $rows} {incr row} {
    set bits [lsort -decreasing -unique [lsearch -all -inline -not \
        [lrange $unit_map [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]] d]]
    dict set row_bits $row $bits
    set most_legs [expr {max($most_legs, [llength $bits])}]
}
set array_left [expr {-$unit_pitch / 2.0}]
set array_right [expr {($columns - 0.5) * $unit_pitch}]

# Rows with active units share one pitch, with room for the most legs in any row, so that a
# gradient across the rows cancels in every bit. A row of dummies only leaves room for the straps
# between it and its neighbour.
set row_pitch [expr {2.4 + 1.2 * $most_legs}]
set row_y 0
for {set row 1} {$row < $rows} {incr row} {
    set above [llength [dict get $row_bits [expr {$row - 1}]]]
    if {$above > 0 && [llength [dict get $row_bits $row]] > 0} {
        set step $row_pitch
    } else {
        set step [expr {2.4 + 1.2 * max(1, $above)}]
    }
    lappend row_y [expr {[lindex $row_y end] - $step}]
}

# place the units, every one in the same orientation
for {set row 0} {$row < $rows} {incr row} {
    set y [lindex $row_y $row]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $unit_pitch}]
        set bit [lindex $unit_map [expr {$row * $columns + $column}]]
        set name unit_${row}_$column
        if {$bit eq "d"} {
            part nfet_01v8 $name $x $y $unit_width $unit_length "" "" "" vss vss vss vss

            # tie the dummy's strips and gate pad to its ring sides
            set pad_top [expr {$y + $unit_width / 2.0 + [dict get $contact_offset nfet] + 0.115}]
            paint_box metal1 [expr {$x - $unit_pitch / 2.0 - 0.115}] [expr {$y + $unit_width / 2.0}] \
                [expr {$x + $unit_pitch / 2.0 + 0.115}] $pad_top
            continue
        }
        set leg_y [expr {$y - 1.2 * ([lsearch [dict get $row_bits $row] $bit] + 1)}]
        part nfet_01v8 $name $x $y $unit_width $unit_length [expr {$y + 1.6}] "" \
            [expr {$leg_y - 0.4}] leg$bit nbias vss vss
    }
}

puts "refbuf_trimdac: placing the switches and inverters"

# Periphery in one row under the array, a slice for each input: its inverter NMOS and PMOS, then
# its switch pair, the sign slice last. Gates are strapped above the row. Strips run down to the
# tracks below it, 1.2 um apart, and straps of one slice share a track with those of the others.
set switch_y [expr {[lindex $row_y end] - 3.6}]
set periphery_x -1.9
set slice_pitch 9.0
set gate_y [expr {$switch_y + 1.4}]
set track_of {mir 1 leg 1 sum 2 vdd 3 out1 3 inverted 4}

# slices (input, left switch with its drain and source, right switch with its drain and source)
set slices {
    trim_mag4 {XMS4 sum leg4} {XMD4 vdd leg4}
    trim_mag3 {XMS3 sum leg3} {XMD3 vdd leg3}
    trim_mag2 {XMS2 sum leg2} {XMD2 vdd leg2}
    trim_mag1 {XMS1 sum leg1} {XMD1 vdd leg1}
    trim_mag0 {XMS0 sum leg0} {XMD0 vdd leg0}
    trim_sign {XMNEG mir sum} {XMPOS out1 sum}
}

# y of the track that carries a net below the row
proc track_y {net} {
    global switch_y track_of
    return [expr {$switch_y - 1.2 * [dict get $track_of [regsub {^leg\d$} $net leg]]}]
}

set slice 0
foreach {input left right} $slices {
    set x [expr {$periphery_x + $slice * $slice_pitch}]
    set tag [string toupper [string range $input 5 end]]
    set inverted_end [expr {[track_y inverted] - 0.4}]

    # Place the inverter, a minimum NMOS and a standard-threshold PMOS, because an lvt one leaks
    # about 0.7 uA in power-down. The NMOS source is tied to its ring, as the strip is too short
    # for a strap, and the PMOS ring to its source.
    part nfet_01v8 XMIN_$tag $x $switch_y 0.42 0.15 [expr {$gate_y + 0.4}] "" $inverted_end \
        ${input}_n $input vss vss
    paint_box metal1 [expr {$x - 0.905}] [expr {$switch_y - 0.1}] [expr {$x - 0.105}] [expr {$switch_y + 0.1}]
    set pmos_x [expr {$x + 2.4}]
    part pfet_01v8 XMIP_$tag $pmos_x $switch_y 1 0.5 [expr {$gate_y + 0.4}] [expr {[track_y vdd] - 0.4}] \
        $inverted_end ${input}_n $input vdd vdd
    paint_box metal1 [expr {$pmos_x - 1.08}] [expr {$switch_y - 0.1}] [expr {$pmos_x - 0.28}] [expr {$switch_y + 0.1}]

    # Place the switch pair, sharing a ring side. Steer and dump switches are minimum size, as
    # they pass at most 4.5 uA in triode. The sign pair is 1/0.5, near saturation, to cascode sum.
    if {$input eq "trim_sign"} {
        lassign {1 0.5} width length
    } else {
        lassign {0.42 0.15} width length
    }
    set left_x [expr {$x + 5.0}]
    set right_x [expr {$left_x + $length + 0.29 + 1.14}]
    foreach {name drain source} [concat $left $right] device_x [list $left_x $right_x] \
            gate [list $input ${input}_n] {
        part nfet_01v8 $name $device_x $switch_y $width $length [expr {$gate_y + 0.4}] \
            [expr {[track_y $source] - 0.4}] [expr {[track_y $drain] - 0.4}] $drain $gate $source vss
    }

    dict set slice_place $input [list $x $left_x $right_x [expr {($length + 0.29) / 2.0}]]
    incr slice
}

puts "refbuf_trimdac: drawing straps"

# strap the array rows
set strap_left [expr {$array_left - 0.2}]
set strap_right [expr {$array_right + 0.2}]
set top_leg {}
set nbias_rows {}
for {set row 0} {$row < $rows} {incr row} {
    set y [lindex $row_y $row]
    strap vss $y $strap_left $strap_right
    set bits [dict get $row_bits $row]
    if {[llength $bits] > 0} {
        strap nbias [expr {$y + 1.2}] $strap_left $strap_right
        lappend nbias_rows [expr {$y + 1.2}]
    }
    set track 1
    foreach bit $bits {
        set leg_y [expr {$y - 1.2 * $track}]
        strap leg$bit $leg_y $strap_left $strap_right
        if {![dict exists $top_leg $bit]} {
            dict set top_leg $bit $leg_y
        }
        incr track
    }
}

# strap each slice, the gates above the row and the strips below it
dict for {input place} $slice_place {
    lassign $place x left_x right_x half_pitch
    set inverted_x [expr {$right_x + 1.2}]
    strap $input $gate_y [expr {$x - 0.5}] [expr {$left_x + 0.4}]
    strap ${input}_n $gate_y [expr {$right_x - 0.4}] [expr {$inverted_x + 0.3}]
    strap ${input}_n [track_y inverted] [expr {$x + 0.22 - 0.4}] [expr {$inverted_x + 0.3}]
    if {$input eq "trim_sign"} {
        strap mir [track_y mir] [expr {$left_x + $half_pitch - 0.6}] [expr {$left_x + $half_pitch + 0.6}]
        strap out1 [track_y out1] [expr {$right_x + $half_pitch - 0.6}] [expr {$right_x + $half_pitch + 0.6}]
    } else {
        set leg leg[string index $input end]
        strap $leg [track_y leg] [expr {$left_x - $half_pitch - 0.4}] [expr {$right_x - $half_pitch + 0.4}]
    }
}

# strap the row's rings and the shared tracks
lassign [dict get $slice_place trim_mag4] first_x first_left
lassign [dict get $slice_place trim_sign] sign_x sign_left sign_right sign_half_pitch
strap vss $switch_y [expr {$first_x - 1.0}] [expr {$sign_right + 1.4}]
strap sum [track_y sum] [expr {$first_left + 0.22 - 0.4}] [expr {$sign_right - $sign_half_pitch + 0.4}]
strap vdd [track_y vdd] [expr {$first_x + 2.0 - 0.4}] [expr {$sign_x + 2.0 + 0.4}]

puts "refbuf_trimdac: drawing risers"

# Each slice has its inverted input and its leg on risers. The vss and nbias risers sit clear of
# the legs.
dict for {input place} $slice_place {
    lassign $place x left_x right_x
    riser ${input}_n [expr {$right_x + 1.2}] [track_y inverted] $gate_y
    if {$input ne "trim_sign"} {
        set bit [string index $input end]
        riser leg$bit [expr {($left_x + $right_x) / 2.0}] [track_y leg] [dict get $top_leg $bit]
    }
}
set vss_x [expr {$first_x + 2.4}]
set nbias_x [expr {($array_left + $array_right) / 2.0}]
riser vss $vss_x $switch_y 0
riser nbias $nbias_x [lindex $nbias_rows end] [lindex $nbias_rows 0]

puts "refbuf_trimdac: labelling ports"

# label the ports in schematic order
port_label vdd 1 metal2 [expr {$first_x + 3.5}] [track_y vdd]
port_label vss 2 metal3 $vss_x [expr {$switch_y + 3.0}]
port_label nbias 3 metal3 $nbias_x [expr {[lindex $nbias_rows 0] - 0.6}]
set inputs {trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0}
dict for {input place} $slice_place {
    port_label $input [expr {4 + [lsearch $inputs $input]}] metal2 [expr {[lindex $place 0] + 1.2}] $gate_y
}
port_label mir 10 metal2 [expr {$sign_left + $sign_half_pitch}] [track_y mir]
port_label out1 11 metal2 [expr {$sign_right + $sign_half_pitch}] [track_y out1]

# Check a flattened copy with the full rules. The kit's gate pads at L = 0.15 are below the
# metal1 minimum area inside their own cells, and only the stubs drawn here cover them.
flatten refbuf_trimdac_flat
load refbuf_trimdac_flat
select top cell
drc style drc(full)
drc on
drc check
drc catchup
puts "refbuf_trimdac: [drc listall count total] Magic DRC errors"

# write the cell
load refbuf_trimdac
cellname filepath refbuf_trimdac build/mag
save
gds write build/gds/refbuf_trimdac.gds
puts "refbuf_trimdac: wrote build/gds/refbuf_trimdac.gds"
quit -noprompt
