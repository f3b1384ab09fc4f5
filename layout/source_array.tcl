# krisetdac source array: 16 reference and 255 source units with a dummy ring
# Run by `make layout` in build/layout/source_array, with Magic in batch and the sky130A rc file.

# Placement
#
# The 272 unit slots form 17 rows by 16 columns, inside a ring of dummies. Row 8,
# the centre row, holds the binary sources and one spare, in point-symmetric pairs
# of columns (s15 in 0/15 2/13 4/11 6/9, s16 in 1/14 5/10, s17 in 3/12, s18 in 7
# beside the spare in 8). The other 16 rows hold 16 groups of 16 units, one unit of
# each group in every column, so no group moves with a gradient along x. In column
# c < 8 group g sits in row L[(g + 2c) mod 16], where L is the row list without the
# centre row, and column 15 - c mirrors it through the centre, so every group's
# centroid is the array's and a linear gradient in y cancels as well. The step of
# two rows gives every group the same sum of squared row and column offsets (204
# and 680 cells^2), so a bowl-shaped gradient shifts all groups alike. What is left
# is each group's xy moment, a saddle; the group nearest the mean moment becomes the
# reference column and the rest are taken in the order that keeps the running sum
# of their moments closest to zero, so the thermometer code switches them in the
# order that cancels the saddle in the INL.
set columns 16
set rows 17
set centre_row 8
set row_list {}
for {set row 0} {$row < $rows} {incr row} {
    if {$row != $centre_row} { lappend row_list $row }
}

proc slot_group {group column} {
    global row_list columns rows
    if {$column < $columns / 2} {
        return [lindex $row_list [expr {($group + 2 * $column) % 16}]]
    }
    return [expr {$rows - 1 - [slot_group $group [expr {$columns - 1 - $column}]]}]
}

# moments and switching order
set moments {}
for {set group 0} {$group < 16} {incr group} {
    set moment 0.0
    for {set column 0} {$column < $columns} {incr column} {
        set row [slot_group $group $column]
        set moment [expr {$moment + ($column - 7.5) * ($row - $centre_row)}]
    }
    lappend moments $moment
}
set mean [expr {[tcl::mathop::+ {*}$moments] / 16.0}]
set reference 0
for {set group 1} {$group < 16} {incr group} {
    if {abs([lindex $moments $group] - $mean) < abs([lindex $moments $reference] - $mean)} {
        set reference $group
    }
}
set left {}
for {set group 0} {$group < 16} {incr group} {
    if {$group != $reference} { lappend left $group }
}
set thermometer_mean [expr {([tcl::mathop::+ {*}$moments] - [lindex $moments $reference]) / 15.0}]
set order {}
set running 0.0
while {[llength $left]} {
    set best [lindex $left 0]
    foreach group $left {
        set here [expr {abs($running + [lindex $moments $group] - $thermometer_mean)}]
        if {$here < abs($running + [lindex $moments $best] - $thermometer_mean)} { set best $group }
    }
    set running [expr {$running + [lindex $moments $best] - $thermometer_mean}]
    lappend order $best
    set left [lsearch -all -inline -not -exact $left $best]
}
puts "placement: reference group $reference, thermometer order $order"
puts "placement: xy moments $moments"

# net of every group and slot; tracks 0 to 18 carry s0 to s18, track 19 the reference column
set nets {}
for {set source 0} {$source < 19} {incr source} { lappend nets s$source }
lappend nets refcolumn
array set group_track [list $reference 19]
foreach group $order source {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14} {
    set group_track($group) $source
}
set binary_track {15 16 15 17 15 16 15 18 spare 15 16 15 17 15 16 15}

proc slot_track {row column} {
    global centre_row binary_track group_track
    if {$row == $centre_row} { return [lindex $binary_track $column] }
    for {set group 0} {$group < 16} {incr group} {
        if {[slot_group $group $column] == $row} { return $group_track($group) }
    }
    error "no group at row $row, column $column"
}

