# ------------------------------------------------------------------------
# column.tcl   converts the test inputs on the transistor column
# ------------------------------------------------------------------------
package require Tcl 8.6

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts pool.tcl]
source [file join $root scripts params.tcl]
source [file join $root scripts model.tcl]

# ------------------------------------------------------------------------
# settings
# ------------------------------------------------------------------------
# Runs go side by side, one ngspice thread each, at most this many at once.
set workers 5
if {[info exists env(ELVS_WORKERS)]} {
    set workers $env(ELVS_WORKERS)
}
set frames_per_run 4
set trim_code      3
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

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDDD SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "column: $name is not set"
        exit 2
    }
}
set supply $env(SIGNOFF_VDDD)

# ------------------------------------------------------------------------
# cases
# ------------------------------------------------------------------------
# A reset case converts a static input once more, in the first frame after
# a reset asserted in the middle of a conversion.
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
        if {$kind ni {static shifted reset} || ![string is double -strict $input] || ![string is double -strict $shift]} {
            error "$path: unreadable line: $line"
        }
        lappend found [list $kind $input $shift]
    }
    close $file

    set static {}
    foreach case $found {
        if {[lindex $case 0] eq "static"} {
            lappend static [lindex $case 1]
        }
    }
    foreach case $found {
        lassign $case kind input shift
        if {$kind ne "reset"} {
            continue
        }
        if {$shift != 0} {
            error "$path: reset case $input has a ramp shift"
        }
        if {$input ni $static} {
            error "$path: reset case $input is not a static input"
        }
    }
    return $found
}

# ------------------------------------------------------------------------
# frames of one run
# ------------------------------------------------------------------------
# A run starts with the offset frame after reset, then converts one frame
# for each case. A reset case first starts a frame that reset cuts in its
# SAR phase, then has the offset frame after that reset and the conversion.
set period 312.5e-9
set first  100e-9
set cycle0 [expr {$first + 2 * $period}]
set frame  [expr {32 * $period}]

# rst_n falls in the SAR phase while the StrongARM evaluates, and rises in
# the low phase two clocks later, so cycle 0 of the next frame is edge 25
# of the cut one.
set cut_assert  22.75
set cut_release 24.75
set cut_length  25

proc frames {cases} {
    global cycle0 frame period cut_length
    set start $cycle0
    set found [list [list offset $start {}]]
    set start [expr {$start + $frame}]
    foreach case $cases {
        if {[lindex $case 0] eq "reset"} {
            lappend found [list cut $start {}]
            set start [expr {$start + $cut_length * $period}]
            lappend found [list offset $start {}]
            set start [expr {$start + $frame}]
        }
        lappend found [list convert $start $case]
        set start [expr {$start + $frame}]
    }
    return $found
}

# Frames a run simulates, near enough to balance the runs and to start
# the longest first.
proc run_cost {cases} {
    set cost 1
    foreach case $cases {
        incr cost [expr {[lindex $case 0] eq "reset" ? 3 : 1}]
    }
    return $cost
}

