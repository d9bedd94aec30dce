# ------------------------------------------------------------------------
# params.tcl   block parameters of the real-number model
# ------------------------------------------------------------------------
package require Tcl 8.6

namespace eval params {
    variable tck         312.5e-9
    variable frequency   100e3
    variable tap_first   200e-9
    variable span        4e-3
    variable coarse_step 2e-3
    variable fine_step   0.25e-3
    variable sa_cycles   40
    variable regenerated 0.05
    variable coarse      {0.3 0.6 0.9}
    variable frame_first 100e-9
    variable fast_cycles 12
    variable control_lag 0.76e-9
    variable slope       [expr {0.05 / 312.5e-9}]
}

# ------------------------------------------------------------------------
# stimulus
# ------------------------------------------------------------------------
# pwl text from a list of {time level} changes, with 1 ns edges
proc params::steps {initial changes {edge 1e-9}} {
    set text "pwl(0 $initial"
    set level $initial
    foreach change $changes {
        lassign $change time next
        append text [format " %.6e %s %.6e %s" $time $level [expr {$time + $edge}] $next]
        set level $next
    }
    return "$text)"
}

# ------------------------------------------------------------------------
# DAC weights and sampling, AC analyses
# ------------------------------------------------------------------------
# One AC analysis a figure. The trim bits are set per code, bit i alone
# sits on vrh with the AC drive on vrh, then vrl and vrh are driven
# together, then vref0 under the hold.
proc params::ac_run {source name expression} {
    variable frequency
    set text "alter $source acmag = 1\n"
    append text [format "ac lin 1 %g %g\n" $frequency $frequency]
    append text "let $name = $expression\n"
    append text "echo \"$name = \$&$name\" >> params.out\n"
    append text "destroy all\n"
    append text "alter $source acmag = 0\n"
    return $text
}

proc params::weights {} {
    variable frequency
    set text ""
    for {set code 0} {$code < 8} {incr code} {
        append text "* trim code $code\n"
        for {set bit 0} {$bit < 3} {incr bit} {
            append text "alter vwtr$bit dc = [expr {($code >> $bit) & 1 ? "\$&vhigh" : 0}]\n"
        }
        for {set bit 0} {$bit < 9} {incr bit} {
            append text "alter vwb$bit dc = \$&vhigh\n"
            append text [ac_run vwh dac_w${bit}_t$code "real(v(wx))"]
            append text "alter vwb$bit dc = 0\n"
        }
        append text "alter vwl acmag = 1\n"
        append text [ac_run vwh dac_wtot_t$code "real(v(wx))"]
        append text "alter vwl acmag = 0\n"
        append text [ac_run vwref sample_ws_t$code "real(v(wx))"]
    }
    append text "* Cs, x in reset\n"
    append text "alter vwrst dc = \$&vhigh\n"
    append text [ac_run vwref sample_cs_f [format "-imag(i(vwref))/(2*pi*%g)" $frequency]]
    append text "alter vwrst dc = 0\n"
    return $text
}

