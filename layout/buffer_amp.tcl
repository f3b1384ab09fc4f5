# krisetdac output buffer amplifier
# Run by `make layout` in build/layout/buffer_amp, with Magic in batch and the sky130A rc file.

# Floorplan
#
# Every device sits in one of eight rows stacked top to bottom, pfets first. A row
# carries its nets in metal2 tracks over the diffusion, and each track runs left to
# the routing channel, where every net has one vertical metal3 trunk. Gates are
# picked up above the row (or below it, for a second gate net) by metal1 risers
# from the generator's contacts. The Miller capacitor is a MIM pair over the pfet
# rows and the nulling resistor lies under the lowest row.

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

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc tap {kind x0 y0 x1 y1} {
    rect ${kind}subdiff $x0 $y0 $x1 $y1
    rect locali [expr {$x0 + 0.08}] [expr {$y0 + 0.08}] [expr {$x1 - 0.08}] [expr {$y1 - 0.08}]
    rect metal1 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    rect ${kind}subdiffcont [expr {$x0 + 0.165}] [expr {$y0 + 0.165}] [expr {$x1 - 0.165}] [expr {$y1 - 0.165}]
    rect viali [expr {$x0 + 0.165}] [expr {$y0 + 0.165}] [expr {$x1 - 0.165}] [expr {$y1 - 0.165}]
}

# Channel
#
# One metal3 trunk a net at a 1 um pitch. stage1 is the last trunk, so that its
# metal3 bridge to the capacitor's bottom plate crosses no other trunk.
set trunk_nets {vdd vss inp inn out ib_buf vbp vbpc vbnc tail fold_n fold_p mirror mir_n mir_p zero stage1}
set trunk_pitch 1.0
proc trunk_x {net} {
    global trunk_nets trunk_pitch
    set index [lsearch -exact $trunk_nets $net]
    if {$index < 0} { error "no trunk for $net" }
    return [expr {1.0 + $trunk_pitch * $index}]
}
set row_x0 20.0

# metal2 from the net's trunk to x, with the via down from the trunk
proc line {net y x} {
    set trunk [trunk_x $net]
    rect metal2 [expr {$trunk - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
    via2 $trunk $y
}

# moves a placed cell by dx, dy and returns its new box in um
proc shift {name dx dy} {
    select cell $name
    if {$dx > 0} { move e ${dx}um } elseif {$dx < 0} { move w [expr {-$dx}]um }
    if {$dy > 0} { move n ${dy}um } elseif {$dy < 0} { move s [expr {-$dy}]um }
    select cell $name
    set values {}
    foreach value [box values] { lappend values [expr {$value * 0.005}] }
    select clear
    return $values
}

proc cell_box {name} {
    return [shift $name 0 0]
}

# Devices
#
# The generator draws each finger's source and drain contacts up to metal1 and its
# gate contacts above and below the diffusion. Finger 0 has its drain on the left,
# so even contact columns are drains and odd ones sources. The gate contact's
# centre sits 0.32 um (pfet) or 0.275 um (nfet) beyond the diffusion's edge.
proc place {name type x y w l nf} {
    box ${x}um -200um ${x}um -200um
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf $nf guard 0 topc 1 botc 1
    lassign [cell_box $name] x0 y0 x1 y1
    lassign [shift $name 0 [expr {$y - ($y0 + $y1) / 2}]] x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2}] $x1]
}

