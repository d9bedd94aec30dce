# ------------------------------------------------------------------------
# elvs_sacmp.tcl   StrongARM with NOR latch in Magic
# ------------------------------------------------------------------------
source layout/frame.tcl

# ------------------------------------------------------------------------
# sizes (um)
# ------------------------------------------------------------------------
set axis          [expr {$frame_width / 2.0}]
set edge_margin   0.8
set device_gap    0.6
set row_clear     0.6
set channel_gap   0.6
set track_pitch   0.8
set track_width       0.3
set stub_width        0.2
set riser_width       0.3
set riser_pitch   0.8
set rail_width        0.5
set ring_m1       0.16
set power_width       0.6

set vin_x         1.0
set vin_width         0.3
set shield_width      0.2
set shield_gap    0.25

set input_width       2.0
set input_x       {inp 35.0 inn 65.0}

set cap_side      9.5
set cap_plate     10.7
set cap_offset    7.0
set cap_clear     0.8
set cap_tab       1.0
set cap_strap     2.0

# ------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------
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
set port_order {inp inn clk outp outn vdda vss vin az selramp ssen ss_out}

proc pin {name layer x y} {
    global port_order
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    select area label
    port make [expr {[lsearch -exact $port_order $name] + 1}]
    select clear
}

# A via of one cut whose metals reach 0.05 um past it along the column
set via_metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}}
proc via {type x y} {
    global via_metals
    foreach layer [dict get $via_metals $type] {
        centred $layer $x $y 0.2 0.3
    }
    centred $type $x $y 0.2 0.2
}

# Metal3 up to TopMetal1
proc stack {x y} {
    via via3 $x $y
    centred m4   $x $y 0.5 0.5
    centred via4 $x $y 0.3 0.3
    centred m5   $x $y 1.0 1.0
    centred via5 $x $y 0.62 0.62
}

proc mirror {x} { global frame_width; expr {$frame_width - $x} }

