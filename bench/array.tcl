# ------------------------------------------------------------------------
# array.tcl   trim search on the drawn split array
# ------------------------------------------------------------------------
package require Tcl 8.6

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts pool.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        puts stderr "array: $name is not set"
        exit 2
    }
}
set codes 8

proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc spill {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# ------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------
set folder [file join $env(SIGNOFF_DIR) trim]
file mkdir $folder
spill [file join $folder deck.sp] [string map [list @HEADER@ $env(SIGNOFF_HEADER) \
    @NETLIST@ $env(SIGNOFF_NETLIST)] [slurp [file join $root bench array_step.sp]]]

set problem [dict get [pool::run [list $folder] deck.sp 1] $folder]
if {$problem eq "ok"} {
    set problem [pool::log_error [slurp [file join $folder run.log]]]
}
if {$problem ne ""} {
    puts stderr "array: $problem"
    exit 1
}

# ------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------
set names {}
for {set code 0} {$code < $codes} {incr code} {
    lappend names step_code$code
}
set found [measure::measures [slurp [file join $folder run.log]] $names]
set steps {}
foreach name $names {
    lappend steps [dict get $found $name]
}
lassign [measure::best_trim $steps] best error

puts [format "trim_step_err_lsb = %.4f" $error]
puts "best_trim_code = $best"
foreach name $names step $steps {
    puts [format "%s = %.4f" $name $step]
}
