# ------------------------------------------------------------------------
# script.tcl   shared helpers of the datasheet scripts
# ------------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts pool.tcl]

namespace eval script {
    variable name script
}

proc script::fail {message} {
    variable name
    puts stderr "$name: $message"
    exit 1
}

# Options as -name value pairs over their defaults, as a list for array set
proc script::options {defaults arguments} {
    array set option $defaults
    if {[llength $arguments] % 2} {
        fail "options come in pairs: [join [lsort [array names option]] {, }]"
    }
    foreach {key value} $arguments {
        if {![info exists option($key)]} {
            fail "unknown option $key; known are [join [lsort [array names option]] {, }]"
        }
        set option($key) $value
    }
    return [array get option]
}

interp alias {} fail {} script::fail
interp alias {} slurp {} pool::slurp
