# ------------------------------------------------------------------------
# elvs_dac_switch.tcl   bottom-plate switches of the DAC in Magic
# ------------------------------------------------------------------------
source layout/frame.tcl

# ------------------------------------------------------------------------
# sizes (um)
# ------------------------------------------------------------------------
# Heights of the horizontal bands, from the bottom edge up
set y_vdda      0.8
set y_p_bar_low   2.0
set y_pmos_top      7.7
set y_vrl       8.6
set y_vrh       9.9
set y_vcm      11.0
set y_nmos_bottom     11.9
set y_trim_bar     13.0
set y_x_bar     14.0
set y_p_bar_high  17.6
set y_vss      19.7

# The band above the vss rail takes t, x and l across to the array's ports.
set y_x_jog    20.8
set y_l_jog    24.3
set height     25.6
array set y_trim_jog {0 21.5 1 22.3 2 23.1}
set y_xrst      4.6

# M1 links of the gate wiring in the channel
set y_link    8.6
set y_link_inverted   9.2

set rail_width      1.0
set vcm_width       0.6
set bar_width       0.8
set trim_bar_width      0.4
set x_bar_width      0.3
set strap_width     0.8
set column_width       0.2
set link_width      0.26
set spine_width     0.26
set tap_width       0.16

# Gaps beside the inverter column (they hold the input and bb wires) and
# the margin of a slice on each side. The trim slices have a wider gap on
# the right, where x leaves clear of the t wires.
set gap         1.0
set trim_gap    2.0
set margin      0.35
set reset_pitch 1.2

set nwell_y0    0.2
set nwell_overlap  0.31

# ------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------
# coordinates snap to the 5 nm grid of the kit
proc grid {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

proc centred {layer x_centre y_centre w h} {
    rect $layer [expr {$x_centre - $w / 2.0}] [expr {$y_centre - $h / 2.0}] \
        [expr {$x_centre + $w / 2.0}] [expr {$y_centre + $h / 2.0}]
}

# ports take the schematic's order
set port_order {x l vrl vrh b0 b1 b2 b3 b4 b5 b6 b7 b8 trim0 trim1 trim2 s_xrst vcm
    p0 p1 p2 p3 p4 p5 p6 p7 p8 t0 t1 t2 vdda vss vref0 trk hold saclk outp outn az selramp ssen ss_out}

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
    global column_width
    rect m2 [expr {$x - $column_width / 2.0}] [expr {min($y0, $y1)}] \
        [expr {$x + $column_width / 2.0}] [expr {max($y0, $y1)}]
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
    global link_width
    rect m1 [expr {min($x0, $x1)}] [expr {$y - $link_width / 2.0}] \
        [expr {max($x0, $x1)}] [expr {$y + $link_width / 2.0}]
}

# A vertical M1 wire from a gate contact into the channel
proc spine {x y0 y1} {
    global spine_width
    rect m1 [expr {$x - $spine_width / 2.0}] [expr {min($y0, $y1)}] \
        [expr {$x + $spine_width / 2.0}] [expr {max($y0, $y1)}]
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
    if {[info exists dev($name,half_width)]} { return $name }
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
    set dev($name,contact_x) {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend dev($name,contact_x) [expr {$x0 + $i * ($x1 - $x0) / $nf}]
    }
    set dev($name,half_width) [expr {$x1 + 0.15}]
    lassign $dev($name,pad) pad_x0 pad_y0 pad_x1 pad_y1
    set dev($name,pad_y) [expr {($pad_y0 + $pad_y1) / 2.0}]
    set dev($name,kind) $kind
    return $name
}

