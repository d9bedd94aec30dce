# ------------------------------------------------------------------------
# model.test   known answers for the model and trim bench figures
# ------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set here [file dirname [info script]]
source [file join $here .. scripts pool.tcl]
source [file join $here .. scripts model.tcl]

set lsb [expr {0.8 / 2048}]

# ------------------------------------------------------------------------
# synthetic converters
# ------------------------------------------------------------------------
# Transition levels of codes with the given widths in LSB, every other code
# 1 LSB wide, the transition into code 1 at 0.2 V + 0.5 LSB.
proc levels {{widths {}} {shift 0.0}} {
    set level [expr {0.2 + (0.5 + $shift) * $::lsb}]
    set levels {}
    for {set code 1} {$code <= 2047} {incr code} {
        lappend levels $level
        set width [expr {[dict exists $widths $code] ? [dict get $widths $code] : 1.0}]
        set level [expr {$level + $width * $::lsb}]
    }
    return $levels
}

# The code is the number of transition levels at or below the input. dips
# is a list of {from to drop}: inputs from .. to read drop codes lower.
proc converter {levels {dips {}} round inputs} {
    set codes {}
    foreach input $inputs {
        set code [expr {[lsearch -sorted -real -bisect $levels $input] + 1}]
        foreach dip $dips {
            lassign $dip from to drop
            if {$input >= $from && $input < $to} {
                set code [expr {$code - $drop}]
            }
        }
        lappend codes $code
    }
    return [list 451 $codes]
}

proc linearity {levels {dips {}}} {
    model::linearity [list converter $levels $dips] 0.19 1.01 6
}

proc row {result code} {
    lindex [dict get $result table] [expr {$code - 1}]
}

# true when value lies from low to high
proc within {value low high} {
    expr {$value >= $low && $value <= $high}
}

# ------------------------------------------------------------------------
# DNL and missing codes
# ------------------------------------------------------------------------
# Six rounds leave brackets of 1/64 LSB, so the DNL bound reads high by
# 1/32 LSB at most and the bracket middles by 1/64.
test dnl-ideal {an ideal transfer reads one bracket of DNL and no missing code} -body {
    set result [linearity [levels]]
    set worst 0.0
    foreach row [dict get $result table] {
        lassign $row code dnl inl
        set worst [expr {max($worst, abs($dnl), abs($inl))}]
    }
    list [format %.4f [dict get $result dnl]] [dict get $result missing] \
        [expr {$worst <= 1.0 / 64}] [llength [dict get $result table]]
} -result {0.0156 0 1 2046}

test dnl-wide-code {a code 1.95 LSB wide reads 0.95, its narrow neighbour -0.95} -body {
    set result [linearity [levels {100 1.95 101 0.05}]]
    list [within [dict get $result dnl] 0.95 [expr {0.95 + 1.0 / 32}]] \
        [dict get $result dnl_code] [dict get $result missing] \
        [within [lindex [row $result 100] 1] [expr {0.95 - 1.0 / 64}] [expr {0.95 + 1.0 / 64}]] \
        [within [lindex [row $result 101] 1] [expr {-0.95 - 1.0 / 64}] [expr {-0.95 + 1.0 / 64}]] \
        [within [lindex [row $result 99] 1] [expr {-1.0 / 64}] [expr {1.0 / 64}]]
} -result {1 100 0 1 1 1}

test dnl-worst-narrow {a narrow code of -0.8 wins over a wide one of +0.6} -body {
    set result [linearity [levels {300 1.6 700 0.2}]]
    list [within [dict get $result dnl] 0.8 [expr {0.8 + 1.0 / 32}]] [dict get $result dnl_code]
} -result {1 700}

test dnl-worst-wide {a wide code of +0.8 wins over a narrow one of -0.6} -body {
    set result [linearity [levels {300 1.8 700 0.4}]]
    list [within [dict get $result dnl] 0.8 [expr {0.8 + 1.0 / 32}]] [dict get $result dnl_code]
} -result {1 300}

test dnl-worst-high-code {the larger error wins when it lies at the higher code} -body {
    set result [linearity [levels {300 1.5 700 1.7}]]
    list [within [dict get $result dnl] 0.7 [expr {0.7 + 1.0 / 32}]] [dict get $result dnl_code]
} -result {1 700}

test missing-one {a code of no width is missing and reads -1} -body {
    set result [linearity [levels {500 0.0}]]
    list [dict get $result missing] [format %.4f [dict get $result dnl]] \
        [dict get $result dnl_code] [format %.4f [lindex [row $result 500] 1]]
} -result {1 1.0000 500 -1.0000}

test missing-two {two missing codes side by side count twice} -body {
    set result [linearity [levels {500 0.0 501 0.0 1500 2.0}]]
    dict get $result missing
} -result 2

test missing-narrow {a code 0.05 LSB wide is read, not missing} -body {
    set result [linearity [levels {800 0.05}]]
    dict get $result missing
} -result 0