# ------------------------------------------------------------------------
# tap settling
# ------------------------------------------------------------------------
# Window k's clock starts at its park on window 5 with x in reset. The
# reset falls at 0.2 clock, window k and the midcode come at 0.4, and the
# taps are read half a clock after that, at the SAR's first decision.
proc params::taps {} {
    variable tck
    variable tap_first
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
        set park [expr {$tap_first + $k * $tck}]
        set switch [expr {$park + 0.4 * $tck}]
        if {$k > 0} {
            if {$k - 1 != 5} {
                lset selects [expr {$k - 1}] end+1 [list $park 0]
                lset selects 5 end+1 [list $park $vdd]
            }
            lappend reset [list $park $vdd]
            lappend b8 [list $park 0]
        }
        lappend reset [list [expr {$park + 0.2 * $tck}] 0]
        if {$k != 5} {
            lset selects 5 end+1 [list $switch 0]
            lset selects $k end+1 [list $switch $vdd]
        }
        lappend b8 [list $switch $vdd]
        set at [expr {$switch + 0.5 * $tck}]
        append measures [format "meas tran tvrl_%d find v(tvrl) at=%.6e\n" $k $at]
        append measures [format "meas tran tvrh_%d find v(tvrh) at=%.6e\n" $k $at]
        append measures [format "let mux_vrl_err_w%d = tvrl_%d - %.3f\n" $k $k [expr {0.125 + 0.05 * $k}]]
        append measures [format "let mux_vrh_err_w%d = tvrh_%d - %.3f\n" $k $k [expr {0.325 + 0.05 * $k}]]
        append measures "echo \"mux_vrl_err_w$k = \$&mux_vrl_err_w$k\" >> params.out\n"
        append measures "echo \"mux_vrh_err_w$k = \$&mux_vrh_err_w$k\" >> params.out\n"
    }
    set sources ""
    for {set k 0} {$k < 16} {incr k} {
        append sources "vtsel$k tsel$k 0 [steps [expr {$k == 5 ? $vdd : 0}] [lindex $selects $k]]\n"
    }
    set stop [format %.6e [expr {$tap_first + 16 * $tck + 20e-9}]]
    set control "source params_taps.cir\n"
    append control "save v(tvrl) v(tvrh)\n"
    append control "tran 2n $stop uic\n"
    append control "if time\[length(time) - 1\] lt [format %.6e [expr {$stop - 1e-9}]]\n"
    append control "  echo \"error: the tap transient stopped early\"\n  quit 1\nend\n"
    append control $measures
    return [list $taps $sources [steps $vdd $reset] [steps 0 $b8] $control]
}

# ------------------------------------------------------------------------
# coarse trip
# ------------------------------------------------------------------------
# A fast frame of fast_cycles clocks at twice the column's slope, then the
# column's own frame. The trip error at each slope is the ramp's level at
# the trip less the input.
proc params::coarse {} {
    variable tck
    variable coarse
    variable frame_first
    variable fast_cycles
    variable control_lag
    variable slope
    set vdd "{vdd}"
    set fast   $frame_first
    set column [expr {$fast + $fast_cycles * $tck}]
    set edge   [expr {0.2e-9}]

    set lag $control_lag
    set az  [steps $vdd [list [list [expr {$fast + 3 * $tck + $lag}] 0] [list [expr {$column + $lag}] $vdd] \
        [list [expr {$column + 3 * $tck + $lag}] 0]] $edge]
    set sel [steps 0 [list [list [expr {$fast + 3.5 * $tck + $lag}] $vdd] [list [expr {$column + $lag}] 0] \
        [list [expr {$column + 3.5 * $tck + $lag}] $vdd]] $edge]
    set en  [steps $vdd [list [list [expr {$column + 19 * $tck + $lag}] 0]] $edge]

    # fast ramp to 1.0 V at edge 11, back to 0.2 V half a clock before the
    # column frame
    set top  [expr {$fast + 3 * $tck + 0.8 / (2 * $slope)}]
    set back [expr {$column - 0.5 * $tck}]
    set ramp [format "pwl(0 0.2 %.6e 0.2 %.6e 1.0 %.6e 1.0 %.6e 0.2 %.6e 0.2 %.6e 1.0)" \
        [expr {$fast + 3 * $tck}] $top $back [expr {$back + 10e-9}] \
        [expr {$column + 3 * $tck}] [expr {$column + 19 * $tck}]]

    set circuit ""
    set saves "v(cramp_src) v(vdda)"
    set measures "let half = v(vdda)\[0\]/2\n"
    append measures [format "let ss_slope_v_per_s = %.9e\n" $slope]
    append measures [format "let ss_fast_slope_v_per_s = %.9e\n" [expr {2 * $slope}]]
    append measures "echo \"ss_slope_v_per_s = \$&ss_slope_v_per_s\" >> params.out\n"
    append measures "echo \"ss_fast_slope_v_per_s = \$&ss_fast_slope_v_per_s\" >> params.out\n"
    foreach input $coarse index {0 1 2} {
        append circuit "vcin$index cin${index}_src 0 $input\n"
        append circuit "xrcin$index cin${index}_src cin$index 0 rppd w=0.5e-6 l=18.96e-6 b=0 m=1\n"
        append circuit "ccin$index cin$index 0 1p\n"
        append circuit "xrcrmp$index cramp_src cramp$index 0 rppd w=1e-6 l=1.65e-6 b=0 m=1\n"
        append circuit "xcmp$index cramp$index cin$index caz csel cen cout$index vdda 0 elvs_sscmp\n"
        append circuit "ccout$index cout$index 0 3f\n"
        append saves " v(cout$index)"
        foreach frame {fast column} start [list $fast $column] name {ss_trip_fast_err ss_trip_err} \
            end [list [format " to=%.6e" $column] ""] {
            set from [format %.6e [expr {$start + 3.5 * $tck + $lag + 1e-9}]]
            append measures "meas tran t${frame}$index when v(cout$index)=\$&half rise=1 from=$from$end\n"
            append measures "meas tran l${frame}$index find v(cramp_src) at=\$&t${frame}$index\n"
            append measures "let $name$index = l${frame}$index - $input\n"
            append measures "echo \"$name$index = \$&$name$index\" >> params.out\n"
        }
        append measures "echo \"ss_trip_vin$index = $input\" >> params.out\n"
    }
    set stop [format %.6e [expr {$column + 19 * $tck}]]
    set control "source params_coarse.cir\n"
    append control "save $saves\n"
    append control "tran 2n $stop uic\n"
    append control "if time\[length(time) - 1\] lt [format %.6e [expr {$stop - 1e-9}]]\n"
    append control "  echo \"error: the coarse transient stopped early\"\n  quit 1\nend\n"
    append control $measures
    return [list $az $sel $en $ramp $circuit $control]
}

