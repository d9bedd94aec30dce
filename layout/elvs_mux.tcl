# ------------------------------------------------------------------------
# elvs_mux.tcl   window multiplexer on the tap bus in Magic
# ------------------------------------------------------------------------
source layout/frame.tcl

# ------------------------------------------------------------------------
# sizes (um)
# ------------------------------------------------------------------------
set finger_max   7.5
set column_width     0.2
set spine_width      0.26
set link_width       0.3
set line_width       0.3
set line_pitch   0.55
set tap_width        0.16
set channel_width    0.3

# Space between neighbouring devices and columns, and from device Metal2
# to a frame line. The select inputs keep 0.5 um from every frame position.
set gap          0.35
set frame_clear  0.25
set select_clear 0.5

# heights of the horizontal bands, from the bottom edge up
set y_sel_link   0.7
set y_nbot       1.6
set y_ptap       [expr {$y_nbot + $finger_max + 0.9}]
set y_bus        [expr {$y_ptap + 0.8}]

# tap bus with the window lines of each row outside it and a vss line on
# either side of the taps
set bus_lines {vrl_n vrh_n vss_low}
for {set i 0} {$i < 20} {incr i} { lappend bus_lines tap$i }
lappend bus_lines vss_high vrl_p vrh_p vdda
array set line_y {}
set i 0
foreach name $bus_lines {
    set line_y($name) [expr {$y_bus + $i * $line_pitch}]
    incr i
}

set y_ntap       [expr {$line_y(vdda) + 0.8}]
set y_plink      [expr {$y_ntap + 0.7}]
set y_pbot       [expr {$y_plink + 0.9}]
set y_selb_link  [expr {$y_pbot + $finger_max + 0.8}]
set height       [expr {ceil(($y_selb_link + 0.5) * 10.0) / 10.0}]
set width        $frame_width
set channel_left   88.3

# window: NMOS to vrl, NMOS to vrh, PMOS to vrl, PMOS to vrh (w in um)
# vrl takes tap k and vrh tap k + 4
set windows {
     0   2   3   0   0
     1   2   3   0   0
     2   2   6   0   0
     3   2  12   0   0
     4   3  30   0  10
     5   3  20   0  50
     6   6   0   0  30
     7  12   0   0  10
     8  30   0  10   6
     9  20   0  50   4
    10   0   0  30   4
    11   0   0  10   4
    12   0   0   6   4
    13   0   0   4   4
    14   0   0   4   4
    15   0   0   4   4
}

# Each group shares one stretch of both rows: a window with its inverter,
# and a window without one whose NMOS sit under the first one's PMOS.
set groups {
    {13 0} {14 1} {15 2} {12 3} {4 {}} {5 {}} {6 {}} {7 {}} {8 {}} {9 {}} {10 {}} {11 {}}
}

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
set port_order {}
for {set i 0} {$i < 20} {incr i} { lappend port_order tap$i }
for {set i 0} {$i < 16} {incr i} { lappend port_order sel$i }
lappend port_order vrl vrh vdda vss b0 b1 b2 b3 b4 b5 b6 b7 b8 trim0 trim1 trim2 \
    trk hold xrst saclk outp outn az selramp ssen ss_out

proc pin {name layer x y} {
    global port_order
    set index [lsearch -exact $port_order $name]
    if {$index < 0} { error "elvs_mux: no port $name" }
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    select area label
    port make [expr {$index + 1}]
    select clear
}

# A vertical wire of one column width on Metal2
proc column {x y0 y1} {
    global column_width
    rect m2 [expr {$x - $column_width / 2.0}] [expr {min($y0, $y1)}] \
        [expr {$x + $column_width / 2.0}] [expr {max($y0, $y1)}]
}

# A vertical Metal1 wire from a gate contact
proc spine {x y0 y1} {
    global spine_width
    rect m1 [expr {$x - $spine_width / 2.0}] [expr {min($y0, $y1)}] \
        [expr {$x + $spine_width / 2.0}] [expr {max($y0, $y1)}]
}

