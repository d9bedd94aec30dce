# ------------------------------------------------------------------------
# elvs_sample.tcl   sampling switches, Cs and xr load in Magic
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
set columns     4
set rows        8

set load        37.2
set load_pitch  40.0

set strip       10.0
set row_y        5.0
set drawn_height 90.0
set band         4.0
set width       $frame_width
set height      [expr {$drawn_height + $band}]

set edge_y0      0.3
set edge_y1      0.7
set vdda_y0      1.2
set vdda_y1      1.8
set vss_y0       8.6
set vss_y1       9.2
set stack_y      9.3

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
set port_order {vin x xr vcm s_trk s_xrst s_hold vref0 vdda vss saclk outp outn az selramp ssen ss_out}

proc pin {name layer x y} {
    global port_order
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make [expr {[lsearch -exact $port_order $name] + 1}]
    select clear
}

proc site_x {c} { global pitch; expr {($c + 0.5) * $pitch} }
proc site_y {r} { global pitch strip; expr {$strip + ($r + 0.5) * $pitch} }

# A Via2 on a 0.2 um source or drain strip keeps the strip's width, so
# that the neighbouring strips stay 0.21 um clear.
proc strip_via {x y} { centred via2 $x $y 0.2 0.3 }

# The kit's generators draw at the origin of the edit cell, so each size
# is a cell of its own, placed by its centre.
proc mim_cell {name w h surround} {
    load $name
    box values 0 0 0 0
    set parameters [sg13g2::cap_cmim_defaults]
    dict set parameters w $w
    dict set parameters l $h
    dict set parameters doports 0
    if {$surround ne ""} { dict set parameters cap_surround $surround }
    sg13g2::cap_cmim_draw $parameters
}

# The generator takes w per finger, and LVS compares the sum with the
# schematic's w. extra overrides the generator's parameters.
proc mos_cell {name kind w l fingers {extra {}}} {
    load $name
    box values 0 0 0 0
    set parameters [sg13g2::sg13_lv_${kind}_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nf $fingers
    dict set parameters guard 1
    dict set parameters conn_gates 1
    dict set parameters doports 0
    sg13g2::sg13_lv_${kind}_draw [dict merge $parameters $extra]
}

mim_cell elvs_sample_unit $unit $unit [expr {($unit - $pad) / 2.0}]
mim_cell elvs_sample_load $load $load ""
# The inverter has no rings, top gate contacts or vias of its own, so
# that its Metal1 can leave the devices sideways. At 0.3 um the generator
# leaves 0.16 um between gate and drain Metal1, so the NMOS gate contact
# moves out.
set bare {guard 0 topc 0 viasrc 0 viadrn 0 viagate 0}
mos_cell elvs_sample_inv_n   nmos 0.3 0.13 1 [dict merge $bare {gate_to_polycont 0.25}]
mos_cell elvs_sample_inv_p   pmos 0.6 0.13 1 $bare
mos_cell elvs_sample_track_n nmos 4.0 0.13 2
mos_cell elvs_sample_track_p pmos 4.0 0.13 2
mos_cell elvs_sample_hold    nmos 5.0 0.13 2
mos_cell elvs_sample_reset   nmos 1.0 0.26 1
load elvs_sample

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# ------------------------------------------------------------------------
# placement
# ------------------------------------------------------------------------
set inverter_n_x    1.5
set inverter_p_x    4.4
set track_p_x  7.9
set track_n_x 11.6
set hold_x    14.6
set reset_x   38.5
set reset_r_x 41.5
set load_x    [expr {$columns * $pitch + $load_pitch / 2.0}]

for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        place elvs_sample_unit [site_x $c] [site_y $r]
    }
}
foreach k {0 1} {
    place elvs_sample_load $load_x [expr {$strip + ($k + 0.5) * $load_pitch}]
}
# Without a top gate contact the generator centres the outline, not the
# diffusion, so the inverter is lowered to bring its drains onto row_y.
place elvs_sample_inv_n   $inverter_n_x   [expr {$row_y - 0.11}]
place elvs_sample_inv_p   $inverter_p_x   [expr {$row_y - 0.095}]
place elvs_sample_track_p $track_p_x $row_y
place elvs_sample_track_n $track_n_x $row_y
place elvs_sample_hold    $hold_x    $row_y
place elvs_sample_reset   $reset_x   $row_y
place elvs_sample_reset   $reset_r_x $row_y

