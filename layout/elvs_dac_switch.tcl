# ------------------------------------------------------------------------
# elvs_dac_switch.tcl   bottom-plate switches of the DAC in Magic
# ------------------------------------------------------------------------
# One slice per bit stands in a row, with the trim slices and the l reset
# stack among them. From the top edge down: the pins p0 .. p8, t0 .. t2,
# x and l on Metal2, the vss rail over a substrate tap, the upper p bars,
# the NMOS row with the x and t bars of the trim slices, a channel that
# holds the rails vcm, vrh and vrl and the gate wiring, the PMOS row in
# one n-well, the lower p bars, the vdda rail over a well tap, and the
# pins b0 .. b8, trim0 .. trim2 and s_xrst on the bottom edge. The rails
# run on Metal3 over the whole width. The cell sits under elvs_dac_array.
# Everything is written to build/layout.

# ------------------------------------------------------------------------
# sizes (um)
# ------------------------------------------------------------------------
# Heights of the horizontal bands, from the bottom edge up
set y_vdda      0.8
set y_pbar_lo   2.0
set y_ptop      7.7
set y_vrl       8.6
set y_vrh       9.9
set y_vcm      11.0
set y_nbot     11.9
set y_tbar     13.0
set y_xbar     14.0
set y_pbar_hi  17.6
set y_vss      19.7
set height     20.6

# M1 links of the gate wiring in the channel
set y_link_b    8.6
set y_link_bb   9.2

set rail_w      1.0
set vcm_w       0.6
set bar_w       0.8
set tbar_w      0.4
set xbar_w      0.3
set strap_w     0.8
set col_w       0.2
set link_w      0.26
set spine_w     0.26
set tap_w       0.16

# Gaps beside the inverter column (they hold the input and bb wires) and
# the margin of a slice on each side. The trim slices have a wider gap on
# the right, where x leaves clear of the t wires.
set gap         1.0
set trim_gap    2.0
set margin      0.35
set reset_pitch 1.2

set nwell_y0    0.2
set nwell_over  0.31

# ------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------
# coordinates snap to the 5 nm grid of the kit
proc grid {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

proc centred {layer xc yc w h} {
    rect $layer [expr {$xc - $w / 2.0}] [expr {$yc - $h / 2.0}] \
        [expr {$xc + $w / 2.0}] [expr {$yc + $h / 2.0}]
}

# ports take the schematic's order
set port_order {x l vrl vrh b0 b1 b2 b3 b4 b5 b6 b7 b8 trim0 trim1 trim2 s_xrst vcm
    p0 p1 p2 p3 p4 p5 p6 p7 p8 t0 t1 t2 vdda vss}

proc pin {name layer x y} {
    global port_order
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    select area label
    port make [expr {[lsearch -exact $port_order $name] + 1}]
    select clear
}

# A vertical wire of one column width on Metal2
proc column {x y0 y1} {
    global col_w
    rect m2 [expr {$x - $col_w / 2.0}] [expr {min($y0, $y1)}] \
        [expr {$x + $col_w / 2.0}] [expr {max($y0, $y1)}]
}

# A via of rows x cols cuts: the cut box is 0.2 um for one cut and 0.41 um
# more for each further one, and both metals reach 0.05 um past it along
# the column
set via_metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}}
proc via {type x y {rows 1} {cols 1}} {
    global via_metals
    set h [expr {0.2 + ($rows - 1) * 0.41}]
    set w [expr {0.2 + ($cols - 1) * 0.41}]
    foreach layer [dict get $via_metals $type] {
        centred $layer $x $y $w [expr {$h + 0.1}]
    }
    centred $type $x $y $w $h
}

# A horizontal M1 wire of link width
proc link {x0 x1 y} {
    global link_w
    rect m1 [expr {min($x0, $x1)}] [expr {$y - $link_w / 2.0}] \
        [expr {max($x0, $x1)}] [expr {$y + $link_w / 2.0}]
}

# A vertical M1 wire from a gate contact into the channel
proc spine {x y0 y1} {
    global spine_w
    rect m1 [expr {$x - $spine_w / 2.0}] [expr {min($y0, $y1)}] \
        [expr {$x + $spine_w / 2.0}] [expr {max($y0, $y1)}]
}

