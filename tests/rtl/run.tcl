#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# run.tcl   build and run the control testbenches
# ------------------------------------------------------------------------
# Usage: tclsh tests/rtl/run.tcl [cosim | reset [model]]
# With cosim only the d_cosim image and its model line are built; with
# reset only the reset test runs, and with reset model the reset test and
# the column bench around the real-number model.

set root  [file normalize [file join [file dirname [info script]] .. ..]]
set build [file join $root build rtl]
set rtl   [file join $root rtl elvs_ctrl.sv]
file mkdir $build

proc compile {image args} {
    global root
    if {[catch {exec iverilog -g2012 -Wall -I$root -o $image {*}$args 2>@1} message]} {
        puts $message
        return 0
    }
    if {$message ne ""} { puts $message }
    return 1
}

# Runs one bench and returns its figure, or -1 when the figure is missing.
# A bench that finds failures also exits non-zero.
proc simulate {image figure args} {
    set failed [catch {exec vvp -n $image {*}$args 2>@1} output]
    puts $output
    if {![regexp -line "^$figure = (\\d+)\$" $output -> value]} {
        return -1
    }
    if {$failed && $value == 0} {
        return -1
    }
    return $value
}

# ------------------------------------------------------------------------
# d_cosim image
# ------------------------------------------------------------------------
set image [file join $build elvs_ctrl.vvp]
if {![compile $image $rtl]} {
    puts "elvs_ctrl does not compile"
    exit 1
}

# ngspice lowers the case of sim_args, so a root with capitals only works
# where signoff links the image into its run folder.
if {[string tolower $image] ne $image} {
    puts "warning: $image has capitals, which ngspice run by hand will not find"
}
set model [open [file join $build elvs_ctrl_logic.spice] w]
puts $model "* d_cosim model of elvs_ctrl, written by tests/rtl/run.tcl"
puts $model ".model elvs_ctrl_logic d_cosim simulation=\"ivlng\""
puts $model "+ sim_args=\[\"$image\"\] delay=100p"
close $model
if {[lindex $argv 0] eq "cosim"} { exit 0 }

# ------------------------------------------------------------------------
# nominal model parameters
# ------------------------------------------------------------------------
# The design's nominal values, for a logic bench whose expected codes are exact.
# Cs of 32 units and the DAC of 31 MSB units plus the LSB side, one unit
# through the bridge, share x: bit i weighs 2^i / 1024 there, and Cs and
# the whole DAC 1/2 each.
proc write_params {path} {
    set values [dict create sample_inj_v 0 sa_offset_v 0 sa_noise_v 0]
    foreach index {0 1 2} level {0.205 0.6 0.995} {
        dict set values ss_trip_vin$index $level
        dict set values ss_offset_v$index 0
        dict set values ss_delay_s$index 0
    }
    for {set window 0} {$window < 16} {incr window} {
        dict set values mux_vrl_err_w$window 0
        dict set values mux_vrh_err_w$window 0
    }

    # Every trim code gets the weights of the design code 3, the only one
    # the column bench drives.
    for {set trim 0} {$trim < 8} {incr trim} {
        for {set bit 0} {$bit < 9} {incr bit} {
            dict set values dac_w${bit}_t$trim [expr {(1 << $bit) / 1024.0}]
        }
        dict set values dac_wtot_t$trim 0.5
        dict set values sample_ws_t$trim 0.5
        dict set values sample_ktc_t$trim 0
    }

    set text "# nominal values of the design for the logic bench, so that the expected codes are exact\n"
    foreach name [lsort [dict keys $values]] {
        append text [format "%-20s %.9e\n" $name [dict get $values $name]]
    }
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# ------------------------------------------------------------------------
# benches
# ------------------------------------------------------------------------
set benches {
    elvs_ctrl_tb       failures
    elvs_ctrl_reset_tb reset_unknown_outputs
    elvs_column_tb     failures
}

# Under sign-off a bench that prints its figure exits 0, so that its row
# judges the figure; make test fails on any failure.
set judged 0
switch -- $argv {
    "" {}
    reset {
        set judged 1
        set benches {elvs_ctrl_reset_tb reset_unknown_outputs}
    }
    "reset model" {
        set judged 1
        set benches {
            elvs_ctrl_reset_tb reset_unknown_outputs
            elvs_column_tb     failures
        }
    }
    default {
        puts "usage: tclsh tests/rtl/run.tcl \[cosim | reset \[model\]\]"
        exit 1
    }
}

set status 0
foreach {bench figure} $benches {
    set image  [file join $build $bench.vvp]
    set source [file join $root tests rtl $bench.sv]
    set value  -1
    if {$bench eq "elvs_column_tb"} {
        set params [file join $build elvs_column_params.txt]
        write_params $params
        set models [lsort [glob -nocomplain [file join $root model *.sv]]]
        if {[compile $image -s $bench {*}$models $source $rtl]} {
            set value [simulate $image $figure +params=$params +noise=0 +seed=1]
        }
    } elseif {[compile $image $source $rtl]} {
        set value [simulate $image $figure]
    }
    if {$value < 0} {
        puts "$bench did not finish or printed no $figure"
        set status 1
    } elseif {$value > 0 && !$judged} {
        set status 1
    }
}
exit $status
