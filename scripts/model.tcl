# ------------------------------------------------------------------------
# model.tcl   runs the real-number column model in Icarus
# ------------------------------------------------------------------------
package require Tcl 8.6

namespace eval model {
    variable lsb       [expr {0.8 / 2048}]
    variable code_max  2047
    variable seed_runs 16
}

# Seed of one model run of a mismatch sample. Every run of every sample
# gets its own, so no two samples share a noise draw.
proc model::seed {sample run} {
    variable seed_runs
    if {![string is integer -strict $sample] || $sample < 0} {
        error "sample '$sample' is not a whole number"
    }
    if {![string is integer -strict $run] || $run < 0 || $run >= $seed_runs} {
        error "run '$run' is not 0 to [expr {$seed_runs - 1}]"
    }
    return [expr {$sample * $seed_runs + $run + 1}]
}

# Compiles the driver around the model and the logic into folder.
proc model::build {root folder {top elvs_column_drive}} {
    file mkdir $folder
    set image [file join $folder $top.vvp]
    set sources [lsort [glob [file join $root model *.sv]]]
    if {$top ne "elvs_column_drive"} {
        lappend sources [file join $root tests rtl $top.sv]
    }
    lappend sources [file join $root rtl elvs_ctrl.sv]
    exec iverilog -g2012 -o $image -s $top {*}$sources 2>@1
    return $image
}

# Runs one stimulus and returns the frames, each {offset CODE VALID} or
# {convert TRIM VOLTS CODE VALID}. noise is 0 or 1.
proc model::run {image folder name stimulus params noise seed} {
    set input  [file join $folder $name.stim]
    set output [file join $folder $name.out]
    pool::spill $input $stimulus
    file delete $output
    exec vvp -n $image +params=$params +stimulus=$input +out=$output +noise=$noise +seed=$seed \
        > [file join $folder $name.log] 2>@1
    set frames {}
    foreach line [split [pool::slurp $output] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        switch [lindex $line 0] {
            offset {
                if {[llength $line] != 3} { error "$output: unreadable line: $line" }
            }
            convert {
                if {[llength $line] != 5} { error "$output: unreadable line: $line" }
            }
            default { error "$output: unreadable line: $line" }
        }
        lappend frames $line
    }
    return $frames
}

# Stimulus that resets with the trim code and converts each input once.
proc model::static_stimulus {trim inputs} {
    set text "trim $trim\n"
    foreach input $inputs {
        append text [format "convert %.9f\n" $input]
    }
    return $text
}

# ------------------------------------------------------------------------
# trim procedure on model codes
# ------------------------------------------------------------------------
# The procedure exits with status 3 when it refuses a part whose transfer
# is too far off to trim, which the tester would reject. That is raised
# with the error code {ELVS TRIM REFUSED}; any other failure means the
# readings were fed wrongly.
proc model::procedure {python procedure arguments} {
    if {[catch {exec $python $procedure {*}$arguments} result options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 3} {
            return -code error -errorcode {ELVS TRIM REFUSED} $result
        }
        return -options $options $result
    }
    return $result
}

# The tester's readings come from the model with noise on: offset frames
# after reset at the start code, codes at the planned inputs, then every
# trim code at the placed inputs. The three runs take seeds 0 to 2 of the
# sample. A trim step moves the boundary step by
# 0.5 LSB but the code difference by only about 0.27, because it also
# scales the LSB codes on both sides of the boundary. With 0.76 LSB rms a
# reading, 1024 frames an input leave 0.05 LSB rms on a difference; at 128
# frames a neighbour was picked in 2 of 10 samples at tt.
proc model::trim {root image folder params sample {resets 16} {frames 1024} {start 3}} {
    set python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
    set procedure [file join $root trim elvs_trim.py]

    set stimulus "trim $start\n[string repeat "reset\n" [expr {$resets - 1}]]"
    set offsets [run $image $folder offsets $stimulus $params 1 [seed $sample 0]]
    set readings [join $offsets \n]
    pool::spill [file join $folder offsets.txt] "$readings\n"
    set planned [procedure $python $procedure [list inputs --resets $resets [file join $folder offsets.txt]]]
    if {![regexp -line {^input_low_v = (\S+)$} $planned -> low] ||
        ![regexp -line {^input_high_v = (\S+)$} $planned -> high]} {
        error "trim procedure printed no inputs: $planned"
    }

    # the codes at the planned inputs place them on the real boundary
    set stimulus "trim $start\n"
    append stimulus [string repeat [format "convert %.7f\n" $low] $frames]
    append stimulus [string repeat [format "convert %.7f\n" $high] $frames]
    set placing [run $image $folder placing $stimulus $params 1 [seed $sample 1]]
    set placing [lsearch -all -inline -not -index 0 $placing offset]
    set readings "$readings\n[join $placing \n]"
    pool::spill [file join $folder placing.txt] "$readings\n"
    set placed [procedure $python $procedure [list place --resets $resets --frames $frames \
        --start $start [file join $folder placing.txt]]]
    if {![regexp -line {^input_low_v = (\S+)$} $placed -> low] ||
        ![regexp -line {^input_high_v = (\S+)$} $placed -> high]} {
        error "trim procedure placed no inputs: $placed"
    }

    set stimulus ""
    for {set code 0} {$code < 8} {incr code} {
        append stimulus "trim $code\n"
        append stimulus [string repeat [format "convert %.7f\n" $low] $frames]
        append stimulus [string repeat [format "convert %.7f\n" $high] $frames]
    }
    set converts [run $image $folder readings $stimulus $params 1 [seed $sample 2]]
    set converts [lsearch -all -inline -not -index 0 $converts offset]
    pool::spill [file join $folder readings.txt] "$readings\n[join $converts \n]\n"
    set picked [procedure $python $procedure [list pick --resets $resets --frames $frames \
        --start $start [file join $folder readings.txt]]]
    if {![regexp -line {^trim_code = (\d+)$} $picked -> code]} {
        error "trim procedure picked no code: $picked"
    }
    return [list $code $low $high $picked]
}

