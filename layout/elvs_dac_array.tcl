# ------------------------------------------------------------------------
# elvs_dac_array.tcl   common-centroid split MIM array in Magic
# ------------------------------------------------------------------------
source layout/frame.tcl

# ------------------------------------------------------------------------
# sizes (um)
# ------------------------------------------------------------------------
set pitch      10.0
set unit        6.5
set plate       0.6
set pad         2.0
set strap       2.0
set guard       1.64
set columns    10
set rows        8

# The bridge is sized from the extracted array: 6.25 um puts the best
# trim code at 3 with elvs_dac_switch and elvs_sample as its load.
set bridge_width    6.5
set bridge_height    6.25

set trim_width      1.14
set trim_height      1.16
set trim_strap  1.64
set trim_step_x     3.28
set trim_step_y     1.76
set trim_cover  0.65

# Bridge tabs: the TopVia1 sits tab_offset outside the bridge's site,
# 0.25 um clear of the next bottom plate, and the x strap covers it by
# the 0.42 um that the rules ask.
set tab_via     0.62
set tab_offset  0.49
set tab_metal   0.41
set tab_strap   0.69
set tab_half    0.6

set track_start    1.5
set track_step    1.5
set track_width     0.4
set bus_start      1.0
set bus_step      0.8
set bus_width       0.4

# ------------------------------------------------------------------------
# placement
# ------------------------------------------------------------------------
# Each MSB bit sits in pairs that are point-symmetric about the centre of
# the active grid, and so do the LSB bits inside the central block on l.
# p4 is a single unit 25.5 um from the centre, so a gradient does not
# cancel in it; the bridge takes the mirrored site, on another net.
array set site {}
proc pair {net r c} {
    global site
    set site($r,$c) $net
    set site([expr {7 - $r}],[expr {9 - $c}]) $net
}
foreach {r c} {1 1  1 3  1 6  1 8  2 1  3 1  4 1  5 1} { pair p8 $r $c }
foreach {r c} {1 7  1 5  4 2  5 2}                      { pair p7 $r $c }
foreach {r c} {1 2  3 2}                                { pair p6 $r $c }
pair p5 2 2
set site(1,4) bridge
set site(6,5) p4
foreach {r c} {2 3  2 4  2 5  2 6}                      { pair p3 $r $c }
foreach {r c} {3 3  3 6}                                { pair p2 $r $c }
pair p1 3 5
set site(3,4) p0
set site(4,5) vrl

set trim_row 0
set trim_col 4

# top plate of a site
proc top_net {r c} {
    global site trim_row trim_col
    if {$r == $trim_row && $c == $trim_col} { return trim }
    if {![info exists site($r,$c)]} { return vss }
    if {$site($r,$c) eq "bridge"} { return l }
    if {$r >= 2 && $r <= 5 && $c >= 3 && $c <= 6} { return l }
    return x
}

# ------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc centred {layer x_centre y_centre w h} {
    rect $layer [expr {$x_centre - $w / 2.0}] [expr {$y_centre - $h / 2.0}] \
        [expr {$x_centre + $w / 2.0}] [expr {$y_centre + $h / 2.0}]
}

# ports take the schematic's order
set port_order {x l p0 p1 p2 p3 p4 p5 p6 p7 p8 vrl t0 t1 t2 vss
    vcm vref0 trk hold xrst saclk outp outn az selramp ssen ss_out vdda}

proc pin {name layer x y} {
    global port_order
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make [expr {[lsearch -exact $port_order $name] + 1}]
    select clear
}

proc site_x {c} { global pitch; expr {($c + 0.5) * $pitch} }
proc site_y {r} { global pitch; expr {($r + 0.5) * $pitch} }

# Via4 from a unit's bottom plate down to its track, in the plate's
# lower margin beside the MIM
proc via_y {r} { global pitch unit plate; expr {$r * $pitch + ($pitch - $unit - $plate) / 2.0} }

# The kit's generator draws at the origin of the edit cell, so each MIM
# size is a cell of its own, placed by its centre. Its top plate contact
# shrinks to one pad of pad x pad at the centre, which leaves the channels
# between units free for the vss guards on TopMetal1.
proc mim_cell {name w h} {
    global pad
    load $name
    box values 0 0 0 0
    set parameters [sg13g2::cap_cmim_defaults]
    dict set parameters w $w
    dict set parameters l $h
    dict set parameters doports 0
    dict set parameters cap_surround [expr {(min($w, $h) - $pad) / 2.0}]
    sg13g2::cap_cmim_draw $parameters
}

