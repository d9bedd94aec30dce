#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# elvs_ctrl.tcl   stock OpenROAD flow for the conversion control
# ------------------------------------------------------------------------

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc slurp {path} {
    if {![file isfile $path]} { fail "missing $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ------------------------------------------------------------------------
# paths
# ------------------------------------------------------------------------
if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    fail "FLOW_HOME does not name the OpenROAD flow"
}
set kit      [file normalize $env(FLOW_HOME)]
set platform [file join $kit platforms ihp-sg13g2]
set root     [file normalize [file join [file dirname [info script]] ..]]
set sdc      [file join $root flow elvs_ctrl.sdc]
set rtl      [file join $root rtl elvs_ctrl.sv]

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set run [file normalize $env(SIGNOFF_DIR)]
} else {
    set run [file join $root build flow]
}

set work     [file join $run orfs]
set results  [file join $work results]
set logs     [file join $work logs]
set reports  [file join $work reports]
set objects  [file join $work objects]

# Stale results would let make skip steps.
file delete -force $work
file mkdir $work

# ------------------------------------------------------------------------
# corners from the platform
# ------------------------------------------------------------------------
set platform_config [slurp [file join $platform config.mk]]
foreach corner {slow fast} {
    set key [string toupper $corner]_LIB_FILES
    if {![regexp "$key\\s*\\??=\\s*\\\$\\(PLATFORM_DIR\\)/(\\S+\\.lib)" $platform_config -> name]} {
        fail "the platform names no $key"
    }
    set liberty($corner) [file join $platform $name]
    if {![file isfile $liberty($corner)]} { fail "missing $liberty($corner)" }
}

# ------------------------------------------------------------------------
# flow hooks
# ------------------------------------------------------------------------
# The platform's tracks miss the cells' grid, which slows routing.
set tracks ""
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    append tracks "make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42\n"
}
foreach {layer offset pitch} {TopMetal1 1.46 2.28 TopMetal2 2.0 4.0} {
    append tracks "make_tracks $layer -x_offset $offset -x_pitch $pitch -y_offset $offset -y_pitch $pitch\n"
}
spill [file join $work tracks.tcl] $tracks

spill [file join $work fastroute.tcl] [join {
    {set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3}
    {set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)}
    {}
} \n]

# The SDC propagates the clock once the tree is built, so the stock repair
# after the tree is replaced by one that reads the SDC again first.
spill [file join $work post_cts.tcl] [join {
    {set ::clock_tree_built 1}
    {source $::env(CONTROL_SDC)}
    {repair_timing_helper}
    {detailed_placement}
    {check_placement -verbose}
    {}
} \n]

# ------------------------------------------------------------------------
# design configuration
# ------------------------------------------------------------------------
set settings [list \
    PLATFORM               ihp-sg13g2 \
    DESIGN_NAME            elvs_ctrl \
    DESIGN_NICKNAME        elvs_ctrl \
    VERILOG_FILES          $rtl \
    SYNTH_HDL_FRONTEND     slang \
    SDC_FILE               $sdc \
    CONTROL_SDC            $sdc \
    CORNERS                "slow fast" \
    SLOW_LIB_FILES         $liberty(slow) \
    FAST_LIB_FILES         $liberty(fast) \
    HOLD_SLACK_MARGIN      0.05 \
    PLACE_DENSITY          0.60 \
    MAKE_TRACKS            [file join $work tracks.tcl] \
    FASTROUTE_TCL          [file join $work fastroute.tcl] \
    SKIP_CTS_REPAIR_TIMING 1 \
    POST_CTS_TCL           [file join $work post_cts.tcl] \
    NUM_CORES              2 \
]

# At 40 % one Metal3 spacing between clk and a VDD via stack held the
# router for 20 iterations; at 30 % it routes clean in four.
lappend settings CORE_UTILIZATION 30

# Liberty's fanout limit of 8 binds the clock tree too.
lappend settings \
    CTS_CLUSTER_SIZE       8 \
    CTS_BUF_DISTANCE       100

# Decap cells in the fill break the rules after routing, so only plain
# fillers go in.
lappend settings FILL_CELLS "sg13g2_fill_1 sg13g2_fill_2"

set config ""
foreach {name value} $settings {
    append config [format "export %-22s = %s\n" $name $value]
}
spill [file join $work config.mk] $config

# ------------------------------------------------------------------------
# flow
# ------------------------------------------------------------------------
set log [file join $work flow.log]
set command [list make -C $kit \
    DESIGN_CONFIG=[file join $work config.mk] \
    FLOW_HOME=$kit \
    WORK_HOME=$work \
    RESULTS_DIR=$results \
    LOG_DIR=$logs \
    REPORTS_DIR=$reports \
    OBJECTS_DIR=$objects]