# ------------------------------------------------------------------------
# waves and measures of one run
# ------------------------------------------------------------------------
proc waves {frames} {
    global period first frame cut_assert cut_release
    set count [llength $frames]
    set converts [lsearch -all -index 0 $frames convert]

    # the pixel moves in the idle cycles before the frame that converts it
    set previous [lindex $frames [lindex $converts 0] 2 1]
    set pixel "vpix pix 0 pwl(0 $previous"
    foreach index [lrange $converts 1 end] {
        lassign [lindex $frames $index] kind start case
        set change [expr {$start - 2 * $period}]
        append pixel [format " %.6e %s %.6e %s" $change $previous [expr {$change + 10e-9}] [lindex $case 1]]
        set previous [lindex $case 1]
    }
    append pixel ")"

    # each frame's ramp carries its case's shift, a frame without a case
    # takes that of the next one, and reset sends the ramp back to its start
    set bases {}
    for {set index 0} {$index < $count} {incr index} {
        set next [lsearch -start $index -index 0 $frames convert]
        lappend bases [expr {0.2 + [lindex $frames $next 2 2]}]
    }
    set ramp "vramp ramp_src 0 pwl(0 [lindex $bases 0]"
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $frames $index] kind start
        set base [lindex $bases $index]
        set next [lindex $bases [expr {min($index + 1, $count - 1)}]]
        set hold [expr {$kind eq "cut" ? $cut_assert : 31}]
        append ramp [format "\n+ %.6e %.4f %.6e %.4f %.6e %.4f %.6e %.4f" \
            [expr {$start + 3 * $period}] $base [expr {$start + 19 * $period}] [expr {$base + 0.8}] \
            [expr {$start + $hold * $period}] [expr {$base + 0.8}] [expr {$start + $hold * $period + 10e-9}] $next]
    }
    append ramp ")"

    # held over two rising and one falling edge, so every register sees it,
    # and released in the low phase, so the next rising edge is cycle 0
    set release [expr {$first + 1.75 * $period}]
    set reset [format "vrst rst_src 0 pwl(0 0 %.6e 0 %.6e {vddd}" $release [expr {$release + 1e-9}]]
    foreach item $frames {
        lassign $item kind start
        if {$kind eq "cut"} {
            set fall [expr {$start + $cut_assert * $period}]
            set rise [expr {$start + $cut_release * $period}]
            append reset [format "\n+ %.6e {vddd} %.6e 0 %.6e 0 %.6e {vddd}" \
                $fall [expr {$fall + 1e-9}] $rise [expr {$rise + 1e-9}]]
        }
    }
    append reset ")"

    # the code is read in cycle 29, and the supply charge over each frame
    set measures ""
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $frames $index] kind start
        if {$kind eq "cut"} {
            continue
        }
        set read [expr {$start + 29.5 * $period}]
        for {set bit 0} {$bit < 11} {incr bit} {
            append measures [format ".meas tran f%db%d find v(code%d) at=%.6e\n" $index $bit $bit $read]
        }
        append measures [format ".meas tran f%dvalid find v(valid) at=%.6e\n" $index $read]
        append measures [format ".meas tran f%dcharge integ i(vdda) from=%.6e to=%.6e\n" $index \
            $start [expr {$start + $frame}]]
    }
    set stop [format %.6e [expr {[lindex $frames end 1] + $frame + 20e-9}]]
    return [list $pixel $ramp $reset $stop $measures]
}

# ------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------
set file [open $template]
set text [read $file]
close $file

# Each reset case joins the run with the fewest frames.
set all_cases [read_cases $cases]
set groups {}
set regular [lsearch -all -inline -not -index 0 $all_cases reset]
for {set next 0} {$next < [llength $regular]} {incr next $frames_per_run} {
    lappend groups [lrange $regular $next [expr {$next + $frames_per_run - 1}]]
}
foreach case [lsearch -all -inline -index 0 $all_cases reset] {
    set costs [lmap group $groups {run_cost $group}]
    set shortest [lsearch -exact $costs [tcl::mathfunc::min {*}$costs]]
    lset groups $shortest [linsert [lindex $groups $shortest] end $case]
}

set runs {}
foreach group $groups {
    set folder [file join $env(SIGNOFF_DIR) [format "run%02d" [llength $runs]]]
    file mkdir $folder
    set run_frames [frames $group]
    lassign [waves $run_frames] pixel ramp reset stop measures
    set deck [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
        @STDCELLS@ $stdcells @ROOT@ $root @PIXEL@ $pixel @RAMP@ $ramp @RESET@ $reset \
        @STOP@ $stop @MEASURES@ $measures] $text]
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
    lappend runs [list $folder $run_frames $stop [run_cost $group]]
}

# ------------------------------------------------------------------------
# simulation
# ------------------------------------------------------------------------
# The model's block parameters of this corner run beside the frames.
set params_folder [file join $env(SIGNOFF_DIR) params]
params::prepare $root $params_folder
set order [lmap run [lsort -integer -decreasing -index 3 $runs] {lindex $run 0}]
set order [linsert $order 0 [list $params_folder params.sp]]
set status [pool::run $order frame.sp $workers]

