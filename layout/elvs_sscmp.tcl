# ------------------------------------------------------------------------
# elvs_sscmp.tcl   auto-zeroed inverter comparator in Magic
# ------------------------------------------------------------------------
source layout/frame.tcl

# ------------------------------------------------------------------------
# sizes (um)
# ------------------------------------------------------------------------
set height      12.9

set y_vdda       0.6
set y_ptop       2.5
set y_nbottom   10.4
set y_vss       12.3
set rail_width   0.8
set tap_width    0.16

# Metal3 tracks of the channel between the rows. The NMOS terminals meet
# the upper tracks and the PMOS terminals the lower ones, and every gate
# meets its net on a middle track, so no source or drain column passes a
# gate via of its own device. az runs above the NMOS row, and sel_b and
# sel_ramp below the static en tracks, because their edges at the end of
# auto-zero couple into inv_in and shift the trip point.
set row_az        11.0
set upper_ss_out   9.6
set upper_vin      9.6
set upper_ramp     9.05
set upper_az       9.05
set upper_plate    8.5
set middle_inv_in  7.9
set middle_en_b    6.8
set middle_en      6.25
set middle_sel_b   5.7
set middle_sel     5.15
set middle_inv_out 4.6
set lower_local    4.0
set lower_vin      4.0
set lower_ramp     3.45
set lower_plate    2.9

set track_width  0.2
set column_width 0.2
set spine_width  0.26
set link_width   0.3
set stack_offset 0.75

set vin_x        [lindex $frame_edge(core_top,ports) 2]
set ramp_x       [lindex $frame_edge(core_top,ports) 6]
set edge_width   [lindex $frame_edge(core_top,ports) 3]

# devices: x of the plate switches, the inverter and the gate pairs
set vin_n_x         4.6
set vin_p_x         5.6
set ramp_n_x        7.3
set ramp_p_x        8.5
set inverter_x     13.685
set pair_pitch      1.6
set nor_x          18.4
set complement_x   [expr {$nor_x + 3 * $pair_pitch}]

# capacitors over the devices, with inv_in dropping between them
set cap_y           6.45
set cos_x           8.7
set divider_x      19.0
set cos_side        8.1
set divider_side    7.7

# ------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------
# coordinates snap to the 5 nm grid of the kit
proc grid {value} { format %.3f [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

proc centred {layer x_centre y_centre w h} {
    rect $layer [expr {$x_centre - $w / 2.0}] [expr {$y_centre - $h / 2.0}] \
        [expr {$x_centre + $w / 2.0}] [expr {$y_centre + $h / 2.0}]
}

# ports take the schematic's order
set port_order {ramp vin az sel_ramp en ss_out vdda vss}

proc pin {name layer x y} {
    global port_order
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    select area label
    port make [expr {[lsearch -exact $port_order $name] + 1}]
    select clear
}

proc tag {name layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
}

# one cut of via1, via2 or via3 with its two metals
set via_metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}}
proc via {type x y {cuts 1}} {
    global via_metals
    set cut_height [expr {0.2 + ($cuts - 1) * 0.41}]
    foreach layer [dict get $via_metals $type] {
        centred $layer $x $y 0.2 [expr {$cut_height + 0.1}]
    }
    centred $type $x $y 0.2 $cut_height
}

proc column {x y0 y1} {
    global column_width
    rect m2 [expr {$x - $column_width / 2.0}] [expr {min($y0, $y1)}] \
        [expr {$x + $column_width / 2.0}] [expr {max($y0, $y1)}]
}

proc spine {x y0 y1} {
    global spine_width
    rect m1 [expr {$x - $spine_width / 2.0}] [expr {min($y0, $y1)}] \
        [expr {$x + $spine_width / 2.0}] [expr {max($y0, $y1)}]
}

proc link {x0 x1 y} {
    global link_width
    rect m1 [expr {min($x0, $x1)}] [expr {$y - $link_width / 2.0}] \
        [expr {max($x0, $x1)}] [expr {$y + $link_width / 2.0}]
}