if {[catch {exec {*}$command >& $log}]} {
    fail "the flow stopped; see $log"
}

foreach name {6_final.odb 6_final.spef} {
    if {![file isfile [file join $results $name]]} { fail "the flow left no $name" }
}

# ------------------------------------------------------------------------
# router violations
# ------------------------------------------------------------------------
set counts [regexp -all -inline {Number of violations = (\d+)} [slurp [file join $logs 5_2_route.log]]]
if {$counts eq ""} { fail "the detailed-route log gives no violation count" }
set router_violations [lindex $counts end]

set drc [slurp [file join $reports 5_route_drc.rpt]]
set listed [regexp -all {violation type:} $drc]
if {$listed != $router_violations} {
    fail "the router's log gives $router_violations violations and its report $listed"
}

# ------------------------------------------------------------------------
# timing per corner
# ------------------------------------------------------------------------
spill [file join $work timing.tcl] [join {
    {read_liberty $::env(CORNER_LIBERTY)}
    {read_db $::env(CORNER_ODB)}
    {read_spef $::env(CORNER_SPEF)}
    {set ::clock_tree_built 1}
    {source $::env(CONTROL_SDC)}
    {set_timing_derate -early 0.95}
    {set_timing_derate -late  1.05}
    {check_setup -verbose}
    {report_checks -path_delay max -format full_clock_expanded > $::env(CORNER_REPORT)}
    {report_checks -path_delay min -format full_clock_expanded >> $::env(CORNER_REPORT)}
    {report_worst_slack -max -digits 4}
    {report_worst_slack -min -digits 4}
    {}
} \n]

set env(CONTROL_SDC) $sdc
set env(CORNER_ODB)  [file join $results 6_final.odb]
set env(CORNER_SPEF) [file join $results 6_final.spef]
foreach corner {slow fast} {
    set env(CORNER_LIBERTY) $liberty($corner)
    set env(CORNER_REPORT)  [file join $work timing_$corner.rpt]
    set corner_log          [file join $work timing_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -exit -threads 2 \
            [file join $work timing.tcl] >& $corner_log}]} {
        fail "timing at the $corner corner stopped; see $corner_log"
    }
    set text [slurp $corner_log]
    if {[regexp -nocase {error|warning} $text]} {
        fail "timing at the $corner corner is incomplete; see $corner_log"
    }
    foreach {side key} {max setup min hold} {
        if {![regexp "worst slack $side (-?\[0-9.\]+)" $text -> slack($key,$corner)]} {
            fail "no $key slack at the $corner corner; see $corner_log"
        }
    }
}

# ------------------------------------------------------------------------
# area, cells and power
# ------------------------------------------------------------------------
# Fill cells are left out of the count and the area.
set final [slurp [file join $logs 6_report.log]]
set start [string first "Cell type report:" $final]
if {$start < 0} { fail "the final log has no cell usage" }
set fill_count 0
set fill_area  0
foreach line [lrange [split [string range $final $start end] \n] 1 end] {
    if {![regexp {^\s+(\S.*\S)\s+(\d+)\s+([0-9.]+)\s*$} $line -> group count area]} break
    switch -- $group {
        "Fill cell" { set fill_count $count; set fill_area $area }
        "Total"     { set total_count $count; set total_area $area }
    }
}
if {![info exists total_count]} { fail "the final cell usage has no total" }

# Each corner's table in the final report ends in a Total row, in watts.
set finish [slurp [file join $reports 6_finish.rpt]]
set corner ""
foreach line [split $finish \n] {
    if {[regexp {^Corner: (\S+)} $line -> corner]} continue
    if {$corner ne "" && [regexp {^Total\s} $line]} {
        set watts [lindex $line 4]
        if {![string is double -strict $watts]} { fail "unparsed power line: $line" }
        set power($corner) [expr {$watts * 1e6}]
        set corner ""
    }
}
foreach corner {slow fast} {
    if {![info exists power($corner)]} { fail "the final report has no power at the $corner corner" }
}

# ------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------
foreach key {setup hold} {
    set worst($key) [expr {min($slack($key,slow), $slack($key,fast))}]
}

puts "router_violations = $router_violations"
puts "setup_slack_ns = $worst(setup)"
puts "hold_slack_ns = $worst(hold)"
foreach corner {slow fast} {
    puts "setup_slack_${corner}_ns = $slack(setup,$corner)"
    puts "hold_slack_${corner}_ns = $slack(hold,$corner)"
}
puts "cell_count = [expr {$total_count - $fill_count}]"
puts "area_um2 = [format %.1f [expr {$total_area - $fill_area}]]"
puts "power_uw = [format %.2f [expr {max($power(slow), $power(fast))}]]"
foreach corner {slow fast} {
    puts "power_${corner}_uw = [format %.2f $power($corner)]"
}