# Place an NMOS by the lower end of its gate, a PMOS by the upper end,
# and keep its contact columns and gate contact in the top cell's frame
array set at {}
proc place {tag name x} {
    global dev at y_nmos_bottom y_pmos_top
    lassign $dev($name,gate) gate_x0 gate_y0 gate_x1 gate_y1
    if {$dev($name,kind) eq "n"} {
        set y [expr {$y_nmos_bottom - $gate_y0}]
    } else {
        set y [expr {$y_pmos_top - $gate_y1}]
    }
    box values 0 0 0 0
    set y [grid $y]
    getcell $name child 0 0 parent [grid $x]um ${y}um
    set at($tag,contact_x) {}
    foreach contact_x $dev($name,contact_x) { lappend at($tag,contact_x) [expr {$x + $contact_x}] }
    lassign $dev($name,contact) contact_x0 contact_y0 contact_x1 contact_y1
    set at($tag,contact_y) [expr {$y + ($contact_y0 + $contact_y1) / 2.0}]
    set at($tag,pad) [expr {$y + $dev($name,pad_y)}]
    # The Metal1 of a narrow NMOS contact is under the kit's 0.09 um2;
    # it grows over the gate's end, away from the gate contact.
    if {$dev($name,kind) eq "n" && $contact_y1 - $contact_y0 < 0.5} {
        foreach contact_x $at($tag,contact_x) {
            rect m1 [expr {$contact_x - 0.15}] [expr {$y + $contact_y0}] [expr {$contact_x + 0.15}] [expr {$y + $contact_y1 + 0.15}]
        }
    }
}

# contact columns of the even (generator's drain) or odd (source) set
proc contacts {tag parity} {
    global at
    set source_x {}
    set i 0
    foreach x $at($tag,contact_x) {
        if {$i % 2 == $parity} { lappend source_x $x }
        incr i
    }
    return $source_x
}

# Columns from a device's contacts to a rail or bar at y, with a via of
# the given cuts there
proc to_rail {tag parity y cuts} {
    global at
    foreach x [contacts $tag $parity] {
        column $x $at($tag,contact_y) $y
        via via2 $x $y $cuts
    }
}

# bit: width per finger and fingers of its switches
set bits {0 1 1  1 1.3 1  2 2.5 1  3 5 1  4 1.3 1  5 2.5 1  6 5 1  7 5 2  8 5 4}

# every size is drawn before the top cell is opened
set inverter_n [mos_cell n 0.3 1]
set inverter_p [mos_cell p 0.6 1]
foreach {k w nf} $bits {
    mos_cell n $w $nf
    mos_cell p $w $nf
}
mos_cell n 0.15 1
set inverter_half $dev($inverter_p,half_width)