# ------------------------------------------------------------------------
# StrongARM offset
# ------------------------------------------------------------------------
# The input steps once a clock, in the low phase, where the transient
# pauses to read the decision. After a warm-up decision it rises by
# coarse_step from -span until the first high decision. The coarse pair
# places a first estimate, and the input then falls by fine_step from half
# a fine step above it until the first low decision (the down crossing,
# after highs), then rises by fine_step until the next high one (the up
# crossing, after lows). Each crossing is printed as its two levels and,
# for each, sp - sn at the time after its clock edge when the quicker of
# the two had regenerated to 50 mV, which collect interpolates.
proc params::strongarm {} {
    variable tck
    variable span
    variable coarse_step
    variable fine_step
    variable sa_cycles
    variable regenerated
    set stop [format %.6e [expr {($sa_cycles + 2) * $tck}]]
    set echoes ""
    foreach name {sa_up_low_v sa_up_high_v sa_down_high_v sa_down_low_v
        sa_up_low_s sa_up_high_s sa_down_high_s sa_down_low_s} {
        append echoes "  echo \"$name = \$&$name\" >> params.out\n"
    }
    set text [string map [list @ECHOES@ $echoes @TCK@ $tck @SPAN@ $span @COARSE@ $coarse_step @FINE@ $fine_step \
        @CYCLES@ $sa_cycles @STOP@ $stop @REGEN@ $regenerated] {
source params_strongarm.cir
save v(sclk) v(soutp) v(xsa.sp) v(xsa.sn) v(vdda)
let first_stop = 1.25*@TCK@
stop when time > $&first_stop
tran 0.2n @STOP@
* the state lives in the transient's own plot
let sa_levels = vector(@CYCLES@ + 1)*0
let level = -@SPAN@
let phase = 0
let sa_beyond = 0
let finished = 0
let up_low = 0
let down_high = 0
let k = 0
while k lt @CYCLES@
  let half = v(vdda)[0]/2
  let out = v(soutp)[length(v(soutp)) - 1]
  let high = 0
  if out gt half
    let high = 1
  end
  let sa_levels[k] = level
  let next = level
  if k gt 0
    if phase eq 0
      if high eq 1
        if k eq 1
          let sa_beyond = -1
          let finished = 1
        else
          let phase = 1
          let sdiff = v(xsa.sp) - v(xsa.sn)
          let sabs = abs(sdiff)
          let edge_low = (k - 0.5)*@TCK@ + 0.5n
          let edge_high = (k + 0.5)*@TCK@ + 0.5n
          let late_low = edge_low + 150n
          let late_high = edge_high + 150n
          meas tran regen_low when sabs=@REGEN@ rise=1 from=$&edge_low to=$&late_low
          meas tran regen_high when sabs=@REGEN@ rise=1 from=$&edge_high to=$&late_high
          let lag = regen_low - edge_low
          if regen_high - edge_high lt lag
            let lag = regen_high - edge_high
          end
          let at_low = edge_low + lag
          let at_high = edge_high + lag
          meas tran read_low find sdiff at=$&at_low
          meas tran read_high find sdiff at=$&at_high
          let estimate = level - @COARSE@/2
          if read_low*read_high lt 0
            let estimate = level - @COARSE@*read_high/(read_high - read_low)
          end
          let next = estimate + 0.5*@FINE@
          if next gt level - @FINE@
            let next = level - @FINE@
          end
        end
      else
        let next = level + @COARSE@
        if next gt @SPAN@ + 1e-9
          let sa_beyond = 1
          let finished = 1
        end
      end
    else
      if phase eq 1
        if high eq 1
          let next = level - @FINE@
        else
          let down_high = k - 1
          let phase = 2
          let next = level + @FINE@
        end
      else
        if high eq 1
          let up_low = k - 1
          let finished = 1
        else
          let next = level + @FINE@
        end
      end
    end
  end
  if finished eq 1
    break
  end
  let level = next
  let vin = 0.375 + level
  alter vsinp dc = $&vin
  let k = k + 1
  let next_stop = (k + 1.25)*@TCK@
  delete all
  stop when time > $&next_stop
  resume
end
if finished eq 0
  echo "error: the StrongARM staircase found no crossing in @CYCLES@ cycles"
  quit 1
end
echo "sa_beyond = $&sa_beyond" >> params.out
let sa_cycles = k + 1
echo "sa_cycles = $&sa_cycles" >> params.out

* integration time in the first ramp cycle, clock edge to sp or sn at 0.2 V
let half = v(vdda)[0]/2
let first_edge = 1.5*@TCK@ - 5n
let srise = (v(xsa.sp) + v(xsa.sn) + abs(v(xsa.sp) - v(xsa.sn)))/2
meas tran integration trig v(sclk) val=$&half td=$&first_edge rise=1 targ srise val=0.2 td=$&first_edge rise=1
let sa_t_int_s = integration
echo "sa_t_int_s = $&sa_t_int_s" >> params.out
set twin = $&sa_t_int_s

if sa_beyond eq 0
  let sdiff = v(xsa.sp) - v(xsa.sn)
  let sabs = abs(sdiff)
  let pairs = vector(4)
  let pairs[0] = up_low
  let pairs[1] = up_low + 1
  let pairs[2] = down_high
  let pairs[3] = down_high + 1
  let quick = vector(4)
  let j = 0
  while j lt 4
    let edge = (pairs[j] + 0.5)*@TCK@ + 0.5n
    let late = edge + 150n
    meas tran regen when sabs=@REGEN@ rise=1 from=$&edge to=$&late
    let quick[j] = regen - edge
    let j = j + 1
  end
  let lag_up = quick[0]
  if quick[1] lt lag_up
    let lag_up = quick[1]
  end
  let lag_down = quick[2]
  if quick[3] lt lag_down
    let lag_down = quick[3]
  end
  let lags = vector(4)
  let lags[0] = lag_up
  let lags[1] = lag_up
  let lags[2] = lag_down
  let lags[3] = lag_down
  let reads = vector(4)
  let j = 0
  while j lt 4
    let at = (pairs[j] + 0.5)*@TCK@ + 0.5n + lags[j]
    meas tran read find sdiff at=$&at
    let reads[j] = read
    let j = j + 1
  end
  let sa_up_low_v = sa_levels[up_low]
  let sa_up_high_v = sa_levels[up_low + 1]
  let sa_down_high_v = sa_levels[down_high]
  let sa_down_low_v = sa_levels[down_high + 1]
  let sa_up_low_s = reads[0]
  let sa_up_high_s = reads[1]
  let sa_down_high_s = reads[2]
  let sa_down_low_s = reads[3]
@ECHOES@end
}]
    return $text
}