proc track {y x0 x1} {
    global track_width
    rect m3 [expr {min($x0, $x1) - 0.1}] [expr {$y - $track_width / 2.0}] \
        [expr {max($x0, $x1) + 0.1}] [expr {$y + $track_width / 2.0}]
}

# a column from a contact to a track, with its via there
proc to_track {x y_contact y} {
    column $x $y_contact $y
    via via2 $x $y
}

# A gate net from Metal1 up to its track. The Metal2 pad holds the kit's
# least area, so the stack stands at least 0.45 um from any column.
proc gate_stack {x y} {
    centred m1 $x $y 0.3 0.3
    centred m2 $x $y 0.28 0.52
    via via1 $x $y
    via via2 $x $y
}

# ------------------------------------------------------------------------
# devices
# ------------------------------------------------------------------------
# The kit's generator draws at the origin of the edit cell, so each size
# is a cell of its own. NMOS have their gate contact below the channel
# and PMOS above it, so that every gate faces the channel between the
# rows. The script reads back where the generator put the channel, the
# contacts and the gate contact.
array set device {}
proc mos_cell {kind width length {gate_side facing}} {
    global device
    set name elvs_sscmp_${kind}[string map {. p} $width]x[string map {. p} $length]
    if {$gate_side ne "facing"} { append name _$gate_side }
    if {[info exists device($name,kind)]} { return $name }
    if {$kind eq "n"} {
        set type sg13_lv_nmos
        set channel nmos
        set contact ndiffc
        set top_contact 0
    } else {
        set type sg13_lv_pmos
        set channel pmos
        set contact pdiffc
        set top_contact 1
    }
    if {$gate_side eq "outer"} { set top_contact [expr {1 - $top_contact}] }
    load $name
    box values 0 0 0 0
    set parameters [sg13g2::${type}_defaults]
    dict set parameters w $width
    dict set parameters l $length
    dict set parameters nf 1
    dict set parameters topc $top_contact
    dict set parameters botc [expr {1 - $top_contact}]
    dict set parameters viagate 0
    dict set parameters doports 0
    # A long gate's contact pad is as wide as the gate and would come
    # within 0.18 um of the grown contact Metal1, so it moves out.
    if {$length > 1.0} { dict set parameters gate_to_polycont 0.3 }
    sg13g2::${type}_draw $parameters

    units microns
    foreach {key layer} [list channel $channel contact $contact pad polycont] {
        box values -20um -20um 20um 20um
        select area $layer
        set device($name,$key) [select bbox]
        select clear
    }
    set device($name,kind) $kind
    set device($name,grow) [expr {$top_contact ? -0.15 : 0.15}]
    return $name
}

# Place an NMOS by the lower end of its channel and a PMOS by the upper
# end, and keep its contact and gate positions in the top cell's frame.
array set at {}
proc place {name cell x} {
    global device at y_nbottom y_ptop
    lassign $device($cell,channel) channel_left channel_y0 channel_x1 channel_y1
    if {$device($cell,kind) eq "n"} {
        set y [grid [expr {$y_nbottom - $channel_y0}]]
    } else {
        set y [grid [expr {$y_ptop - $channel_y1}]]
    }
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um ${y}um
    lassign $device($cell,contact) contact_x0 contact_y0 contact_x1 contact_y1
    set at($name,left)  [expr {$x + $contact_x0 + 0.08}]
    set at($name,right) [expr {$x + $contact_x1 - 0.08}]
    set at($name,y)     [expr {$y + ($contact_y0 + $contact_y1) / 2.0}]
    set at($name,x)     $x
    lassign $device($cell,pad) pad_x0 pad_y0 pad_x1 pad_y1
    set at($name,pad)   [expr {$y + ($pad_y0 + $pad_y1) / 2.0}]
    # The Metal1 of a narrow contact is under the kit's 0.09 um2, so it
    # grows over the end of the diffusion, away from the gate contact.
    if {$contact_y1 - $contact_y0 < 0.5} {
        set grow $device($cell,grow)
        foreach side {left right} {
            set contact_x $at($name,$side)
            set y0 [expr {$y + ($contact_y0 + $contact_y1) / 2.0}]
            set y1 $y0
            if {$grow > 0} {
                set y1 [expr {$y + $contact_y1 + $grow}]
            } else {
                set y0 [expr {$y + $contact_y0 + $grow}]
            }
            rect m1 [expr {$contact_x - 0.15}] $y0 [expr {$contact_x + 0.15}] $y1
        }
    }
}

