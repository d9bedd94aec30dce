# ------------------------------------------------------------------------
# params.tcl   block parameters of the real-number model
# ------------------------------------------------------------------------
package require Tcl 8.6

namespace eval params {
    variable tck      312.5e-9
    variable segment  2.0e-6
    variable first    100e-9
    variable window   0.2
    variable nudge    0.02
    variable span     4e-3
    variable cycles   32
    variable coarse   {0.205 0.6 0.995}
}

# ------------------------------------------------------------------------
# stimulus
# ------------------------------------------------------------------------
# pwl text from a list of {time value} corners, with 1 ns edges between
# levels given as {time level}
proc params::steps {initial changes} {
    set text "pwl(0 $initial"
    set level $initial
    foreach change $changes {
        lassign $change time next
        append text [format " %.6e %s %.6e %s" $time $level [expr {$time + 1e-9}] $next]
        set level $next
    }
    return "$text)"
}

proc params::segment_start {code} {
    variable first
    variable segment
    return [expr {$first + $code * $segment}]
}

# A trim code's segment: x reset to 200 ns, a Cs step while x is held,
# base at 290 ns, bit i alone from 350 + 150 i ns for 100 ns, each read
# against x just before it so that droop cancels, vrl and vrh up at
# 1650 ns, vref0 up at 1800 ns.
proc params::weights {} {
    variable nudge
    set vdd "{vdd}"
    set reset {}
    set bits [lrepeat 9 {}]
    set trims [lrepeat 3 {}]
    set vrl {}
    set vref {}
    set measures ""
    for {set code 0} {$code < 8} {incr code} {
        set start [segment_start $code]
        if {$code > 0} {
            lappend reset [list $start $vdd]
        }
        lappend reset [list [expr {$start + 200e-9}] 0]
        for {set bit 0} {$bit < 3} {incr bit} {
            lset trims $bit end+1 [list [expr {$start + 20e-9}] [expr {($code >> $bit) & 1 ? $vdd : 0}]]
        }
        for {set bit 0} {$bit < 9} {incr bit} {
            set on [expr {$start + 350e-9 + $bit * 150e-9}]
            lset bits $bit end+1 [list $on $vdd]
            lset bits $bit end+1 [list [expr {$on + 100e-9}] 0]
            append measures [format "meas tran woff%d_%d find v(wx) at=%.6e\n" $bit $code [expr {$on - 5e-9}]]
            append measures [format "meas tran wbit%d_%d find v(wx) at=%.6e\n" $bit $code [expr {$on + 95e-9}]]
        }
        lappend vrl [list [expr {$start + 1650e-9}] $nudge] [list [expr {$start + 1800e-9}] 0]
        lappend vref [list [expr {$start + 60e-9}] [expr {0.375 + $nudge}]] [list [expr {$start + 140e-9}] 0.375]
        lappend vref [list [expr {$start + 1800e-9}] [expr {0.375 + $nudge}]] [list [expr {$start + 1950e-9}] 0.375]
        append measures [format "meas tran wbase_%d find v(wx) at=%.6e\n" $code [expr {$start + 290e-9}]]
        append measures [format "meas tran wrbase_%d find v(wxr) at=%.6e\n" $code [expr {$start + 290e-9}]]
        append measures [format "meas tran wvrl_%d find v(wx) at=%.6e\n" $code [expr {$start + 1790e-9}]]
        append measures [format "meas tran wref_%d find v(wx) at=%.6e\n" $code [expr {$start + 1940e-9}]]
        append measures [format "meas tran wcharge_%d integ i(vwref) from=%.6e to=%.6e\n" $code \
            [expr {$start + 55e-9}] [expr {$start + 135e-9}]]
    }

    # vrl and vrh move together, as offsets on their window 5 levels
    set low  [steps 0.375 [lmap change $vrl {list [lindex $change 0] [expr {0.375 + [lindex $change 1]}]}]]
    set high [steps 0.575 [lmap change $vrl {list [lindex $change 0] [expr {0.575 + [lindex $change 1]}]}]]
    set bit_sources ""
    for {set bit 0} {$bit < 9} {incr bit} {
        append bit_sources "vwb$bit wb$bit 0 [steps 0 [lindex $bits $bit]]\n"
    }
    set trim_sources ""
    for {set bit 0} {$bit < 3} {incr bit} {
        append trim_sources "vwtr$bit wtr$bit 0 [steps 0 [lindex $trims $bit]]\n"
    }
    return [list $low $high [steps 0.375 $vref] [steps $vdd $reset] $bit_sources $trim_sources $measures]
}

