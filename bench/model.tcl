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

# The sample's seed also seeds the model's noise, so a rerun repeats.
set seed 1
if {[info exists env(SIGNOFF_SEED)] && [string is integer -strict $env(SIGNOFF_SEED)]} {
    set seed [expr {$env(SIGNOFF_SEED) + 1}]
}
set lsb [expr {0.8 / 2048}]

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
puts [format "sa_noise_uv = %.1f" [expr {[dict get $found sa_noise_v] * 1e6}]]
puts [format "attenuation = %.4f" [expr {1.0 / [dict get $found sample_ws]}]]

# Boundary step of the array at a trim code, from the weights on x: bit 4
# against bits 0 to 3, over the mean step of the 511 codes.
proc boundary_step {found code} {
    set total 0
    for {set bit 0} {$bit < 9} {incr bit} {
        set total [expr {$total + [dict get $found dac_w${bit}_t$code]}]
    }
    set step [dict get $found dac_w4_t$code]
    for {set bit 0} {$bit < 4} {incr bit} {
        set step [expr {$step - [dict get $found dac_w${bit}_t$code]}]
    }
    return [expr {$step / ($total / 511.0)}]
}

# ------------------------------------------------------------------------
# trim procedure on model codes, noise on
# ------------------------------------------------------------------------
set steps {}
for {set code 0} {$code < 8} {incr code} {
    lappend steps [boundary_step $found $code]
}

# A part that the procedure refuses leaves the tester untrimmed, so the
# trim bench counts it with the largest step error of any code. It can
# then never meet the row, and the sample still gives its figure.
set folder [file join $env(SIGNOFF_DIR) model]
if {[catch {model::trim $root $image $folder $params $seed} result options]} {
    if {$mode eq "trim" && [dict get $options -errorcode] eq {ELVS TRIM REFUSED}} {
        puts stderr "model: trim procedure refused the part: $result"
        set worst 0
        foreach step $steps code {0 1 2 3 4 5 6 7} {
            puts [format "step_code%d = %.4f" $code $step]
            set worst [expr {max($worst, abs($step - 1))}]
        }
        puts "trim_refused = 1"
        puts [format "boundary_step_err_lsb = %.4f" $worst]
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
# fine ramp at the picked code, noise off
# ------------------------------------------------------------------------
# Eight steps a code from 0.19 to 1.01 V. Static DNL is taken from the
# noise-free transition levels.
set step [expr {$lsb / 8}]
set inputs {}
for {set index 0} {0.19 + $index * $step <= 1.01} {incr index} {
    lappend inputs [expr {0.19 + $index * $step}]
}
if {[catch {
    set frames [model::run $image $folder ramp [model::static_stimulus $trim $inputs] $params 0 $seed]
} message]} {
    puts stderr "model: ramp: $message"
    exit 1
}
set converted [lsearch -all -inline -index 0 $frames convert]
if {[llength $converted] != [llength $inputs]} {
    puts stderr "model: ramp gave [llength $converted] codes for [llength $inputs] inputs"
    exit 1
}
lassign [model::linearity $converted $step] dnl missing table

set file [open [file join $env(SIGNOFF_DIR) transfer.csv] w]
puts $file "input_V,code"
foreach frame $converted {
    puts $file "[lindex $frame 2],[lindex $frame 3]"
}
close $file
set file [open [file join $env(SIGNOFF_DIR) linearity.csv] w]
puts $file "code,dnl_lsb,inl_lsb"
foreach row $table {
    puts $file [format "%d,%.4f,%.4f" {*}$row]
}
close $file

puts "ramp_noise = 0"
puts "ramp_frames = [llength $converted]"
puts [format "dnl_lsb = %.4f" $dnl]
puts "missing_codes = $missing"