mim_cell elvs_dac_unit   $unit $unit
mim_cell elvs_dac_bridge $bridge_width $bridge_height
load elvs_dac_array

set half_strap [expr {$strap / 2.0}]
set half_unit  [expr {$unit / 2.0}]
set plate_half [expr {$half_unit + $plate}]
set width      [expr {$columns * $pitch}]
set height     [expr {$rows * $pitch}]
if {$width != $frame_width} { error "the array is $width um wide, the frame $frame_width um" }
set trim_x    [site_x $trim_col]
set trim_y    [site_y $trim_row]
set bridge_y  [site_y 1]

# ------------------------------------------------------------------------
# units
# ------------------------------------------------------------------------
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set net [top_net $r $c]
        if {$net eq "trim"} continue
        set cell elvs_dac_unit
        if {[info exists site($r,$c)] && $site($r,$c) eq "bridge"} {
            set cell elvs_dac_bridge
        }
        box values 0 0 0 0
        getcell $cell child 0 0 parent [site_x $c]um [site_y $r]um
    }
}

# ------------------------------------------------------------------------
# top plates on TopMetal1
# ------------------------------------------------------------------------
# A strap runs through the centres of a row's sites that share a top net.
# Where x meets l the straps stop short, so that a vss guard fits between
# them. In row 1 the x straps reach over the channels beside the bridge,
# whose bottom plate comes up to them there.
set stop      [expr {$guard / 2.0 + $guard}]
set tab_left  [expr {$trim_x - $pitch / 2.0 - $tab_offset}]
set tab_right [expr {$trim_x + $pitch / 2.0 + $tab_offset}]

for {set r 1} {$r <= 6} {incr r} {
    set runs {}
    set run_net ""
    for {set c 1} {$c <= 8} {incr c} {
        set net [top_net $r $c]
        if {$net ne $run_net} {
            lappend runs [list $net $c $c]
            set run_net $net
        } else {
            lset runs end 2 $c
        }
    }
    foreach run $runs {
        lassign $run net c0 c1
        if {$r == 1 && $net eq "l"} continue
        set x0 [expr {[site_x $c0] - $plate_half}]
        set x1 [expr {[site_x $c1] + $plate_half}]
        if {$r >= 2 && $r <= 5} {
            if {$c0 == 3} { set x0 [expr {3 * $pitch + $stop}] }
            if {$c1 == 6} { set x1 [expr {7 * $pitch - $stop}] }
            if {$c1 == 2} { set x1 [expr {3 * $pitch - $stop}] }
            if {$c0 == 7} { set x0 [expr {7 * $pitch + $stop}] }
        }
        if {$r == 1 && $c1 == $trim_col - 1} { set x1 [expr {$tab_left + $tab_strap}] }
        if {$r == 1 && $c0 == $trim_col + 1} { set x0 [expr {$tab_right - $tab_strap}] }
        set y [site_y $r]
        rect m6 $x0 [expr {$y - $half_strap}] $x1 [expr {$y + $half_strap}]
    }
}

# Where a guard cuts a run short, a stub over the unit's upper or lower
# margin, away from the guard, gives the end unit the same cover of its
# bottom plate as every other unit.
for {set r 2} {$r <= 5} {incr r} {
    set y [site_y $r]
    set end [expr {$r <= 3 ? $y + $plate_half : $y - $plate_half}]
    foreach c {2 3 6 7} {
        rect m6 [expr {[site_x $c] - $half_strap}] [expr {min($y, $end)}] \
            [expr {[site_x $c] + $half_strap}] [expr {max($y, $end)}]
    }
}

# dummy ring on vss, open at the trim site
set ring_x0 [site_x 0]
set ring_x1 [site_x [expr {$columns - 1}]]
set ring_y0 [site_y 0]
set ring_y1 [site_y [expr {$rows - 1}]]
set ring_gap [expr {$pitch / 2.0 + ($pitch - $unit) / 2.0}]
foreach {net layer x w} $frame_edge(switch_array,ports) {
    if {$net eq "l"} { set l_port [list $x $w] }
}
lassign $l_port l_port_x l_port_width
rect m6 [expr {$ring_x0 - $half_strap}] [expr {$ring_y0 - $half_strap}] \
    [expr {$l_port_x - $l_port_width / 2.0 - $guard - 0.05}] [expr {$ring_y0 + $half_strap}]
