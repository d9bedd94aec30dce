# ------------------------------------------------------------------------
# column.tcl   converts the test inputs on the transistor column
# ------------------------------------------------------------------------
package require Tcl 8.6

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts pool.tcl]

# ------------------------------------------------------------------------
# settings
# ------------------------------------------------------------------------
# Runs go side by side, one ngspice thread each, at most this many at once.
set workers 5
if {[info exists env(ELVS_WORKERS)]} {
    set workers $env(ELVS_WORKERS)
}
set frames_per_run 4
set lsb      [expr {0.8 / 2048}]
set template [file join $root bench column_frame.sp]
set cases    [file join $root tests cases column_inputs.txt]
if {[info exists env(ELVS_CASES)]} {
    set cases $env(ELVS_CASES)
}
set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set image    [file join $root build rtl elvs_ctrl.vvp]
if {![file exists $image]} {
    puts stderr "column: $image is not built (make rtl)"
    exit 2
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDDD} {
    if {![info exists env($name)]} {
        puts stderr "column: $name is not set"
        exit 2
    }
}
set supply $env(SIGNOFF_VDDD)

# ------------------------------------------------------------------------
# cases
# ------------------------------------------------------------------------
proc read_cases {path} {
    set found {}
    set file [open $path]
    foreach line [split [read $file] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 3} {
            error "$path: unreadable line: $line"
        }
        lassign $line kind input shift
        if {$kind ni {static shifted} || ![string is double -strict $input] || ![string is double -strict $shift]} {
            error "$path: unreadable line: $line"
        }
        lappend found [list $kind $input $shift]
    }
    close $file
    return $found
}

# ------------------------------------------------------------------------
# waves and measures of one run
# ------------------------------------------------------------------------
# A run is the offset frame after reset, then one frame for each case.
set period 312.5e-9
set cycle0 [expr {100e-9 + 2 * $period}]
set frame  [expr {32 * $period}]

proc frame_start {index} {
    global cycle0 frame
    return [expr {$cycle0 + $index * $frame}]
}

proc waves {cases} {
    global period
    set count [llength $cases]

    # the pixel moves in the idle cycles before the frame that converts it
    set first_input [lindex $cases 0 1]
    set pixel "vpix pix 0 pwl(0 $first_input"
    for {set index 2} {$index <= $count} {incr index} {
        set change [expr {[frame_start $index] - 2 * $period}]
        append pixel [format " %.6e %s %.6e %s" $change [lindex $cases $index-2 1] \
            [expr {$change + 10e-9}] [lindex $cases $index-1 1]]
    }
    append pixel ")"

    # each frame's ramp carries its case's shift; the offset frame takes the first
    set bases [list [expr {0.2 + [lindex $cases 0 2]}]]
    foreach case $cases {
        lappend bases [expr {0.2 + [lindex $case 2]}]
    }
    set ramp "vramp ramp_src 0 pwl(0 [lindex $bases 0]"
    for {set index 0} {$index <= $count} {incr index} {
        set start [frame_start $index]
        set base [lindex $bases $index]
        set next [lindex $bases [expr {min($index + 1, $count)}]]
        append ramp [format "\n+ %.6e %.4f %.6e %.4f %.6e %.4f %.6e %.4f" \
            [expr {$start + 3 * $period}] $base [expr {$start + 19 * $period}] [expr {$base + 0.8}] \
            [expr {$start + 31 * $period}] [expr {$base + 0.8}] [expr {$start + 31 * $period + 10e-9}] $next]
    }
    append ramp ")"

    # the code is read in cycle 29, and the supply charge over each frame
    set measures ""
    for {set index 0} {$index <= $count} {incr index} {
        set read [expr {[frame_start $index] + 29.5 * $period}]
        for {set bit 0} {$bit < 11} {incr bit} {
            append measures [format ".meas tran f%db%d find v(code%d) at=%.6e\n" $index $bit $bit $read]
        }
        append measures [format ".meas tran f%dvalid find v(valid) at=%.6e\n" $index $read]
        append measures [format ".meas tran f%dcharge integ i(vdda) from=%.6e to=%.6e\n" $index \
            [frame_start $index] [frame_start [expr {$index + 1}]]]
    }
    set stop [format %.6e [expr {[frame_start [expr {$count + 1}]] + 20e-9}]]
    return [list $pixel $ramp $stop $measures]
}

# ------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------
set file [open $template]
set text [read $file]
close $file