# ------------------------------------------------------------------------
# devices
# ------------------------------------------------------------------------
# Each size and gate side is a cell of its own, with its guard ring and
# the generator's vias. The gate contact moves 0.45 um out, so that the
# gate's Metal2 clears the source and drain strips of a 0.13 um device.
# With one gate contact the generator leaves 0.22 um of select past the
# gate on the other side, so the poly end is lengthened to meet the 0.3 um
# of pSD.i and pSD.j.
array set dev {}
proc mos_cell {kind w l side} {
    global dev
    set name elvs_sacmp_${kind}[string map {. p} $w]x[string map {. p} $l]$side
    if {[info exists dev($name,width)]} { return $name }
    load $name
    box values 0 0 0 0
    set parameters [sg13g2::sg13_lv_${kind}_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nf 1
    dict set parameters guard 1
    dict set parameters doports 0
    dict set parameters gate_to_polycont 0.45
    dict set parameters gate_extension 0.32
    dict set parameters topc [expr {$side eq "top"}]
    dict set parameters botc [expr {$side eq "bottom"}]
    sg13g2::sg13_lv_${kind}_draw $parameters

    units microns
    set contact [expr {$kind eq "nmos" ? "ndiffc" : "pdiffc"}]
    foreach {key layer} [list ring m1 contact $contact pad polycont] {
        box values -30um -30um 30um 30um
        select area $layer
        set dev($name,$key) [select bbox]
        select clear
    }
    lassign $dev($name,ring) x0 y0 x1 y1
    set dev($name,width) [expr {$x1 - $x0}]
    lassign $dev($name,contact) x0 y0 x1 y1
    set dev($name,left) [expr {$x0 + 0.08}]
    set dev($name,right) [expr {$x1 - 0.08}]
    set dev($name,sd_y) [expr {($y0 + $y1) / 2.0}]
    lassign $dev($name,pad) x0 y0 x1 y1
    set dev($name,gate_y) [expr {($y0 + $y1) / 2.0}]
    return $name
}

# ------------------------------------------------------------------------
# rows
# ------------------------------------------------------------------------
# Each row gives its kind and gate side, its left half from the edge
# inwards and its middle from left to right. A device is given as tag,
# width, length, gate, left contact and right contact. The right half is
# the left half mirrored about the axis, with every net mirrored too.
set net_mirror {dp dn sp sn spb snb setp setn setp_m setn_m outp outn outp_m outn_m
    done_m1 done_m2 inp inn}
foreach {a b} $net_mirror { dict set net_mirror $b $a }
proc mirror_net {net} {
    global net_mirror
    if {[dict exists $net_mirror $net]} { return [dict get $net_mirror $net] }
    return $net
}

# The input pair stands as dummy, inp, inn, inn, inp, dummy in one row,
# common-centroid, with its nets given in full rather than mirrored.
set rows {
    pair pmos bottom {} {
        dummy_l 3 2 vdda vdda vdda
        inp_l   3 2 inp  dn   tail
        inn_l   3 2 inn  tail dp
        inn_r   3 2 inn  dp   tail
        inp_r   3 2 inp  tail dn
        dummy_r 3 2 vdda vdda vdda
    }
    cross_p pmos top {
        cross_p 2 1 sn dp sp
    } {
        tail 0.5 2 rst vdda tail
    }
    cross_n nmos top {
        cross_n     2   1    sn  vss sp
        reset_s     0.3 0.13 rst sp  vss
        reset_d     0.3 0.13 rst vss dp
    } {
        equalise    1   0.13 rst sp  sn
    }
    logic_n nmos top {
        latch_n2    0.3 0.13 outn  outp    vss
        latch_n1    0.3 0.13 setn  vss     outp
        done_n2     0.3 0.13 outp  vss     done_m1
        done_n1     0.3 0.13 setp  done_m1 doneb
        set_n1      0.3 0.13 spb   vss     setp
        inv_n       0.3 0.13 sp    vss     spb
        set_n2      0.3 0.13 sn    setp    vss
    } {}
    logic_p pmos top {
        latch_p2    0.6 0.13 outn  outp_m  outp
        latch_p1    0.6 0.13 setn  vdda    outp_m
        set_p1      0.6 0.13 spb   vdda    setp_m
        inv_p       0.6 0.13 sp    vdda    spb
        set_p2      0.6 0.13 sn    setp_m  setp
    } {}
    control_n nmos top {} {
        hold_n2     0.3 0.13 holdb vss     hold_m
        hold_n1     0.3 0.13 doneb hold_m  hold
        gate_n1     0.3 0.13 clk   holdb   holdb_m
        gate_n2     0.3 0.13 hold  holdb_m vss
        reset_n2    0.6 0.13 holdb vss     rst_m
        reset_n1    0.6 0.13 clk   rst_m   rst
    }
    control_p pmos top {} {
        done_p1     0.6 0.13 setp  vdda    done_p
        done_p2     0.6 0.13 outp  done_p  vdda
        done_p3     0.6 0.13 setn  done_p  doneb
        done_p4     0.6 0.13 outn  doneb   done_p
        hold_p1     0.3 0.13 doneb vdda    hold
        hold_p2     0.3 0.13 holdb hold    vdda
        gate_p1     0.3 0.13 clk   vdda    holdb
        gate_p2     0.3 0.13 hold  holdb   vdda
        reset_p1    0.6 0.13 clk   vdda    rst
        reset_p2    0.6 0.13 holdb rst     vdda
    }
}

# every size is drawn before the top cell is opened
foreach {row kind side left middle} $rows {
    foreach {tag w l g a b} [concat $left $middle] {
        mos_cell $kind $w $l $side
    }
}
mos_cell nmos 0.3 0.13 top
load elvs_sacmp_mim
box values 0 0 0 0
set parameters [sg13g2::cap_cmim_defaults]
dict set parameters w $cap_side
dict set parameters l $cap_side
dict set parameters doports 0
sg13g2::cap_cmim_draw $parameters
load elvs_sacmp

# ------------------------------------------------------------------------
# placement in x
# ------------------------------------------------------------------------
# A device record: cell x gate left right. The middle is centred on the
# axis, and the left half closes up to it from the inside out.
proc devices_reversed {list} {
    set out {}
    for {set i [expr {[llength $list] - 6}]} {$i >= 0} {incr i -6} {
        lappend out {*}[lrange $list $i [expr {$i + 5}]]
    }
    return $out
}

set placed {}
foreach {row kind side left middle} $rows {
    set records {}
    set span 0.0
    foreach {tag w l g a b} $middle {
        set span [expr {$span + $dev([mos_cell $kind $w $l $side],width) + $device_gap}]
    }
    set x [expr {$axis - $span / 2.0 + $device_gap / 2.0}]
    foreach {tag w l g a b} $middle {
        set name [mos_cell $kind $w $l $side]
        lappend records [list $name [expr {$x + $dev($name,width) / 2.0}] $g $a $b]
        set x [expr {$x + $dev($name,width) + $device_gap}]
    }
    set x [expr {$axis - $span / 2.0 - $device_gap / 2.0}]
    foreach {tag w l g a b} [devices_reversed $left] {
        set name [mos_cell $kind $w $l $side]
        set x_left [expr {$x - $dev($name,width) / 2.0}]
        lappend records [list $name $x_left $g $a $b]
        lappend records [list $name [mirror $x_left] [mirror_net $g] [mirror_net $b] [mirror_net $a]]
        set x [expr {$x - $dev($name,width) - $device_gap}]
    }
    dict set placed $row $records
}

# ------------------------------------------------------------------------
# channels
# ------------------------------------------------------------------------
# Below and above every row runs a channel of Metal3 tracks: the gate
# channel on the gate side, the source and drain channel on the other.
# A pin is: x net kind device-index contact. Nets on a Metal2 line of the
# frame's channel take a pin on that line.
set line_x [dict create vss 88.6 vdda 99.3 clk 93.6 outp 94.4 outn 95.2]
foreach {net x} $input_x { dict set line_x $net $x }

set channels {}
proc channel_add {name pins} {
    global channels
    dict set channels $name $pins
}

# A terminal on its row's own supply goes straight to the ring on Metal1.
set order {}
set ties {}
foreach {row kind side left middle} $rows {
    set gate_pins {}
    set sd_pins {}
    set supply [expr {$kind eq "nmos" ? "vss" : "vdda"}]
    set i 0
    foreach record [dict get $placed $row] {
        lassign $record name x g a b
        foreach {net pin list} [list $g [list $x $g stub $i gate] gate_pins \
                                     $a [list [expr {$x + $dev($name,left)}] $a stub $i left] sd_pins \
                                     $b [list [expr {$x + $dev($name,right)}] $b stub $i right] sd_pins] {
            if {$net eq $supply} {
                lappend ties [list $row {*}$pin]
            } else {
                lappend $list $pin
            }
        }
        incr i
    }
    if {$side eq "bottom"} {
        channel_add $row,gate $gate_pins
        channel_add $row,sd $sd_pins
        lappend order $row,gate row:$row $row,sd
    } else {
        channel_add $row,sd $sd_pins
        channel_add $row,gate $gate_pins
        lappend order $row,sd row:$row $row,gate
    }
}

# The integration capacitors lie over the cross-coupled rows. Their top
# plates come down beside the pair's drain tracks, and their bottom plates
# reach out to the vss track of the NMOS latch.
set cap_x [expr {$axis - $cap_offset}]
set tab_x [expr {$cap_x - $cap_plate / 2.0 - 0.8}]
dict lappend channels pair,sd [list $cap_x dp cap] [list [mirror $cap_x] dn cap]
dict lappend channels cross_n,sd [list $tab_x vss tab] [list [mirror $tab_x] vss tab]

# the vin shields tie to vss in the lowest channel
set shield_offset [expr {$vin_width / 2.0 + $shield_gap + $shield_width / 2.0}]
set first [lindex $order 0]
dict set channels $first [concat [dict get $channels $first] \
    [list [list [expr {$vin_x - $shield_offset}] vss shield] [list [expr {$vin_x + $shield_offset}] vss shield]]]

# line and input pins
foreach name [dict keys $channels] {
    set pins [dict get $channels $name]
    set nets [lsort -unique [lmap pin $pins {lindex $pin 1}]]
    foreach net $nets {
        if {[dict exists $line_x $net]} {
            set kind [expr {$net in {inp inn} ? "input" : "line"}]
            lappend pins [list [dict get $line_x $net] $net $kind]
        }
    }
    dict set channels $name $pins
}

# ------------------------------------------------------------------------
# risers
# ------------------------------------------------------------------------
# A net in more than one channel climbs on a Metal4 riser. Mirrored nets
# get mirrored risers, and tail and rst take the axis or the nearest free
# place, ahead of every other net.
set channel_index {}
set i 0
foreach name $order {
    if {![string match row:* $name]} { dict set channel_index $name $i }
    incr i
}
set uses {}
dict for {name pins} $channels {
    foreach pin $pins {
        set net [lindex $pin 1]
        if {[dict exists $line_x $net]} { continue }
        dict lappend uses $net $name
    }
}

# Metal4 already taken: x0 x1 first-channel last-channel
set blocked [list [list 0 [expr {$vin_x + $shield_offset + 0.5}] 0 999]]
foreach {net x} $input_x {
    set k [dict get $channel_index $first]
    lappend blocked [list [expr {$x - 0.9}] [expr {$x + 0.9}] $k $k]
}
foreach {name x} [list pair,sd $cap_x pair,sd [mirror $cap_x] cross_n,sd $tab_x cross_n,sd [mirror $tab_x]] {
    set k [dict get $channel_index $name]
    lappend blocked [list [expr {$x - 0.9}] [expr {$x + 0.9}] $k $k]
}

proc riser_free {x first last} {
    global blocked riser_pitch
    foreach item $blocked {
        lassign $item x0 x1 j0 j1
        if {$last < $j0 || $first > $j1} { continue }
        if {$x > $x0 - $riser_pitch / 2.0 && $x < $x1 + $riser_pitch / 2.0} { return 0 }
    }
    return 1
}

set risers {}
set done {}
set first_nets {rst tail dp dn sp sn}
set nets [concat $first_nets [lsort [lmap net [dict keys $uses] {expr {$net in $first_nets ? [continue] : $net}}]]]
foreach net $nets {
    if {![dict exists $uses $net]} { continue }
    set names [lsort -unique [dict get $uses $net]]
    if {[llength $names] < 2 || $net in $done} { continue }
    set indices [lmap name $names {dict get $channel_index $name}]
    set first [tcl::mathfunc::min {*}$indices]
    set last [tcl::mathfunc::max {*}$indices]
    set x_list {}
    foreach name $names {
        foreach pin [dict get $channels $name] {
            if {[lindex $pin 1] eq $net} { lappend x_list [lindex $pin 0] }
        }
    }
    set partner [mirror_net $net]
    if {$partner ne $net} {
        if {[tcl::mathop::+ {*}$x_list] / [llength $x_list] > $axis} { continue }
        set start [expr {[tcl::mathop::+ {*}$x_list] / [llength $x_list]}]
    } elseif {$net in {rst tail}} {
        set start $axis
    } else {
        set start [expr {[tcl::mathop::+ {*}$x_list] / [llength $x_list]}]
    }
    for {set step 0} {$step < 200} {incr step} {
        set x [grid [expr {$start + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * $riser_pitch}]]
        if {$partner ne $net} {
            if {$x > $axis - $riser_pitch} { continue }
            if {[riser_free $x $first $last] && [riser_free [mirror $x] $first $last]} { break }
        } elseif {[riser_free $x $first $last]} {
            break
        }
    }
    foreach item [list [list $net $x] [list $partner [mirror $x]]] {
        lassign $item n xn
        if {$n in $done} { continue }
        lappend done $n
        dict set risers $n $xn
        lappend blocked [list [expr {$xn - $riser_width / 2.0}] [expr {$xn + $riser_width / 2.0}] $first $last]
        foreach name [lsort -unique [dict get $uses $n]] {
            dict lappend channels $name [list $xn $n riser]
        }
    }
}

# ------------------------------------------------------------------------
# tracks
# ------------------------------------------------------------------------
# Each net takes one track a channel over the span of its pins. Mirrored
# nets in one channel get mirrored spans, so that both carry the same
# wire.
set tracks {}
dict for {name pins} $channels {
    set spans {}
    foreach pin $pins {
        lassign $pin x net
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x0 x1
            dict set spans $net [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    foreach net [dict keys $spans] {
        set partner [mirror_net $net]
        if {[dict exists $line_x $net] && $net ni {inp inn}} { continue }
        if {$partner eq $net && $net ni {tail rst}} { continue }
        if {![dict exists $spans $partner]} { continue }
        lassign [dict get $spans $net] x0 x1
        lassign [dict get $spans $partner] p0 p1
        dict set spans $net [list [expr {min($x0, [mirror $p1])}] [expr {max($x1, [mirror $p0])}]]
    }
    # The StrongARM's own nets take whole tracks of their own, in mirrored
    # order (dp sp tail rst sn dn), so that each of a pair has the same
    # neighbours. The rest share tracks beyond them, one empty track away.
    set used {}
    set assigned {}
    set inner {}
    foreach net {dp sp tail rst sn dn} {
        if {[dict exists $spans $net]} { lappend inner $net }
    }
    set outer [lsort [lmap net [dict keys $spans] {expr {$net in $inner ? [continue] : $net}}]]
    set t 0
    foreach net $inner {
        lassign [dict get $spans $net] x0 x1
        lappend used [list $t [expr {$x0 - 0.25}] [expr {$x1 + 0.25}]]
        dict set assigned $net [list $t [expr {$x0 - 0.25}] [expr {$x1 + 0.25}]]
        incr t
    }
    set floor [expr {$t > 0 ? $t + 1 : 0}]
    foreach net $outer {
        lassign [dict get $spans $net] x0 x1
        set x0 [expr {$x0 - 0.25}]
        set x1 [expr {$x1 + 0.25}]
        set t $floor
        while 1 {
            set clash 0
            foreach item [lsearch -all -inline -index 0 $used $t] {
                lassign $item j u0 u1
                if {$x0 < $u1 + 0.3 && $x1 > $u0 - 0.3} { set clash 1 }
            }
            if {!$clash} { break }
            incr t
        }
        lappend used [list $t $x0 $x1]
        dict set assigned $net [list $t $x0 $x1]
    }
    dict set tracks $name $assigned
}

proc track_count {name} {
    global tracks
    set n 0
    dict for {net item} [dict get $tracks $name] {
        set n [expr {max($n, [lindex $item 0] + 1)}]
    }
    return $n
}

# ------------------------------------------------------------------------
# placement in y
# ------------------------------------------------------------------------
set rail_out [expr {$rail_width - $ring_m1}]
set y $edge_margin
set channel_y {}
set row_origin {}
foreach name $order {
    if {[string match row:* $name]} {
        set row [string range $name 4 end]
        set side [lindex $rows [expr {[lsearch -exact $rows $row] + 2}]]
        set height 0.0
        foreach record [dict get $placed $row] {
            lassign $dev([lindex $record 0],ring) x0 y0 x1 y1
            set height [expr {max($height, $y1 - $y0)}]
        }
        set bottom [expr {$y + $row_clear + ($side eq "top" ? $rail_out : 0.0)}]
        set top [expr {$bottom + $height}]
        dict set row_origin $row [list $bottom $top]
        set y [expr {$top + $row_clear + ($side eq "bottom" ? $rail_out : 0.0)}]
    } else {
        set n [expr {max(1, [track_count $name])}]
        dict set channel_y $name [expr {$y + $track_pitch / 2.0}]
        set y [expr {$y + $n * $track_pitch + $channel_gap}]
    }
}
set height [grid [expr {ceil(($y - $channel_gap + $edge_margin) * 10.0) / 10.0}]]

proc track_y {name net} {
    global tracks channel_y track_pitch
    expr {[dict get $channel_y $name] + [lindex [dict get $tracks $name $net] 0] * $track_pitch}
}

set cap_y [expr {max([track_y pair,sd dp], [track_y pair,sd dn]) + 0.5 + $cap_clear + $cap_plate / 2.0}]

# ------------------------------------------------------------------------
# devices and rails
# ------------------------------------------------------------------------
# Every ring meets its row's rail on the side of the source and drain
# channel, and the rail runs on Metal1 to its supply line.
set device_y {}
foreach {row kind side left middle} $rows {
    lassign [dict get $row_origin $row] bottom top
    set y_list {}
    set well {}
    foreach record [dict get $placed $row] {
        lassign $record name x
        lassign $dev($name,ring) x0 y0 x1 y1
        set origin [expr {$side eq "top" ? $bottom - $y0 : $top - $y1}]
        set origin [grid $origin]
        box values 0 0 0 0
        getcell $name child 0 0 parent [grid $x]um ${origin}um
        lappend y_list $origin
    }
    dict set device_y $row $y_list
    set records [dict get $placed $row]
    set x_first [tcl::mathfunc::min {*}[lmap r $records {expr {[lindex $r 1] - $dev([lindex $r 0],width) / 2.0}}]]
    set x_last [tcl::mathfunc::max {*}[lmap r $records {expr {[lindex $r 1] + $dev([lindex $r 0],width) / 2.0}}]]
    set supply [expr {$kind eq "nmos" ? "vss" : "vdda"}]
    set supply_x [dict get $line_x $supply]
    if {$side eq "top"} {
        set rail_y0 [expr {$bottom - $rail_out}]
        set rail_y1 [expr {$bottom + $ring_m1}]
    } else {
        set rail_y0 [expr {$top - $ring_m1}]
        set rail_y1 [expr {$top + $rail_out}]
    }
    rect m1 $x_first $rail_y0 [expr {$supply_x + $power_width / 2.0}] $rail_y1
    via via1 $supply_x [expr {($rail_y0 + $rail_y1) / 2.0}]

    # one n-well over the whole PMOS row
    if {$kind eq "pmos"} {
        rect nwell [expr {$x_first - 0.5}] [expr {$bottom - 0.5}] [expr {$x_last + 0.5}] [expr {$top + 0.5}]
    }
}

foreach tie $ties {
    lassign $tie row x net kind index contact
    set side [lindex $rows [expr {[lsearch -exact $rows $row] + 2}]]
    set cell [lindex [dict get $placed $row] $index 0]
    set origin [lindex [dict get $device_y $row] $index]
    lassign $dev($cell,ring) rx0 ry0 rx1 ry1
    if {$contact eq "gate"} {
        set from [expr {$origin + $dev($cell,gate_y)}]
        set to [expr {$origin + ($side eq "top" ? $ry1 : $ry0)}]
    } else {
        set from [expr {$origin + $dev($cell,sd_y)}]
        set to [expr {$origin + ($side eq "top" ? $ry0 : $ry1)}]
    }
    rect m1 [expr {$x - 0.15}] [expr {min($from, $to)}] [expr {$x + 0.15}] [expr {max($from, $to)}]

    # the generator's Metal2 over the contact grows to the kit's least area
    set beyond [expr {$to > $from ? 0.4 : -0.4}]
    rect m2 [expr {$x - $stub_width / 2.0}] [expr {min($from, $to + $beyond)}] \
        [expr {$x + $stub_width / 2.0}] [expr {max($from, $to + $beyond)}]
}

# ------------------------------------------------------------------------
# stubs, tracks and vias
# ------------------------------------------------------------------------
proc stub {x y0 y1} {
    global stub_width
    rect m2 [expr {$x - $stub_width / 2.0}] [expr {min($y0, $y1)}] [expr {$x + $stub_width / 2.0}] [expr {max($y0, $y1)}]
}

set top_y {}
dict for {name pins} $channels {
    set row [lindex [split $name ,] 0]
    foreach pin $pins {
        lassign $pin x net kind index contact
        set y [track_y $name $net]
        switch $kind {
            stub {
                set record [lindex [dict get $placed $row] $index]
                set cell [lindex $record 0]
                set origin [lindex [dict get $device_y $row] $index]
                if {$contact eq "gate"} {
                    set from [expr {$origin + $dev($cell,gate_y)}]
                } else {
                    set from [expr {$origin + $dev($cell,sd_y)}]
                    lassign $dev($cell,contact) cx0 cy0 cx1 cy1
                    # The Metal1 of a narrow contact is under the kit's
                    # 0.09 um2; it grows away from the gate contact.
                    if {$cy1 - $cy0 < 0.5} {
                        set grow [expr {$y > $from ? 0.15 : -0.15}]
                        rect m1 [expr {$x - 0.15}] [expr {$origin + $cy0 - 0.025 + min($grow, 0)}] \
                            [expr {$x + 0.15}] [expr {$origin + $cy1 + 0.025 + max($grow, 0)}]
                    }
                }
                stub $x $from [expr {$y + ($y > $from ? 0.15 : -0.15)}]
                via via2 $x $y
            }
            line {
                via via2 $x $y
                if {![dict exists $top_y $net] || [dict get $top_y $net] < $y} { dict set top_y $net $y }
            }
            riser - shield {
                via via3 $x $y
            }
            input {
                stack $x $y
                rect m6 [expr {$x - $input_width / 2.0}] 0 [expr {$x + $input_width / 2.0}] [expr {$y + $input_width / 2.0}]
            }
            cap {
                stack $x $y
                rect m6 [expr {$x - $cap_strap / 2.0}] [expr {$y - $cap_strap / 2.0}] [expr {$x + $cap_strap / 2.0}] $cap_y
            }
            tab {
                via via3 $x $y
                centred m4 $x $y 0.5 0.5
                centred via4 $x $y 0.3 0.3
                set plate_x [expr {$x < $axis ? $cap_x : [mirror $cap_x]}]
                rect m5 [expr {min($x, $plate_x) - $cap_tab / 2.0}] [expr {$y - $cap_tab / 2.0}] \
                    [expr {max($x, $plate_x) + $cap_tab / 2.0}] [expr {$y + $cap_tab / 2.0}]
                rect m5 [expr {$plate_x - $cap_tab / 2.0}] [expr {min($y, $cap_y)}] \
                    [expr {$plate_x + $cap_tab / 2.0}] [expr {max($y, $cap_y)}]
            }
        }
    }
    dict for {net item} [dict get $tracks $name] {
        lassign $item t x0 x1
        set y [track_y $name $net]
        rect m3 $x0 [expr {$y - $track_width / 2.0}] $x1 [expr {$y + $track_width / 2.0}]
    }
}

dict for {net x} $risers {
    set y_list [lmap name [lsort -unique [dict get $uses $net]] {track_y $name $net}]
    rect m4 [expr {$x - $riser_width / 2.0}] [expr {[tcl::mathfunc::min {*}$y_list] - 0.15}] \
        [expr {$x + $riser_width / 2.0}] [expr {[tcl::mathfunc::max {*}$y_list] + 0.15}]
}

# ------------------------------------------------------------------------
# integration capacitors
# ------------------------------------------------------------------------
foreach x [list $cap_x [mirror $cap_x]] {
    box values 0 0 0 0
    getcell elvs_sacmp_mim child 0 0 parent [grid $x]um [grid $cap_y]um
}

# ------------------------------------------------------------------------
# frame lines
# ------------------------------------------------------------------------
# vss and vdda, and the nets that pass, run edge to edge; the clock and
# the outputs end at their last track.
foreach {net x w} $frame_channel {
    set name [expr {$net eq "saclk" ? "clk" : $net}]
    if {$net in {vss vdda az selramp ssen ss_out}} {
        rect m2 [expr {$x - $w / 2.0}] 0 [expr {$x + $w / 2.0}] $height
        pin $name m2 $x [expr {$height / 2.0}]
    } elseif {$net in {saclk outp outn}} {
        rect m2 [expr {$x - $w / 2.0}] 0 [expr {$x + $w / 2.0}] [expr {[dict get $top_y $name] + 0.15}]
        pin $name m2 $x 0.5
    }
}

# vin between two vss shields
rect m4 [expr {$vin_x - $vin_width / 2.0}] 0 [expr {$vin_x + $vin_width / 2.0}] $height
pin vin m4 $vin_x [expr {$height / 2.0}]
foreach x [list [expr {$vin_x - $shield_offset}] [expr {$vin_x + $shield_offset}]] {
    rect m4 [expr {$x - $shield_width / 2.0}] 0.4 [expr {$x + $shield_width / 2.0}] [expr {$height - 0.4}]
}

foreach {net x} $input_x {
    pin $net m6 $x 1.0
}

# ------------------------------------------------------------------------
# boundary and output
# ------------------------------------------------------------------------
box values 0 0 ${frame_width}um ${height}um
property FIXED_BBOX [box values]

file mkdir build/layout
cd build/layout
gds write elvs_sacmp
puts "elvs_sacmp: [format %.2f $frame_width] x [format %.2f $height] um"
quit -noprompt