# Window k follows a cycle of window 5 with x reset, as after the coarse
# phase, and is read at the first evaluation, 156 ns in.
proc params::taps {} {
    variable first
    variable tck
    set vdd "{vdd}"
    set taps ""
    for {set tap 0} {$tap < 20} {incr tap} {
        append taps [format "vtap%d tap%d_src 0 %.3f\n" $tap $tap [expr {0.125 + 0.05 * $tap}]]
        append taps [format "xrtap%d tap%d_src tap%d 0 rppd w=0.5e-6 l=1.654e-6 b=0 m=1\n" $tap $tap $tap]
    }
    set selects [lrepeat 16 {}]
    set reset {}
    set b8 {}
    set measures ""
    for {set k 0} {$k < 16} {incr k} {
        set park [expr {$first + 2 * $k * $tck}]
        set read [expr {$park + $tck}]
        if {$k > 0} {
            if {$k - 1 != 5} {
                lset selects [expr {$k - 1}] end+1 [list $park 0]
                lset selects 5 end+1 [list $park $vdd]
            }
            lappend reset [list $park $vdd]
            lappend b8 [list $park 0]
        }
        if {$k != 5} {
            lset selects 5 end+1 [list $read 0]
            lset selects $k end+1 [list $read $vdd]
        }
        lappend reset [list [expr {$read - 0.5 * $tck}] 0]
        lappend b8 [list $read $vdd]
        set at [expr {$read + 0.5 * $tck}]
        append measures [format "meas tran tvrl_%d find v(tvrl) at=%.6e\n" $k $at]
        append measures [format "meas tran tvrh_%d find v(tvrh) at=%.6e\n" $k $at]
    }
    set sources ""
    for {set k 0} {$k < 16} {incr k} {
        append sources "vtsel$k tsel$k 0 [steps [expr {$k == 5 ? $vdd : 0}] [lindex $selects $k]]\n"
    }
    return [list $taps $sources [steps $vdd $reset] [steps 0 $b8] $measures]
}

proc params::coarse {} {
    variable coarse
    set circuit ""
    set saves ""
    set measures ""
    foreach input $coarse index {0 1 2} {
        append circuit "vcin$index cin${index}_src 0 $input\n"
        append circuit "rcin$index cin${index}_src cin$index 10k\n"
        append circuit "ccin$index cin$index 0 1p\n"
        append circuit "rcrmp$index cramp_src cramp$index 500\n"
        append circuit "xcmp$index cramp$index cin$index caz csel cen cout$index vdda 0 elvs_sscmp\n"
        append circuit "ccout$index cout$index 0 3f\n"
        append saves " v(cout$index)"
        append measures "meas tran ctrip$index when v(cout$index)=\$&half rise=1 td=1.1u\n"
        append measures "meas tran clevel$index find v(cramp_src) at=\$&ctrip$index\n"
        append measures "let ss_trip_err$index = clevel$index - $input\n"
        append measures "echo \"ss_trip_vin$index = $input\"\n"
        append measures "echo \"ss_trip_err$index = \$&ss_trip_err$index\"\n"
    }
    return [list $circuit $saves $measures]
}

