# ------------------------------------------------------------------------
# run.tcl   runs every Tcl test file of the project
# ------------------------------------------------------------------------
package require tcltest

set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach file [lsort [glob -directory $folder *.test]] {
    set output [exec tclsh $file 2>@1]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        if {$skip > 0} {
            puts "$file skipped $skip tests"
            incr failed $skip
        }
    } else {
        puts "$file printed no totals"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
