# ------------------------------------------------------------------------
# params.test   known answers for the model's block parameters
# ------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
source [file join $root scripts pool.tcl]
source [file join $root scripts params.tcl]

# ------------------------------------------------------------------------
# a small run folder
# ------------------------------------------------------------------------
# Every figure the deck prints, with unequal values where collect picks
# or averages. sample_ws_t<code> falls with the code, or rises when
# reversed.
proc figures {{reversed 0}} {
    set values [dict create sa_noise_v 140e-6 sa_t_int_s 40e-9 sa_beyond 0 sa_cycles 8 \
        sample_inj_v 8e-6 sample_cs_f 2e-12 ss_slope_v_per_s 0.16e6 ss_fast_slope_v_per_s 0.32e6 \
        sa_up_low_v 0 sa_up_high_v 0.25e-3 sa_up_low_s -0.01 sa_up_high_s 0.03 \
        sa_down_high_v 0.25e-3 sa_down_low_v 0 sa_down_high_s 0.02 sa_down_low_s -0.02]
    for {set code 0} {$code < 8} {incr code} {
        for {set bit 0} {$bit < 9} {incr bit} {
            dict set values dac_w${bit}_t$code [expr {(1 << $bit) / 1024.0}]
        }
        dict set values dac_wtot_t$code 0.5
        set step [expr {$reversed ? 7 - $code : $code}]
        dict set values sample_ws_t$code [expr {0.5 - 0.001 * $step}]
    }
    for {set k 0} {$k < 16} {incr k} {
        dict set values mux_vrl_err_w$k [expr {1e-6 * $k}]
        dict set values mux_vrh_err_w$k [expr {-1e-6 * $k}]
    }
    foreach index {0 1 2} input {0.3 0.6 0.9} {
        dict set values ss_trip_vin$index $input
        dict set values ss_trip_err$index [expr {3e-3 + 1e-4 * $index}]
        dict set values ss_trip_fast_err$index [expr {5e-3 + 3e-4 * $index}]
    }
    return $values
}

# Writes a run folder from a dict of figures, with a clean log unless one
# is given.
proc folder {values {log "Circuit: elvs column\n"}} {
    set path [makeDirectory params_run]
    set text ""
    dict for {name value} $values {
        append text "$name = $value\n"
    }
    pool::spill [file join $path params.out] $text
    pool::spill [file join $path run.log] $log
    return $path
}

proc near {value expected {relative 1e-9}} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

# ------------------------------------------------------------------------
# sampling
# ------------------------------------------------------------------------
test ws-per-code {each trim code keeps its own weight} -body {
    set found [params::collect [folder [figures]] ok 300.0]
    list [dict get $found sample_ws_t0] [dict get $found sample_ws_t7]
} -result {0.5 0.493}

test ws-mean {the mean weight is the same in either order} -body {
    set forward [dict get [params::collect [folder [figures]] ok 300.0] sample_ws]
    set backward [dict get [params::collect [folder [figures 1]] ok 300.0] sample_ws]
    list [near $forward 0.4965] [near $backward 0.4965]
} -result {1 1}

# sqrt(2 k T ws / Cs) at 300 K, Cs 2 pF, ws 0.5 and 0.493
test ktc-known {kT/C of codes 0 and 7} -body {
    set found [params::collect [folder [figures]] ok 300.0]
    list [near [dict get $found sample_ktc_t0] 4.55079e-5 1e-5] \
        [near [dict get $found sample_ktc_t7] [expr {4.55079e-5 * sqrt(0.493 / 0.5)}] 1e-5]
} -result {1 1}

test ktc-cs {a Cs twice as large gives sqrt(2) less noise} -body {
    set values [figures]
    dict set values sample_cs_f 4e-12
    set found [params::collect [folder $values] ok 300.0]
    near [dict get $found sample_ktc_t0] [expr {4.55079e-5 / sqrt(2)}] 1e-5
} -result 1

test cs-passed {Cs is taken as printed} -body {
    dict get [params::collect [folder [figures]] ok 300.0] sample_cs_f
} -result 2e-12

test cs-negative {a Cs of the wrong sign fails} -body {
    set values [figures]
    dict set values sample_cs_f -2e-12
    params::collect [folder $values] ok 300.0
} -returnCodes error -match glob -result {*positive Cs*}

test ws-zero {a zero weight fails} -body {
    set values [figures]
    dict set values sample_ws_t4 0
    params::collect [folder $values] ok 300.0
} -returnCodes error -result {block parameters: sample_ws_t4 is 0}

# ------------------------------------------------------------------------
# StrongARM crossings
# ------------------------------------------------------------------------
# up: 0 + 0.25 mV * 0.01 / 0.04 = 0.0625 mV, down: 0.25 mV - 0.25 mV * 0.5
test sa-crossings {offset and hysteresis from the interpolated crossings} -body {
    set found [params::collect [folder [figures]] ok 300.0]
    list [near [dict get $found sa_flip_up_v] 0.0625e-3] [near [dict get $found sa_flip_down_v] 0.125e-3] \
        [near [dict get $found sa_offset_v] 0.09375e-3] [near [dict get $found sa_hysteresis_v] -0.0625e-3]
} -result {1 1 1 1}