# ------------------------------------------------------------------------
# devices
# ------------------------------------------------------------------------
# The kit's generator draws at the origin of the edit cell, so each size
# is a cell of its own, drawn with w per finger (LVS merges the fingers
# and compares their sum with the schematic's w), and placed by its origin.
# NMOS have their gate contact below the channel and PMOS above it, so
# that every gate faces the channel between the rows. The gate stays on
# Metal1 (no gate via); the source and drain contacts keep the
# generator's Via1 along the whole finger. The script reads back where
# the generator put the gate and the contacts.
array set dev {}
proc mos_cell {kind w nf} {
    global dev
    set name elvs_dac_switch_${kind}[string map {. p} $w]x$nf
    if {[info exists dev($name,hw)]} { return $name }
    if {$kind eq "n"} {
        set type sg13_lv_nmos
        set gate nmos
        set contact ndiffc
        set topc 0
    } else {
        set type sg13_lv_pmos
        set gate pmos
        set contact pdiffc
        set topc 1
    }
    load $name
    box values 0 0 0 0
    set parameters [sg13g2::${type}_defaults]
    dict set parameters w $w
    dict set parameters nf $nf
    dict set parameters topc $topc
    dict set parameters botc [expr {1 - $topc}]
    dict set parameters viagate 0
    dict set parameters conn_gates [expr {$nf > 1}]
    dict set parameters doports 0
    sg13g2::${type}_draw $parameters

    units microns
    foreach {key layer} [list gate $gate contact $contact pad polycont] {
        box values -20um -20um 20um 20um
        select area $layer
        set dev($name,$key) [select bbox]
        select clear
    }
    lassign $dev($name,contact) x0 y0 x1 y1
    set x0 [expr {$x0 + 0.08}]
    set x1 [expr {$x1 - 0.08}]
    set dev($name,cx) {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend dev($name,cx) [expr {$x0 + $i * ($x1 - $x0) / $nf}]
    }
    set dev($name,hw) [expr {$x1 + 0.15}]
    lassign $dev($name,pad) px0 py0 px1 py1
    set dev($name,pady) [expr {($py0 + $py1) / 2.0}]
    set dev($name,kind) $kind
    return $name
}

# Place an NMOS by the lower end of its gate, a PMOS by the upper end,
# and keep its contact columns and gate contact in the top cell's frame
array set at {}
proc place {tag name x} {
    global dev at y_nbot y_ptop
    lassign $dev($name,gate) gx0 gy0 gx1 gy1
    if {$dev($name,kind) eq "n"} {
        set y [expr {$y_nbot - $gy0}]
    } else {
        set y [expr {$y_ptop - $gy1}]
    }
    box values 0 0 0 0
    set y [grid $y]
    getcell $name child 0 0 parent [grid $x]um ${y}um
    set at($tag,cx) {}
    foreach cx $dev($name,cx) { lappend at($tag,cx) [expr {$x + $cx}] }
    lassign $dev($name,contact) cx0 cy0 cx1 cy1
    set at($tag,cy) [expr {$y + ($cy0 + $cy1) / 2.0}]
    set at($tag,pad) [expr {$y + $dev($name,pady)}]
    # The Metal1 of a narrow NMOS contact is under the kit's 0.09 um2;
    # it grows over the gate's end, away from the gate contact.
    if {$dev($name,kind) eq "n" && $cy1 - $cy0 < 0.5} {
        foreach cx $at($tag,cx) {
            rect m1 [expr {$cx - 0.15}] [expr {$y + $cy0}] [expr {$cx + 0.15}] [expr {$y + $cy1 + 0.15}]
        }
    }
}

# contact columns of the even (generator's drain) or odd (source) set
proc contacts {tag parity} {
    global at
    set xs {}
    set i 0
    foreach x $at($tag,cx) {
        if {$i % 2 == $parity} { lappend xs $x }
        incr i
    }
    return $xs
}

# Columns from a device's contacts to a rail or bar at y, with a via of
# the given cuts there
proc to_rail {tag parity y cuts} {
    global at
    foreach x [contacts $tag $parity] {
        column $x $at($tag,cy) $y
        via via2 $x $y $cuts
    }
}

# bit: width per finger and fingers of its switches
set bits {0 1 1  1 1.3 1  2 2.5 1  3 5 1  4 1.3 1  5 2.5 1  6 5 1  7 5 2  8 5 4}