# Rows
#
# An instance is {name type w l nf drain gate source side}: side says whether its
# gate is picked up above (top) or below (bottom) the row. A diode (drain on its
# gate) ties its drain contacts to its own gate contacts in metal1; a dummy has
# all three on one net and is dropped by LVS. tracks lists {net offsets} pairs, the
# offsets from the row's centre line, one track for each.
set row_gap 0.6
proc row {y kind tracks instances} {
    global row_x0 row_gap
    array set track $tracks
    set x $row_x0
    set wmax 0
    foreach instance $instances {
        lassign $instance name type w l nf
        set wmax [expr {max($wmax, $w)}]
    }
    set contact [expr {$kind eq "pfet" ? 0.32 : 0.275}]
    set top_line [expr {$y + $wmax / 2.0 + $contact + 0.45}]
    set bottom_line [expr {$y - $wmax / 2.0 - $contact - 0.45}]
    array set reach {}

    foreach instance $instances {
        lassign $instance name type w l nf drain gate source side
        lassign [place $name $type $x $y $w $l $nf] centre right
        set x [expr {$right + $row_gap}]
        set pitch [expr {$l + 0.29}]
        set bar [expr {$w / 2.0 + $contact}]
        set sign [expr {$side eq "top" ? 1 : -1}]
        set diode [expr {$drain eq $gate}]

        # gate bars over each side's contacts, out over the end columns for the diodes
        set first [expr {$centre - ($nf - 1) * $pitch / 2}]
        set last [expr {$centre + ($nf - 1) * $pitch / 2}]
        foreach s {1 -1} {
            set bar_y [expr {$y + $s * $bar}]
            rect metal1 [expr {$first - $pitch / 2 - 0.115}] [expr {$bar_y - 0.115}] \
                [expr {$last + $pitch / 2 + 0.115}] [expr {$bar_y + 0.115}]
        }

        # source and drain contacts to their tracks
        for {set column 0} {$column <= $nf} {incr column} {
            set column_x [expr {$centre + ($column - $nf / 2.0) * $pitch}]
            set net [expr {$column % 2 ? $source : $drain}]
            if {$diode && $column % 2 == 0} {
                set edge [expr {$y + $sign * $w / 2.0}]
                set bar_y [expr {$y + $sign * $bar}]
                rect metal1 [expr {$column_x - 0.115}] [expr {min($edge, $bar_y)}] \
                    [expr {$column_x + 0.115}] [expr {max($edge, $bar_y)}]
                if {$drain ne $source} { continue }
            }
            if {![info exists track($net)]} { error "$name: no track for $net" }
            foreach offset $track($net) {
                if {abs($offset) + 0.16 > $w / 2.0} { error "$name: track $net outside W $w" }
                via1 $column_x [expr {$y + $offset}]
            }
            set reach($net) [expr {max([expr {[info exists reach($net)] ? $reach($net) : 0}], $column_x)}]
        }

        # gate risers to the row's gate line
        if {$drain eq $gate && $gate eq $source} { continue }
        set line_y [expr {$side eq "top" ? $top_line : $bottom_line}]
        for {set finger 0} {$finger < $nf} {incr finger} {
            set finger_x [expr {$first + $finger * $pitch}]
            set bar_y [expr {$y + $sign * $bar}]
            rect metal1 [expr {$finger_x - 0.115}] [expr {min($bar_y, $line_y)}] \
                [expr {$finger_x + 0.115}] [expr {max($bar_y, $line_y)}]
            via1 $finger_x $line_y
        }
        set key "$gate@$side"
        set reach($key) [expr {max([expr {[info exists reach($key)] ? $reach($key) : 0}], $last)}]
    }

    # tracks and gate lines out to the channel
    foreach key [array names reach] {
        if {[string match *@top $key]} {
            line [lindex [split $key @] 0] $top_line $reach($key)
        } elseif {[string match *@bottom $key]} {
            line [lindex [split $key @] 0] $bottom_line $reach($key)
        } else {
            foreach offset $track($key) {
                line $key [expr {$y + $offset}] $reach($key)
            }
        }
    }
    return [list $x $top_line $bottom_line]
}

# height of a row above its centre line, up to the top of its tap
proc row_height {kind wmax} {
    return [expr {$wmax / 2.0 + ($kind eq "pfet" ? 0.32 : 0.275) + 0.45 + 1.45}]
}

# a row's substrate or well tap, above its gate line, strapped to net
proc row_tap {kind net y x1} {
    global row_x0
    tap $kind $row_x0 [expr {$y - 0.35}] $x1 [expr {$y + 0.35}]
    via1 [expr {$row_x0 + 0.4}] $y
    line $net $y [expr {$row_x0 + 0.4}]
}