# ------------------------------------------------------------------------
# inverter column
# ------------------------------------------------------------------------
# The inverter's left contacts are its output bb, joined on Metal2 across
# the channel; the right ones go to vss up and to vdda down, where they
# also tie the substrate and well taps. The output leaves on Metal1 from
# the PMOS contact into the gap on its left, and up to the bb link. The
# input comes up from the bottom edge in the gap on its right, to the b
# link that feeds the inverter and the column on its right.
proc inverter {k inverter_x bar_b_x input_x input_name} {
    global inverter_n inverter_p at y_vss y_vdda y_link y_link_inverted link_width
    place ${k}in $inverter_n $inverter_x
    place ${k}ip $inverter_p $inverter_x
    lassign [contacts ${k}in 0] drain_x
    lassign [contacts ${k}in 1] source_x
    column $drain_x $at(${k}in,contact_y) $at(${k}ip,contact_y)
    column $source_x $at(${k}in,contact_y) $y_vss
    via via1 $source_x $y_vss
    via via2 $source_x [expr {$y_vss - 0.25}]
    column $source_x $at(${k}ip,contact_y) $y_vdda
    via via1 $source_x $y_vdda
    via via2 $source_x [expr {$y_vdda + 0.3}]
    spine $inverter_x $at(${k}ip,pad) $at(${k}in,pad)
    link [expr {$drain_x + 0.1}] [expr {$bar_b_x - 0.1}] $at(${k}ip,contact_y)
    rect m1 [expr {$bar_b_x - 0.1}] [expr {$at(${k}ip,contact_y) - $link_width / 2.0}] \
        [expr {$bar_b_x + 0.1}] [expr {$y_link_inverted + $link_width / 2.0}]
    column $input_x 0 $y_link
    via via1 $input_x $y_link
    pin $input_name m2 $input_x 0.3
    set ::input_column($k) $input_x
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
proc bit_slice {k left w nf} {
    global gap margin dev at y_vrl y_vrh y_p_bar_low y_p_bar_high y_link y_link_inverted \
        height bar_width strap_width inverter_half
    set n [mos_cell n $w $nf]
    set p [mos_cell p $w $nf]
    set half_width $dev($n,half_width)
    set column_b [expr {$left + $margin + $half_width}]
    set bar_b_x [expr {$column_b + $half_width + $gap / 2.0}]
    set inverter_x [expr {$column_b + $half_width + $gap + $inverter_half}]
    set input_x [expr {$inverter_x + $inverter_half + $gap / 2.0}]
    set column_a [expr {$inverter_x + $inverter_half + $gap + $half_width}]
    set right [expr {$column_a + $half_width + $margin}]

    place b${k}nb $n $column_b
    place b${k}pb $p $column_b
    place b${k}na $n $column_a
    place b${k}pa $p $column_a
    inverter b$k $inverter_x $bar_b_x $input_x b$k

    set cuts 2
    to_rail b${k}nb 0 $y_vrl $cuts
    to_rail b${k}pb 1 $y_vrh $cuts
    to_rail b${k}na 0 $y_vrh $cuts
    to_rail b${k}pa 1 $y_vrl $cuts
    foreach tag [list b${k}nb b${k}na] { to_rail $tag 1 $y_p_bar_high $cuts }
    foreach tag [list b${k}pb b${k}pa] { to_rail $tag 0 $y_p_bar_low $cuts }

    foreach y [list $y_p_bar_low $y_p_bar_high] {
        rect m3 [expr {$column_b - $half_width}] [expr {$y - $bar_width / 2.0}] [expr {$column_a + $half_width}] [expr {$y + $bar_width / 2.0}]
        via via3 $inverter_x $y 2 2
    }
    rect m4 [expr {$inverter_x - $strap_width / 2.0}] [expr {$y_p_bar_low - $bar_width / 2.0}] \
        [expr {$inverter_x + $strap_width / 2.0}] [expr {$y_p_bar_high + $bar_width / 2.0}]

    # gates: bb on column B, b on column A
    spine $column_b $at(b${k}pb,pad) $at(b${k}nb,pad)
    spine $column_a $at(b${k}pa,pad) $at(b${k}na,pad)
    link [expr {$column_b - 0.13}] [expr {$bar_b_x + 0.1}] $y_link_inverted
    link [expr {$inverter_x - 0.13}] [expr {$column_a + 0.13}] $y_link

    # p leaves on the first upper column of column A
    set p_x [lindex [contacts b${k}na 1] 0]
    column $p_x $y_p_bar_high $height
    pin p$k m2 $p_x [expr {$height - 0.3}]
    return $right
}

# ------------------------------------------------------------------------
# trim slice
# ------------------------------------------------------------------------
# The x bar runs on Metal4, two levels over the t columns that it crosses.
# A column meets it through stacked vias on a Metal3 pad of the kit's
# least area.
proc x_stack {x} {
    global y_x_bar
    centred m3 $x $y_x_bar 0.4 0.4
    via via2 $x $y_x_bar
    via via3 $x $y_x_bar
}

# Column B holds the NMOS from t to vcm (gate trimb), column A the 0.15 um
# NMOS from x to t (gate trim). Both t contacts go up to a t bar just
# above the devices, and t leaves on the column of the larger switch, on
# the far side of the slice from x. The x contact of the small switch goes
# up a short way to the x bar over the three trim slices, which lies above
# the t bars, so that x meets a t wire only where the x bar crosses a t
# column.
proc trim_slice {k left} {
    global gap trim_gap margin dev at y_vcm y_trim_bar y_x_bar y_link y_link_inverted y_trim_jog \
        trim_bar_width inverter_half
    set n [mos_cell n 1 1]
    set s [mos_cell n 0.15 1]
    set half_b $dev($n,half_width)
    set half_a $dev($s,half_width)
    set column_b [expr {$left + $margin + $half_b}]
    set bar_b_x [expr {$column_b + $half_b + $gap / 2.0}]
    set inverter_x [expr {$column_b + $half_b + $gap + $inverter_half}]
    set input_x [expr {$inverter_x + $inverter_half + $trim_gap / 2.0}]
    set column_a [expr {$inverter_x + $inverter_half + $trim_gap + $half_a}]
    set right [expr {$column_a + $half_a + $margin}]

    place t${k}nb $n $column_b
    place t${k}na $s $column_a
    inverter t$k $inverter_x $bar_b_x $input_x trim$k

    to_rail t${k}nb 0 $y_vcm 1
    lassign [contacts t${k}nb 1] trim_x
    lassign [contacts t${k}na 0] switch_x
    lassign [contacts t${k}na 1] x_contact
    column $trim_x $at(t${k}nb,contact_y) $y_trim_jog($k)
    via via2 $trim_x $y_trim_bar
    column $switch_x $at(t${k}na,contact_y) $y_trim_bar
    via via2 $switch_x $y_trim_bar
    rect m3 [expr {$trim_x - 0.15}] [expr {$y_trim_bar - $trim_bar_width / 2.0}] \
        [expr {$switch_x + 0.15}] [expr {$y_trim_bar + $trim_bar_width / 2.0}]
    set ::trim_column($k) $trim_x
    column $x_contact $at(t${k}na,contact_y) $y_x_bar
    x_stack $x_contact

    spine $column_b $at(t${k}nb,pad) $y_link_inverted
    spine $column_a $at(t${k}na,pad) $y_link
    link [expr {$column_b - 0.13}] [expr {$bar_b_x + 0.1}] $y_link_inverted
    link [expr {$inverter_x - 0.13}] [expr {$column_a + 0.13}] $y_link
    return [list $right $x_contact $input_x]
}

# ------------------------------------------------------------------------
# l reset
# ------------------------------------------------------------------------
# Four 0.15 um NMOS in series from l to vcm. The inner nodes are Metal2
# bridges between the generator's contact vias; the gates join on Metal1
# below the devices and take s_xrst from the bottom edge.
proc reset_block {left} {
    global reset_pitch margin dev at y_vcm y_link y_l_jog y_xrst column_width
    set s [mos_cell n 0.15 1]
    set half_width $dev($s,half_width)
    set input_x [expr {$left + $margin + 0.1}]
    set first_x [expr {$input_x + 0.8}]
    for {set i 0} {$i < 4} {incr i} {
        place r$i $s [expr {$first_x + $i * $reset_pitch}]
    }
    for {set i 0} {$i < 3} {incr i} {
        lassign [contacts r$i 1] column_a
        lassign [contacts r[expr {$i + 1}] 0] column_b
        set y $at(r$i,contact_y)
        rect m2 [expr {$column_a - $column_width / 2.0}] [expr {$y - 0.1}] [expr {$column_b + $column_width / 2.0}] [expr {$y + 0.1}]
    }
    set last_x [expr {$first_x + 3 * $reset_pitch}]
    rect m1 [expr {$first_x - 0.13}] [expr {$at(r0,pad) - 0.08}] [expr {$last_x + 0.13}] [expr {$at(r0,pad) + 0.08}]
    spine $first_x $at(r0,pad) $y_link
    link [expr {$input_x - 0.15}] [expr {$first_x + 0.13}] $y_link
    column $input_x [expr {$y_xrst - 0.15}] $y_link
    via via1 $input_x $y_link
    set ::xrst_column $input_x

    lassign [contacts r0 0] l_x
    column $l_x $at(r0,contact_y) $y_l_jog
    set ::l_column $l_x
    to_rail r3 1 $y_vcm 1
    return [expr {$last_x + $half_width + $margin}]
}

# ------------------------------------------------------------------------
# placement
# ------------------------------------------------------------------------
load elvs_dac_switch
set x 0.0
set x_columns {}
set x_gaps {}
foreach {k w nf} [lrange $bits 0 17] {
    set x [bit_slice $k $x $w $nf]
}
for {set k 0} {$k < 3} {incr k} {
    lassign [trim_slice $k $x] x x_contact x_gap
    lappend x_columns $x_contact
    lappend x_gaps $x_gap
}
set x [reset_block $x]
foreach {k w nf} [lrange $bits 18 end] {
    set x [bit_slice $k $x $w $nf]
}
set width $frame_width

# x: one bar over the three trim slices, out through the wide gap of the
# middle one
rect m4 [expr {[lindex $x_columns 0] - 0.15}] [expr {$y_x_bar - $x_bar_width / 2.0}] \
    [expr {[lindex $x_columns 2] + 0.15}] [expr {$y_x_bar + $x_bar_width / 2.0}]
set x_pin [lindex $x_gaps 1]
column $x_pin $y_x_bar $y_x_jog
x_stack $x_pin

# ------------------------------------------------------------------------
# rails, taps and well
# ------------------------------------------------------------------------
# The rails end where each meets its own line of the edge, clear of the
# channel lines that they would cross.
foreach {net y w end} [list vdda $y_vdda $rail_width 99.6 vrl $y_vrl $rail_width 83.0 \
                           vrh $y_vrh $rail_width 83.0 vcm $y_vcm $vcm_width 89.9 \
                           vss $y_vss $rail_width 88.9] {
    rect m3 0 [expr {$y - $w / 2.0}] $end [expr {$y + $w / 2.0}]
    pin $net m3 0.15 $y
}

# tap rows: contacts, diffusion 0.07 um around them, Metal1 0.05 um
foreach {y cont diff} [list $y_vdda nsc nsd $y_vss psc psd] {
    set left 0.4
    set right 87.0
    rect $cont $left [expr {$y - $tap_width / 2.0}] $right [expr {$y + $tap_width / 2.0}]
    rect $diff [expr {$left - 0.07}] [expr {$y - $tap_width / 2.0 - 0.07}] \
        [expr {$right + 0.07}] [expr {$y + $tap_width / 2.0 + 0.07}]
    rect m1 [expr {$left - 0.05}] [expr {$y - $tap_width / 2.0 - 0.05}] \
        [expr {$right + 0.05}] [expr {$y + $tap_width / 2.0 + 0.05}]
}
rect nwell 0 $nwell_y0 87.5 [expr {$y_pmos_top + $nwell_overlap}]

# ------------------------------------------------------------------------
# lower edge
# ------------------------------------------------------------------------
# The slices put their inputs where the frame expects them.
foreach {net layer x w} $frame_edge(mux_switch,ports) {
    if {$net in {vrl vrh}} continue
    set column [dict get {b0 b0 b1 b1 b2 b2 b3 b3 b4 b4 b5 b5 b6 b6 b7 b7 b8 b8 trim0 t0 trim1 t1 trim2 t2} $net]
    if {abs($input_column($column) - $x) > 0.001} {
        error "$net leaves at $input_column($column), the frame has it at $x"
    }
}

# vrl and vrh up from elvs_mux, vrl on to the array
foreach {net layer x w} $frame_edge(mux_switch,ports) {
    if {$net ni {vrl vrh}} continue
    set y [set y_$net]
    set top [expr {$net eq "vrl" ? $height : $y + 0.3}]
    rect $layer [expr {$x - $w / 2.0}] 0 [expr {$x + $w / 2.0}] $top
    centred via3 $x $y 0.3 0.3
}

# ------------------------------------------------------------------------
# channel
# ------------------------------------------------------------------------
foreach {net x w} $frame_channel {
    rect m2 [expr {$x - $w / 2.0}] 0 [expr {$x + $w / 2.0}] $height
    if {$net ni {vss vdda vcm xrst}} { pin $net m2 $x [expr {$height / 2.0}] }
}
foreach {net x w} $frame_channel {
    if {$net in {vss vdda vcm}} { via via2 $x [set y_$net] }
}

# xrst from its channel line to the gates of the l reset
set xrst_x [lindex $frame_channel [expr {[lsearch -exact $frame_channel xrst] + 1}]]
rect m3 [expr {$xrst_column - 0.15}] [expr {$y_xrst - 0.15}] [expr {$xrst_x + 0.15}] [expr {$y_xrst + 0.15}]
via via2 $xrst_column $y_xrst
via via2 $xrst_x $y_xrst
pin s_xrst m3 [expr {$xrst_x - 2.0}] $y_xrst

# ------------------------------------------------------------------------
# upper edge
# ------------------------------------------------------------------------
array set upper {}
foreach {net layer x w} $frame_edge(switch_array,ports) {
    set upper($net) [list $layer $x $w]
}

# t: Metal4 across to the array's trim plates, then Metal5 up
for {set k 0} {$k < 3} {incr k} {
    lassign $upper(t$k) layer x w
    set y $y_trim_jog($k)
    via via2 $trim_column($k) $y
    via via3 $trim_column($k) $y
    centred m3 $trim_column($k) $y 0.4 0.4
    rect m4 [expr {min($trim_column($k), $x) - 0.15}] [expr {$y - 0.15}] \
        [expr {max($trim_column($k), $x) + 0.15}] [expr {$y + 0.15}]
    centred via4 $x $y 0.3 0.3
    rect m5 [expr {$x - $w / 2.0}] [expr {$y - 0.3}] [expr {$x + $w / 2.0}] $height
    pin t$k m5 $x [expr {$height - 0.5}]
}

# x: Metal3 over the upper p columns to the array's x trunk
lassign $upper(x) layer x w
via via2 $x_pin $y_x_jog
rect m3 [expr {$x_pin - 0.15}] [expr {$y_x_jog - 0.15}] [expr {$x + 0.2}] [expr {$y_x_jog + 0.15}]
centred m4 $x $y_x_jog 0.4 0.4
centred via3 $x $y_x_jog 0.3 0.3
centred via4 $x $y_x_jog 0.3 0.3
centred via5 $x $y_x_jog 0.62 0.62
rect m6 [expr {$x - $w / 2.0}] [expr {$y_x_jog - 1.0}] [expr {$x + $w / 2.0}] [expr {$y_x_jog + 2.0}]
centred via6 $x [expr {$y_x_jog + 1.0}] 1.9 1.9
rect m7 [expr {$x - $w / 2.0}] [expr {$y_x_jog - 1.0}] [expr {$x + $w / 2.0}] $height
pin x m7 $x [expr {$height - 1.0}]

# l: Metal3 under the t plates, up to TopMetal1 clear of them
lassign $upper(l) layer x w
via via2 $l_column $y_l_jog
rect m3 [expr {$x - 0.2}] [expr {$y_l_jog - 0.15}] [expr {$l_column + 0.2}] [expr {$y_l_jog + 0.15}]
centred m3 $l_column $y_l_jog 0.4 0.4
centred m4 $x $y_l_jog 0.4 0.4
centred via3 $x $y_l_jog 0.2 0.2
centred via4 $x $y_l_jog 0.3 0.3
centred via5 $x $y_l_jog 0.62 0.62
rect m6 [expr {$x - $w / 2.0}] [expr {$y_l_jog - 1.0}] [expr {$x + $w / 2.0}] $height
pin l m6 $x [expr {$height - 0.5}]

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