# every size is drawn before the top cell is opened
set inv_n [mos_cell n 0.3 1]
set inv_p [mos_cell p 0.6 1]
foreach {k w nf} $bits {
    mos_cell n $w $nf
    mos_cell p $w $nf
}
mos_cell n 0.15 1
set inv_hw $dev($inv_p,hw)

# ------------------------------------------------------------------------
# inverter column
# ------------------------------------------------------------------------
# The inverter's left contacts are its output bb, joined on Metal2 across
# the channel; the right ones go to vss up and to vdda down, where they
# also tie the substrate and well taps. The output leaves on Metal1 from
# the PMOS contact into the gap on its left, and up to the bb link. The
# input comes up from the bottom edge in the gap on its right, to the b
# link that feeds the inverter and the column on its right.
proc inverter {k xi x_bb x_in in_name} {
    global inv_n inv_p at y_vss y_vdda y_link_b y_link_bb link_w
    place ${k}in $inv_n $xi
    place ${k}ip $inv_p $xi
    lassign [contacts ${k}in 0] xd
    lassign [contacts ${k}in 1] xs
    column $xd $at(${k}in,cy) $at(${k}ip,cy)
    column $xs $at(${k}in,cy) $y_vss
    via via1 $xs $y_vss
    via via2 $xs [expr {$y_vss - 0.25}]
    column $xs $at(${k}ip,cy) $y_vdda
    via via1 $xs $y_vdda
    via via2 $xs [expr {$y_vdda + 0.3}]
    spine $xi $at(${k}ip,pad) $at(${k}in,pad)
    link [expr {$xd + 0.1}] [expr {$x_bb - 0.1}] $at(${k}ip,cy)
    rect m1 [expr {$x_bb - 0.1}] [expr {$at(${k}ip,cy) - $link_w / 2.0}] \
        [expr {$x_bb + 0.1}] [expr {$y_link_bb + $link_w / 2.0}]
    column $x_in 0 $y_link_b
    via via1 $x_in $y_link_b
    pin $in_name m2 $x_in 0.3
}

# ------------------------------------------------------------------------
# bit slice
# ------------------------------------------------------------------------
# Column B holds the NMOS to vrl and the PMOS to vrh (gate bb), column A
# the NMOS to vrh and the PMOS to vrl (gate b). An NMOS takes its rail
# with its even contacts, down into the channel, and gives p with its odd
# contacts, up to the upper p bar; a PMOS takes its rail with its odd
# contacts, up, and gives p with its even ones, down to the lower p bar.
# So the columns of the two rows that cross the channel in one column
# never share an x. A Metal4 strap over the inverter joins the two p bars.
# The generator's Via1 runs along each finger's contact, and every column
# meets its rail or bar through two Via2 cuts, the strap through 2 x 2
# Via3 cuts.
proc bit_slice {k x0 w nf} {
    global gap margin dev at y_vrl y_vrh y_pbar_lo y_pbar_hi y_link_b y_link_bb \
        height bar_w strap_w inv_hw
    set n [mos_cell n $w $nf]
    set p [mos_cell p $w $nf]
    set hw $dev($n,hw)
    set xb [expr {$x0 + $margin + $hw}]
    set x_bb [expr {$xb + $hw + $gap / 2.0}]
    set xi [expr {$xb + $hw + $gap + $inv_hw}]
    set x_in [expr {$xi + $inv_hw + $gap / 2.0}]
    set xa [expr {$xi + $inv_hw + $gap + $hw}]
    set x1 [expr {$xa + $hw + $margin}]

    place b${k}nb $n $xb
    place b${k}pb $p $xb
    place b${k}na $n $xa
    place b${k}pa $p $xa
    inverter b$k $xi $x_bb $x_in b$k

    set cuts 2
    to_rail b${k}nb 0 $y_vrl $cuts
    to_rail b${k}pb 1 $y_vrh $cuts
    to_rail b${k}na 0 $y_vrh $cuts
    to_rail b${k}pa 1 $y_vrl $cuts
    foreach tag [list b${k}nb b${k}na] { to_rail $tag 1 $y_pbar_hi $cuts }
    foreach tag [list b${k}pb b${k}pa] { to_rail $tag 0 $y_pbar_lo $cuts }

    foreach y [list $y_pbar_lo $y_pbar_hi] {
        rect m3 [expr {$xb - $hw}] [expr {$y - $bar_w / 2.0}] [expr {$xa + $hw}] [expr {$y + $bar_w / 2.0}]
        via via3 $xi $y 2 2
    }
    rect m4 [expr {$xi - $strap_w / 2.0}] [expr {$y_pbar_lo - $bar_w / 2.0}] \
        [expr {$xi + $strap_w / 2.0}] [expr {$y_pbar_hi + $bar_w / 2.0}]

    # gates: bb on column B, b on column A
    spine $xb $at(b${k}pb,pad) $at(b${k}nb,pad)
    spine $xa $at(b${k}pa,pad) $at(b${k}na,pad)
    link [expr {$xb - 0.13}] [expr {$x_bb + 0.1}] $y_link_bb
    link [expr {$xi - 0.13}] [expr {$xa + 0.13}] $y_link_b

    # p leaves on the first upper column of column A
    set xp [lindex [contacts b${k}na 1] 0]
    column $xp $y_pbar_hi $height
    pin p$k m2 $xp [expr {$height - 0.3}]
    return $x1
}

