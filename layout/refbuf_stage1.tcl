# refbuf_stage1 layout

puts "refbuf_stage1: placing devices"
drc off
units internal
snap internal
file mkdir build/mag build/gds
load refbuf_stage1

source layout/draw.tcl

# Every device has L = 1.
set length 1
set pitch [expr {$length + 0.29}]

# Rows are built around x = 0. The pair sits at y = 0, the mirror above it and the tail below,
# with the gate buses of both rows in the channel between them. Neighbours in a row share a
# guard ring side.
set row_pitch [expr {2 * $pitch + 1.14}]
set pair_y 0
set mirror_y 20
set tail_y -15.57

# input pair row (name drain gate source)
set pair_row {
    D1  vss  vss    vss
    M1A mir  vsense tail
    M2A out1 vref   tail
    M2B out1 vref   tail
    M1B mir  vsense tail
    D2  vss  vss    vss
}

# mirror row (name drain gate source)
set mirror_row {
    D3  vdd  vdd vdd
    M3A mir  mir vdd
    M4A out1 mir vdd
    M4B out1 mir vdd
    M3B mir  mir vdd
    D4  vdd  vdd vdd
}

# place both rows, every device of a row in one orientation
foreach {row y type width side stub_end body} [list \
        $pair_row $pair_y nfet_01v8_lvt 15 top 13.2 vss \
        $mirror_row $mirror_y pfet_01v8_lvt 5 bottom 14.0 vdd] {
    set column 0
    foreach {name drain gate source} $row {
        set x [expr {($column - 2.5) * $row_pitch}]
        device $type $name $x $y $width $length 2 $side $stub_end $drain $gate $source $body
        incr column
    }
}

# place the tail under the pair's common source
device nfet_01v8 M5 0 $tail_y 10 $length 8 bottom [expr {$tail_y - 7.4}] tail nbias vss vss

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
