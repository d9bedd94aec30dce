# ------------------------------------------------------------------------
# measure.tcl   column figures from codes and supply charge
# ------------------------------------------------------------------------
package require Tcl 8.6

namespace eval measure {
    namespace export measures code_from_bits endpoint_error shift_change frame_power \
        frame_seconds sampled_noise noise_total
}

# ------------------------------------------------------------------------
# ngspice log
# ------------------------------------------------------------------------
# Every wanted name must appear once as "name = number"; a failed or
# missing measure is an error, never a zero.
proc measure::measures {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]} {
            set name [string tolower $name]
            if {$name in $names} {
                if {[dict exists $found $name]} {
                    error "measure $name printed twice"
                }
                if {![string is double -strict $value]} {
                    error "measure $name is not a number: $value"
                }
                dict set found $name $value
            }
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "measure $name missing"
        }
    }
    return $found
}

# ------------------------------------------------------------------------
# output word
# ------------------------------------------------------------------------
# bits are pin voltages, LSB first. A pin between 10 % and 90 % of the
# supply is undecided, so the code is refused.
proc measure::code_from_bits {volts supply} {
    if {[llength $volts] == 0} {
        error "no output bits"
    }
    set code 0
    set weight 1
    foreach volt $volts {
        if {![string is double -strict $volt]} {
            error "output bit is not a number: $volt"
        }
        if {$volt > 0.9 * $supply} {
            incr code $weight
        } elseif {$volt >= 0.1 * $supply} {
            error "output bit undecided at $volt V"
        }
        set weight [expr {$weight * 2}]
    }
    return $code
}

# ------------------------------------------------------------------------
# static error after endpoint fit
# ------------------------------------------------------------------------
# pairs is a list of {input code}. The line runs through the codes of the
# lowest and the highest input, and the result is the largest distance of
# any code from it, in codes.
proc measure::endpoint_error {pairs} {
    if {[llength $pairs] < 3} {
        error "endpoint fit needs three inputs or more"
    }
    set sorted [lsort -real -index 0 $pairs]
    lassign [lindex $sorted 0] input_low code_low
    lassign [lindex $sorted end] input_high code_high
    if {$input_high == $input_low} {
        error "endpoint inputs are equal"
    }
    set slope [expr {double($code_high - $code_low) / ($input_high - $input_low)}]
    set worst 0.0
    foreach pair $sorted {
        lassign $pair input code
        set error [expr {abs($code - ($code_low + $slope * ($input - $input_low)))}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# ------------------------------------------------------------------------
# code change under a shifted ramp
# ------------------------------------------------------------------------
# base maps an input to its code; shifted is a list of {input code}.
proc measure::shift_change {base shifted} {
    if {[llength $shifted] == 0} {
        error "no shifted codes"
    }
    set worst 0
    foreach pair $shifted {
        lassign $pair input code
        if {![dict exists $base $input]} {
            error "no unshifted code for input $input"
        }
        set change [expr {abs($code - [dict get $base $input])}]
        if {$change > $worst} {
            set worst $change
        }
    }
    return $worst
}

# ------------------------------------------------------------------------
# supply power over whole frames
# ------------------------------------------------------------------------
# charge is the integral of the supply source current over the window,
# negative while the source delivers power, as ngspice gives it.
proc measure::frame_power {charge supply seconds} {
    if {$seconds <= 0} {
        error "power window must be positive"
    }
    if {$supply <= 0} {
        error "supply must be positive"
    }
    return [expr {-$charge * $supply / $seconds}]
}

# ------------------------------------------------------------------------
# simulation time
# ------------------------------------------------------------------------
# text is the output of the shell's times after one ngspice run. Its second
# line holds the user and system time of the children, which is shared
# over the frames simulated. ngspice's own "Total analysis time" is wall
# time, so it is not used.
proc measure::frame_seconds {text frames} {
    if {![string is double -strict $frames] || $frames <= 0} {
        error "frame count must be positive"
    }
    set lines [lsearch -all -inline -not [split [string trim $text] \n] ""]
    if {[llength $lines] != 2} {
        error "times output has [llength $lines] lines, not 2"
    }
    set seconds 0.0
    set parts [lindex $lines 1]
    if {[llength $parts] != 2} {
        error "child times unreadable: $parts"
    }
    foreach part $parts {
        if {![regexp {^(\d+)m(\d+(?:\.\d*)?)s$} $part -> minutes rest]} {
            error "child times unreadable: $parts"
        }
        set seconds [expr {$seconds + 60 * $minutes + $rest}]
    }
    return [expr {$seconds / $frames}]
}

# ------------------------------------------------------------------------
# input-referred noise
# ------------------------------------------------------------------------
# Reset noise of x and of its replica xr, both frozen on Ctot = A Cs and
# seen at the input through A: sqrt(2 k T A / Cs). Result in uV.
proc measure::sampled_noise {cs_farad gain kelvin} {
    if {$cs_farad <= 0 || $gain <= 0 || $kelvin <= 0} {
        error "sampled noise needs positive Cs, gain and temperature"
    }
    set boltzmann 1.380649e-23
    return [expr {sqrt(2.0 * $boltzmann * $kelvin * $gain / $cs_farad) * 1e6}]
}

# Sampled noise and comparator noise (at its own input, through A) add in
# power. Result in LSB for an LSB in uV.
proc measure::noise_total {sampled_uv comparator_uv gain lsb_uv} {
    foreach value [list $sampled_uv $comparator_uv $gain $lsb_uv] {
        if {![string is double -strict $value] || $value < 0} {
            error "noise parts must be non-negative numbers"
        }
    }
    if {$lsb_uv == 0} {
        error "LSB must be positive"
    }
    set comparator [expr {$gain * $comparator_uv}]
    return [expr {sqrt($sampled_uv ** 2 + $comparator ** 2) / $lsb_uv}]
}

# {code error} of the code whose step lies nearest 1 LSB, the lower code
# of two equally near ones
proc measure::best_trim {steps} {
    if {[llength $steps] == 0} {
        error "no boundary steps"
    }
    set best {}
    set code 0
    foreach step $steps {
        if {![string is double -strict $step]} {
            error "boundary step is not a number: $step"
        }
        set error [expr {abs($step - 1.0)}]
        if {$best eq "" || $error < [lindex $best 1]} {
            set best [list $code $error]
        }
        incr code
    }
    return $best
}

package provide measure 1.0