# ------------------------------------------------------------------------
# trim slice
# ------------------------------------------------------------------------
# The x bar runs on Metal4, two levels over the t columns that it crosses.
# A column meets it through stacked vias on a Metal3 pad of the kit's
# least area.
proc x_stack {x} {
    global y_xbar
    centred m3 $x $y_xbar 0.4 0.4
    via via2 $x $y_xbar
    via via3 $x $y_xbar
}

# Column B holds the NMOS from t to vcm (gate trimb), column A the 0.15 um
# NMOS from x to t (gate trim). Both t contacts go up to a t bar just
# above the devices, and t leaves on the column of the larger switch, on
# the far side of the slice from x. The x contact of the small switch goes
# up a short way to the x bar over the three trim slices, which lies above
# the t bars, so that x meets a t wire only where the x bar crosses a t
# column.
proc trim_slice {k x0} {
    global gap trim_gap margin dev at y_vcm y_tbar y_xbar y_link_b y_link_bb height tbar_w \
        inv_hw
    set n [mos_cell n 1 1]
    set s [mos_cell n 0.15 1]
    set hb $dev($n,hw)
    set ha $dev($s,hw)
    set xb [expr {$x0 + $margin + $hb}]
    set x_bb [expr {$xb + $hb + $gap / 2.0}]
    set xi [expr {$xb + $hb + $gap + $inv_hw}]
    set x_in [expr {$xi + $inv_hw + $trim_gap / 2.0}]
    set xa [expr {$xi + $inv_hw + $trim_gap + $ha}]
    set x1 [expr {$xa + $ha + $margin}]

    place t${k}nb $n $xb
    place t${k}na $s $xa
    inverter t$k $xi $x_bb $x_in trim$k

    to_rail t${k}nb 0 $y_vcm 1
    lassign [contacts t${k}nb 1] xt0
    lassign [contacts t${k}na 0] xt1
    lassign [contacts t${k}na 1] xx
    column $xt0 $at(t${k}nb,cy) $height
    via via2 $xt0 $y_tbar
    column $xt1 $at(t${k}na,cy) $y_tbar
    via via2 $xt1 $y_tbar
    rect m3 [expr {$xt0 - 0.15}] [expr {$y_tbar - $tbar_w / 2.0}] \
        [expr {$xt1 + 0.15}] [expr {$y_tbar + $tbar_w / 2.0}]
    pin t$k m2 $xt0 [expr {$height - 0.3}]
    column $xx $at(t${k}na,cy) $y_xbar
    x_stack $xx

    spine $xb $at(t${k}nb,pad) $y_link_bb
    spine $xa $at(t${k}na,pad) $y_link_b
    link [expr {$xb - 0.13}] [expr {$x_bb + 0.1}] $y_link_bb
    link [expr {$xi - 0.13}] [expr {$xa + 0.13}] $y_link_b
    return [list $x1 $xx $x_in]
}