rect m6 [expr {$trim_x + $ring_gap}] [expr {$ring_y0 - $half_strap}] \
    [expr {$ring_x1 + $half_strap}] [expr {$ring_y0 + $half_strap}]
rect m6 [expr {$ring_x0 - $half_strap}] [expr {$ring_y1 - $half_strap}] \
    [expr {$ring_x1 + $half_strap}] [expr {$ring_y1 + $half_strap}]
foreach x [list $ring_x0 $ring_x1] {
    rect m6 [expr {$x - $half_strap}] [expr {$ring_y0 - $half_strap}] \
        [expr {$x + $half_strap}] [expr {$ring_y1 + $half_strap}]
}

# vss guard around the block on l, open where l leaves for the bridge
set guard_y0 [expr {2 * $pitch}]
set guard_y1 [expr {6 * $pitch}]
set clear [expr {$half_strap + $guard}]
set riser_x [expr {5 * $pitch}]
rect m6 $ring_x0 [expr {$guard_y0 - $half_strap}] [expr {$trim_x - $clear}] [expr {$guard_y0 + $half_strap}]
rect m6 [expr {$riser_x + $half_strap + $guard}] [expr {$guard_y0 - $half_strap}] $ring_x1 [expr {$guard_y0 + $half_strap}]
rect m6 $ring_x0 [expr {$guard_y1 - $half_strap}] $ring_x1 [expr {$guard_y1 + $half_strap}]
foreach x [list [expr {3 * $pitch}] [expr {7 * $pitch}]] {
    rect m6 [expr {$x - $guard / 2.0}] $guard_y0 [expr {$x + $guard / 2.0}] $guard_y1
}

# ------------------------------------------------------------------------
# dummy bottom plates
# ------------------------------------------------------------------------
# They join into one vss ring, tied up to the straps where both cross
# between sites. Row 0 reaches down to the edge.
for {set c 0} {$c < $columns - 1} {incr c} {
    foreach r [list 0 [expr {$rows - 1}]] {
        if {[top_net $r $c] ne "vss" || [top_net $r [expr {$c + 1}]] ne "vss"} continue
        set x [expr {($c + 1) * $pitch}]
        rect m5 [expr {$x - $pitch / 2.0}] [expr {[site_y $r] - $plate_half}] \
            [expr {$x + $pitch / 2.0}] [expr {[site_y $r] + $plate_half}]
        centred via5 $x [site_y $r] 0.62 0.62
    }
}
for {set r 0} {$r < $rows - 1} {incr r} {
    foreach c [list 0 [expr {$columns - 1}]] {
        set y [expr {($r + 1) * $pitch}]
        rect m5 [expr {[site_x $c] - $plate_half}] [expr {$y - $pitch / 2.0}] \
            [expr {[site_x $c] + $plate_half}] [expr {$y + $pitch / 2.0}]
        centred via5 [site_x $c] $y 0.62 0.62
    }
}
for {set c 0} {$c < $columns} {incr c} {
    if {[top_net 0 $c] ne "vss"} continue
    rect m5 [expr {[site_x $c] - $plate_half}] 0 [expr {[site_x $c] + $plate_half}] $ring_y0
}

# ------------------------------------------------------------------------
# bridge: top plate on l, bottom plate on x
# ------------------------------------------------------------------------
# Its bottom plate comes up to the two x straps of row 1 through tabs in
# the channels beside it.
foreach {x0 x1 via_x} [list [expr {$tab_left - $tab_metal}] [expr {$trim_x - $bridge_width / 2.0 - $plate}] $tab_left \
                         [expr {$trim_x + $bridge_width / 2.0 + $plate}] [expr {$tab_right + $tab_metal}] $tab_right] {
    rect m5 $x0 [expr {$bridge_y - $tab_half}] $x1 [expr {$bridge_y + $tab_half}]
    centred via5 $via_x $bridge_y $tab_via $tab_via
}