# ------------------------------------------------------------------------
# node x: TopMetal1 straps over the Cs columns
# ------------------------------------------------------------------------
# The columns join along the top row, so that x leaves the grid only by
# the strap of column 3, down to its reset switch.
set half_strap [expr {$strap / 2.0}]
set top_y      [site_y [expr {$rows - 1}]]
set x_via_x    [expr {$reset_x - 0.32}]
set pad_right     38.9

for {set c 0} {$c < $columns} {incr c} {
    set y0 [site_y 0]
    if {$c == $columns - 1} { set y0 [expr {$stack_y - $half_strap}] }
    rect m6 [expr {[site_x $c] - $half_strap}] $y0 [expr {[site_x $c] + $half_strap}] [expr {$top_y + $half_strap}]
}
rect m6 [expr {[site_x 0] - $half_strap}] [expr {$top_y - $half_strap}] \
    [expr {[site_x [expr {$columns - 1}]] + $half_strap}] [expr {$top_y + $half_strap}]
rect m6 [site_x [expr {$columns - 1}]] [expr {$stack_y - $half_strap}] $pad_right [expr {$stack_y + $half_strap}]

# ------------------------------------------------------------------------
# node s: Metal5 spines between the Cs columns
# ------------------------------------------------------------------------
# Each spine fills the channel between two columns and so joins their
# bottom plates. x only crosses the plates' margins.
set channel [expr {$pitch / 2.0 - $unit / 2.0 - $plate}]
set join_y0  9.8
set join_y1 10.6
set spine_y1 [expr {[site_y [expr {$rows - 1}]] + $unit / 2.0 + $plate}]
foreach c {1 3} {
    rect m5 [expr {$c * $pitch - $channel}] $join_y0 [expr {$c * $pitch + $channel}] $spine_y1
}
rect m5 [expr {$pitch - $channel}] $join_y0 [expr {3 * $pitch + $channel}] $join_y1

# ------------------------------------------------------------------------
# node xr: load capacitors
# ------------------------------------------------------------------------
set load_gap_y [expr {$strip + $load_pitch}]
rect m6 [expr {$load_x - 2.0}] [expr {$load_gap_y - 2.0}] [expr {$load_x + 2.0}] [expr {$load_gap_y + 2.0}]
set load_right [expr {$load_x + $load_pitch / 2.0}]
rect m5 [expr {$load_right - 3.0}] [expr {$load_gap_y - 1.0}] [expr {$load_right - 0.8}] [expr {$load_gap_y + 1.0}]

# The strap down to the reset starts at the plate's left edge and is 2 um
# wide, because TopMetal1 needs 1.64 um of width and of space.
set xr_via_x   [expr {$reset_r_x + 0.32}]
set xr_strap_x [expr {$load_x - $load / 2.0 + 0.2}]
set xr_top_x   [expr {$xr_strap_x + 1.0}]
rect m6 $xr_strap_x [expr {$stack_y - $half_strap}] [expr {$xr_strap_x + $strap}] 12.0

# ------------------------------------------------------------------------
# switch strip
# ------------------------------------------------------------------------
# Source and drain strips of the two-finger devices sit 0.51 um apart,
# the middle one on s, the outer ones on vin or vref0.
set finger 0.51
set upper_y [expr {$row_y + 1.0}]
set lower_y [expr {$row_y - 1.0}]