# Unit cell
#
# A unit (W 1.5, L 8) and its cascode (W 1.5, L 1) side by side, 14.3 um by 2.8 um,
# with an n-tap in the gap so that no p-diffusion lies 15 um from a tap. The unit's
# gate contact is on top and the cascode's at the bottom, where the vbp and vbc row
# lines pick them up. The vdd line runs in metal2 over the unit's source, and the
# cascode's drain comes up to metal2 for the output stub. The cell is wide enough
# for the 20 output tracks in metal3 above it and two vss shields, one each side of
# the reference column's track. Unshielded, a switching neighbour coupled 125 fF
# into the reference column and kicked the reference loop, whose slow recovery
# left 0.17 LSB of DNL at the slow corner in a 0.6 us hold.
set cell_width 14.3
set cell_height 2.8
set track_pitch 0.65
set unit_x 4.57
set cascode_x 10.15
set tap_x 12.2
set device_y 1.5
set vbp_y 2.39
set vbc_y 0.25
set vdd_y 1.75
set stub_y 0.89
set source_x [expr {$unit_x - 4.145}]
set drain_x [expr {$cascode_x + 0.645}]
set bar_x0 [expr {$unit_x + 4.03}]
set bar_x1 [expr {$cascode_x - 0.53}]

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc ntap {x0 y0 x1 y1} {
    rect nsubdiff $x0 $y0 $x1 $y1
    rect locali [expr {$x0 + 0.08}] [expr {$y0 + 0.08}] [expr {$x1 - 0.08}] [expr {$y1 - 0.08}]
    rect metal1 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    rect nsubdiffcont [expr {$x0 + 0.165}] [expr {$y0 + 0.165}] [expr {$x1 - 0.165}] [expr {$y1 - 0.165}]
    rect viali [expr {$x0 + 0.165}] [expr {$y0 + 0.165}] [expr {$x1 - 0.165}] [expr {$y1 - 0.165}]
}

# slots of the tracks and buses: s0 to s18, a shield, the reference column, a shield
proc slot {track} {
    return [expr {$track < 19 ? $track : 20}]
}

proc track_x {track} {
    global track_pitch
    return [expr {0.35 + $track_pitch * [slot $track]}]
}

proc shield_x {side} {
    global track_pitch
    return [expr {0.35 + $track_pitch * ($side eq "low" ? 19 : 21)}]
}

# the generators place an instance with its box's lower left at the cursor
proc device {name x y params} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name {*}$params guard 0
}

load unit -force
device xu [expr {$unit_x - 4.47}] [expr {$device_y - 1.24}] {w 1.5 l 8 topc 1 botc 0}
device xc [expr {$cascode_x - 0.97}] [expr {$device_y - 0.36 - 1.07}] {w 1.5 l 1 topc 0 botc 1}
rect metal1 $bar_x0 [expr {$device_y - 0.93}] $bar_x1 [expr {$device_y + 0.57}]
rect metal2 0 [expr {$vdd_y - 0.2}] $cell_width [expr {$vdd_y + 0.2}]
via1 $source_x $vdd_y
via1 $drain_x $stub_y
ntap [expr {$tap_x - 0.25}] 0.75 [expr {$tap_x + 0.25}] 1.95
via1 $tap_x $vdd_y
save unit

# spare slot beside s18: drain and source on vdd, gates on the row lines
load spare -force
box 0 0 0 0
getcell unit child 0 0
via1 [expr {($bar_x0 + $bar_x1) / 2}] $vdd_y
rect metal2 [expr {$drain_x - 0.16}] [expr {$stub_y - 0.16}] [expr {$drain_x + 0.16}] $vdd_y
save spare

# dummy: the spare with its gates on vdd too, so LVS drops it
load dummy -force
box 0 0 0 0
getcell spare child 0 0
rect metal1 [expr {$unit_x - 0.15}] $vdd_y [expr {$unit_x + 0.15}] [expr {$vbp_y - 0.05}]
via1 $unit_x $vdd_y
rect metal1 [expr {$cascode_x - 0.15}] [expr {$vbc_y + 0.05}] [expr {$cascode_x + 0.15}] $vdd_y
via1 $cascode_x $vdd_y
save dummy

# Array
load source_array -force
set ring_rows [expr {$rows + 2}]
set ring_columns [expr {$columns + 2}]
set array_width [expr {$ring_columns * $cell_width}]
set array_height [expr {$ring_rows * $cell_height}]

for {set ring_row 0} {$ring_row < $ring_rows} {incr ring_row} {
    for {set ring_column 0} {$ring_column < $ring_columns} {incr ring_column} {
        set x [expr {$ring_column * $cell_width}]
        set y [expr {$ring_row * $cell_height}]
        set row [expr {$ring_row - 1}]
        set column [expr {$ring_column - 1}]
        set track dummy
        if {$row >= 0 && $row < $rows && $column >= 0 && $column < $columns} {
            set track [slot_track $row $column]
        }
        box ${x}um ${y}um ${x}um ${y}um
        if {$track in {dummy spare}} {
            getcell $track child 0 0
            continue
        }
        getcell unit child 0 0
        # output stub to the source's own track
        set target [expr {$x + [track_x $track]}]
        set from [expr {$x + $drain_x}]
        set low [expr {min($target, $from) - 0.2}]
        set high [expr {max($target, $from) + 0.2}]
        rect metal2 $low [expr {$y + $stub_y - 0.2}] $high [expr {$y + $stub_y + 0.2}]
        via2 $target [expr {$y + $stub_y}]
    }
}