test sa-crossing-order {the crossing does not depend on the order of its pair} -body {
    list [near [params::crossing 0 -0.01 0.25e-3 0.03] 0.0625e-3] \
        [near [params::crossing 0.25e-3 0.03 0 -0.01] 0.0625e-3]
} -result {1 1}

test sa-crossing-negative {a crossing below zero keeps its sign} -body {
    near [params::crossing -1.25e-3 -0.03 -1e-3 0.01] -1.0625e-3
} -result 1

test sa-crossing-sign {with reads of one sign the level nearer balance is the crossing} -body {
    list [params::crossing 0 0.01 0.25e-3 0.03] [params::crossing 0 0.0500109 0.25e-3 0.00431078]
} -result {0 0.00025}

test sa-crossing-zero {reads of zero on both sides fail} -body {
    params::crossing 0 0 0.25e-3 0
} -returnCodes error -match glob -result {*zero on both sides*}

test sa-beyond-high {an offset above the span reads the span's end, flagged} -body {
    set values [figures]
    dict set values sa_beyond 1
    set found [params::collect [folder $values] ok 300.0]
    list [dict get $found sa_beyond] [dict get $found sa_offset_v] [dict get $found sa_hysteresis_v]
} -result {1 0.004 0.0}

test sa-beyond-low {an offset below the span reads its other end} -body {
    set values [dict remove [figures] sa_up_low_v sa_up_high_v sa_up_low_s sa_up_high_s \
        sa_down_high_v sa_down_low_v sa_down_high_s sa_down_low_s]
    dict set values sa_beyond -1
    dict get [params::collect [folder $values] ok 300.0] sa_offset_v
} -result -0.004

test sa-beyond-garbled {a flag other than -1, 0 or 1 fails} -body {
    set values [figures]
    dict set values sa_beyond 2
    params::collect [folder $values] ok 300.0
} -returnCodes error -match glob -result {*sa_beyond is 2*}

test sa-crossing-missing {a missing crossing read fails} -body {
    params::collect [folder [dict remove [figures] sa_down_low_s]] ok 300.0
} -returnCodes error -result {measure sa_down_low_s missing}

# ------------------------------------------------------------------------
# coarse trip
# ------------------------------------------------------------------------
# 3 mV at 0.16 V/us and 5 mV at 0.32 V/us: 12.5 ns and 1 mV
test trip-split {offset and delay from two slopes} -body {
    set found [params::collect [folder [figures]] ok 300.0]
    list [near [dict get $found ss_offset_v0] 1e-3] [near [dict get $found ss_delay_s0] 12.5e-9]
} -result {1 1}

test trip-input {each input keeps its own offset and delay} -body {
    set found [params::collect [folder [figures]] ok 300.0]
    list [near [dict get $found ss_delay_s2] 15e-9] [near [dict get $found ss_offset_v2] 0.8e-3]
} -result {1 1}

test trip-order {the slopes may come in either order} -body {
    lassign [params::trip_split 5e-3 0.32e6 3e-3 0.16e6] offset delay
    list [near $offset 1e-3] [near $delay 12.5e-9]
} -result {1 1}

test trip-equal {equal slopes fail} -body {
    params::trip_split 3e-3 0.16e6 5e-3 0.16e6
} -returnCodes error -result {coarse trip: the two ramp slopes are equal}

# ------------------------------------------------------------------------
# inputs that must fail
# ------------------------------------------------------------------------
test missing-weight {a missing weight fails} -body {
    params::collect [folder [dict remove [figures] dac_w3_t5]] ok 300.0
} -returnCodes error -result {measure dac_w3_t5 missing}

test garbled-figure {a figure that is not a number fails} -body {
    set values [figures]
    dict set values sample_ws_t2 failed
    params::collect [folder $values] ok 300.0
} -returnCodes error -result {measure sample_ws_t2 is not a number: failed}

test failed-run {a failed ngspice run fails} -body {
    params::collect [folder [figures]] "ngspice failed: child process exited abnormally" 300.0
} -returnCodes error -result {block parameters: ngspice failed: child process exited abnormally}

test log-error {an error in the log fails a run that exited 0} -body {
    params::collect [folder [figures] "doAnalyses: TRAN:  Timestep too small; time = 1e-06\n"] ok 300.0
} -returnCodes error -match glob -result {block parameters: *Timestep too small*}

test no-figures {a run that printed no figures fails} -body {
    set path [folder [figures]]
    file delete [file join $path params.out]
    params::collect $path ok 300.0
} -returnCodes error -match glob -result {*params.out*}

# ------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------
test deck-prints-all {the deck prints every figure that collect reads} -body {
    set files [params::deck [file join $root bench params.sp] header.spice cells.spice stdcells.spice]
    set text [join [dict values $files] \n]
    set missing {}
    foreach name [concat [params::names] [params::names crossings]] {
        if {![string match "*echo \"$name = *" $text]} {
            lappend missing $name
        }
    }
    set missing
} -result {}

test deck-filled {no template field is left unfilled} -body {
    set files [params::deck [file join $root bench params.sp] header.spice cells.spice stdcells.spice]
    set left {}
    dict for {name text} $files {
        # @vdda[dc] is an ngspice device parameter, not a field
        if {[regexp {@[A-Z_]+@} $text field]} {
            lappend left $name $field
        }
    }
    set left
} -result {}

removeDirectory params_run
cleanupTests