# node l: a riser in the channel between columns 4 and 5 joins the rows
# of the block without covering a unit's margin. It meets the strap over
# the bridge in the channel above row 1, where the guard opens for it.
set bar_y0 9.0
set bar_y1 [expr {$bar_y0 + $trim_strap}]
rect m6 [expr {$trim_x - $half_strap}] $bar_y0 [expr {$trim_x + $half_strap}] [expr {$guard_y0 + $half_strap}]
rect m6 [expr {$trim_x - $half_strap}] [expr {$guard_y0 - $half_strap}] [expr {$riser_x + $half_strap}] [expr {$guard_y0 + $half_strap}]
rect m6 [expr {$riser_x - $half_strap}] [expr {$guard_y0 - $half_strap}] [expr {$riser_x + $half_strap}] [expr {[site_y 5] + $half_strap}]

# ------------------------------------------------------------------------
# trim units
# ------------------------------------------------------------------------
# The script paints them, because the generator draws nothing under
# 2 x 2 um. t1, t0 and t2 stand in three columns, each on its own bottom
# plate that runs down to the edge. The straps of l enter each column from
# the bar above, so a strap crosses a bottom plate only at its own units.
set trim_plan [list t1 {-0.5 0.5} t0 {0} t2 {-1.5 -0.5 0.5 1.5}]
set column -1
foreach {net steps} $trim_plan {
    set x_centre [expr {$trim_x + $column * $trim_step_x}]
    set low 1e3
    set high -1e3
    foreach step $steps {
        set y_centre [expr {$trim_y + $step * $trim_step_y}]
        centred mimcap $x_centre $y_centre $trim_width $trim_height
        centred mimcc  $x_centre $y_centre $trim_width $trim_height
        set low  [expr {min($low, $y_centre)}]
        set high [expr {max($high, $y_centre + $trim_height / 2.0)}]
    }
    rect m5 [expr {$x_centre - $trim_width / 2.0 - $plate}] 0 [expr {$x_centre + $trim_width / 2.0 + $plate}] [expr {$high + $plate}]
    rect m6 [expr {$x_centre - $trim_strap / 2.0}] [expr {$low - $trim_cover}] [expr {$x_centre + $trim_strap / 2.0}] $bar_y1
    pin $net m5 $x_centre 0.5
    incr column
}
rect m6 [expr {$l_port_x - $l_port_width / 2.0}] $bar_y0 \
    [expr {$trim_x + $trim_step_x + $trim_strap / 2.0}] $bar_y1

# ------------------------------------------------------------------------
# node x: TopMetal2 trunks over the outer columns of the x sites
# ------------------------------------------------------------------------
foreach c {1 8} {
    set x_centre [site_x $c]
    set y1 [expr {$c == 1 ? $height : [site_y 6] + $half_strap}]
    rect m7 [expr {$x_centre - $half_strap}] 0 [expr {$x_centre + $half_strap}] $y1
    for {set r 1} {$r <= 6} {incr r} {
        centred via6 $x_centre [site_y $r] 1.9 1.9
    }
}

# ------------------------------------------------------------------------
# bottom plates: Metal4 tracks under each column, Metal3 buses under row 0
# ------------------------------------------------------------------------
# Under the bridge and the trim units a Metal4 plate on vss shields their
# bottom plates (x and the trim nets) from the tracks and the buses, so
# the tracks of that column pass beneath it on Metal2.
set shield_x0 [expr {$trim_col * $pitch - 4.0}]
set shield_x1 [expr {($trim_col + 1) * $pitch + 0.9}]
set shield_y1 [expr {2 * $pitch - 1.0}]
rect m4 $shield_x0 0 $shield_x1 $shield_y1
centred via4 [expr {$shield_x0 + 1.0}] $ring_y0 0.3 0.3

set buses {p0 p1 p2 p3 p4 p5 p6 p7 p8 vrl}
array set bus_y {}
set k 0
foreach net $buses {
    set bus_y($net) [expr {$bus_start + $k * $bus_step}]
    rect m3 0 [expr {$bus_y($net) - $bus_width / 2.0}] $width [expr {$bus_y($net) + $bus_width / 2.0}]
    incr k
}