# ------------------------------------------------------------------------
# boundary step
# ------------------------------------------------------------------------
# Step of the array at the sub-DAC boundary at a trim code, in LSB, from
# the weights on x: bit 4 against bits 0 to 3, over the mean step of the
# 511 codes.
proc model::boundary_step {found code} {
    set weights {}
    for {set bit 0} {$bit < 9} {incr bit} {
        set name dac_w${bit}_t$code
        if {![dict exists $found $name]} {
            error "weight $name is missing"
        }
        set weight [dict get $found $name]
        if {![string is double -strict $weight]} {
            error "weight $name is not a number: $weight"
        }
        lappend weights $weight
    }
    set total [tcl::mathop::+ {*}$weights]
    if {$total <= 0} {
        error "weights at trim code $code add up to $total"
    }
    set step [expr {[lindex $weights 4] - [tcl::mathop::+ {*}[lrange $weights 0 3]]}]
    return [expr {$step / ($total / 511.0)}]
}

# Largest error from 1 LSB of the steps of all trim codes.
proc model::worst_step_error {steps} {
    if {[llength $steps] == 0} {
        error "no boundary steps"
    }
    set worst 0.0
    foreach step $steps {
        if {![string is double -strict $step]} {
            error "boundary step is not a number: $step"
        }
        set worst [expr {max($worst, abs($step - 1.0))}]
    }
    return $worst
}

# ------------------------------------------------------------------------
# linearity
# ------------------------------------------------------------------------
# Offset frame code and codes of a noise-free run at one trim code. The
# offset frame must lead with valid low, and every input must follow in
# order, converted once with valid high.
proc model::ramp_codes {frames trim inputs} {
    variable code_max
    if {[llength $frames] != [llength $inputs] + 1} {
        error "[llength $frames] frames for the offset frame and [llength $inputs] inputs"
    }
    lassign [lindex $frames 0] kind offset valid
    if {$kind ne "offset"} {
        error "the run starts with a $kind frame, not the offset frame"
    }
    if {$valid ne "0"} {
        error "valid is '$valid' in the offset frame"
    }
    set codes {}
    foreach frame [lrange $frames 1 end] input $inputs {
        lassign $frame kind frame_trim volts code valid
        if {$kind ne "convert"} {
            error "a $kind frame stands where $input V was converted"
        }
        if {$frame_trim ne $trim} {
            error "trim code $frame_trim at $input V, where $trim was set"
        }
        if {![string is double -strict $volts] || abs($volts - $input) > 1e-9} {
            error "frame of $volts V stands where $input V was converted"
        }
        if {$valid ne "1"} {
            error "valid is '$valid' at $input V"
        }
        if {![string is integer -strict $code] || $code < 0 || $code > $code_max} {
            error "code '$code' at $input V is not 0 to $code_max"
        }
        lappend codes $code
    }
    return [list $offset $codes]
}

# Converter of the model for linearity: one noise-free run per round, with
# its own seed. Returns the offset frame code and the codes of inputs.
proc model::ramp_converter {image folder params trim sample round inputs} {
    set frames [run $image $folder ramp$round [static_stimulus $trim $inputs] $params 0 \
        [seed $sample [expr {3 + $round}]]]
    return [ramp_codes $frames $trim $inputs]
}

# Converts inputs, each rounded to 1 nV, and adds them to the probes (a
# dict of input to code). Every run must read the same offset frame code,
# or the rounds would not share one transfer.
proc model::probe {converter round inputs probes_name offset_name} {
    variable code_max
    upvar 1 $probes_name probes $offset_name offset
    set inputs [lsort -unique -real [lmap input $inputs {format %.9f $input}]]
    set result [{*}$converter $round $inputs]
    if {[llength $result] != 2} {
        error "round $round: the converter gave '$result', not an offset code and codes"
    }
    lassign $result frame_offset codes
    if {[llength $codes] != [llength $inputs]} {
        error "round $round: [llength $codes] codes for [llength $inputs] inputs"
    }
    if {$offset eq ""} {
        set offset $frame_offset
    } elseif {$frame_offset ne $offset} {
        error "round $round: the offset frame read $frame_offset, where round 0 read $offset"
    }
    foreach input $inputs code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > $code_max} {
            error "round $round: code '$code' at $input V is not 0 to $code_max"
        }
        dict set probes $input $code
    }
    return [llength $inputs]
}