set all_cases [read_cases $cases]
set runs {}
for {set first 0} {$first < [llength $all_cases]} {incr first $frames_per_run} {
    set group [lrange $all_cases $first [expr {$first + $frames_per_run - 1}]]
    set folder [file join $env(SIGNOFF_DIR) [format "run%02d" [llength $runs]]]
    file mkdir $folder
    lassign [waves $group] pixel ramp stop measures
    set deck [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
        @STDCELLS@ $stdcells @ROOT@ $root @PIXEL@ $pixel @RAMP@ $ramp @STOP@ $stop \
        @MEASURES@ $measures] $text]
    set file [open [file join $folder frame.sp] w]
    puts -nonewline $file $deck
    close $file

    # ngspice lowers the case of sim_args, so each run links the logic image
    # into its own folder and names it relatively. The cosim wrapper reads
    # its model line from $ROOT/build/rtl, and ROOT is the run folder.
    file mkdir [file join $folder build rtl]
    file delete [file join $folder elvs_ctrl.vvp]
    file link -symbolic [file join $folder elvs_ctrl.vvp] $image
    set file [open [file join $folder build rtl elvs_ctrl_logic.spice] w]
    puts $file ".model elvs_ctrl_logic d_cosim simulation=\"ivlng\""
    puts $file "+ sim_args=\[\"./elvs_ctrl.vvp\"\] delay=100p"
    close $file
    lappend runs [list $folder $group]
}

# ------------------------------------------------------------------------
# simulation
# ------------------------------------------------------------------------
set status [pool::run [lmap run $runs {lindex $run 0}] frame.sp $workers]

# ------------------------------------------------------------------------
# results
# ------------------------------------------------------------------------
set failures {}
set static {}
set base [dict create]
set shifted {}
set powers {}
set offsets {}
set seconds {}
set table "run,kind,input_V,shift_V,offset_frame_code,code\n"
foreach run $runs {
    lassign $run folder group
    if {[dict get $status $folder] ne "ok"} {
        lappend failures "$folder: [dict get $status $folder]"
        continue
    }
    set file [open [file join $folder run.log]]
    set log [read $file]
    close $file
    set problem [pool::log_error $log]
    if {$problem ne ""} {
        lappend failures "$folder: $problem"
        continue
    }
    set names {}
    for {set index 0} {$index <= [llength $group]} {incr index} {
        lappend names f${index}valid f${index}charge
        for {set bit 0} {$bit < 11} {incr bit} {
            lappend names f${index}b$bit
        }
    }
    if {[catch {
        set values [measure::measures $log $names]
        set codes {}
        for {set index 0} {$index <= [llength $group]} {incr index} {
            set bits {}
            for {set bit 0} {$bit < 11} {incr bit} {
                lappend bits [dict get $values f${index}b$bit]
            }
            lappend codes [measure::code_from_bits $bits $supply]
            set valid [measure::code_from_bits [list [dict get $values f${index}valid]] $supply]
            if {$valid != ($index > 0)} {
                error "valid is $valid in frame $index"
            }
        }
    } message]} {
        lappend failures "$folder: $message"
        continue
    }
    if {[regexp {Total analysis time \(seconds\) = (\S+)} $log -> cpu]} {
        lappend seconds [expr {$cpu / ([llength $group] + 1)}]
    }
    set offset_code [lindex $codes 0]
    lappend offsets $offset_code
    set index 0
    foreach case $group {
        incr index
        lassign $case kind input shift
        set code [lindex $codes $index]
        append table "[file tail $folder],$kind,$input,$shift,$offset_code,$code\n"
        if {$kind eq "static"} {
            lappend static [list $input $code]
            dict set base $input $code
            lappend powers [measure::frame_power [dict get $values f${index}charge] $env(SIGNOFF_VDD) $frame]
            puts [format "code_%03.0fmv = %d" [expr {$input * 1000}] $code]
        } else {
            lappend shifted [list $input $code]
            puts [format "code_%03.0fmv_%s%02.0fmv = %d" [expr {$input * 1000}] \
                [expr {$shift < 0 ? "minus" : "plus"}] [expr {abs($shift) * 1000}] $code]
        }
    }
}

set file [open [file join $env(SIGNOFF_DIR) codes.csv] w]
puts -nonewline $file $table
close $file

if {[llength $failures] > 0} {
    foreach failure $failures {
        puts stderr "column: $failure"
    }
    exit 1
}

# ------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------
puts [format "static_err_lsb = %.3f" [measure::endpoint_error $static]]
puts [format "ramp_shift_lsb = %d" [measure::shift_change $base $shifted]]
puts [format "power_uw = %.3f" [expr {[tcl::mathfunc::max {*}$powers] * 1e6}]]
puts [format "offset_frame_code_min = %d" [tcl::mathfunc::min {*}$offsets]]
puts [format "offset_frame_code_max = %d" [tcl::mathfunc::max {*}$offsets]]
if {[llength $seconds] > 0} {
    puts [format "frame_cpu_s = %.1f" [tcl::mathfunc::max {*}$seconds]]
}
