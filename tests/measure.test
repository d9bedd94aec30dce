# ------------------------------------------------------------------------
# measure.test   known answers for the column figures
# ------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]

# ------------------------------------------------------------------------
# log parsing
# ------------------------------------------------------------------------
test measures-found {names and values are read} -body {
    measure::measures "x = 1.5\n  code0 = 1.2e+00 at= 3e-06\nother = 4" {x code0}
} -result {x 1.5 code0 1.2e+00}

test measures-missing {a missing measure fails} -body {
    measure::measures "x = 1.5" {x y}
} -returnCodes error -result {measure y missing}

test measures-failed {a failed measure fails} -body {
    measure::measures "x = failed" {x}
} -returnCodes error -result {measure x is not a number: failed}

test measures-twice {a name printed twice fails} -body {
    measure::measures "x = 1\nx = 2" {x}
} -returnCodes error -result {measure x printed twice}

# ------------------------------------------------------------------------
# output word
# ------------------------------------------------------------------------
test code-lsb-first {bit order is LSB first} -body {
    measure::code_from_bits {1.2 0 0 1.2} 1.2
} -result 9

test code-undecided {a mid-rail bit fails} -body {
    measure::code_from_bits {1.2 0.6 0} 1.2
} -returnCodes error -result {output bit undecided at 0.6 V}

test code-garbled {a garbled bit fails} -body {
    measure::code_from_bits {1.2 x} 1.2
} -returnCodes error -result {output bit is not a number: x}

test code-empty {no bits fail} -body {
    measure::code_from_bits {} 1.2
} -returnCodes error -result {no output bits}

# ------------------------------------------------------------------------
# endpoint fit
# ------------------------------------------------------------------------
# codes on the line 2048 * (v - 0.2) / 0.8 with one code 3 high at 0.6 V
test endpoint-bow {one code off the line by 3} -body {
    format %.3f [measure::endpoint_error {{0.2 0} {0.4 512} {0.6 1027} {1.0 2048}}]
} -result 3.000

test endpoint-sign {a low code counts as much as a high one} -body {
    format %.3f [measure::endpoint_error {{0.2 0} {0.4 508} {0.6 1024} {1.0 2048}}]
} -result 4.000

test endpoint-order {input order does not matter} -body {
    format %.3f [measure::endpoint_error {{1.0 2048} {0.6 1027} {0.2 0} {0.4 512}}]
} -result 3.000

# a gain error alone is removed by the fit
test endpoint-gain {a pure gain error gives zero} -body {
    format %.3f [measure::endpoint_error {{0.2 100} {0.6 1100} {1.0 2100}}]
} -result 0.000

test endpoint-worst-first {the larger of two errors wins, either order} -body {
    list [format %.3f [measure::endpoint_error {{0.2 0} {0.4 514} {0.6 1025} {1.0 2048}}]] \
         [format %.3f [measure::endpoint_error {{0.2 0} {0.4 513} {0.6 1026} {1.0 2048}}]]
} -result {2.000 2.000}

test endpoint-short {two inputs are too few} -body {
    measure::endpoint_error {{0.2 0} {1.0 2048}}
} -returnCodes error -result {endpoint fit needs three inputs or more}

# ------------------------------------------------------------------------
# shifted ramp
# ------------------------------------------------------------------------
test shift-worst {largest change over both shifts, either order} -body {
    set base {0.298 251 0.553 903}
    list [measure::shift_change $base {{0.298 252} {0.553 900} {0.298 251}}] \
         [measure::shift_change $base {{0.553 900} {0.298 252}}]
} -result {3 3}

test shift-missing {a shifted input without a base code fails} -body {
    measure::shift_change {0.298 251} {{0.553 900}}
} -returnCodes error -result {no unshifted code for input 0.553}

test shift-empty {no shifted codes fail} -body {
    measure::shift_change {0.298 251} {}
} -returnCodes error -result {no shifted codes}

# ------------------------------------------------------------------------
# frame power
# ------------------------------------------------------------------------
# 5 uA for 10 us from 1.2 V is 50 pC and 6 uW
test power-known {charge, supply and window give power} -body {
    format %.3f [expr {[measure::frame_power -50e-12 1.2 10e-6] * 1e6}]
} -result 6.000

test power-sign {a sinking source gives negative power} -body {
    expr {[measure::frame_power 50e-12 1.2 10e-6] < 0}
} -result 1

test power-window {an empty window fails} -body {
    measure::frame_power -50e-12 1.2 0
} -returnCodes error -result {power window must be positive}

