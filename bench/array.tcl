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

# ------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------
set folder [file join $env(SIGNOFF_DIR) trim]
file mkdir $folder
pool::spill [file join $folder deck.sp] [string map [list @HEADER@ $env(SIGNOFF_HEADER) \
    @NETLIST@ $env(SIGNOFF_NETLIST)] [pool::slurp [file join $root bench array_step.sp]]]

set problem [dict get [pool::run [list $folder] deck.sp 1] $folder]
if {$problem eq "ok"} {
    set problem [pool::log_error [pool::slurp [file join $folder run.log]]]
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
set found [measure::measures [pool::slurp [file join $folder run.log]] $names]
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