# a source on its rail: vss above the NMOS row, vdda below the PMOS row
proc to_rail {name side} {
    global at y_vss y_vdda
    set x $at($name,$side)
    if {[string match n* $name]} {
        column $x $at($name,y) $y_vss
        via via1 $x $y_vss
        via via2 $x [expr {$y_vss - 0.25}]
    } else {
        column $x $at($name,y) $y_vdda
        via via1 $x $y_vdda
        via via2 $x [expr {$y_vdda + 0.25}]
    }
}

# a gate pair with one spine across the channel and its input via beside it
proc gate_pair {nmos pmos y} {
    global at stack_offset
    spine $at($nmos,x) $at($nmos,pad) $at($pmos,pad)
    set x [expr {$at($nmos,x) - $stack_offset}]
    link [expr {$x - 0.1}] $at($nmos,x) $y
    gate_stack $x $y
    return $x
}

# drains of a gate pair joined straight across the channel
proc drain_pair {nmos pmos} {
    global at
    column $at($pmos,right) $at($pmos,y) $at($nmos,y)
    column $at($nmos,right) [expr {$at($nmos,y) - 0.4}] $at($nmos,y)
    return $at($pmos,right)
}

foreach {kind width length} {n 1 0.13  p 1 0.13  n 0.15 3  p 0.4 2  n 0.15 0.13
                             p 0.3 0.13  n 0.2 0.13  p 0.6 0.13} {
    mos_cell $kind $width $length
}
set n_switch [mos_cell n 0.15 0.13 outer]

proc mim_cell {name side} {
    load $name
    box values 0 0 0 0
    set parameters [sg13g2::cap_cmim_defaults]
    dict set parameters w $side
    dict set parameters l $side
    dict set parameters doports 0
    sg13g2::cap_cmim_draw $parameters
}
mim_cell elvs_sscmp_cos     $cos_side
mim_cell elvs_sscmp_divider $divider_side

load elvs_sscmp

# ------------------------------------------------------------------------
# plate switches
# ------------------------------------------------------------------------
# Each switch keeps its own column, so the NMOS meet vin, ramp and plate
# on the upper tracks and the PMOS on the lower ones.
set nmos_unit    elvs_sscmp_n1x0p13
set pmos_unit    elvs_sscmp_p1x0p13
place n_vin  $nmos_unit $vin_n_x
place p_vin  $pmos_unit $vin_p_x
place n_ramp $nmos_unit $ramp_n_x
place p_ramp $pmos_unit $ramp_p_x

foreach {name upper lower} {n_vin upper_vin upper_plate  p_vin lower_vin lower_plate
                            n_ramp upper_ramp upper_plate  p_ramp lower_ramp lower_plate} {
    to_track $at($name,left)  $at($name,y) [set $upper]
    to_track $at($name,right) $at($name,y) [set $lower]
}

# gates
spine $at(n_vin,x)  $at(n_vin,pad)  $middle_sel_b
gate_stack $at(n_vin,x) $middle_sel_b
spine $at(p_vin,x)  $at(p_vin,pad)  $middle_sel
gate_stack $at(p_vin,x) $middle_sel
spine $at(n_ramp,x) $at(n_ramp,pad) $middle_sel
gate_stack $at(n_ramp,x) $middle_sel
spine $at(p_ramp,x) $at(p_ramp,pad) $middle_sel_b
gate_stack $at(p_ramp,x) $middle_sel_b