load buffer_amp -force

# Output devices
#
# The output pfet is 6 fingers of W 48 and the output nfet one finger of W 160,
# each in a row of its own. Drawn as 48 and 32 short fingers, or with several
# fingers on both devices, they came out of the extraction as parallel devices
# on out, and the DAC's operating point at the slow corner failed every stepping
# method. With the nfet as a single device, the shorter of the two to draw, it
# converges again except at code 255 in the loop bench at slow. The fingers
# meet interleaved metal2 tracks every 6 um (pfet) or 5 um (nfet) along their
# width, so no current runs far in metal1. A tap on either side keeps the
# middle of the diffusion within the 15 um of latch-up rules LU.2 and LU.3,
# which a tap above the row does not.

# taps beside a wide row, strapped to net by the row's own tracks
proc side_taps {kind net y w x1 offsets} {
    global row_x0
    set left [expr {$row_x0 - 0.85}]
    set right [expr {$x1 + 0.25}]
    foreach x [list $left $right] {
        tap $kind [expr {$x - 0.35}] [expr {$y - $w / 2.0}] [expr {$x + 0.35}] [expr {$y + $w / 2.0}]
        foreach offset $offsets {
            via1 $x [expr {$y + $offset}]
        }
    }
    foreach offset $offsets {
        line $net [expr {$y + $offset}] $right
    }
}

# Row 1: output pfet
set y1 0.0
set vdd_offsets {-21 -9 3 15}
lassign [row $y1 pfet [list vdd $vdd_offsets out {-15 -3 9 21}] {
    {xout_p pfet 48 1 6 out vbp vdd top}
}] end1 top1 bottom1
side_taps n vdd $y1 48 $end1 $vdd_offsets
row_tap n vdd [expr {$top1 + 1.1}] $end1

# Row 2: devices on vbp
#
# Tail and the two bias diodes share gate and source, so one row and one gate
# line serve them all.
set y2 [expr {$bottom1 - 1.2 - [row_height pfet 6]}]
lassign [row $y2 pfet {vdd -1.8 vbp -1.2 vbnc -0.6 tail 0.6} {
    {xbias_cnp pfet 6 1 1 vbnc vbp vdd top}
    {xbias_p pfet 6 1 2 vbp vbp vdd top}
    {xtail pfet 6 1 4 tail vbp vdd top}
}] end2 top2 bottom2
row_tap n vdd [expr {$top2 + 1.1}] $end2

# Row 3: mirror
#
# Four units a side of W 6, in the order ABBA BAAB with a dummy at each end: the
# sides share one centroid, so a gradient along the row cancels to first order,
# and every unit sees a neighbour on both sides.
set y3 [expr {$bottom2 - 1.2 - [row_height pfet 6]}]
set mirror_units {}
lappend mirror_units {xmir_dl pfet 6 1.5 2 vdd vdd vdd top}
foreach side {n p p n p n n p} index {1 2 3 4 5 6 7 8} {
    lappend mirror_units [list xmir_${side}$index pfet 6 1.5 2 mir_$side mirror vdd top]
}
lappend mirror_units {xmir_dr pfet 6 1.5 2 vdd vdd vdd top}
lassign [row $y3 pfet {vdd -1.2 mir_n 0.6 mir_p 1.8} $mirror_units] end3 top3 bottom3
row_tap n vdd [expr {$top3 + 1.1}] $end3

# Row 4: mirror cascodes and their bias diode
#
# ABBA puts both cascodes' centroids at the middle of the pair of them, so a
# linear gradient along the row moves the two alike.
set y4 [expr {$bottom3 - 1.2 - [row_height pfet 4]}]
lassign [row $y4 pfet {mir_p -1.2 stage1 -0.6 vdd 0 mirror 0.6 mir_n 1.2} {
    {xpcas_n1 pfet 4 1 2 mirror vbpc mir_n top}
    {xpcas_p1 pfet 4 1 2 stage1 vbpc mir_p top}
    {xpcas_p2 pfet 4 1 2 stage1 vbpc mir_p top}
    {xpcas_n2 pfet 4 1 2 mirror vbpc mir_n top}
    {xbias_cp pfet 0.5 2.5 1 vbpc vbpc vdd top}
}] end4 top4 bottom4
row_tap n vdd [expr {$top4 + 1.1}] $end4
set vdd_well_bottom [expr {$bottom4 - 0.8}]

