# ------------------------------------------------------------------------
# column.tcl   converts the test inputs on the transistor column
# ------------------------------------------------------------------------
package require Tcl 8.6

set root [pwd]
source [file join $root scripts measure.tcl]

# ------------------------------------------------------------------------
# settings
# ------------------------------------------------------------------------
# Runs go side by side, one ngspice thread each, at most this many at once.
set workers 4
if {[info exists env(ELVS_WORKERS)]} {
    set workers $env(ELVS_WORKERS)
}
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
# decks
# ------------------------------------------------------------------------
set file [open $template]
set text [read $file]
close $file

set runs {}
set index 0
foreach case [read_cases $cases] {
    lassign $case kind input shift
    set folder [file join $env(SIGNOFF_DIR) [format "run%02d" $index]]
    file mkdir $folder
    set deck [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
        @STDCELLS@ $stdcells @ROOT@ $root @VIN@ $input @SHIFT@ $shift] $text]
    set file [open [file join $folder frame.sp] w]
    puts -nonewline $file $deck
    close $file

    # ngspice lowers the case of sim_args, so each run links the logic image
    # into its own folder and names it relatively. The cosim wrapper reads
    # its model line from $ROOT/build/rtl, which points here.
    file mkdir [file join $folder build rtl]
    file delete [file join $folder elvs_ctrl.vvp]
    file link -symbolic [file join $folder elvs_ctrl.vvp] $image
    set file [open [file join $folder build rtl elvs_ctrl_logic.spice] w]
    puts $file ".model elvs_ctrl_logic d_cosim simulation=\"ivlng\""
    puts $file "+ sim_args=\[\"./elvs_ctrl.vvp\"\] delay=100p"
    close $file
    lappend runs [list $folder $kind $input $shift]
    incr index
}

# ------------------------------------------------------------------------
# simulation pool
# ------------------------------------------------------------------------
set pending $runs
set running 0
set status [dict create]

proc start_next {} {
    global pending running workers
    while {$running < $workers && [llength $pending] > 0} {
        set run [lindex $pending 0]
        set pending [lrange $pending 1 end]
        set folder [lindex $run 0]
        set pipe [open "|sh -c {cd '$folder' && ROOT='$folder' exec ngspice -b frame.sp > run.log 2>&1}" r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list finish $pipe $folder]
        incr running
    }
}

proc finish {pipe folder} {
    global running status done_all pending
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        dict set status $folder "ngspice failed: $message"
    } else {
        dict set status $folder ok
    }
    incr running -1
    start_next
    if {$running == 0 && [llength $pending] == 0} {
        set done_all 1
    }
}

start_next
vwait done_all

# ------------------------------------------------------------------------
# results
# ------------------------------------------------------------------------
set names {ovalid cvalid qvdda window}
for {set bit 0} {$bit < 11} {incr bit} {
    lappend names obit$bit bit$bit
}

set failures {}
set static {}
set base [dict create]
set shifted {}
set powers {}
set offsets {}
set seconds {}
set table "kind,input_V,shift_V,offset_frame_code,code\n"
foreach run $runs {
    lassign $run folder kind input shift
    if {[dict get $status $folder] ne "ok"} {
        lappend failures "$folder: [dict get $status $folder]"
        continue
    }
    set file [open [file join $folder run.log]]
    set log [read $file]
    close $file
    if {[regexp -line {^.*(Error|error:|Timestep too small|simulation\(s\) aborted).*$} $log line]} {
        lappend failures "$folder: $line"
        continue
    }
    if {[catch {
        set values [measure::measures $log $names]
        set bits {}
        set offset_bits {}
        for {set bit 0} {$bit < 11} {incr bit} {
            lappend bits [dict get $values bit$bit]
            lappend offset_bits [dict get $values obit$bit]
        }
        set code [measure::code_from_bits $bits $supply]
        set offset_code [measure::code_from_bits $offset_bits $supply]
        if {[measure::code_from_bits [list [dict get $values cvalid]] $supply] != 1} {
            error "valid is low in the conversion frame"
        }
        if {[measure::code_from_bits [list [dict get $values ovalid]] $supply] != 0} {
            error "valid is high in the offset frame"
        }
        set power [measure::frame_power [dict get $values qvdda] $env(SIGNOFF_VDD) [dict get $values window]]
    } message]} {
        lappend failures "$folder: $message"
        continue
    }
    if {[regexp {Total analysis time \(seconds\) = (\S+)} $log -> cpu]} {
        lappend seconds $cpu
    }
    append table "$kind,$input,$shift,$offset_code,$code\n"
    lappend offsets $offset_code
    if {$kind eq "static"} {
        lappend static [list $input $code]
        dict set base $input $code
        lappend powers $power
        puts [format "code_%03.0fmv = %d" [expr {$input * 1000}] $code]
    } else {
        lappend shifted [list $input $code]
        puts [format "code_%03.0fmv_%+03.0fmv = %d" [expr {$input * 1000}] [expr {$shift * 1000}] $code]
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
    puts [format "frame_pair_cpu_s = %.1f" [tcl::mathfunc::max {*}$seconds]]
}