# A horizontal Metal1 gate link
proc link {x0 x1 y} {
    global link_width
    rect m1 [expr {min($x0, $x1) - 0.15}] [expr {$y - $link_width / 2.0}] \
        [expr {max($x0, $x1) + 0.15}] [expr {$y + $link_width / 2.0}]
}

# A one-cut via: both metals reach 0.05 um past the cut along the column
set via_metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}}
proc via {type x y} {
    global via_metals
    foreach layer [dict get $via_metals $type] {
        centred $layer $x $y 0.2 0.3
    }
    centred $type $x $y 0.2 0.2
}

# The lines that cross the cell: the feed-throughs, the vrl and vrh lines
# and the channel as one block
set frame_lines {}
foreach {net layer x w} $frame_edge(mux_switch,ports) {
    lappend frame_lines $layer $x $w
}

# First centre at or right of x whose Metal2 of the given half width keeps
# its clearance from every frame line. The select inputs also keep clear
# of the Metal4 lines.
proc clear_of_frame {x half clear {all_layers 0}} {
    global frame_lines channel_left
    set moved 1
    while {$moved} {
        set moved 0
        foreach {layer frame_x frame_w} $frame_lines {
            if {$layer ne "m2" && !$all_layers} { continue }
            set reach [expr {$half + $frame_w / 2.0 + $clear}]
            if {abs($x - $frame_x) < $reach - 1e-6} {
                set x [expr {ceil(($frame_x + $reach) * 200.0 - 1e-6) / 200.0}]
                set moved 1
            }
        }
    }
    if {$x + $half + $clear > $channel_left} {
        error "elvs_mux: the row runs into the channel at x = $x"
    }
    return $x
}

# ------------------------------------------------------------------------
# devices
# ------------------------------------------------------------------------
# The kit's generator draws at the origin of the edit cell, so each size
# is a cell of its own, drawn with w per finger and placed by its origin.
# Switch NMOS have their gate contact below the channel and switch PMOS
# above it, so that every gate faces its own link and the source and
# drain columns all leave towards the bus. The inverter PMOS has its gate
# contact below, where the select input meets it.
array set dev {}
proc mos_cell {kind w nf side} {
    global dev
    set name elvs_mux_${kind}[string map {. p} $w]x${nf}$side
    if {[info exists dev($name,half)]} { return $name }
    if {$kind eq "n"} {
        set type sg13_lv_nmos
        set gate nmos
        set contact ndiffc
    } else {
        set type sg13_lv_pmos
        set gate pmos
        set contact pdiffc
    }
    set topc [expr {$side eq "t"}]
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
    set dev($name,offsets) {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend dev($name,offsets) [expr {$x0 + $i * ($x1 - $x0) / $nf}]
    }
    set dev($name,half) [expr {$x1 + 0.15}]
    set dev($name,kind) $kind
    set dev($name,side) $side
    return $name
}

# the schematic's fingers for each switch width
set fingers {2 1  3 1  4 1  6 2  10 2  12 2  20 4  30 4  50 8}

proc switch_cell {kind w} {
    global fingers
    set nf [dict get $fingers $w]
    mos_cell $kind [expr {$w / double($nf)}] $nf [expr {$kind eq "n" ? "b" : "t"}]
}

# Place a device with the lower end of its channel at y, and keep its
# contact columns and gate contact in the top cell's frame
array set at {}
proc place {tag name x y} {
    global dev at
    lassign $dev($name,gate) gate_left gate_bottom
    set y [grid [expr {$y - $gate_bottom}]]
    set x [grid $x]
    box values 0 0 0 0
    getcell $name child 0 0 parent ${x}um ${y}um
    set at($tag,x) $x
    set at($tag,columns) {}
    foreach offset $dev($name,offsets) { lappend at($tag,columns) [expr {$x + $offset}] }
    lassign $dev($name,contact) contact_left contact_bottom contact_right contact_top
    set at($tag,contact_y) [expr {$y + ($contact_bottom + $contact_top) / 2.0}]
    lassign $dev($name,pad) pad_left pad_bottom pad_right pad_top
    set at($tag,gate_y) [expr {$y + ($pad_bottom + $pad_top) / 2.0}]
    # The Metal1 of a narrow NMOS contact is under the kit's 0.09 um2;
    # it grows over the gate's end, away from the gate contact.
    if {$dev($name,kind) eq "n" && $contact_top - $contact_bottom < 0.5} {
        foreach column_x $at($tag,columns) {
            rect m1 [expr {$column_x - 0.15}] [expr {$y + $contact_bottom}] \
                [expr {$column_x + 0.15}] [expr {$y + $contact_top + 0.15}]
        }
    }
}