# Row 5: input pair in its own well, tied to tail
#
# The same ABBA BAAB order as the mirror with a dummy at each end, so gradients
# in threshold and oxide cancel between inn (A) and inp (B). The well at tail
# keeps the pair's Vsb at zero over the common-mode range.
set y5 [expr {$vdd_well_bottom - 2.0 - [row_height pfet 6]}]
set pair_units {}
lappend pair_units {xpair_dl pfet 6 1.5 2 tail tail tail top}
foreach side {n p p n p n n p} index {1 2 3 4 5 6 7 8} {
    set gate [expr {$side eq "n" ? "inn" : "inp"}]
    set gate_side [expr {$side eq "n" ? "top" : "bottom"}]
    lappend pair_units [list xpair_${side}$index pfet 6 1.5 2 fold_$side $gate tail $gate_side]
}
lappend pair_units {xpair_dr pfet 6 1.5 2 tail tail tail top}
lassign [row $y5 pfet {fold_p -1.8 tail 0 fold_n 1.8} $pair_units] end5 top5 bottom5
row_tap n tail [expr {$top5 + 1.1}] $end5

# Row 6: nfet cascodes and their bias diode, ABBA for the same reason
set y6 [expr {$bottom5 - 2.5 - [row_height nfet 4]}]
lassign [row $y6 nfet {fold_p -1.2 stage1 -0.6 vss 0 mirror 0.6 fold_n 1.2} {
    {xncas_n1 nfet 4 1 1 mirror vbnc fold_n top}
    {xncas_p1 nfet 4 1 1 stage1 vbnc fold_p top}
    {xncas_p2 nfet 4 1 1 stage1 vbnc fold_p top}
    {xncas_n2 nfet 4 1 1 mirror vbnc fold_n top}
    {xbias_cn nfet 0.42 5 1 vbnc vbnc vss top}
}] end6 top6 bottom6
row_tap p vss [expr {$top6 + 1.1}] $end6

# Row 7: folding sinks and the ib_buf mirror
#
# Sinks ABBA, which cancels a gradient along the row between the two folding
# currents. The ib_buf diode and the two bias outputs share their gate line.
set y7 [expr {$bottom6 - 1.2 - [row_height nfet 12]}]
lassign [row $y7 nfet {fold_p -2.4 vbp -0.6 vss 0 vbpc 0.6 fold_n 2.4} {
    {xsink_n1 nfet 12 12 1 fold_n ib_buf vss top}
    {xsink_p1 nfet 12 12 1 fold_p ib_buf vss top}
    {xsink_p2 nfet 12 12 1 fold_p ib_buf vss top}
    {xsink_n2 nfet 12 12 1 fold_n ib_buf vss top}
    {xbias_n nfet 6 6 1 ib_buf ib_buf vss top}
    {xbias_pn nfet 6 6 1 vbp ib_buf vss top}
    {xbias_cpn nfet 3 6 1 vbpc ib_buf vss top}
}] end7 top7 bottom7
row_tap p vss [expr {$top7 + 1.1}] $end7

# Row 8: output nfet
set y8 [expr {$bottom7 - 1.2 - [row_height nfet 160]}]
set vss_offsets {}
set out_offsets {}
for {set track 0} {$track < 16} {incr track} {
    lappend vss_offsets [expr {-77.5 + 10.0 * $track}]
    lappend out_offsets [expr {-72.5 + 10.0 * $track}]
}
lassign [row $y8 nfet [list vss $vss_offsets out $out_offsets] {
    {xout_n nfet 160 0.5 1 out stage1 vss top}
}] end8 top8 bottom8
side_taps p vss $y8 160 $end8 $vss_offsets
row_tap p vss [expr {$top8 + 1.1}] $end8
set bottom_tap [expr {$bottom8 - 1.0}]
row_tap p vss $bottom_tap $end8