# ------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------
# Returns the text of params.sp and of each circuit it sources, as a dict
# of file name to text.
proc params::deck {template header netlist stdcells} {
    variable span
    set folder [file dirname $template]
    lassign [taps] taps selects tap_reset tap_b8 tap_control
    lassign [coarse] az sel en ramp comparators coarse_control

    set files [dict create]
    dict set files params.sp [string map [list @HEADER@ $header @NETLIST@ $netlist \
        @WEIGHTS@ [weights] @TAPS@ $tap_control @COARSE@ $coarse_control @STRONGARM@ [strongarm]] \
        [pool::slurp $template]]
    dict set files params_taps.cir [string map [list @HEADER@ $header @NETLIST@ $netlist \
        @TAPS@ $taps @TSEL@ $selects @TRST@ $tap_reset @TB8@ $tap_b8] \
        [pool::slurp [file join $folder params_taps.cir]]]
    dict set files params_coarse.cir [string map [list @HEADER@ $header @NETLIST@ $netlist \
        @STDCELLS@ $stdcells @AZ@ $az @SEL@ $sel @EN@ $en @RAMP@ $ramp @COMPARATORS@ $comparators] \
        [pool::slurp [file join $folder params_coarse.cir]]]
    dict set files params_noise.cir [string map [list @HEADER@ $header @NETLIST@ $netlist] \
        [pool::slurp [file join $folder params_noise.cir]]]
    dict set files params_strongarm.cir [string map [list @HEADER@ $header @NETLIST@ $netlist \
        @START@ [format %.6f [expr {0.375 - $span}]]] \
        [pool::slurp [file join $folder params_strongarm.cir]]]
    return $files
}

