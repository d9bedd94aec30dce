# ------------------------------------------------------------------------
# faults.test   planted fault patches apply exactly
# ------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]

# ------------------------------------------------------------------------
# patches
# ------------------------------------------------------------------------
# git apply takes no fuzz, so a patch that passes here lands where it was
# written. The sign-off applies them to its own copies.
foreach patch [lsort [glob -directory [file join $root tests faults] *.patch]] {
    set name [file rootname [file tail $patch]]
    test apply-$name "$name applies to the sources with no fuzz" -body {
        exec git -C $root apply --check $patch
    } -result {}
    test header-$name "$name says first that it is a deliberate test bug" -body {
        set channel [open $patch]
        set first [gets $channel]
        close $channel
        string match -nocase "deliberate test bug*" $first
    } -result 1
}

# ------------------------------------------------------------------------
# configurations
# ------------------------------------------------------------------------
test listed "every patch is planted by a configuration" -body {
    set listed {}
    foreach config [glob -directory [file join $root signoff] *.toml] {
        set channel [open $config]
        foreach line [split [read $channel] \n] {
            if {[regexp {^patch\s*=\s*"tests/faults/([^"]+)"} $line -> file]} { lappend listed $file }
        }
        close $channel
    }
    set missing {}
    foreach patch [glob -directory [file join $root tests faults] -tails *.patch] {
        if {$patch ni $listed} { lappend missing $patch }
    }
    set missing
} -result {}

cleanupTests