set half_track [expr {$track_width / 2.0}]
set drop_y     [expr {$shield_y1 + 0.3}]
for {set c 1} {$c <= 8} {incr c} {
    set tracks {}
    array unset top_y
    for {set r 1} {$r <= 6} {incr r} {
        if {![info exists site($r,$c)] || $site($r,$c) eq "bridge"} continue
        set net $site($r,$c)
        if {[lsearch -exact $tracks $net] < 0} { lappend tracks $net }
        set top_y($net) [via_y $r]
    }
    foreach net $tracks {
        set x [expr {$c * $pitch + $track_start + [lsearch -exact $tracks $net] * $track_step}]
        set bus_level $bus_y($net)
        set y_upper [expr {$top_y($net) + 0.2}]
        if {$c == $trim_col} {
            # down to Metal2 through a short Metal3 stub above the shield
            rect m4 [expr {$x - $half_track}] [expr {$drop_y + 0.35}] [expr {$x + $half_track}] $y_upper
            rect m3 [expr {$x - $half_track}] $drop_y [expr {$x + $half_track}] [expr {$drop_y + 0.9}]
            centred via3 $x [expr {$drop_y + 0.6}] 0.3 0.3
            centred via2 $x [expr {$drop_y + 0.2}] 0.3 0.3
            rect m2 [expr {$x - $half_track}] [expr {$bus_level - 0.2}] [expr {$x + $half_track}] [expr {$drop_y + 0.4}]
            centred via2 $x $bus_level 0.3 0.3
        } else {
            rect m4 [expr {$x - $half_track}] [expr {$bus_level - 0.2}] [expr {$x + $half_track}] $y_upper
            centred via3 $x $bus_level 0.3 0.3
        }
        for {set r 1} {$r <= 6} {incr r} {
            if {[info exists site($r,$c)] && $site($r,$c) eq $net} {
                centred via4 $x [via_y $r] 0.3 0.3
            }
        }
    }
}

# ------------------------------------------------------------------------
# lower edge
# ------------------------------------------------------------------------
# p on Metal2 down from the buses, vrl on Metal4, and l on TopMetal1 down
# from its bar, beside the trim plates rather than over them, because
# with a trim unit on every fF from l to its plate adds to the bridge.
foreach {net layer x w} $frame_edge(switch_array,ports) {
    if {[string match p* $net]} {
        rect m2 [expr {$x - $w / 2.0}] 0 [expr {$x + $w / 2.0}] [expr {$bus_y($net) + 0.2}]
        centred m2   $x $bus_y($net) 0.3 0.4
        centred via2 $x $bus_y($net) 0.2 0.2
    } elseif {$net eq "vrl"} {
        rect m4 [expr {$x - $w / 2.0}] 0 [expr {$x + $w / 2.0}] [expr {$bus_y($net) + 0.3}]
        centred via3 $x $bus_y($net) 0.2 0.2
    } elseif {$net eq "l"} {
        rect m6 [expr {$x - $w / 2.0}] 0 [expr {$x + $w / 2.0}] $bar_y1
        rect m6 [expr {$x + $w / 2.0}] [expr {$trim_y - $trim_step_y / 2.0 - $trim_cover}] \
            [expr {$trim_x - $trim_step_x}] $bar_y1
    }
}

# ------------------------------------------------------------------------
# channel
# ------------------------------------------------------------------------
# The lines pass under the dummy column on the right; vss meets the
# dummies' bottom plates in the top row.
foreach {net x w} $frame_channel {
    rect m2 [expr {$x - $w / 2.0}] 0 [expr {$x + $w / 2.0}] $height
    if {$net eq "vss"} {
        set y [site_y [expr {$rows - 1}]]
        centred m2   $x $y 0.4 0.4
        centred via2 $x $y 0.2 0.2
        centred m3   $x $y 0.4 0.4
        centred via3 $x $y 0.2 0.2
        centred m4   $x $y 0.4 0.4
        centred via4 $x $y 0.3 0.3
    } else {
        pin $net m2 $x [expr {$height / 2.0}]
    }
}

# ------------------------------------------------------------------------
# pins and boundary
# ------------------------------------------------------------------------
pin x m7 [site_x 1] 0.5
pin l m6 $trim_x [expr {($bar_y0 + $bar_y1) / 2.0}]
foreach net $buses {
    pin $net m3 0.5 $bus_y($net)
}
pin vss m6 [expr {2 * $pitch}] $guard_y0

box values 0 0 ${width}um ${height}um
property FIXED_BBOX [box values]

# ------------------------------------------------------------------------
# output
# ------------------------------------------------------------------------
file mkdir build/layout
cd build/layout
gds write elvs_dac_array
puts "elvs_dac_array: [format %.2f $width] x [format %.2f $height] um"
quit -noprompt