test inl-offset {a transfer 3 LSB high reads an INL of -3} -body {
    set result [linearity [levels {} -3.0]]
    list [within [lindex [row $result 1000] 2] [expr {-3 - 1.0 / 64}] [expr {-3 + 1.0 / 64}]] \
        [format %.4f [dict get $result dnl]]
} -result {1 0.0156}

test frames-count {a ramp of 1 LSB steps and one probe a bracket a round} -body {
    set result [linearity [levels]]
    list [dict get $result probes] [dict get $result offset] [llength [dict get $result transfer]]
} -result {14383 451 14383}

# ------------------------------------------------------------------------
# refused transfers and inputs
# ------------------------------------------------------------------------
test monotonic-wide-dip {a dip of 2 LSB fails the measurement} -body {
    linearity [levels] [list [list 0.6 [expr {0.6 + 2 * $lsb}] 3]]
} -returnCodes error -result {transfer not monotonic: code 1023 at 0.599765625 V, then 1021 at 0.600156250 V}

# The coarse ramp steps 0.1 LSB below each transition of these levels.
test monotonic-narrow-dip {a dip of 0.08 LSB below a transition is found by the bisection} -body {
    set levels [levels]
    set level [lindex $levels 999]
    linearity $levels [list [list [expr {$level - 0.08 * $lsb}] $level 1]]
} -returnCodes error -result {transfer not monotonic: code 999 at * V, then 998 at * V} -match glob

test monotonic-hidden-code {a dip over a coarse step that hides a code reads it as missing, its neighbour twice as wide} -body {
    set levels [levels]
    set level [lindex $levels 999]
    set result [linearity $levels [list [list [expr {$level - 0.25 * $lsb}] $level 1]]]
    list [dict get $result missing] [format %.4f [dict get $result dnl]] [dict get $result dnl_code]
} -result {1 1.0156 998}

test ramp-start {a transfer that starts above code 0 fails} -body {
    linearity [levels {} -30.0]
} -returnCodes error -result {code 4 at 0.190000000 V, so the transition into code 1 lies below the ramp}

test ramp-end {a transfer that never reaches code 2047 fails} -body {
    linearity [levels {} 40.0]
} -returnCodes error -result {code 2034 at 1.010000000 V, so the transition into code 2047 lies above the ramp}

proc garbled {kind round inputs} {
    lassign [converter [levels] {} $round $inputs] offset codes
    switch $kind {
        short  { set codes [lrange $codes 1 end] }
        code   { lset codes 10 x }
        high   { lset codes 10 2048 }
        offset { set offset [expr {$offset + $round}] }
        shape  { return $codes }
    }
    return [list $offset $codes]
}

test converter-short {a missing code fails} -body {
    model::linearity {garbled short} 0.19 1.01 6
} -returnCodes error -result {round 0: 2100 codes for 2101 inputs}

test converter-garbled {a code that is not a number fails} -body {
    model::linearity {garbled code} 0.19 1.01 6
} -returnCodes error -result {round 0: code 'x' at 0.193906250 V is not 0 to 2047}

test converter-range {a code past 2047 fails} -body {
    model::linearity {garbled high} 0.19 1.01 6
} -returnCodes error -result {round 0: code '2048' at 0.193906250 V is not 0 to 2047}

test converter-offset {rounds that read another offset frame code fail} -body {
    model::linearity {garbled offset} 0.19 1.01 6
} -returnCodes error -result {round 1: the offset frame read 452, where round 0 read 451}

test converter-shape {a converter that gives no offset code fails} -body {
    model::linearity {garbled shape} 0.19 1.01 6
} -returnCodes error -result {round 0: the converter gave '*', not an offset code and codes} -match glob

test ramp-range {a ramp that runs backwards fails} -body {
    model::linearity {converter {}} 1.01 0.19 6
} -returnCodes error -result {ramp from '1.01' to '0.19' V is not a range}

# ------------------------------------------------------------------------
# frames of a noise-free run
# ------------------------------------------------------------------------
set inputs {0.500000000 0.600000000}
set frames {{offset 451 0} {convert 3 0.500000000 768 1} {convert 3 0.600000000 1024 1}}

test frames-read {offset code and codes} -body {
    model::ramp_codes $frames 3 $inputs
} -result {451 {768 1024}}

test frames-valid-convert {a convert frame with valid low fails} -body {
    model::ramp_codes [lreplace $frames 2 2 {convert 3 0.600000000 1024 0}] 3 $inputs
} -returnCodes error -result {valid is '0' at 0.600000000 V}

test frames-valid-offset {an offset frame with valid high fails} -body {
    model::ramp_codes [lreplace $frames 0 0 {offset 451 1}] 3 $inputs
} -returnCodes error -result {valid is '1' in the offset frame}

test frames-missing {a frame too few fails} -body {
    model::ramp_codes [lrange $frames 0 1] 3 $inputs
} -returnCodes error -result {2 frames for the offset frame and 2 inputs}