# vin and ramp come off their edge lines
track $upper_vin  $vin_x  $at(n_vin,left)
track $lower_vin  $vin_x  $at(p_vin,left)
track $upper_ramp $ramp_x $at(n_ramp,left)
track $lower_ramp $ramp_x $at(p_ramp,left)
foreach {x y} [list $vin_x $upper_vin $vin_x $lower_vin $ramp_x $upper_ramp $ramp_x $lower_ramp] {
    via via3 $x $y
}

# plate: both tracks, joined under Cos and taken up to its lower plate
set plate_x 6.4
track $upper_plate $at(n_vin,right) $at(n_ramp,right)
track $lower_plate $at(p_vin,right) $at(p_ramp,right)
column $plate_x $lower_plate $upper_plate
via via2 $plate_x $lower_plate
via via2 $plate_x $upper_plate
via via3 $plate_x $upper_plate
centred via4 $plate_x $upper_plate 0.3 0.3
centred m4   $plate_x $upper_plate 0.4 0.4

# ------------------------------------------------------------------------
# inverter, header and auto-zero switch
# ------------------------------------------------------------------------
# The NMOS and PMOS drains line up, so inv_out is one column across the
# channel. inv_in is a Metal1 link between the two gates, and climbs to
# the top plates between Cos and the divider.
set n_inverter elvs_sscmp_n0p15x3
set p_inverter elvs_sscmp_p0p4x2
lassign $device($n_inverter,contact) n_x0 n_y0 n_x1 n_y1
lassign $device($p_inverter,contact) p_x0 p_y0 p_x1 p_y1
set p_inverter_x [expr {$inverter_x + $n_x1 - $p_x1}]
place n_inv $n_inverter $inverter_x
place p_inv $p_inverter $p_inverter_x
place p_head $pmos_unit [expr {$inverter_x - 2.6}]
place n_switch $n_switch [expr {$inverter_x + 3.0}]

to_rail n_inv left
set inv_out_x [drain_pair n_inv p_inv]
via via2 $inv_out_x $middle_inv_out
via via2 $inv_out_x $upper_ss_out

# vhead
to_rail p_head left
to_track $at(p_head,right) $at(p_head,y) $lower_local
to_track $at(p_inv,left)   $at(p_inv,y)  $lower_local
track $lower_local $at(p_head,right) $at(p_inv,left)
spine $at(p_head,x) $at(p_head,pad) $middle_en_b
gate_stack $at(p_head,x) $middle_en_b

# inv_in
set inv_in_x [expr {($inverter_x + $p_inverter_x) / 2.0}]
spine $at(n_inv,x) $at(n_inv,pad) $middle_inv_in
spine $at(p_inv,x) $at(p_inv,pad) $middle_inv_in
link [expr {$at(n_inv,x) - 0.13}] [expr {$at(n_switch,right) + 0.15}] $middle_inv_in
column $at(n_switch,right) $at(n_switch,y) $middle_inv_in
via via1 $at(n_switch,right) $middle_inv_in
gate_stack $inv_in_x $middle_inv_in
centred m3 $inv_in_x $middle_inv_in 0.4 0.4
via via3 $inv_in_x $middle_inv_in
centred via4 $inv_in_x $middle_inv_in 0.3 0.3
centred m4   $inv_in_x $middle_inv_in 0.4 0.4
centred via5 $inv_in_x $middle_inv_in 0.62 0.62

# Auto-zero switch: inv_out on the upper track. Its gate contact faces the
# vss rail, and az comes in above the row, because an az spine beside the
# inv_in column put 0.2 fF from az onto inv_in.
to_track $at(n_switch,left) $at(n_switch,y) $upper_ss_out
track $upper_ss_out $inv_out_x $at(n_switch,left)
set az_switch_x [expr {$at(n_switch,right) + 0.53}]
spine $at(n_switch,x) $at(n_switch,pad) $row_az
link $at(n_switch,x) [expr {$az_switch_x + 0.1}] $row_az
gate_stack $az_switch_x $row_az
track $row_az $az_switch_x [expr {$complement_x - $stack_offset}]