# ------------------------------------------------------------------------
# run and read
# ------------------------------------------------------------------------
# Writes the deck into folder as params.sp, for a pool of its own or one
# shared with other runs.
proc params::prepare {root folder} {
    global env
    file mkdir $folder
    file delete [file join $folder params.out]
    set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    dict for {name text} [deck [file join $root bench params.sp] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $stdcells] {
        pool::spill [file join $folder $name] $text
    }
}

# Runs the deck in folder and returns the model's parameters as a dict.
proc params::measure {root folder kelvin} {
    prepare $root $folder
    set problem [dict get [pool::run [list [list $folder params.sp]] frame.sp 1] $folder]
    return [collect $folder $problem $kelvin]
}

# ------------------------------------------------------------------------
# derived figures
# ------------------------------------------------------------------------
# Crossing between a level that decided one way and one that decided the
# other, from sp - sn read at the same time after each clock edge. Near
# balance the latch grows both differences by the same factor, so they
# are in proportion to each level's distance from the crossing. A level so
# close to balance that its read still has the other level's sign, and the
# latch turns only later, is taken as the crossing itself.
proc params::crossing {level_a read_a level_b read_b} {
    foreach value [list $level_a $read_a $level_b $read_b] {
        if {![string is double -strict $value]} {
            error "StrongARM crossing: $value is not a number"
        }
    }
    if {$read_a * $read_b >= 0} {
        if {$read_a == 0 && $read_b == 0} {
            error "StrongARM crossing: sp - sn reads zero on both sides"
        }
        return [expr {abs($read_a) <= abs($read_b) ? $level_a : $level_b}]
    }
    return [expr {$level_a + ($level_b - $level_a) * $read_a / ($read_a - $read_b)}]
}

# Offset and delay of the coarse comparator from its trip errors at two
# ramp slopes: error = offset + delay * slope.
proc params::trip_split {error slope fast_error fast_slope} {
    if {$fast_slope == $slope} {
        error "coarse trip: the two ramp slopes are equal"
    }
    set delay [expr {($fast_error - $error) / ($fast_slope - $slope)}]
    return [list [expr {$error - $delay * $slope}] $delay]
}