# Output tracks and their buses
#
# Each unit column carries all 20 tracks in metal3 from the top dummy row down to
# the buses under the array, one metal2 bus a net, which run out to the left edge.
# A track carries at most 16 units' 3.1 uA over 60 um of metal3 (47 mohm/sq, 0.3 um
# wide): 0.3 uV, and the source sits behind its cascode, so IR drop on the outputs
# moves nothing. The buses are 0.3 um metal2 (125 mohm/sq) over 240 um: 0.3 mV at
# 3.1 uA, again behind the cascodes.
set bus_top -1.0
set bus_pitch 0.6
proc bus_y {track} {
    global bus_top bus_pitch
    return [expr {$bus_top - $bus_pitch * [slot $track]}]
}
set shield_bus_y [expr {$bus_top - $bus_pitch * 19}]
set left_edge -12.0
set right_edge [expr {$array_width + 6.0}]
for {set ring_column 1} {$ring_column <= $columns} {incr ring_column} {
    set x0 [expr {$ring_column * $cell_width}]
    for {set track 0} {$track < 20} {incr track} {
        set x [expr {$x0 + [track_x $track]}]
        rect metal3 [expr {$x - 0.15}] [expr {[bus_y $track] - 0.2}] [expr {$x + 0.15}] $array_height
        via2 $x [bus_y $track]
    }
}
for {set track 0} {$track < 20} {incr track} {
    set y [bus_y $track]
    rect metal2 $left_edge [expr {$y - 0.15}] [expr {$array_width - 2.0}] [expr {$y + 0.15}]
}

# Shields on both sides of the reference column's track and bus, tied to vss
#
# Tied to vdd, the shields coupled 0.27 pF from the supply into the reference column.
# The loop then moved every unit to cancel that current in the reference leg alone,
# which limited the output's supply rejection to about 50 dB at 10 kHz. The shield bus
# drops to the vss line under the array.
for {set ring_column 1} {$ring_column <= $columns} {incr ring_column} {
    set x0 [expr {$ring_column * $cell_width}]
    foreach side {low high} {
        set x [expr {$x0 + [shield_x $side]}]
        rect metal3 [expr {$x - 0.15}] [expr {$shield_bus_y - 0.2}] [expr {$x + 0.15}] $array_height
        via2 $x $shield_bus_y
    }
}
rect metal2 -7.5 [expr {$shield_bus_y - 0.15}] [expr {$array_width - 2.0}] [expr {$shield_bus_y + 0.15}]
via2 -7.2 $shield_bus_y

# Supply and gate straps
#
# vbp, vbc and vdd come out of every row to metal3 straps on both sides, so vbp
# reaches each gate through at most half a row of metal1 (117 um) and the straps
# make a ladder-shaped grid. The vdd row line is metal2, 0.4 um wide, 234 um long
# (73 squares, 9 ohm) and carries 16 units' 3.1 uA fed from both ends: 7 uV at the
# row's middle, which moves a unit's current by 0.007 % (gm/Id 10 /V), far under an
# LSB's share. The straps carry the array's 50 uA over 55 um of 2 um metal3
# (1.3 ohm): 65 uV, common to every unit.
set strap_width 2.0
set straps {vbc -2.0 vbp -4.6 vdd -7.2}
foreach {net offset} $straps {
    foreach x [list $offset [expr {$array_width - $offset}]] {
        set x0 [expr {$x - $strap_width / 2}]
        set x1 [expr {$x + $strap_width / 2}]
        rect metal3 $x0 0 $x1 $array_height
    }
}
set first_x $cell_width
set last_x [expr {($columns + 1) * $cell_width}]
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {($row + 1) * $cell_height}]
    # gate lines in metal1 over the unit columns, in metal2 over the dummies to the straps
    rect metal1 $first_x [expr {$y + $vbp_y - 0.115}] $last_x [expr {$y + $vbp_y + 0.115}]
    rect metal1 $first_x [expr {$y + $vbc_y - 0.115}] $last_x [expr {$y + $vbc_y + 0.115}]
    foreach {line_y strap} [list $vbp_y 4.6 $vbc_y 2.0] {
        set y_line [expr {$y + $line_y}]
        via1 [expr {$first_x + 0.3}] $y_line
        via1 [expr {$last_x - 0.3}] $y_line
        rect metal2 [expr {-$strap}] [expr {$y_line - 0.15}] [expr {$first_x + 0.3}] [expr {$y_line + 0.15}]
        rect metal2 [expr {$last_x - 0.3}] [expr {$y_line - 0.15}] [expr {$array_width + $strap}] [expr {$y_line + 0.15}]
        via2 [expr {-$strap}] $y_line
        via2 [expr {$array_width + $strap}] $y_line
    }
}
for {set ring_row 0} {$ring_row < $ring_rows} {incr ring_row} {
    set y [expr {$ring_row * $cell_height + $vdd_y}]
    # vdd row line out to its straps and on to the well tap
    rect metal2 -9.65 [expr {$y - 0.2}] [expr {$array_width + 9.65}] [expr {$y + 0.2}]
    foreach x [list -7.2 [expr {$array_width + 7.2}]] { via2 $x $y }
    foreach x [list -9.65 [expr {$array_width + 9.65}]] { via1 $x $y }
}