# s
foreach x [list $track_p_x $track_n_x $hold_x] {
    strip_via $x $upper_y
}
rect m3 [expr {$track_p_x - 0.1}] [expr {$upper_y - 0.2}] [expr {$hold_x + 0.1}] [expr {$upper_y + 0.2}]
set s_node_x 10.0
centred m4   $s_node_x $upper_y 0.4 0.4
centred via3 $s_node_x $upper_y 0.3 0.3
centred via4 $s_node_x $upper_y 0.3 0.3
rect m5 [expr {$s_node_x - 0.5}] [expr {$upper_y - 0.15}] [expr {$s_node_x + 0.5}] $join_y1

# vin
foreach x [list $track_p_x $track_n_x] {
    strip_via [expr {$x - $finger}] $lower_y
    strip_via [expr {$x + $finger}] $lower_y
}
rect m3 [expr {$track_p_x - $finger - 0.1}] [expr {$lower_y - 0.2}] \
    [expr {$track_n_x + $finger + 0.1}] [expr {$lower_y + 0.2}]
set vin_x 9.75
centred via3 $vin_x $lower_y 0.3 0.3
rect m4 [expr {$vin_x - 0.15}] 0.3 [expr {$vin_x + 0.15}] [expr {$lower_y + 0.15}]

# vref0
strip_via [expr {$hold_x - $finger}] $lower_y
strip_via [expr {$hold_x + $finger}] $lower_y
rect m3 [expr {$hold_x - $finger - 0.1}] [expr {$lower_y - 0.2}] \
    [expr {$hold_x + $finger + 0.1}] [expr {$lower_y + 0.2}]
set vref0_x 15.0
centred via3 $vref0_x $lower_y 0.3 0.3
rect m4 [expr {$vref0_x - 0.15}] 0.3 [expr {$vref0_x + 0.15}] [expr {$lower_y + 0.15}]

# inverter: NMOS source on the left to vss, PMOS source on the right to
# vdda, drains joined between them
set link_x 2.8
rect m1 0.3 [expr {$row_y - 0.1}] [expr {$inverter_n_x - 0.2}] [expr {$row_y + 0.1}]
rect m1 0.3 [expr {$row_y - 0.1}] 0.6 $vss_y0
rect m1 [expr {$inverter_n_x + 0.3}] [expr {$row_y - 0.1}] [expr {$inverter_p_x - 0.3}] [expr {$row_y + 0.1}]
rect m1 [expr {$inverter_p_x + 0.3}] [expr {$row_y - 0.1}] [expr {$inverter_p_x + 0.9}] [expr {$row_y + 0.1}]
rect m1 [expr {$inverter_p_x + 0.6}] $vdda_y0 [expr {$inverter_p_x + 0.9}] [expr {$row_y + 0.1}]

# s_trkb: up to the gate bar above the track PMOS
set bar_y [expr {$row_y + 2.22}]
rect m1 [expr {$link_x - 0.3}] [expr {$row_y - 0.2}] [expr {$link_x + 0.3}] [expr {$row_y + 0.2}]
centred via1 $link_x $row_y 0.3 0.3
rect m2 [expr {$link_x - 0.15}] [expr {$row_y - 0.25}] [expr {$link_x + 0.15}] [expr {$row_y + 0.25}]
centred via2 $link_x $row_y 0.3 0.3
rect m3 [expr {$link_x - 0.15}] [expr {$row_y - 0.15}] 6.1 [expr {$row_y + 0.15}]
rect m3 5.7 [expr {$row_y - 0.15}] 6.1 [expr {$bar_y + 0.2}]
rect m3 5.7 [expr {$bar_y - 0.2}] [expr {$track_p_x + 0.15}] [expr {$bar_y + 0.2}]
centred via2 $track_p_x $bar_y 0.3 0.2

