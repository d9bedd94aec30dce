#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# run.tcl   build and run the control testbenches
# ------------------------------------------------------------------------
# Usage: tclsh tests/rtl/run.tcl [cosim | reset]
# With cosim only the d_cosim image and its model line are built; with
# reset only the reset test runs.

set root  [file normalize [file join [file dirname [info script]] .. ..]]
set build [file join $root build rtl]
set rtl   [file join $root rtl elvs_ctrl.sv]
file mkdir $build

proc compile {image args} {
    if {[catch {exec iverilog -g2012 -Wall -o $image {*}$args 2>@1} message]} {
        puts $message
        return 0
    }
    if {$message ne ""} { puts $message }
    return 1
}

# Runs one bench and returns its figure, or -1 when the figure is missing.
# A bench that finds failures also exits non-zero.
proc simulate {image figure} {
    set failed [catch {exec vvp -n $image 2>@1} output]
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
# benches
# ------------------------------------------------------------------------
set benches {
    elvs_ctrl_tb       failures
    elvs_ctrl_reset_tb reset_unknown_outputs
}

if {[lindex $argv 0] eq "reset"} {
    set benches {elvs_ctrl_reset_tb reset_unknown_outputs}
}

set status 0
foreach {bench figure} $benches {
    set image [file join $build $bench.vvp]
    set value -1
    if {[compile $image [file join $root tests rtl $bench.sv] $rtl]} {
        set value [simulate $image $figure]
    }
    if {$value < 0} {
        puts "$bench did not finish"
        set status 1
    } elseif {$value > 0} {
        set status 1
    }
}
exit $status