# ------------------------------------------------------------------------
# second stage, NOR of inv_out, sel_b and en_b
# ------------------------------------------------------------------------
foreach {index n_width p_width} {0 0.2 0.3  1 0.15 0.6  2 0.15 0.6} {
    set x [expr {$nor_x + $index * $pair_pitch}]
    place n_nor$index elvs_sscmp_n[string map {. p} $n_width]x0p13 $x
    place p_nor$index elvs_sscmp_p[string map {. p} $p_width]x0p13 $x
    to_rail n_nor$index left
}
to_rail p_nor0 left
set inv_out_stack [gate_pair n_nor0 p_nor0 $middle_inv_out]
set sel_b_stack   [gate_pair n_nor1 p_nor1 $middle_sel_b]
set en_b_stack    [gate_pair n_nor2 p_nor2 $middle_en_b]
track $middle_inv_out $inv_out_x $inv_out_stack

# nor_1 and nor_2 on the lower track
foreach {from to} {p_nor0 p_nor1  p_nor1 p_nor2} {
    to_track $at($from,right) $at($from,y) $lower_local
    to_track $at($to,left)    $at($to,y)   $lower_local
    track $lower_local $at($from,right) $at($to,left)
}

# ss_out
to_track $at(n_nor0,right) $at(n_nor0,y) $upper_ss_out
to_track $at(n_nor1,right) $at(n_nor1,y) $upper_ss_out
set ss_out_x [drain_pair n_nor2 p_nor2]
via via2 $ss_out_x $upper_ss_out

# ------------------------------------------------------------------------
# local complements of az, sel_ramp and en
# ------------------------------------------------------------------------
foreach {index net} {0 az 1 sel 2 en} {
    set x [expr {$complement_x + $index * $pair_pitch}]
    place n_$net elvs_sscmp_n0p15x0p13 $x
    place p_$net elvs_sscmp_p0p3x0p13 $x
    to_rail n_$net left
    to_rail p_$net left
    set complement($net) [drain_pair n_$net p_$net]
}
set az_stack  [gate_pair n_az  p_az  $upper_az]
set sel_stack [gate_pair n_sel p_sel $middle_sel]
set en_stack  [gate_pair n_en  p_en  $middle_en]
via via2 $complement(sel) $middle_sel_b
via via2 $complement(en)  $middle_en_b
set logic_x1 [expr {$complement_x + 2 * $pair_pitch + 1.0}]

# sel_b and en_b
track $middle_sel_b $at(n_vin,x) $complement(sel)
track $middle_en_b  $at(p_head,x) $complement(en)

# ------------------------------------------------------------------------
# capacitors and inv_in
# ------------------------------------------------------------------------
# Both top plates are inv_in on TopMetal1, so the lower plates (plate
# and vss) shield it from every wire below. The divider's lower plate
# reaches up to the vss rail.
box values 0 0 0 0
getcell elvs_sscmp_cos child 0 0 parent [grid $cos_x]um [grid $cap_y]um
box values 0 0 0 0
getcell elvs_sscmp_divider child 0 0 parent [grid $divider_x]um [grid $cap_y]um
rect m6 [expr {$cos_x + 3.0}] [expr {$middle_inv_in - 0.82}] \
    [expr {$divider_x - 3.0}] [expr {$middle_inv_in + 0.82}]

set divider_tie_x [expr {$divider_x + 2.6}]
rect m5 [expr {$divider_tie_x - 0.5}] [expr {$cap_y + $divider_side / 2.0}] \
    [expr {$divider_tie_x + 0.5}] [expr {$y_vss + 0.3}]
via via3 $divider_tie_x $y_vss
centred via4 $divider_tie_x $y_vss 0.3 0.3
centred m4   $divider_tie_x $y_vss 0.4 0.4

