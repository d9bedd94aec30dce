# ------------------------------------------------------------------------
# model.tcl   linearity and trim on the real-number model
# ------------------------------------------------------------------------
# Usage: tclsh bench/model.tcl linearity | trim
package require Tcl 8.6

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts pool.tcl]
source [file join $root scripts params.tcl]
source [file join $root scripts model.tcl]

set mode [lindex $argv 0]
if {$mode ni {linearity trim}} {
    puts stderr "model: mode must be linearity or trim"
    exit 2
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set"
        exit 2
    }
}

# The sample number also picks the model's noise seeds, so a rerun repeats.
set sample 0
if {[info exists env(SIGNOFF_SEED)] && [string is integer -strict $env(SIGNOFF_SEED)]} {
    set sample $env(SIGNOFF_SEED)
}

# ------------------------------------------------------------------------
# block parameters of this corner and sample
# ------------------------------------------------------------------------
if {[catch {
    set found [params::measure $root [file join $env(SIGNOFF_DIR) params] [expr {$env(SIGNOFF_TEMP) + 273.15}]]
    set params [file join $env(SIGNOFF_DIR) params.txt]
    params::write $found $params
    set image [model::build $root [file join $env(SIGNOFF_DIR) model]]
} message]} {
    puts stderr "model: $message"
    exit 1
}

puts [format "sa_offset_mv = %.4f" [expr {[dict get $found sa_offset_v] * 1e3}]]
puts [format "sa_beyond = %d" [dict get $found sa_beyond]]
puts [format "sa_noise_uv = %.1f" [expr {[dict get $found sa_noise_v] * 1e6}]]
puts [format "attenuation = %.4f" [expr {1.0 / [dict get $found sample_ws]}]]

# ------------------------------------------------------------------------
# trim procedure on model codes, noise on
# ------------------------------------------------------------------------
if {[catch {
    set steps [lmap code {0 1 2 3 4 5 6 7} {model::boundary_step $found $code}]
} message]} {
    puts stderr "model: boundary step: $message"
    exit 1
}

# A part that the procedure refuses leaves the tester untrimmed, so the
# trim bench counts it with the largest step error of any code. It can
# then never meet the row, and the sample still gives its figure.
set folder [file join $env(SIGNOFF_DIR) model]
if {[catch {model::trim $root $image $folder $params $sample} result options]} {
    if {$mode eq "trim" && [dict get $options -errorcode] eq {ELVS TRIM REFUSED}} {
        puts stderr "model: trim procedure refused the part: $result"
        foreach step $steps code {0 1 2 3 4 5 6 7} {
            puts [format "step_code%d = %.4f" $code $step]
        }
        puts "trim_refused = 1"
        puts [format "boundary_step_err_lsb = %.4f" [model::worst_step_error $steps]]
        puts [format "best_step_err_lsb = %.4f" [lindex [measure::best_trim $steps] 1]]
        exit 0
    }
    puts stderr "model: trim procedure: $result"
    exit 1
}
lassign $result trim low high picked
puts "trim_code = $trim"
puts "trim_noise = 1"

if {$mode eq "trim"} {
    foreach step $steps code {0 1 2 3 4 5 6 7} {
        puts [format "step_code%d = %.4f" $code $step]
    }
    puts "trim_refused = 0"
    puts [format "boundary_step_err_lsb = %.4f" [expr {abs([lindex $steps $trim] - 1)}]]
    puts [format "best_step_err_lsb = %.4f" [lindex [measure::best_trim $steps] 1]]
    puts [format "input_low_v = %.7f" $low]
    puts [format "input_high_v = %.7f" $high]
    exit 0
}

# ------------------------------------------------------------------------
# transition levels at the picked code, noise off
# ------------------------------------------------------------------------
# A ramp of 1 LSB steps from 0.19 to 1.01 V and six rounds of bisection
# place every transition to within 1/64 LSB.
set rounds 6
if {[catch {
    set result [model::linearity [list model::ramp_converter $image $folder $params $trim $sample] \
        0.19 1.01 $rounds]
} message]} {
    puts stderr "model: linearity: $message"
    exit 1
}

set file [open [file join $env(SIGNOFF_DIR) transfer.csv] w]
puts $file "input_V,code"
foreach pair [dict get $result transfer] {
    puts $file [join $pair ,]
}
close $file
set file [open [file join $env(SIGNOFF_DIR) linearity.csv] w]
puts $file "code,dnl_lsb,inl_lsb"
foreach row [dict get $result table] {
    puts $file [format "%d,%.4f,%.4f" {*}$row]
}
close $file

puts "ramp_noise = 0"
puts "ramp_frames = [dict get $result probes]"
puts "ramp_rounds = $rounds"
puts "dnl_code = [dict get $result dnl_code]"
puts [format "dnl_lsb = %.4f" [dict get $result dnl]]
puts "missing_codes = [dict get $result missing]"