# ------------------------------------------------------------------------
# l reset
# ------------------------------------------------------------------------
# Four 0.15 um NMOS in series from l to vcm. The inner nodes are Metal2
# bridges between the generator's contact vias; the gates join on Metal1
# below the devices and take s_xrst from the bottom edge.
proc reset_block {x0} {
    global reset_pitch margin dev at y_vcm y_link_b height col_w
    set s [mos_cell n 0.15 1]
    set hw $dev($s,hw)
    set x_in [expr {$x0 + $margin + 0.1}]
    set xr0 [expr {$x_in + 0.8}]
    for {set i 0} {$i < 4} {incr i} {
        place r$i $s [expr {$xr0 + $i * $reset_pitch}]
    }
    for {set i 0} {$i < 3} {incr i} {
        lassign [contacts r$i 1] xa
        lassign [contacts r[expr {$i + 1}] 0] xb
        set y $at(r$i,cy)
        rect m2 [expr {$xa - $col_w / 2.0}] [expr {$y - 0.1}] [expr {$xb + $col_w / 2.0}] [expr {$y + 0.1}]
    }
    set xr3 [expr {$xr0 + 3 * $reset_pitch}]
    rect m1 [expr {$xr0 - 0.13}] [expr {$at(r0,pad) - 0.08}] [expr {$xr3 + 0.13}] [expr {$at(r0,pad) + 0.08}]
    spine $xr0 $at(r0,pad) $y_link_b
    link [expr {$x_in - 0.15}] [expr {$xr0 + 0.13}] $y_link_b
    column $x_in 0 $y_link_b
    via via1 $x_in $y_link_b
    pin s_xrst m2 $x_in 0.3

    lassign [contacts r0 0] xl
    column $xl $at(r0,cy) $height
    pin l m2 $xl [expr {$height - 0.3}]
    to_rail r3 1 $y_vcm 1
    return [expr {$xr3 + $hw + $margin}]
}

# ------------------------------------------------------------------------
# placement
# ------------------------------------------------------------------------
load elvs_dac_switch
set x 0.0
set x_cols {}
set x_gaps {}
foreach {k w nf} [lrange $bits 0 17] {
    set x [bit_slice $k $x $w $nf]
}
for {set k 0} {$k < 3} {incr k} {
    lassign [trim_slice $k $x] x xx x_gap
    lappend x_cols $xx
    lappend x_gaps $x_gap
}
set x [reset_block $x]
foreach {k w nf} [lrange $bits 18 end] {
    set x [bit_slice $k $x $w $nf]
}
set width [expr {ceil($x * 10.0) / 10.0}]

# x: one bar over the three trim slices, out through the wide gap of the
# middle one
rect m4 [expr {[lindex $x_cols 0] - 0.15}] [expr {$y_xbar - $xbar_w / 2.0}] \
    [expr {[lindex $x_cols 2] + 0.15}] [expr {$y_xbar + $xbar_w / 2.0}]
set x_pin [lindex $x_gaps 1]
column $x_pin $y_xbar $height
x_stack $x_pin
pin x m2 $x_pin [expr {$height - 0.3}]

# ------------------------------------------------------------------------
# rails, taps and well
# ------------------------------------------------------------------------
foreach {net y w} [list vdda $y_vdda $rail_w vrl $y_vrl $rail_w vrh $y_vrh $rail_w \
                        vcm $y_vcm $vcm_w vss $y_vss $rail_w] {
    rect m3 0 [expr {$y - $w / 2.0}] $width [expr {$y + $w / 2.0}]
    pin $net m3 0.15 $y
}

# tap rows: contacts, diffusion 0.07 um around them, Metal1 0.05 um
foreach {y cont diff} [list $y_vdda nsc nsd $y_vss psc psd] {
    set x0 0.4
    set x1 [expr {$width - 0.4}]
    rect $cont $x0 [expr {$y - $tap_w / 2.0}] $x1 [expr {$y + $tap_w / 2.0}]
    rect $diff [expr {$x0 - 0.07}] [expr {$y - $tap_w / 2.0 - 0.07}] \
        [expr {$x1 + 0.07}] [expr {$y + $tap_w / 2.0 + 0.07}]
    rect m1 [expr {$x0 - 0.05}] [expr {$y - $tap_w / 2.0 - 0.05}] \
        [expr {$x1 + 0.05}] [expr {$y + $tap_w / 2.0 + 0.05}]
}
rect nwell 0 $nwell_y0 $width [expr {$y_ptop + $nwell_over}]

# ------------------------------------------------------------------------
# boundary and output
# ------------------------------------------------------------------------
box values 0 0 ${width}um ${height}um
property FIXED_BBOX [box values]

file mkdir build/layout
cd build/layout
gds write elvs_dac_switch
puts "elvs_dac_switch: [format %.2f $width] x [format %.2f $height] um"
quit -noprompt