# The probes as {input code} pairs in input order, which must never step
# to a lower code.
proc model::monotonic {probes} {
    set pairs [lsort -real -index 0 [lmap {input code} $probes {list $input $code}]]
    set previous {}
    foreach pair $pairs {
        if {$previous ne "" && [lindex $pair 1] < [lindex $previous 1]} {
            error [format "transfer not monotonic: code %d at %s V, then %d at %s V" \
                [lindex $previous 1] [lindex $previous 0] [lindex $pair 1] [lindex $pair 0]]
        }
        set previous $pair
    }
    return $pairs
}

# Transition levels of a noise-free converter, found by bisection, and the
# DNL, INL and missing codes they give. converter is a command prefix that
# takes a round number and a list of inputs and returns the offset frame
# code and the codes.
#
# Round 0 is a ramp from low to high in steps of 1 LSB, which brackets each
# transition into codes 1 to 2047 between two inputs. Each later round
# converts the middle of every bracket and keeps the half that holds the
# transition, so after rounds rounds each bracket is at most 2^-rounds LSB
# wide. The DNL of a code is the largest that the brackets of its two
# transitions allow, so it reads high by at most 2^(1 - rounds) LSB and is
# never low. A code is missing when no probe read it; any code wider than
# a bracket is read by one.
#
# Returns a dict: dnl (largest |DNL| over codes 1 to 2046), dnl_code,
# missing, table ({code dnl inl} of codes 1 to 2046, from the bracket
# middles), transfer (every probe as {input code} in input order), probes
# (their number) and offset.
proc model::linearity {converter low high rounds} {
    variable lsb
    variable code_max
    if {![string is double -strict $low] || ![string is double -strict $high] || $high - $low < 2 * $lsb} {
        error "ramp from '$low' to '$high' V is not a range"
    }
    if {![string is integer -strict $rounds] || $rounds < 0} {
        error "rounds '$rounds' is not a whole number"
    }

    # coarse ramp
    set probes [dict create]
    set offset ""
    set inputs {}
    for {set index 0} {$low + $index * $lsb < $high} {incr index} {
        lappend inputs [expr {$low + $index * $lsb}]
    }
    lappend inputs $high
    probe $converter 0 $inputs probes offset
    set pairs [monotonic $probes]

    lassign [lindex $pairs 0] first first_code
    lassign [lindex $pairs end] last last_code
    if {$first_code != 0} {
        error "code $first_code at $first V, so the transition into code 1 lies below the ramp"
    }
    if {$last_code != $code_max} {
        error "code $last_code at $last V, so the transition into code $code_max lies above the ramp"
    }

    # brackets: the last probe below each code and the next one
    set below {}
    set above {}
    set index 0
    for {set code 1} {$code <= $code_max} {incr code} {
        while {[lindex $pairs [expr {$index + 1}] 1] < $code} {
            incr index
        }
        lappend below [lindex $pairs $index 0]
        lappend above [lindex $pairs [expr {$index + 1}] 0]
    }

    # bisection
    for {set round 1} {$round <= $rounds} {incr round} {
        set middles [lmap a $below b $above {format %.9f [expr {($a + $b) / 2.0}]}]
        probe $converter $round $middles probes offset
        set index 0
        foreach middle $middles {
            if {[dict get $probes $middle] > $index} {
                lset above $index $middle
            } else {
                lset below $index $middle
            }
            incr index
        }
    }
    set pairs [monotonic $probes]

    # DNL, INL and missing codes
    set worst -1.0
    set worst_code 0
    set table {}
    for {set code 1} {$code < $code_max} {incr code} {
        set lower_low  [lindex $below [expr {$code - 1}]]
        set lower_high [lindex $above [expr {$code - 1}]]
        set upper_low  [lindex $below $code]
        set upper_high [lindex $above $code]
        set widest   [expr {($upper_high - $lower_low) / $lsb}]
        set narrowest [expr {max(0.0, ($upper_low - $lower_high) / $lsb)}]
        set bound [expr {max(abs($widest - 1), abs($narrowest - 1))}]
        if {$bound > $worst} {
            set worst $bound
            set worst_code $code
        }
        set lower [expr {($lower_low + $lower_high) / 2.0}]
        set upper [expr {($upper_low + $upper_high) / 2.0}]
        set dnl [expr {($upper - $lower) / $lsb - 1}]
        set inl [expr {($lower - 0.2) / $lsb - ($code - 0.5)}]
        lappend table [list $code $dnl $inl]
    }
    set read [lrepeat [expr {$code_max + 1}] 0]
    foreach pair $pairs {
        lset read [lindex $pair 1] 1
    }
    set missing [expr {$code_max + 1 - [tcl::mathop::+ {*}$read]}]

    return [dict create dnl $worst dnl_code $worst_code missing $missing table $table \
        transfer $pairs probes [llength $pairs] offset $offset]
}

package provide model 1.0