# ------------------------------------------------------------------------
# channel
# ------------------------------------------------------------------------
# Control lines come up the channel on Metal2 to their tracks, and the
# rails take the vss and vdda lines.
array set line {}
foreach {net x width} $frame_channel { set line($net) [list $x $width] }
proc channel_line {net y1} {
    global line
    lassign $line($net) x width
    rect m2 [expr {$x - $width / 2.0}] 0 [expr {$x + $width / 2.0}] $y1
    return $x
}

foreach {net y stack} [list az $upper_az $az_stack  selramp $middle_sel $sel_stack \
                            ssen $middle_en $en_stack  ss_out $upper_ss_out $at(n_nor0,right)] {
    set x [channel_line $net [expr {$y + 0.15}]]
    via via2 $x $y
    track $y $stack $x
}
track $middle_sel $at(p_vin,x) $sel_stack
column $az_stack $upper_az $row_az
via via2 $az_stack $row_az

set vss_x  [channel_line vss  [expr {$y_vss + 0.4}]]
set vdda_x [channel_line vdda [expr {$y_vdda + 0.4}]]
via via2 $vss_x  $y_vss  2
via via2 $vdda_x $y_vdda 2

# ------------------------------------------------------------------------
# rails, taps and well
# ------------------------------------------------------------------------
set logic_left 3.7
foreach {net y} [list vdda $y_vdda vss $y_vss] {
    rect m3 $logic_left [expr {$y - $rail_width / 2.0}] [expr {$frame_width - 0.3}] \
        [expr {$y + $rail_width / 2.0}]
}
foreach {y contact diffusion} [list $y_vdda nsc nsd $y_vss psc psd] {
    set x0 [expr {$logic_left + 0.35}]
    set x1 [expr {$logic_x1 - 0.35}]
    rect $contact $x0 [expr {$y - $tap_width / 2.0}] $x1 [expr {$y + $tap_width / 2.0}]
    rect $diffusion [expr {$x0 - 0.07}] [expr {$y - $tap_width / 2.0 - 0.07}] \
        [expr {$x1 + 0.07}] [expr {$y + $tap_width / 2.0 + 0.07}]
    rect m1 [expr {$x0 - 0.05}] [expr {$y - $tap_width / 2.0 - 0.05}] \
        [expr {$x1 + 0.05}] [expr {$y + $tap_width / 2.0 + 0.05}]
}
rect nwell $logic_left 0.15 $logic_x1 [expr {$y_ptop + 0.31}]

# ------------------------------------------------------------------------
# edge ports and labels
# ------------------------------------------------------------------------
set half_edge [expr {$edge_width / 2.0}]
rect m4 [expr {$vin_x - $half_edge}] 0 [expr {$vin_x + $half_edge}] $height
rect m4 [expr {$ramp_x - $half_edge}] [expr {$lower_ramp - 0.15}] [expr {$ramp_x + $half_edge}] $height

pin ramp     m4 $ramp_x [expr {$height - 0.3}]
pin vin      m4 $vin_x  [expr {$height - 0.3}]
pin az       m2 [lindex $line(az) 0]      0.3
pin sel_ramp m2 [lindex $line(selramp) 0] 0.3
pin en       m2 [lindex $line(ssen) 0]    0.3
pin ss_out   m2 [lindex $line(ss_out) 0]  0.3
pin vdda     m2 $vdda_x 0.3
pin vss      m2 $vss_x  0.3

# inner nets that the testbenches probe
tag inv_in  m1 $inv_in_x $middle_inv_in
tag inv_out m2 $inv_out_x [expr {($middle_inv_out + $upper_ss_out) / 2.0}]

# ------------------------------------------------------------------------
# boundary and output
# ------------------------------------------------------------------------
box values 0 0 ${frame_width}um ${height}um
property FIXED_BBOX [box values]

file mkdir build/layout
cd build/layout
gds write elvs_sscmp
puts "elvs_sscmp: [format %.2f $frame_width] x [format %.2f $height] um"
quit -noprompt