# s_trk: Metal1 under the inverter, Metal2 along the edge. The stubs up to
# the gate bars are as wide as the bars' via pads, to avoid Metal2 notches.
set gate_y [expr {$row_y - 1.0}]
rect m1 [expr {$inverter_n_x - 0.1}] [expr {$gate_y - 0.1}] [expr {$inverter_p_x + 0.1}] [expr {$gate_y + 0.1}]
rect m1 [expr {$inverter_n_x - 0.1}] $gate_y [expr {$inverter_n_x + 0.1}] [expr {$row_y - 0.4}]
rect m1 [expr {$inverter_p_x - 0.1}] $gate_y [expr {$inverter_p_x + 0.1}] [expr {$row_y - 0.5}]
rect m1 [expr {$link_x - 0.3}] [expr {$gate_y - 0.15}] [expr {$link_x + 0.3}] [expr {$gate_y + 0.15}]
centred via1 $link_x $gate_y 0.3 0.3
rect m2 [expr {$link_x - 0.15}] $edge_y0 [expr {$link_x + 0.15}] [expr {$gate_y + 0.15}]
rect m2 [expr {$link_x - 0.15}] $edge_y0 [expr {$track_n_x + 0.36}] $edge_y1
rect m2 [expr {$track_n_x - 0.36}] $edge_y0 [expr {$track_n_x + 0.36}] [expr {$row_y - 2.22}]

# the inverter PMOS shares the well of the track PMOS and its ring
rect nwell [expr {$inverter_p_x + 0.5}] [expr {$row_y - 1.35}] [expr {$track_p_x - 1.2}] [expr {$row_y + 1.35}]

# s_hold
rect m2 [expr {$hold_x - 0.36}] $edge_y0 [expr {$hold_x + 0.36}] [expr {$row_y - 2.72}]

# ------------------------------------------------------------------------
# resets
# ------------------------------------------------------------------------
# x and xr each climb to TopMetal1 beside their own switch, so neither
# passes over the other's plates or over the s and vin wires.
foreach x [list $x_via_x $xr_via_x] {
    strip_via $x $row_y
    rect m3 [expr {$x - 0.15}] [expr {$row_y - 0.15}] [expr {$x + 0.15}] [expr {$stack_y + 0.15}]
    centred via3 $x $stack_y 0.3 0.3
}
rect m4 [expr {$x_via_x - 0.2}] [expr {$stack_y - 0.2}] [expr {$x_via_x + 0.2}] [expr {$stack_y + 0.2}]
rect m4 [expr {$xr_via_x - 0.2}] [expr {$stack_y - 0.2}] [expr {$xr_top_x + 0.2}] [expr {$stack_y + 0.2}]
foreach x [list $x_via_x $xr_top_x] {
    centred via4 $x $stack_y 0.3 0.3
    centred via5 $x $stack_y 0.62 0.62
}

# vcm
strip_via [expr {$reset_x + 0.32}] $row_y
strip_via [expr {$reset_r_x - 0.32}] $row_y
rect m3 [expr {$reset_x + 0.22}] [expr {$row_y - 0.15}] [expr {$reset_r_x - 0.22}] [expr {$row_y + 0.15}]
set vcm_x 40.45
rect m3 [expr {$vcm_x - 0.15}] $edge_y0 [expr {$vcm_x + 0.15}] $row_y

# s_xrst
rect m2 $reset_x [expr {$row_y - 0.82}] $reset_r_x [expr {$row_y - 0.62}]
set xrst_x 39.35
rect m2 [expr {$xrst_x - 0.15}] $edge_y0 [expr {$xrst_x + 0.15}] [expr {$row_y - 0.72}]