# contact columns of the even (window line) or odd (tap) set
proc contacts {tag parity} {
    global at
    set points {}
    set i 0
    foreach x $at($tag,columns) {
        if {$i % 2 == $parity} { lappend points $x }
        incr i
    }
    return $points
}

# Columns from a device's contacts to a bus line, with a via there
proc to_line {tag parity line} {
    global at line_y
    foreach x [contacts $tag $parity] {
        column $x $at($tag,contact_y) $line_y($line)
        via via2 $x $line_y($line)
    }
}

# every size is drawn before the top cell is opened
set inv_n [mos_cell n 0.3 1 b]
set inv_p [mos_cell p 0.6 1 b]
foreach {k n_low n_high p_low p_high} $windows {
    foreach {kind w} [list n $n_low n $n_high p $p_low p $p_high] {
        if {$w > 0} { switch_cell $kind $w }
    }
}

# ------------------------------------------------------------------------
# placement
# ------------------------------------------------------------------------
load elvs_mux

array set window {}
foreach {k n_low n_high p_low p_high} $windows {
    set window($k) [list $n_low $n_high $p_low $p_high]
}

# every select input, sel link and selb link by window
array set select_x {}
array set sel_link {}
array set selb_link {}

# Inverter: the NMOS in the lower row and the PMOS in the upper row at the
# same x, drains joined by one column that climbs to the selb link
proc inverter {k x} {
    global inv_n inv_p y_nbot y_pbot at line_y y_sel_link y_selb_link sel_link selb_link
    place i${k}n $inv_n $x $y_nbot
    place i${k}p $inv_p $x $y_pbot
    lassign [contacts i${k}n 0] x_drain
    lassign [contacts i${k}n 1] x_source
    column $x_drain $at(i${k}n,contact_y) $y_selb_link
    via via1 $x_drain $y_selb_link
    column $x_source $at(i${k}n,contact_y) $line_y(vss_low)
    via via2 $x_source $line_y(vss_low)
    column $x_source $at(i${k}p,contact_y) $line_y(vdda)
    via via2 $x_source $line_y(vdda)
    spine $x $at(i${k}n,gate_y) $y_sel_link
    lappend sel_link($k) $x
    lappend selb_link($k) $x_drain
}

# Select input from the bottom edge: onto the sel link, and for an
# inverted window on up to the inverter's PMOS gate
proc select_input {k x inverted} {
    global y_sel_link y_plink at select_x sel_link
    set select_x($k) $x
    lappend sel_link($k) $x
    via via1 $x $y_sel_link
    if {$inverted} {
        column $x 0 $y_plink
        via via1 $x $y_plink
        spine $at(i${k}p,x) $at(i${k}p,gate_y) $y_plink
        link $at(i${k}p,x) $x $y_plink
    } else {
        column $x 0 $y_sel_link
    }
}

# A switch: NMOS in the lower row with its gate on the sel link, PMOS in
# the upper row with its gate on the selb link
proc place_switch {k kind w tap out x} {
    global y_nbot y_pbot at sel_link selb_link y_sel_link y_selb_link
    set tag s${k}$kind$tap
    set name [switch_cell $kind $w]
    if {$kind eq "n"} {
        place $tag $name $x $y_nbot
        spine $x $at($tag,gate_y) $y_sel_link
        lappend sel_link($k) $x
        to_line $tag 0 ${out}_n
    } else {
        place $tag $name $x $y_pbot
        spine $x $at($tag,gate_y) $y_selb_link
        lappend selb_link($k) $x
        to_line $tag 0 ${out}_p
    }
    to_line $tag 1 tap$tap
}

