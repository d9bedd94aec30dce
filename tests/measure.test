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

cleanupTests
