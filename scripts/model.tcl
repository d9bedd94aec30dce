# ------------------------------------------------------------------------
# model.tcl   runs the real-number column model in Icarus
# ------------------------------------------------------------------------
package require Tcl 8.6

namespace eval model {
    variable lsb [expr {0.8 / 2048}]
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
        append text [format "convert %.7f\n" $input]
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
# trim code at the placed inputs. A trim step moves the boundary step by
# 0.5 LSB but the code difference by only about 0.27, because it also
# scales the LSB codes on both sides of the boundary. With 0.76 LSB rms a
# reading, 1024 frames an input leave 0.05 LSB rms on a difference; at 128
# frames a neighbour was picked in 2 of 10 samples at tt.
proc model::trim {root image folder params seed {resets 16} {frames 1024} {start 3}} {
    set python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
    set procedure [file join $root trim elvs_trim.py]

    set stimulus "trim $start\n[string repeat "reset\n" [expr {$resets - 1}]]"
    set offsets [run $image $folder offsets $stimulus $params 1 $seed]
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
    set placing [run $image $folder placing $stimulus $params 1 [expr {$seed + 1}]]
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
    set converts [run $image $folder readings $stimulus $params 1 [expr {$seed + 2}]]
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
# linearity
# ------------------------------------------------------------------------
# Code widths from a fine ramp, in LSB. Returns the largest |DNL| over
# codes 1 to 2046, the missing codes of 0 to 2047 and the DNL and INL
# of every inner code.
proc model::linearity {frames step} {
    variable lsb
    set counts [lrepeat 2048 0]
    foreach frame $frames {
        if {[lindex $frame 0] ne "convert"} {
            continue
        }
        set code [lindex $frame 3]
        lset counts $code [expr {[lindex $counts $code] + 1}]
    }
    set missing 0
    foreach count $counts {
        if {$count == 0} {
            incr missing
        }
    }
    set worst 0
    set inl 0
    set table {}
    for {set code 1} {$code < 2047} {incr code} {
        set dnl [expr {[lindex $counts $code] * $step / $lsb - 1}]
        set inl [expr {$inl + $dnl}]
        set worst [expr {max($worst, abs($dnl))}]
        lappend table [list $code $dnl $inl]
    }
    return [list $worst $missing $table]
}

package provide model 1.0