# Both rows run left to right. A PMOS whose tap lies at or below the
# highest tap of the group's NMOS starts after them, so that no two
# columns of the rows meet in the bus.
set cursor 0.2
set right_end 0.0
foreach group $groups {
    lassign $group k extra
    set x $cursor
    set x_inv [clear_of_frame [expr {$x + $gap + $dev($inv_n,half)}] 0.355 $frame_clear]
    inverter $k $x_inv
    set x [expr {$x_inv + $dev($inv_n,half)}]
    set x_sel [clear_of_frame [expr {$x + $gap + 0.1}] 0.1 $select_clear 1]
    select_input $k $x_sel 1
    set x [expr {$x_sel + 0.1}]
    if {$extra ne ""} {
        set x_sel [clear_of_frame [expr {$x + $gap + 0.1}] 0.1 $select_clear 1]
        select_input $extra $x_sel 0
        set x [expr {$x_sel + 0.1}]
    }

    set x_nmos $x
    set x_pmos $x
    set top_tap -1
    set n_list {}
    set p_list {}
    foreach member [concat $k $extra] {
        lassign $window($member) n_low n_high p_low p_high
        if {$n_low > 0}  { lappend n_list [list $member $n_low $member vrl] }
        if {$n_high > 0} { lappend n_list [list $member $n_high [expr {$member + 4}] vrh] }
        if {$p_low > 0}  { lappend p_list [list $member $p_low $member vrl] }
        if {$p_high > 0} { lappend p_list [list $member $p_high [expr {$member + 4}] vrh] }
    }
    foreach item $n_list {
        lassign $item member w tap out
        set half $dev([switch_cell n $w],half)
        set centre [clear_of_frame [expr {$x_nmos + $gap + $half}] [expr {$half - 0.05}] $frame_clear]
        place_switch $member n $w $tap $out $centre
        set x_nmos [expr {$centre + $half}]
        set top_tap [expr {max($top_tap, $tap)}]
    }
    set late {}
    foreach item $p_list {
        if {[lindex $item 2] <= $top_tap} { lappend late $item; continue }
        lassign $item member w tap out
        set half $dev([switch_cell p $w],half)
        set centre [clear_of_frame [expr {$x_pmos + $gap + $half}] [expr {$half - 0.05}] $frame_clear]
        place_switch $member p $w $tap $out $centre
        set x_pmos [expr {$centre + $half}]
    }
    set x_pmos [expr {max($x_pmos, $x_nmos)}]
    foreach item $late {
        lassign $item member w tap out
        set half $dev([switch_cell p $w],half)
        set centre [clear_of_frame [expr {$x_pmos + $gap + $half}] [expr {$half - 0.05}] $frame_clear]
        place_switch $member p $w $tap $out $centre
        set x_pmos [expr {$centre + $half}]
    }
    set cursor [expr {max($x_nmos, $x_pmos)}]
}
set right_end $cursor

# ------------------------------------------------------------------------
# gate links
# ------------------------------------------------------------------------
foreach k [array names sel_link] {
    set points [lsort -real $sel_link($k)]
    link [lindex $points 0] [lindex $points end] $y_sel_link
}
foreach k [array names selb_link] {
    set points [lsort -real $selb_link($k)]
    link [lindex $points 0] [lindex $points end] $y_selb_link
}

# ------------------------------------------------------------------------
# bus
# ------------------------------------------------------------------------
# The taps reach both side edges; the supply lines stop short of them.
set window_end [expr {max(82.6, $right_end + 0.3)}]
foreach name $bus_lines {
    set y $line_y($name)
    switch -glob $name {
        tap*    { set x0 0.0; set x1 $width }
        vss*    { set x0 0.3; set x1 [expr {$width - 0.3}] }
        vdda    { set x0 0.3; set x1 [expr {$width - 0.3}] }
        default { set x0 0.3; set x1 $window_end }
    }
    rect m3 $x0 [expr {$y - $line_width / 2.0}] $x1 [expr {$y + $line_width / 2.0}]
}

