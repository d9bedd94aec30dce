#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# plots.tcl   datasheet plots from bench output and layout
# ------------------------------------------------------------------------
package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root doc script.tcl]
set script::name plots

# ------------------------------------------------------------------------
# options
# ------------------------------------------------------------------------
set model [file join $root build signoff elvsarcolumn.sim.model spec model tt]
array set option [script::options [list \
    -transfer  [file join $model transfer.csv] \
    -linearity [file join $model linearity.csv] \
    -trim      [file join $root build signoff elvsarcolumn.sim.trim spec trim tt command.log] \
    -layout    [file join $root build layout] \
    -out       $here] $argv]

# ------------------------------------------------------------------------
# inputs
# ------------------------------------------------------------------------
set makers {
    -transfer  {signoff sim signoff/elvsarcolumn.toml model --corner tt --samples 0}
    -linearity {signoff sim signoff/elvsarcolumn.toml model --corner tt --samples 0}
    -trim      {signoff sim signoff/elvsarcolumn.toml trim --corner tt --samples 0}
}
foreach {name maker} $makers {
    if {![file isfile $option($name)]} {
        fail "$option($name) is missing ($name); it is made by: $maker"
    }
}

# drawn cells and the layers shown
set drawn {
    elvs_dac_array  {Metal3 Metal4 Metal5 MIM TopMetal1 TopMetal2}
    elvs_dac_switch {Activ GatPoly Metal1 Metal2 Metal3 Metal4}
    elvs_sample     {Activ GatPoly Metal1 Metal2 Metal3 Metal5 MIM TopMetal1}
    elvs_sacmp      {Activ GatPoly Metal1 Metal2 Metal3 Metal4 TopMetal1}
    elvs_sscmp      {Activ GatPoly Metal1 Metal2 Metal3 Metal4 MIM}
    elvs_mux        {Activ GatPoly Metal1 Metal2 Metal3 Metal4}
    elvs_core       {Metal2 Metal3 Metal4 MIM TopMetal1 TopMetal2}
}
foreach {cell layers} $drawn {
    set gds [file join $option(-layout) $cell.gds]
    if {![file isfile $gds]} {
        fail "$gds is missing (-layout); it is made by: make layout"
    }
}

# Header, then numbers only
foreach {name header} {-transfer input_V,code -linearity code,dnl_lsb,inl_lsb} {
    set channel [open $option($name)]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[string trim [lindex $lines 0]] ne $header} {
        fail "$option($name) does not start with the header $header"
    }
    if {[llength $lines] < 3} {
        fail "$option($name) holds fewer than two rows"
    }
    foreach line [lrange $lines 1 end] {
        set fields [split [string trim $line] ,]
        if {[llength $fields] != [llength [split $header ,]]} {
            fail "$option($name): row '$line' does not match the header $header"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                fail "$option($name): row '$line' holds a field that is not a number"
            }
        }
    }
}

# Boundary steps, one a trim code
set channel [open $option(-trim)]
set text [read $channel]
close $channel
set steps {}
for {set code 0} {$code < 8} {incr code} {
    set found [regexp -all -inline -line "^step_code$code\\s*=\\s*(\\S+)\\s*$" $text]
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
        fail "$option(-trim) holds no single step_code$code line with a number"
    }
    lappend steps $code [lindex $found 1]
}
set data [file tempfile steps_path]
foreach {code step} $steps {
    puts $data "$code $step"
}
close $data

# ------------------------------------------------------------------------
# plots
# ------------------------------------------------------------------------
file mkdir $option(-out)

proc draw {command} {
    if {[catch {exec {*}$command 2>@1} message]} {
        fail "[lindex $command 0] failed: $message"
    }
}

set gnuplot [auto_execok gnuplot]
if {$gnuplot eq ""} {
    fail "gnuplot is not installed (Debian package gnuplot-nox)"
}
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

try {
    foreach {script input} [list transfer $option(-transfer) linearity $option(-linearity) trim_step $steps_path] {
        draw [list {*}$gnuplot -c [file join $here $script.gp] $input [file join $option(-out) $script.png]]
    }
    foreach {cell layers} $drawn {
        draw [list $python [file join $here layout.py] [file join $option(-layout) $cell.gds] \
            [file join $option(-out) ${cell}_layout.png] {*}$layers]
    }
} finally {
    file delete $steps_path
}

# ------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------
foreach name [concat {transfer linearity trim_step} [lmap {cell layers} $drawn {string cat $cell _layout}]] {
    set png [file join $option(-out) $name.png]
    puts [format "%-26s %6.1f kB" [file tail $png] [expr {[file size $png] / 1024.0}]]
}