# ------------------------------------------------------------------------
# supplies
# ------------------------------------------------------------------------
# vss runs on Metal1 above the NMOS rings and climbs to the load
# capacitors' bottom plates at the right.
set tie_x 70.0
rect m1 0.3 $vss_y0 [expr {$tie_x + 0.5}] $vss_y1
# ring centre, half width and top edge of each NMOS
foreach {x half top} [list $track_n_x 1.1 2.67 $hold_x 1.1 3.17 $reset_x 0.91 1.17 $reset_r_x 0.91 1.17] {
    rect m1 [expr {$x - $half}] [expr {$row_y + $top - 0.16}] [expr {$x - $half + 0.3}] $vss_y0
}
foreach layer {m2 m3 m4} {
    centred $layer $tie_x [expr {($vss_y0 + $vss_y1) / 2.0}] 0.4 0.4
}
foreach via {via1 via2 via3 via4} {
    centred $via $tie_x [expr {($vss_y0 + $vss_y1) / 2.0}] 0.3 0.3
}
rect m5 [expr {$tie_x - 0.5}] $vss_y0 [expr {$tie_x + 0.5}] 11.0

# vdda runs on Metal1 under the PMOS
rect m1 [expr {$inverter_p_x + 0.6}] $vdda_y0 [expr {$track_p_x + 1.4}] $vdda_y1
rect m1 [expr {$track_p_x - 1.1}] $vdda_y0 [expr {$track_p_x - 0.8}] [expr {$row_y - 2.55}]

# ------------------------------------------------------------------------
# band along the lower edge
# ------------------------------------------------------------------------
# The cell is drawn from y = 0 and then raised by the band, in which one
# Metal4 track a net runs from the channel to the net's own stub.
box values 0 0 ${width}um ${drawn_height}um
select area
move n ${band}um
select clear

proc stack {x y} {
    centred m2   $x $y 0.3 0.4
    centred via2 $x $y 0.2 0.2
    centred m3   $x $y 0.4 0.4
    centred via3 $x $y 0.2 0.2
    centred m4   $x $y 0.4 0.4
}
proc track {x0 x1 y} { rect m4 [expr {min($x0, $x1) - 0.15}] [expr {$y - 0.15}] [expr {max($x0, $x1) + 0.15}] [expr {$y + 0.15}] }

foreach {net x w} $frame_channel { set channel_x($net) $x }

# vdda: from the inverter's rail, lowest, so that no stub crosses it
set vdda_x  9.0
set vdda_y [expr {$band + ($vdda_y0 + $vdda_y1) / 2.0}]
centred via1 $vdda_x $vdda_y 0.2 0.2
centred m2   $vdda_x $vdda_y 0.4 0.4
centred via2 $vdda_x $vdda_y 0.2 0.2
rect m3 [expr {$vdda_x - 0.15}] 0.35 [expr {$vdda_x + 0.15}] [expr {$vdda_y + 0.2}]
centred via3 $vdda_x 0.5 0.2 0.2
centred m4   $vdda_x 0.5 0.4 0.4
track $vdda_x $channel_x(vdda) 0.5
stack $channel_x(vdda) 0.5

# s_trk, s_hold and s_xrst stubs on Metal2
set edge [expr {$band + $edge_y0}]
set trk_x 3.8
foreach {net x y} [list trk $trk_x 1.1 hold $hold_x 1.7 xrst $xrst_x 2.9] {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$edge + 0.4}]
    stack $x $y
    track $x $channel_x($net) $y
    stack $channel_x($net) $y
    rect m2 [expr {$channel_x($net) - 0.15}] 0 [expr {$channel_x($net) + 0.15}] $y
}

# vref0 stub on Metal4, vcm stub on Metal3
rect m4 [expr {$vref0_x - 0.15}] 2.15 [expr {$vref0_x + 0.15}] [expr {$edge + 0.4}]
track $vref0_x $channel_x(vref0) 2.3
stack $channel_x(vref0) 2.3
rect m2 [expr {$channel_x(vref0) - 0.15}] 0 [expr {$channel_x(vref0) + 0.15}] 2.3
rect m3 [expr {$vcm_x - 0.15}] 3.3 [expr {$vcm_x + 0.15}] [expr {$edge + 0.4}]
centred via3 $vcm_x 3.5 0.2 0.2
centred m4   $vcm_x 3.5 0.4 0.4
track $vcm_x $channel_x(vcm) 3.5
stack $channel_x(vcm) 3.5
rect m2 [expr {$channel_x(vcm) - 0.15}] 0 [expr {$channel_x(vcm) + 0.15}] 3.5