# Reference column's on switch
#
# The lvt switch (W 2, L 0.5) sits under the buses, gate at vss like a steering
# switch that is on, source on the reference column's bus, drain out to ref. Its
# gate contact is at the bottom only, and the generator's box then has the
# diffusion's top 0.31 um under its top edge and the gate strip 0.065 um over its
# bottom edge.
set switch_x 3.0
set switch_top [expr {[bus_y 19] - 0.6}]
box [expr {$switch_x - 0.72}]um -40um [expr {$switch_x - 0.72}]um -40um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xon w 2 l 0.5 topc 0 botc 1 guard 0
select cell xon
set switch_height [expr {([lindex [box values] 3] - [lindex [box values] 1]) * 0.005}]
move n [expr {$switch_top + 40 - $switch_height}]um
select clear
set switch_bottom [expr {$switch_top - $switch_height}]
set diffusion_top [expr {$switch_top - 0.31}]
set switch_source [expr {$switch_x - 0.395}]
set switch_drain [expr {$switch_x + 0.395}]
rect metal1 [expr {$switch_source - 0.115}] [expr {$diffusion_top - 1.0}] [expr {$switch_source + 0.115}] [bus_y 19]
via1 $switch_source [bus_y 19]
set ref_y [expr {$diffusion_top - 1.0}]
via1 $switch_drain $ref_y
rect metal2 $left_edge [expr {$ref_y - 0.15}] [expr {$switch_drain + 0.16}] [expr {$ref_y + 0.15}]
set vss_y [expr {$switch_bottom - 0.6}]
rect metal1 [expr {$switch_x - 0.23}] [expr {$vss_y - 0.16}] [expr {$switch_x + 0.23}] [expr {$switch_bottom + 0.295}]
via1 $switch_x $vss_y
rect metal2 $left_edge [expr {$vss_y - 0.15}] [expr {$switch_x + 0.16}] [expr {$vss_y + 0.15}]
rect metal3 -7.4 [expr {$vss_y - 0.2}] -7.0 [expr {$shield_bus_y + 0.2}]
via2 -7.2 $vss_y

# N-well and its tap ring
set ring_x0 -10.0
set ring_x1 [expr {$array_width + 10.0}]
set ring_y0 [expr {$vss_y - 1.5}]
set ring_y1 [expr {$array_height + 1.0}]
rect nwell [expr {$ring_x0 - 0.6}] [expr {$ring_y0 - 0.6}] [expr {$ring_x1 + 0.6}] [expr {$ring_y1 + 0.6}]
ntap $ring_x0 $ring_y0 $ring_x1 [expr {$ring_y0 + 0.7}]
ntap $ring_x0 [expr {$ring_y1 - 0.7}] $ring_x1 $ring_y1
ntap $ring_x0 $ring_y0 [expr {$ring_x0 + 0.7}] $ring_y1
ntap [expr {$ring_x1 - 0.7}] $ring_y0 $ring_x1 $ring_y1

# Ports
proc port_label {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}
port_label vdd metal3 -8.2 1 -6.2 3
port_label vbp metal3 -5.6 1 -3.6 3
port_label vbc metal3 -3.0 1 -1.0 3
port_label ref metal2 $left_edge [expr {$ref_y - 0.15}] [expr {$left_edge + 0.5}] [expr {$ref_y + 0.15}]
port_label vss metal2 $left_edge [expr {$vss_y - 0.15}] [expr {$left_edge + 0.5}] [expr {$vss_y + 0.15}]
for {set track 0} {$track < 19} {incr track} {
    set y [bus_y $track]
    port_label s$track metal2 $left_edge [expr {$y - 0.15}] [expr {$left_edge + 0.5}] [expr {$y + 0.15}]
}

save source_array
gds write source_array
quit -noprompt