test frames-order {codes out of input order fail} -body {
    model::ramp_codes [list [lindex $frames 0] [lindex $frames 2] [lindex $frames 1]] 3 $inputs
} -returnCodes error -result {frame of 0.600000000 V stands where 0.500000000 V was converted}

test frames-trim {a frame at another trim code fails} -body {
    model::ramp_codes [lreplace $frames 1 1 {convert 4 0.500000000 768 1}] 3 $inputs
} -returnCodes error -result {trim code 4 at 0.500000000 V, where 3 was set}

test frames-code {a garbled code fails} -body {
    model::ramp_codes [lreplace $frames 1 1 {convert 3 0.500000000 7x8 1}] 3 $inputs
} -returnCodes error -result {code '7x8' at 0.500000000 V is not 0 to 2047}

test frames-no-offset {a run that starts with a convert frame fails} -body {
    model::ramp_codes [list [lindex $frames 1] [lindex $frames 2] [lindex $frames 2]] 3 $inputs
} -returnCodes error -result {the run starts with a convert frame, not the offset frame}

# ------------------------------------------------------------------------
# boundary step
# ------------------------------------------------------------------------
# Binary weights at trim code 3, scaled as on x; others in changes.
proc weights {{changes {}}} {
    set found [dict create]
    for {set code 0} {$code < 8} {incr code} {
        for {set bit 0} {$bit < 9} {incr bit} {
            dict set found dac_w${bit}_t$code [expr {1e-3 * (1 << $bit)}]
        }
    }
    return [dict merge $found $changes]
}

test step-ideal {binary weights step 1 LSB} -body {
    format %.4f [model::boundary_step [weights] 3]
} -result 1.0000

test step-high {bit 4 half an LSB heavy steps 1.5 over the mean step} -body {
    format %.4f [model::boundary_step [weights {dac_w4_t3 16.5e-3}] 3]
} -result 1.4985

test step-low {bit 3 half an LSB heavy steps 0.5 over the mean step} -body {
    format %.4f [model::boundary_step [weights {dac_w3_t3 8.5e-3}] 3]
} -result 0.4995

test step-scale {a common scale of the weights changes nothing} -body {
    set found [dict map {name weight} [weights {dac_w4_t3 16.5e-3}] {expr {2.5 * $weight}}]
    format %.4f [model::boundary_step $found 3]
} -result 1.4985

test step-code {each trim code reads its own weights} -body {
    set found [weights {dac_w4_t2 17e-3 dac_w4_t5 15e-3}]
    lmap code {2 3 5} {format %.4f [model::boundary_step $found $code]}
} -result {1.9961 1.0000 0.0000}

test step-missing {a missing weight fails} -body {
    model::boundary_step [dict remove [weights] dac_w7_t3] 3
} -returnCodes error -result {weight dac_w7_t3 is missing}

test step-garbled {a garbled weight fails} -body {
    model::boundary_step [weights {dac_w0_t3 1e-3x}] 3
} -returnCodes error -result {weight dac_w0_t3 is not a number: 1e-3x}

test step-zero {weights that add up to nothing fail} -body {
    model::boundary_step [dict map {name weight} [weights] {expr {0.0}}] 3
} -returnCodes error -result {weights at trim code 3 add up to 0.0}

test step-worst-low-first {the larger error wins, low step first} -body {
    list [format %.4f [model::worst_step_error {0.70 1.20 1.05}]] \
         [format %.4f [model::worst_step_error {1.05 1.20 0.70}]]
} -result {0.3000 0.3000}

test step-worst-high-first {the larger error wins, high step first} -body {
    list [format %.4f [model::worst_step_error {1.30 0.80 0.95}]] \
         [format %.4f [model::worst_step_error {0.95 0.80 1.30}]]
} -result {0.3000 0.3000}

test step-worst-empty {no steps fail} -body {
    model::worst_step_error {}
} -returnCodes error -result {no boundary steps}

test step-worst-garbled {a garbled step fails} -body {
    model::worst_step_error {1.0 x}
} -returnCodes error -result {boundary step is not a number: x}

# ------------------------------------------------------------------------
# seeds
# ------------------------------------------------------------------------
test seeds-own {no two runs of samples 0 to 30 share a seed} -body {
    set seeds {}
    for {set sample 0} {$sample <= 30} {incr sample} {
        for {set run 0} {$run < 16} {incr run} {
            lappend seeds [model::seed $sample $run]
        }
    }
    list [llength $seeds] [llength [lsort -unique -integer $seeds]] [model::seed 1 0] [model::seed 2 0]
} -result {496 496 17 33}

test seeds-run {a run number past the sample's seeds fails} -body {
    model::seed 1 16
} -returnCodes error -result {run '16' is not 0 to 15}

test seeds-sample {a sample that is not a whole number fails} -body {
    model::seed x 0
} -returnCodes error -result {sample 'x' is not a whole number}

cleanupTests
