#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# rows.tcl   datasheet tables from the sign-off reports
# ------------------------------------------------------------------------
package require Tcl 8.6
package require json
package require csv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here script.tcl]
set script::name rows

# ------------------------------------------------------------------------
# options
# ------------------------------------------------------------------------
array set option [script::options [list \
    -reports [file join $root build signoff] \
    -run     "in the working tree" \
    -out     $here] $argv]

set configurations {elvsarcolumn elvs_dac_array}

# What each bench simulates, under the netlist label that signoff writes
# beside its figures (values.csv). The comparator benches are labelled
# "schematic": signoff brings their kit buffers from the SPICE netlist with
# no layout extracted, and the comparator itself is extracted.
set sources {
    column   {configured "six cells extracted, joined by elvs_core"}
    noise    {configured "DAC, sampling cell, mux and StrongARM extracted"}
    sacmp    {schematic  "elvs_sacmp extracted, kit buffers from their SPICE netlists"}
    sscmp    {schematic  "elvs_sscmp extracted, kit buffer from its SPICE netlist"}
    model    {configured "model, block parameters from the extracted cells"}
    trim     {configured "model, block parameters from the extracted cells"}
    array    {layout     "extracted"}
    dac_step {configured "DAC, switch and sampling cells extracted"}
    logic    {configured "RTL in Icarus"}
    flow     {configured "routed in OpenROAD"}
}

# ------------------------------------------------------------------------
# limits files
# ------------------------------------------------------------------------
# Only the flat keys of [[corner]] and [[spec]] are read, which is all
# that the locked limits files hold.
proc toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"(.*)"$} $text -> inner]} {
        return $inner
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        foreach item [split $inner ,] {
            if {[string trim $item] ne ""} {
                lappend items [toml_value $item]
            }
        }
        return $items
    }
    return $text
}

proc read_limits {path {need_corners 1}} {
    set corners {}
    set rows {}
    set table ""
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> table]} {
            if {$table eq "spec"} {
                lappend rows [dict create]
            }
            continue
        }
        if {[regexp {^\[} $line]} {
            set table ""
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        if {$table eq "corner" && $key eq "name"} {
            lappend corners [toml_value $value]
        } elseif {$table eq "spec"} {
            set row [lindex $rows end]
            dict set row $key [toml_value $value]
            lset rows end $row
        }
    }
    if {$need_corners && (![llength $corners] || ![llength $rows])} {
        fail "$path holds no corners or no rows"
    }
    return [list $corners $rows]
}

# ------------------------------------------------------------------------
# reports
# ------------------------------------------------------------------------
proc read_report {folder name} {
    set path [file join $folder $name report.json]
    if {![file isfile $path]} {
        fail "$path is missing; it is written by: signoff run signoff/$name.toml"
    }
    if {[catch {json::json2dict [slurp $path]} report]} {
        fail "$path is not JSON: $report"
    }
    foreach key {verdict checks} {
        if {![dict exists $report $key]} {
            fail "$path holds no $key"
        }
    }
    if {![dict exists $report checks spec items]} {
        fail "$path holds no spec check, so the run left the rows out"
    }
    return $report
}