# ------------------------------------------------------------------------
# code after a mid-frame reset
# ------------------------------------------------------------------------
test reset-change {distance from the static code, either sign} -body {
    set base {0.627 1093 0.298 251}
    list [measure::shift_change $base {{0.627 1095}}] [measure::shift_change $base {{0.627 1090}}]
} -result {2 3}

test reset-missing {an input without a static code fails} -body {
    measure::shift_change {0.298 251} {{0.627 1093}}
} -returnCodes error -result {no unshifted code for input 0.627}

# ------------------------------------------------------------------------
# simulation time
# ------------------------------------------------------------------------
# children took 1 min 58.5 s user and 1.5 s system: 120 s over 4 frames
test seconds-known {child user and system time over the frames} -body {
    set text "0m0.010000s 0m0.020000s\n1m58.500000s 0m1.500000s\n"
    format %.2f [measure::frame_seconds $text 4]
} -result 30.00

test seconds-lines {the shell's own line is not taken} -body {
    list [format %.2f [measure::frame_seconds "0m9.000s 0m1.000s\n0m2.000s 0m0.000s" 1]] \
         [format %.2f [measure::frame_seconds "0m2.000s 0m0.000s\n0m9.000s 0m1.000s" 1]]
} -result {2.00 10.00}

test seconds-fraction {a partial frame counts by its length} -body {
    format %.1f [measure::frame_seconds "0m0s 0m0s\n1m30.3s 0m0s" 2.58]
} -result 35.0

test seconds-missing {an empty file fails} -body {
    measure::frame_seconds "" 4
} -returnCodes error -result {times output has 0 lines, not 2}

test seconds-garbled {a garbled time fails} -body {
    measure::frame_seconds "0m0s 0m0s\n1m30.3 0m0s" 4
} -returnCodes error -result {child times unreadable: 1m30.3 0m0s}

test seconds-short {a line with one time fails} -body {
    measure::frame_seconds "0m0s 0m0s\n1m30s" 4
} -returnCodes error -result {child times unreadable: 1m30s}

test seconds-frames {a zero frame count fails} -body {
    measure::frame_seconds "0m0s 0m0s\n1m30s 0m0s" 0
} -returnCodes error -result {frame count must be positive}

# ------------------------------------------------------------------------
# noise
# ------------------------------------------------------------------------
# 2 k T A / Cs at 300 K, A = 2, Cs = 2 pF: sqrt(8.28e-9) V = 91.0 uV
test sampled-known {reset noise of x and xr through A} -body {
    format %.1f [measure::sampled_noise 2e-12 2.0 300]
} -result 91.0

test sampled-gain {doubling A raises the noise by sqrt 2} -body {
    format %.3f [expr {[measure::sampled_noise 2e-12 4.0 300] / [measure::sampled_noise 2e-12 2.0 300]}]
} -result 1.414

test sampled-bad {a zero capacitance fails} -body {
    measure::sampled_noise 0 2.0 300
} -returnCodes error -result {sampled noise needs positive Cs, gain and temperature}

# 300 uV sampled and 200 uV at the comparator through A = 2 give 500 uV
test total-known {parts add in power, comparator through A} -body {
    format %.3f [measure::noise_total 300 200 2 100]
} -result 5.000

test total-order {the gain scales the comparator, not the sampled part} -body {
    list [format %.3f [measure::noise_total 400 150 2 100]] [format %.3f [measure::noise_total 150 400 2 100]]
} -result {5.000 8.139}

test total-garbled {a missing part fails} -body {
    measure::noise_total 300 {} 2 100
} -returnCodes error -result {noise parts must be non-negative numbers}

# ------------------------------------------------------------------------
# trim search
# ------------------------------------------------------------------------
test best-trim-known {the step nearest 1 LSB wins} -body {
    lassign [measure::best_trim {1.9 1.45 1.02 0.61 0.2}] code error
    list $code [format %.3f $error]
} -result {2 0.020}

test best-trim-sign {a step of -1 LSB is no match for +1} -body {
    lassign [measure::best_trim {-1.0 0.7 2.0}] code error
    list $code [format %.3f $error]
} -result {1 0.300}

test best-trim-order {unequal candidates in both orders} -body {
    list [lindex [measure::best_trim {1.3 0.8 1.25}] 0] [lindex [measure::best_trim {1.25 0.8 1.3}] 0]
} -result {1 1}

test best-trim-empty {no steps fails} -body {
    measure::best_trim {}
} -returnCodes error -result {no boundary steps}

test best-trim-garbled {a garbled step fails} -body {
    measure::best_trim {1.0 nan?}
} -returnCodes error -result {boundary step is not a number: nan?}

cleanupTests