# N-wells: one for the vdd rows, one for the pair
set right_edge [expr {max($end1, $end2, $end3, $end4, $end5, $end6, $end7, $end8) + 1.0}]
rect nwell [expr {$row_x0 - 1.0}] $vdd_well_bottom $right_edge [expr {$top1 + 2.0}]
rect nwell [expr {$row_x0 - 1.6}] [expr {$y1 - 24.5}] [expr {$end1 + 1.2}] [expr {$y1 + 24.5}]
rect nwell [expr {$row_x0 - 1.0}] [expr {$bottom5 - 0.8}] [expr {$end5 + 1.0}] [expr {$top5 + 2.0}]

# Nulling resistor, turned to lie along the bottom
#
# Its left end goes straight to the out trunk; the right end drops 1.2 um in
# metal1 before its line to zero, to pass under the left end's line.
set resistor_y [expr {$bottom_tap - 3.0}]
box [expr {$row_x0 + 2.0}]um -300um [expr {$row_x0 + 2.0}]um -300um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 xzero l 20.38 guard 0
select cell xzero
rotate 90
lassign [cell_box xzero] x0 y0 x1 y1
lassign [shift xzero [expr {$row_x0 + 2.0 - $x0}] [expr {$resistor_y - ($y0 + $y1) / 2}]] x0 y0 x1 y1
set resistor_centre [expr {($x0 + $x1) / 2}]
set left_end [expr {$resistor_centre - 11.19}]
set right_end [expr {$resistor_centre + 11.19}]
via1 $left_end $resistor_y
line out $resistor_y $left_end
rect metal1 [expr {$right_end - 0.16}] [expr {$resistor_y - 1.2}] [expr {$right_end + 0.16}] $resistor_y
via1 $right_end [expr {$resistor_y - 1.2}]
line zero [expr {$resistor_y - 1.2}] $right_end

# Miller capacitor over the pfet rows
#
# Two MIM units of 24.5 by 25 um in one generator call, plates joined by the
# generator. The bottom plate is stage1 through a metal3 bridge; the top plate
# is zero through a metal4 strap.
set cap_x [expr {$right_edge - 30.0}]
box ${cap_x}um -400um ${cap_x}um -400um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcc w 24.5 l 25 nx 1 ny 2
set cap_top [expr {$top1 + 1.0}]
lassign [cell_box xcc] x0 y0 x1 y1
lassign [shift xcc [expr {$cap_x - $x0}] [expr {$cap_top - $y1}]] cap_x0 y0 x1 y1
set stage1_x [trunk_x stage1]
rect metal3 [expr {$stage1_x - 0.2}] [expr {$cap_top - 10.0}] [expr {$cap_x0 + 1.0}] [expr {$cap_top - 8.0}]
set zero_x [trunk_x zero]
via3 $zero_x [expr {$cap_top - 20.0}]
rect metal4 [expr {$zero_x - 0.2}] [expr {$cap_top - 21.0}] [expr {$cap_x0 + 2.0}] [expr {$cap_top - 19.0}]

# Trunks and ports
set channel_top [expr {$top1 + 2.5}]
set channel_bottom [expr {$resistor_y - 2.0}]
foreach net $trunk_nets {
    set x [trunk_x $net]
    rect metal3 [expr {$x - 0.2}] $channel_bottom [expr {$x + 0.2}] $channel_top
}
foreach net {vdd vss inp inn out ib_buf} {
    set x [trunk_x $net]
    box [expr {$x - 0.2}]um [expr {$channel_top - 1.0}]um [expr {$x + 0.2}]um ${channel_top}um
    label $net c metal3
    port make
}

save buffer_amp
gds write buffer_amp
quit -noprompt
