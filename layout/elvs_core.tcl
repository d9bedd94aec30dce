# ------------------------------------------------------------------------
# elvs_core.tcl   six leaf cells of one column, abutted
# ------------------------------------------------------------------------
source layout/frame.tcl

# ------------------------------------------------------------------------
# leaves, from the logic up to the pixel side
# ------------------------------------------------------------------------
set leaves {elvs_mux elvs_dac_switch elvs_dac_array elvs_sample elvs_sacmp elvs_sscmp}

# ports of elvs_core and the leaf that carries each
set port_order {vin ramp
    tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19
    sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
    b0 b1 b2 b3 b4 b5 b6 b7 b8 trim0 trim1 trim2
    xrst trk hold saclk az selramp ssen outp outn ss_out vdda vss}

units microns
foreach cell $leaves {
    gds read build/layout/$cell.gds
}

# ------------------------------------------------------------------------
# placement
# ------------------------------------------------------------------------
array set base {}
set y 0.0
foreach cell $leaves {
    load $cell
    select top cell
    lassign [select bbox] x0 y0 x1 y1
    select clear
    if {$x0 < 0 || $y0 != 0 || $x1 > $frame_width} {
        error "$cell spans $x0 $y0 $x1 $y1, outside the frame"
    }
    set base($cell) $y
    set y [expr {$y + $y1}]
}
set height $y

load elvs_core
foreach cell $leaves {
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 $base($cell)
}

# ------------------------------------------------------------------------
# ports
# ------------------------------------------------------------------------
# Each port is labelled on a small patch of its leaf's own shape, at the
# leaf's label, so that the label sits on metal of the top cell.
proc leaf_label {cell name} {
    load $cell
    box values -1 -1 -1 -1
    findlabel $name
    set spot [box values]
    if {$spot eq "-1 -1 -1 -1" || $spot eq ""} { error "$cell has no label $name" }
    select area label
    set layer [setlabel layer]
    select clear
    return [list [lindex $spot 0] [lindex $spot 1] $layer]
}

array set spot {}
foreach name $port_order {
    set cell [expr {$name in {vin ramp} ? "elvs_sscmp" : "elvs_mux"}]
    lassign [leaf_label $cell $name] x y layer
    set spot($name) [list $x [expr {$y + $base($cell)}] $layer]
}

load elvs_core
set index 1
foreach name $port_order {
    lassign $spot($name) x y layer
    box values [expr {$x - 0.05}]um [expr {$y - 0.05}]um [expr {$x + 0.05}]um [expr {$y + 0.05}]um
    paint $layer
    label $name c $layer
    select area label
    port make $index
    select clear
    incr index
}

box values 0 0 $frame_width $height
property FIXED_BBOX [box values]

# ------------------------------------------------------------------------
# output
# ------------------------------------------------------------------------
file mkdir build/layout
cd build/layout
gds write elvs_core
puts "elvs_core: [format %.2f $frame_width] x [format %.2f $height] um"
quit -noprompt
