# ------------------------------------------------------------------------
# pool.tcl   ngspice runs side by side, one folder each
# ------------------------------------------------------------------------
package require Tcl 8.6

namespace eval pool {
    variable pending {}
    variable running 0
    variable workers 1
    variable status {}
    variable done 0
    variable deck frame.sp
}

# Runs "ngspice -b DECK" in each folder, at most workers at once, and
# returns a dict of folder to "ok" or the failure. An entry may name its
# own deck as {folder deck}. env(ROOT) is set to the folder for each run.
# The shell's times, whose second line is the CPU time of ngspice, go to
# cpu.log.
proc pool::run {folders deck workers} {
    variable pending $folders
    variable running 0
    variable status [dict create]
    variable done 0
    set ::pool::workers $workers
    set ::pool::deck $deck
    if {[llength $folders] == 0} {
        return $status
    }
    start
    vwait ::pool::done
    return $status
}

proc pool::start {} {
    variable pending
    variable running
    variable workers
    variable deck
    while {$running < $workers && [llength $pending] > 0} {
        lassign [lindex $pending 0] folder own
        set pending [lrange $pending 1 end]
        if {$own eq ""} {
            set own $deck
        }
        set pipe [open "|sh -c {cd '$folder' || exit 2; ROOT='$folder' ngspice -b '$own' > run.log 2>&1; status=\$?; times > cpu.log; exit \$status}" r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list pool::finish $pipe $folder]
        incr running
    }
}

proc pool::finish {pipe folder} {
    variable running
    variable status
    variable pending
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
    start
    if {$running == 0 && [llength $pending] == 0} {
        set ::pool::done 1
    }
}

# The first line of an ngspice log that voids its results, or "".
proc pool::log_error {text} {
    if {[regexp -line {^.*(Error|error:|Timestep too small|simulation\(s\) aborted).*$} $text line]} {
        return $line
    }
    return ""
}

# Whole text of a file, and a file written from a text.
proc pool::slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc pool::spill {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

package provide pool 1.0