proc read_values {folder name} {
    set path [file join $folder $name spec values.csv]
    if {![file isfile $path]} {
        fail "$path is missing; it is written by: signoff run signoff/$name.toml"
    }
    set lines [split [string trim [slurp $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path does not start with the header row,where,value,unit,netlist"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] row where value unit netlist
        if {![string is double -strict $value]} {
            fail "$path: $row at $where has no number ($value)"
        }
        if {$netlist eq ""} {
            fail "$path: $row at $where names no netlist"
        }
        dict lappend values $row [list [lindex $where 0] $value $netlist]
    }
    if {![dict size $values]} {
        fail "$path holds no figure"
    }
    return $values
}

# ------------------------------------------------------------------------
# rows
# ------------------------------------------------------------------------
proc number {value} {
    if {$value == round($value) && abs($value) < 1e6} {
        return [expr {round($value)}]
    }
    return [format %.5g $value]
}

# Worst of a row's values at one corner, with the count of samples
proc worst {row numbers} {
    set worst [lindex $numbers 0]
    foreach value $numbers {
        if {[dict exists $row max]} {
            set worst [expr {max($worst, $value)}]
        } else {
            set worst [expr {min($worst, $value)}]
        }
    }
    set text [number $worst]
    if {[llength $numbers] > 1} {
        append text " (worst of [llength $numbers])"
    }
    return $text
}

proc verdict {report row} {
    set name [dict get $row name]
    if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
        set notes [expr {[dict exists $report checks spec notes] ? [dict get $report checks spec notes] : {}}]
        foreach note $notes {
            if {[regexp "^stretch row [string map {. \\.} $name], (\[^:\]+):" $note -> status]} {
                return "$status (stretch)"
            }
        }
        return "not run (stretch)"
    }
    set items {}
    foreach item [dict get $report checks spec items] {
        dict set items [dict get $item name] $item
    }
    if {![dict exists $items $name]} {
        return "not run"
    }
    set item [dict get $items $name]
    set status [dict get $item status]
    if {[dict exists $item pending]} {
        if {[dict exists $items $name/schematic]
                && [dict get $items $name/schematic status] eq "pass"} {
            return "open, met on the schematic"
        }
        return [expr {$status eq "error" ? "open, not measured" : "open"}]
    }
    return [dict get {pass met fail missed error "not measured"} $status]
}

# Characters that reStructuredText would read as markup
proc escape {text} {
    set text [string map {\\ \\\\ * \\* ` \\` | \\|} $text]
    return [regsub -all {_(?=[^A-Za-z0-9]|$)} $text {\\_}]
}

proc cell {text} {
    return [expr {$text eq "" ? "     -" : "     - [escape $text]"}]
}

set lines {}
set runs {}
set header_corners {}
foreach name $configurations {
    set report [read_report $option(-reports) $name]
    set values [read_values $option(-reports) $name]
    lassign [read_limits [file join $root signoff $name.limits.toml]] corners rows

    # the project's own rows follow the locked ones
    lappend rows {*}[lindex [read_limits [file join $root signoff $name.toml] 0] 1]
    if {![llength $header_corners]} {
        set header_corners $corners
    } elseif {$corners ne $header_corners} {
        fail "the corners of $name ($corners) differ from $header_corners"
    }
    lappend runs "``signoff run signoff/$name.toml`` (SIGNOFF [dict get $report verdict])"
    set reports($name) $report

    foreach row $rows {
        set bench [lindex [split [dict get $row figure] .] 0]
        if {![dict exists $sources $bench]} {
            fail "no source is known for bench $bench of row [dict get $row name]"
        }
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        set min  [expr {[dict exists $row min] ? [number [dict get $row min]] : ""}]
        set max  [expr {[dict exists $row max] ? [number [dict get $row max]] : ""}]
        lappend lines "   * - [dict get $row name]" [cell $unit] [cell $min] [cell $max]
        foreach corner $corners {
            set numbers {}
            if {[dict exists $values [dict get $row name]]} {
                foreach pair [dict get $values [dict get $row name]] {
                    if {[lindex $pair 0] eq $corner} {
                        lappend numbers [lindex $pair 1]
                    }
                }
            }
            lappend lines [cell [expr {[llength $numbers] ? [worst $row $numbers] : ""}]]
        }
        # the source as signoff labels the row's netlists, then what the bench simulates
        lassign [dict get $sources $bench] label words
        set labels {}
        if {[dict exists $values [dict get $row name]]} {
            set labels [lsort -unique [lmap triple [dict get $values [dict get $row name]] {lindex $triple 2}]]
        }
        if {[llength $labels] && $labels ne [list $label]} {
            fail "signoff labels the netlist of row [dict get $row name] [join $labels {, }], where $label is written for bench $bench"
        }
        set source [expr {[llength $labels] ? "$label: $words" : "no figure: $words"}]
        lappend lines [cell $source] [cell [verdict $report $row]]
    }
}

# ------------------------------------------------------------------------
# rows.rst
# ------------------------------------------------------------------------
set widths [concat 18 8 6 6 [lrepeat [llength $header_corners] 12] 16 16]
set text ".. Generated by doc/rows.tcl from the sign-off reports. Do not edit.\n\n"
append text "The rows below were judged by [join $runs { and }], $option(-run).\n"
append text "Each corner gives the worst figure of its runs, and a row held over mismatch\n"
append text "gives the worst of its samples. The source names the netlist as signoff labels it\n"
append text "beside each figure, then what the bench simulates.\n\n"
append text ".. list-table::\n   :header-rows: 1\n   :widths: $widths\n\n"
append text "   * - Row\n     - Unit\n     - Min\n     - Max\n"
foreach corner $header_corners {
    append text "     - $corner\n"
}
append text "     - Source\n     - Verdict\n"
append text [join $lines \n]\n

# ------------------------------------------------------------------------
# array_checks.rst
# ------------------------------------------------------------------------
set report $reports(elvs_dac_array)
set checks {}
foreach {check words} {drc "DRC, the kit's decks" lvs "LVS against the schematic" pex "extraction"} {
    if {![dict exists $report checks $check]} {
        fail "the elvs_dac_array report holds no $check check"
    }
    set result [dict get $report checks $check]
    set texts {}
    foreach item [dict get $result items] {
        # The extraction names its netlist, a path of the run, which the datasheet leaves out.
        set shown [regsub {\s+in\s+\S+$} [dict get $item text] ""]
        if {$shown ne ""} {
            lappend texts "[dict get $item name]: $shown"
        }
    }
    lappend checks $words [join $texts "; "] [dict get $result status]
}
foreach cell {elvs_dac_array elvs_dac_switch elvs_sample} {
    foreach {figure words} {area_um2 "area (um2)" wiring_fF "extracted wiring capacitance (fF)"} {
        if {![dict exists $report figures $cell.$figure]} {
            fail "the elvs_dac_array report holds no figure $cell.$figure"
        }
        lappend checks "$cell $words" [number [dict get $report figures $cell.$figure]] ""
    }
}

set array ".. Generated by doc/rows.tcl from the sign-off reports. Do not edit.\n\n"
append array "The checks of the drawn cells below come from\n"
append array "``signoff run signoff/elvs_dac_array.toml`` (SIGNOFF [dict get $report verdict]), $option(-run).\n\n"
append array ".. list-table::\n   :header-rows: 1\n   :widths: 30 55 15\n\n"
append array "   * - Check\n     - Result\n     - Status\n"
foreach {words result status} $checks {
    append array "   * - $words\n[cell $result]\n[cell $status]\n"
}

# ------------------------------------------------------------------------
# cell_checks.rst
# ------------------------------------------------------------------------
# One block a drawn cell: the verdict of its own configuration, its DRC and
# LVS, its size and its own rows with their worst figures.
set drawn_cells {elvs_sscmp elvs_sacmp elvs_sample elvs_dac_array elvs_dac_switch elvs_mux elvs_core}
set cells_text ".. Generated by doc/rows.tcl from the sign-off reports. Do not edit.\n\n"
append cells_text "The checks below come from ``signoff run signoff/CELL.toml`` for each drawn cell, $option(-run).\n\n"
append cells_text ".. list-table::\n   :header-rows: 1\n   :widths: 16 10 12 18 44\n\n"
append cells_text "   * - Cell\n     - Verdict\n     - DRC, LVS\n     - Area (um2), wiring (fF)\n     - Own rows\n"
foreach name $drawn_cells {
    if {[info exists reports($name)]} {
        set report $reports($name)
    } else {
        set report [read_report $option(-reports) $name]
    }
    set statuses {}
    foreach check {drc lvs} {
        if {![dict exists $report checks $check status]} {
            fail "the $name report holds no $check check"
        }
        lappend statuses [dict get $report checks $check status]
    }
    foreach figure {area_um2 wiring_fF} {
        if {![dict exists $report figures $name.$figure]} {
            fail "the $name report holds no figure $name.$figure"
        }
    }
    set own {}
    foreach item [dict get $report checks spec items] {
        if {[dict get $item name] eq "corners"} continue
        lappend own "[dict get $item name]: [dict get $item text] ([dict get $item status])"
    }
    append cells_text "   * - $name\n[cell [dict get $report verdict]]\n[cell [join $statuses ", "]]\n"
    append cells_text "[cell "[number [dict get $report figures $name.area_um2]], [number [dict get $report figures $name.wiring_fF]]"]\n"
    append cells_text "[cell [join $own "; "]]\n"
}

# ------------------------------------------------------------------------
# flow.rst
# ------------------------------------------------------------------------
set path [file join $option(-reports) elvsarcolumn spec flow tt command.log]
if {![file isfile $path]} {
    fail "$path is missing; the flow bench of signoff run signoff/elvsarcolumn.toml writes it"
}
set printed [slurp $path]
set flow {}
foreach {figure words unit} {
    cell_count          "cells, fill excluded"           ""
    area_um2            "cell area, fill excluded"       um2
    power_slow_uw       "power at 3.2 MHz, slow corner"  uW
    power_fast_uw       "power at 3.2 MHz, fast corner"  uW
    setup_slack_slow_ns "setup slack, slow corner"       ns
    setup_slack_fast_ns "setup slack, fast corner"       ns
    hold_slack_slow_ns  "hold slack, slow corner"        ns
    hold_slack_fast_ns  "hold slack, fast corner"        ns
    router_violations   "router violations"              ""
} {
    if {![regexp -line "^$figure = (\\S+)\\s*$" $printed -> value]
            || ![string is double -strict $value]} {
        fail "$path prints no number for $figure"
    }
    lappend flow $words $value $unit
}

set logic ".. Generated by doc/rows.tcl from the sign-off reports. Do not edit.\n\n"
append logic "The figures of elvs_ctrl below were printed by the flow bench of\n"
append logic "``signoff run signoff/elvsarcolumn.toml`` (SIGNOFF [dict get $reports(elvsarcolumn) verdict]), $option(-run).\n\n"
append logic ".. list-table::\n   :header-rows: 1\n   :widths: 50 30 20\n\n"
append logic "   * - Figure\n     - Value\n     - Unit\n"
foreach {words value unit} $flow {
    append logic "   * - $words\n[cell $value]\n[cell $unit]\n"
}

# ------------------------------------------------------------------------
# pending.rst
# ------------------------------------------------------------------------
set path [file join $root signoff pending]
if {![file isfile $path]} {
    fail "$path is missing"
}
set open {}
set parts {}
set group ""
foreach line [split [slurp $path] \n] {
    if {[regexp {^#\s*(\w[^-].*)$} $line -> heading] && ![string match "Rows of a configuration*" $heading]} {
        set group [string trim $heading]
        continue
    }
    if {[regexp {^\s*(#|$)} $line] || ![regexp {^(\S+)\s+(.+)$} $line -> key reason]} {
        continue
    }
    if {[regexp {^([^:]+):(.+)$} $key -> name item]} {
        regsub {^spec:} $item "" item
        lappend open "$item ($name)" $reason
    } else {
        lappend parts $group $key $reason
    }
}

set pending ".. Generated by doc/rows.tcl from the pending list of the sign-off. Do not edit.\n\n"
if {[llength $open]} {
    append pending "The rows below are open, each with its reason.\n\n"
    append pending ".. list-table::\n   :header-rows: 1\n   :widths: 25 75\n\n"
    append pending "   * - Row\n     - Reason\n"
    foreach {item reason} $open {
        append pending "   * - $item\n[cell $reason]\n"
    }
    append pending \n
} else {
    append pending "No row is open.\n\n"
}
if {[llength $parts]} {
    append pending "The parts and runs below are listed as not built or as misses.\n\n"
    append pending ".. list-table::\n   :header-rows: 1\n   :widths: 20 15 65\n\n"
    append pending "   * - Group\n     - Item\n     - Reason\n"
    foreach {group key reason} $parts {
        append pending "   * - $group\n[cell $key]\n[cell $reason]\n"
    }
}

# ------------------------------------------------------------------------
# write
# ------------------------------------------------------------------------
file mkdir $option(-out)
foreach {file content} [list rows.rst $text array_checks.rst $array cell_checks.rst $cells_text flow.rst $logic pending.rst $pending] {
    set channel [open [file join $option(-out) $file] w]
    puts -nonewline $channel $content
    close $channel
    puts "rows: wrote [file join $option(-out) $file]"
}