# ------------------------------------------------------------------------
# results
# ------------------------------------------------------------------------
set failures {}
set static {}
set base [dict create]
set shifted {}
set after_reset {}
set powers {}
set offsets {}
set seconds {}
set table "run,kind,input_V,shift_V,offset_frame_code,code\n"
foreach run $runs {
    lassign $run folder run_frames stop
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
    set read [lsearch -all -not -index 0 $run_frames cut]
    set names {}
    foreach index $read {
        lappend names f${index}valid f${index}charge
        for {set bit 0} {$bit < 11} {incr bit} {
            lappend names f${index}b$bit
        }
    }

    # valid is low exactly in the offset frames, the one after a cut too
    if {[catch {
        set values [measure::measures $log $names]
        set codes [dict create]
        foreach index $read {
            set bits {}
            for {set bit 0} {$bit < 11} {incr bit} {
                lappend bits [dict get $values f${index}b$bit]
            }
            dict set codes $index [measure::code_from_bits $bits $supply]
            set valid [measure::code_from_bits [list [dict get $values f${index}valid]] $supply]
            set kind [lindex $run_frames $index 0]
            if {$valid != ($kind eq "convert")} {
                error "valid is $valid in $kind frame $index"
            }
        }
        set file [open [file join $folder cpu.log]]
        set times [read $file]
        close $file
        lappend seconds [measure::frame_seconds $times [expr {($stop - $cycle0) / $frame}]]
    } message]} {
        lappend failures "$folder: $message"
        continue
    }

    foreach index $read {
        lassign [lindex $run_frames $index] kind start case
        set code [dict get $codes $index]
        if {$kind eq "offset"} {
            set offset_code $code
            lappend offsets $code
            continue
        }
        lassign $case kind input shift
        append table "[file tail $folder],$kind,$input,$shift,$offset_code,$code\n"
        switch $kind {
            static {
                lappend static [list $input $code]
                dict set base $input $code
                lappend powers [measure::frame_power [dict get $values f${index}charge] $env(SIGNOFF_VDD) $frame]
                puts [format "code_%03.0fmv = %d" [expr {$input * 1000}] $code]
            }
            shifted {
                lappend shifted [list $input $code]
                puts [format "code_%03.0fmv_%s%02.0fmv = %d" [expr {$input * 1000}] \
                    [expr {$shift < 0 ? "minus" : "plus"}] [expr {abs($shift) * 1000}] $code]
            }
            reset {
                lappend after_reset [list $input $code]
                puts [format "code_%03.0fmv_after_reset = %d" [expr {$input * 1000}] $code]
                puts [format "reset_offset_frame_code = %d" $offset_code]
            }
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
if {[llength $after_reset] > 0} {
    puts [format "reset_case_lsb = %d" [measure::shift_change $base $after_reset]]
}
puts [format "power_uw = %.3f" [expr {[tcl::mathfunc::max {*}$powers] * 1e6}]]
puts [format "offset_frame_code_min = %d" [tcl::mathfunc::min {*}$offsets]]
puts [format "offset_frame_code_max = %d" [tcl::mathfunc::max {*}$offsets]]
puts [format "frame_cpu_s = %.1f" [tcl::mathfunc::max {*}$seconds]]

# ------------------------------------------------------------------------
# real-number model on the static inputs
# ------------------------------------------------------------------------
# Noise is off, so the model's codes compare with the noiseless transistors.
# The trim code is the deck's. A model that fails leaves model_err_lsb out,
# which fails its row, and keeps the transistor figures above.
if {[catch {
    set found [params::collect $params_folder [dict get $status $params_folder] \
        [expr {$env(SIGNOFF_TEMP) + 273.15}]]
    set params [file join $env(SIGNOFF_DIR) params.txt]
    params::write $found $params
    set model_folder [file join $env(SIGNOFF_DIR) model]
    set model_image [model::build $root $model_folder]
    set inputs [lmap pair $static {lindex $pair 0}]
    set converted [lsearch -all -inline -index 0 \
        [model::run $model_image $model_folder static [model::static_stimulus $trim_code $inputs] $params 0 1] convert]
    if {[llength $converted] != [llength $static]} {
        error "[llength $converted] model codes for [llength $static] inputs"
    }
} message]} {
    puts stderr "column: model: $message"
    puts stderr "column: model_err_lsb not printed"
    exit 0
}

set worst 0
set table "input_V,code,model_code\n"
foreach pair $static frame $converted {
    lassign $pair input code
    set model_code [lindex $frame 3]
    set worst [expr {max($worst, abs($model_code - $code))}]
    append table "$input,$code,$model_code\n"
}
pool::spill [file join $env(SIGNOFF_DIR) model_codes.csv] $table
puts "model_err_lsb = $worst"