# vin from the upper edge, down the left side to its stub
set vin_left 1.0
rect m4 [expr {$vin_left - 0.15}] [expr {$edge - 0.15}] [expr {$vin_left + 0.15}] $height
rect m4 [expr {$vin_left - 0.15}] [expr {$edge - 0.15}] [expr {$vin_x + 0.15}] [expr {$edge + 0.15}]

# ------------------------------------------------------------------------
# channel
# ------------------------------------------------------------------------
foreach {net x w} $frame_channel {
    if {$net in {vcm vref0 trk hold xrst}} continue
    rect m2 [expr {$x - $w / 2.0}] 0 [expr {$x + $w / 2.0}] $height
}
set vss_y [expr {$band + ($vss_y0 + $vss_y1) / 2.0}]
rect m1 $tie_x [expr {$band + $vss_y0}] [expr {$channel_x(vss) + 0.3}] [expr {$band + $vss_y1}]
centred via1 $channel_x(vss) $vss_y 0.2 0.2

# ------------------------------------------------------------------------
# x and xr to the edges
# ------------------------------------------------------------------------
# x leaves down to the array on TopMetal2 from the strap of column 1, and
# up to the StrongARM on TopMetal1 from the strap of column 3; xr leaves
# up from the upper load capacitor.
set edge_ports {}
foreach {net layer x w} [concat $frame_edge(array_sample,ports) $frame_edge(sample_sacmp,ports)] {
    dict set edge_ports $net,$layer [list $x $w]
}
lassign [dict get $edge_ports x,m7] x w
set via_y [expr {$band + [site_y 0] + 1.5}]
centred via6 $x $via_y 1.9 1.9
rect m7 [expr {$x - $w / 2.0}] 0 [expr {$x + $w / 2.0}] [expr {$via_y + 1.0}]
lassign [dict get $edge_ports x,m6] x w
rect m6 [expr {$x - $w / 2.0}] [expr {$band + $top_y}] [expr {$x + $w / 2.0}] $height
lassign [dict get $edge_ports xr,m6] x w
rect m6 [expr {$x - $w / 2.0}] [expr {$band + $strip + 1.5 * $load_pitch}] [expr {$x + $w / 2.0}] $height

# ------------------------------------------------------------------------
# pins and boundary
# ------------------------------------------------------------------------
pin vin    m4 $vin_left [expr {$height - 0.5}]
pin x      m6 [expr {[site_x [expr {$columns - 1}]] + 1.0}] [expr {$band + $stack_y}]
pin xr     m6 $xr_top_x [expr {$band + 11.0}]
pin vcm    m4 [expr {$channel_x(vcm) - 1.0}] 3.5
pin s_trk  m4 [expr {$channel_x(trk) - 3.0}] 1.1
pin s_xrst m4 [expr {$channel_x(xrst) - 3.0}] 2.9
pin s_hold m4 [expr {$channel_x(hold) - 3.0}] 1.7
pin vref0  m4 [expr {$channel_x(vref0) - 2.0}] 2.3
pin vdda   m1 [expr {$track_p_x + 1.0}] [expr {$band + ($vdda_y0 + $vdda_y1) / 2.0}]
pin vss    m1 20.0 $vss_y
foreach net {saclk outp outn az selramp ssen ss_out} {
    pin $net m2 $channel_x($net) [expr {$height / 2.0}]
}

box values 0 0 ${width}um ${height}um
property FIXED_BBOX [box values]

# ------------------------------------------------------------------------
# output
# ------------------------------------------------------------------------
file mkdir build/layout
cd build/layout
gds write elvs_sample
puts "elvs_sample: [format %.2f $width] x [format %.2f $height] um"
quit -noprompt