# vrl and vrh leave upwards on Metal4 from both of their lines
foreach {net x} {vrl 78.0 vrh 82.0} {
    rect m4 [expr {$x - 0.3}] [expr {$line_y(${net}_n) - 0.15}] [expr {$x + 0.3}] $height
    via via3 $x $line_y(${net}_n)
    via via3 $x $line_y(${net}_p)
}

# ------------------------------------------------------------------------
# frame lines
# ------------------------------------------------------------------------
foreach {net layer x w} $frame_edge(core_bottom,ports) {
    rect m2 [expr {$x - $w / 2.0}] 0 [expr {$x + $w / 2.0}] $height
}
array set channel_at {}
foreach {net x w} $frame_channel {
    set channel_at($net) $x
    if {$net in {vcm vref0}} { continue }
    rect m2 [expr {$x - $w / 2.0}] 0 [expr {$x + $w / 2.0}] $height
}

# tap5 is vcm and vref0: both lines start on it
foreach net {vcm vref0} {
    set x $channel_at($net)
    rect m2 [expr {$x - $channel_width / 2.0}] [expr {$line_y(tap5) - 0.15}] [expr {$x + $channel_width / 2.0}] $height
    via via2 $x $line_y(tap5)
}

# the supply lines of the bus on the channel's vss and vdda
foreach line {vss_low vss_high} {
    via via2 $channel_at(vss) $line_y($line)
}
via via2 $channel_at(vdda) $line_y(vdda)

# ------------------------------------------------------------------------
# taps and well
# ------------------------------------------------------------------------
# tap rows: contacts, diffusion 0.07 um around them, Metal1 0.05 um, and
# Metal1 on to the supply line of the channel
foreach {y cont diff net} [list $y_ptap psc psd vss $y_ntap nsc nsd vdda] {
    set x0 0.6
    set x1 [expr {$channel_left - 0.6}]
    rect $cont $x0 [expr {$y - $tap_width / 2.0}] $x1 [expr {$y + $tap_width / 2.0}]
    rect $diff [expr {$x0 - 0.07}] [expr {$y - $tap_width / 2.0 - 0.07}] \
        [expr {$x1 + 0.07}] [expr {$y + $tap_width / 2.0 + 0.07}]
    rect m1 [expr {$x0 - 0.05}] [expr {$y - $tap_width / 2.0 - 0.05}] \
        [expr {$channel_at($net) + 0.15}] [expr {$y + $tap_width / 2.0 + 0.05}]
    via via1 $channel_at($net) $y
}
rect nwell 0.2 [expr {$y_ntap - 0.6}] [expr {$width - 0.2}] [expr {$y_pbot + $finger_max + 0.8}]

# ------------------------------------------------------------------------
# pins and boundary
# ------------------------------------------------------------------------
for {set i 0} {$i < 20} {incr i} {
    pin tap$i m3 0.15 $line_y(tap$i)
}
for {set k 0} {$k < 16} {incr k} {
    pin sel$k m2 $select_x($k) 0.2
}
pin vrl m4 78.0 [expr {$height - 0.3}]
pin vrh m4 82.0 [expr {$height - 0.3}]
foreach {net layer x w} $frame_edge(core_bottom,ports) {
    pin $net m2 $x 0.2
}
foreach net $frame_edge(core_bottom,channel) {
    pin $net m2 $channel_at($net) 0.2
}

box values 0 0 ${width}um ${height}um
property FIXED_BBOX [box values]

# ------------------------------------------------------------------------
# output
# ------------------------------------------------------------------------
file mkdir build/layout
cd build/layout
gds write elvs_mux
puts "elvs_mux: [format %.2f $width] x [format %.2f $height] um"
quit -noprompt