# Names the deck prints into params.out: every run's, or the StrongARM's
# crossings, printed when its offset lies inside the span.
proc params::names {{part run}} {
    if {$part eq "crossings"} {
        return {sa_up_low_v sa_up_high_v sa_down_high_v sa_down_low_v
            sa_up_low_s sa_up_high_s sa_down_high_s sa_down_low_s}
    }
    set names {sa_noise_v sa_t_int_s sa_beyond sa_cycles sample_inj_v sample_cs_f
        ss_slope_v_per_s ss_fast_slope_v_per_s}
    for {set code 0} {$code < 8} {incr code} {
        for {set bit 0} {$bit < 9} {incr bit} {
            lappend names dac_w${bit}_t$code
        }
        lappend names dac_wtot_t$code sample_ws_t$code
    }
    for {set k 0} {$k < 16} {incr k} {
        lappend names mux_vrl_err_w$k mux_vrh_err_w$k
    }
    foreach index {0 1 2} {
        lappend names ss_trip_vin$index ss_trip_err$index ss_trip_fast_err$index
    }
    return $names
}

# Reads the parameters from the figures of a finished run. The sampled reset
# noise on x - xr of each trim code is taken from Cs and that code's
# weight on the sample.
proc params::collect {folder problem kelvin} {
    variable span
    if {$problem eq "ok"} {
        set problem [pool::log_error [pool::slurp [file join $folder run.log]]]
    }
    if {$problem ne ""} {
        error "block parameters: $problem"
    }
    set text [pool::slurp [file join $folder params.out]]
    set found [measure::measures $text [names]]

    # StrongARM offset: interpolated crossings, or the span's end with the
    # flag set when the offset lies beyond it
    set beyond [dict get $found sa_beyond]
    if {$beyond == 0} {
        set crossings [measure::measures $text [names crossings]]
        dict with crossings {
            set up [crossing $sa_up_low_v $sa_up_low_s $sa_up_high_v $sa_up_high_s]
            set down [crossing $sa_down_high_v $sa_down_high_s $sa_down_low_v $sa_down_low_s]
        }
        set found [dict merge $found $crossings]
    } elseif {$beyond == 1 || $beyond == -1} {
        set up [expr {$beyond * $span}]
        set down $up
    } else {
        error "block parameters: sa_beyond is $beyond, not -1, 0 or 1"
    }
    dict set found sa_flip_up_v $up
    dict set found sa_flip_down_v $down
    dict set found sa_offset_v [expr {($up + $down) / 2.0}]
    dict set found sa_hysteresis_v [expr {$up - $down}]

    # coarse trip: offset and delay at each input
    foreach index {0 1 2} {
        lassign [trip_split [dict get $found ss_trip_err$index] [dict get $found ss_slope_v_per_s] \
            [dict get $found ss_trip_fast_err$index] [dict get $found ss_fast_slope_v_per_s]] offset delay
        dict set found ss_offset_v$index $offset
        dict set found ss_delay_s$index $delay
    }

    # sampling: one weight and one kT/C for each trim code, and their means
    set cs [dict get $found sample_cs_f]
    set mean 0
    for {set code 0} {$code < 8} {incr code} {
        set ws [dict get $found sample_ws_t$code]
        if {$ws <= 0} {
            error "block parameters: sample_ws_t$code is $ws"
        }
        set mean [expr {$mean + $ws / 8.0}]
        dict set found sample_ktc_t$code [expr {[measure::sampled_noise $cs [expr {1.0 / $ws}] $kelvin] * 1e-6 * $ws}]
    }
    dict set found sample_ws $mean
    dict set found sample_ktc_v [expr {[measure::sampled_noise $cs [expr {1.0 / $mean}] $kelvin] * 1e-6 * $mean}]
    return $found
}

proc params::write {found path} {
    set text "# model parameters, written by params.tcl from the block testbenches\n"
    foreach name [lsort [dict keys $found]] {
        append text [format "%-22s %.9e\n" $name [dict get $found $name]]
    }
    pool::spill $path $text
}

package provide params 1.0