# ------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------
proc params::deck {template header netlist stdcells} {
    variable tck
    variable span
    variable cycles
    variable window
    variable nudge
    lassign [weights] low high vref reset bits trims weight_measures
    lassign [taps] taps selects tap_reset tap_b8 tap_measures
    lassign [coarse] coarse_circuit coarse_saves coarse_measures

    set up   $tck
    set peak [expr {$up + $cycles * $tck}]
    set end  [expr {$peak + $cycles * $tck}]
    set ramp [format "pwl(0 %.6f %.6e %.6f %.6e %.6f %.6e %.6f)" [expr {0.375 - $span}] $up \
        [expr {0.375 - $span}] $peak [expr {0.375 + $span}] $end [expr {0.375 - $span}]]
    set stop    [format %.6e [expr {[segment_start 8] + 40e-9}]]
    set sa_stop [format %.6e [expr {$end + 40e-9}]]

    # figures from the measures
    set figures ""
    for {set code 0} {$code < 8} {incr code} {
        for {set bit 0} {$bit < 9} {incr bit} {
            append figures "let dac_w${bit}_t$code = (wbit${bit}_$code - woff${bit}_$code)/$window\n"
            append figures "echo \"dac_w${bit}_t$code = \$&dac_w${bit}_t$code\"\n"
        }
        append figures "let dac_wtot_t$code = (wvrl_$code - woff8_$code)/$nudge\n"
        append figures "let sample_ws_t$code = (wref_$code - woff8_$code)/$nudge\n"
        append figures "let sample_inj_t$code = wbase_$code - wrbase_$code\n"
        append figures "let cs_t$code = -wcharge_$code/$nudge\n"
        foreach name [list dac_wtot_t$code sample_ws_t$code sample_inj_t$code cs_t$code] {
            append figures "echo \"$name = \$&$name\"\n"
        }
    }
    for {set k 0} {$k < 16} {incr k} {
        set low_tap  [format %.3f [expr {0.125 + 0.05 * $k}]]
        set high_tap [format %.3f [expr {0.325 + 0.05 * $k}]]
        append figures "let mux_vrl_err_w$k = tvrl_$k - $low_tap\n"
        append figures "let mux_vrh_err_w$k = tvrh_$k - $high_tap\n"
        append figures "echo \"mux_vrl_err_w$k = \$&mux_vrl_err_w$k\"\n"
        append figures "echo \"mux_vrh_err_w$k = \$&mux_vrh_err_w$k\"\n"
    }

    set main [string map [list @HEADER@ $header @NETLIST@ $netlist @STDCELLS@ $stdcells \
        @WVRL@ $low @WVRH@ $high @WREF@ $vref @WRST@ $reset @WBITS@ $bits @WTRIM@ $trims \
        @TAPS@ $taps @TSEL@ $selects @TRST@ $tap_reset @TB8@ $tap_b8 \
        @COARSE@ $coarse_circuit @COARSE_SAVE@ "$coarse_saves i(vwref)" @COARSE_MEASURES@ $coarse_measures \
        @STRONGARM@ params_strongarm.cir @SASTOP@ $sa_stop \
        @SUP@ [format %.6e $up] @SUPLATE@ [format %.6e [expr {$up + 2 * $tck}]] \
        @SPEAKLATE@ [format %.6e [expr {$peak + 2 * $tck}]] @STOP@ $stop \
        @MEASURES@ "$weight_measures$tap_measures$figures"] [pool::slurp $template]]
    set strongarm [string map [list @HEADER@ $header @NETLIST@ $netlist @SRAMP@ $ramp] \
        [pool::slurp [file join [file dirname $template] params_strongarm.cir]]]
    return [list $main $strongarm]
}

# ------------------------------------------------------------------------
# run and read
# ------------------------------------------------------------------------
# Writes the deck into folder as params.sp, for a pool of its own or one
# shared with other runs.
proc params::prepare {root folder} {
    global env
    file mkdir $folder
    set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    lassign [deck [file join $root bench params.sp] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $stdcells] \
        main strongarm
    pool::spill [file join $folder params.sp] $main
    pool::spill [file join $folder params_strongarm.cir] $strongarm
}

# Runs the deck in folder and returns the model's parameters as a dict.
proc params::measure {root folder kelvin} {
    prepare $root $folder
    set problem [dict get [pool::run [list [list $folder params.sp]] frame.sp 1] $folder]
    return [collect $folder $problem $kelvin]
}

# Reads the parameters from the log of a finished run. The sampled reset
# noise on x - xr is taken from Cs and the attenuation.
proc params::collect {folder problem kelvin} {
    if {$problem eq "ok"} {
        set problem [pool::log_error [pool::slurp [file join $folder run.log]]]
    }
    if {$problem ne ""} {
        error "block parameters: $problem"
    }

    set names {sa_offset_v sa_hysteresis_v sa_noise_v sa_t_int_s sa_flip_up_v sa_flip_down_v}
    for {set code 0} {$code < 8} {incr code} {
        for {set bit 0} {$bit < 9} {incr bit} {
            lappend names dac_w${bit}_t$code
        }
        lappend names dac_wtot_t$code sample_ws_t$code sample_inj_t$code cs_t$code
    }
    for {set k 0} {$k < 16} {incr k} {
        lappend names mux_vrl_err_w$k mux_vrh_err_w$k
    }
    foreach index {0 1 2} {
        lappend names ss_trip_vin$index ss_trip_err$index
    }
    set found [measure::measures [pool::slurp [file join $folder run.log]] $names]

    # Cs and x's weight on the sample barely move with the trim code, so
    # the model takes their mean over the eight codes.
    set ws 0
    set inj 0
    set cs 0
    for {set code 0} {$code < 8} {incr code} {
        set ws  [expr {$ws + [dict get $found sample_ws_t$code] / 8.0}]
        set inj [expr {$inj + [dict get $found sample_inj_t$code] / 8.0}]
        set cs  [expr {$cs + [dict get $found cs_t$code] / 8.0}]
    }
    dict set found sample_ws $ws
    dict set found sample_inj_v $inj
    dict set found sample_cs_f $cs
    dict set found sample_ktc_v [expr {[measure::sampled_noise $cs [expr {1.0 / $ws}] $kelvin] * 1e-6 * $ws}]
    return $found
}

proc params::write {found path} {
    set text "# model parameters, written by params.tcl from the block testbenches\n"
    foreach name [lsort [dict keys $found]] {
        append text [format "%-20s %.9e\n" $name [dict get $found $name]]
    }
    pool::spill $path $text
}

package provide params 1.0
