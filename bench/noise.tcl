# ------------------------------------------------------------------------
# noise.tcl   input-referred noise estimate of the converter
# ------------------------------------------------------------------------
# ngspice devices are silent in transient and it has no periodic noise
# analysis, so the figure is an estimate: the StrongARM's .noise figure,
# taken to the input through the attenuation A, plus the reset noise of x
# and xr from the simulated Cs and A. The coarse comparator's noise is not
# included, because the redundant bin absorbs any coarse error below 75 mV.
# The noise of the tap bus and the window switches is not included.
package require Tcl 8.6

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts pool.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "noise: $name is not set"
        exit 2
    }
}
set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set lsb_uv   [expr {0.8 / 2048 * 1e6}]

# ------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------
# The capacitance deck is a template; the StrongARM deck runs as it is,
# with the corner's parameters repeated last so that they win over its own.
set header [pool::slurp $env(SIGNOFF_HEADER)]
set corner_params [join [regexp -all -inline -line {^\.param .*$} $header] \n]

set folder_cap [file join $env(SIGNOFF_DIR) capacitance]
set folder_sa  [file join $env(SIGNOFF_DIR) strongarm]
file mkdir $folder_cap $folder_sa

pool::spill [file join $folder_cap deck.sp] [string map [list @HEADER@ $env(SIGNOFF_HEADER) \
    @NETLIST@ $env(SIGNOFF_NETLIST) @STDCELLS@ $stdcells] [pool::slurp [file join $root bench noise_ktc.sp]]]

# The StrongARM deck's offset search is left out here: it is 72 transients
# and bears on no noise figure.
set lines [split [pool::slurp [file join $root bench sacmp.sp]] \n]
set body [join [lrange $lines 1 end] \n]
regsub -line {^\.end\s*$} $body "" body
set rule {\* -{72}\n}
if {![regsub "${rule}\\* offset with the latch\n${rule}.*?(?=${rule}\\* noise estimate\n)" $body "" body]} {
    puts stderr "noise: the StrongARM deck has no offset section to leave out"
    exit 2
}
pool::spill [file join $folder_sa deck.sp] "[lindex $lines 0]\n.include \"$env(SIGNOFF_HEADER)\"\n.include \"$env(SIGNOFF_NETLIST)\"\n$body\n$corner_params\n.end\n"

# ------------------------------------------------------------------------
# runs, side by side, one thread each
# ------------------------------------------------------------------------
set status [pool::run [list $folder_cap $folder_sa] deck.sp 2]
set failed 0
foreach folder [list $folder_cap $folder_sa] {
    set problem [dict get $status $folder]
    if {$problem eq "ok"} {
        set problem [pool::log_error [pool::slurp [file join $folder run.log]]]
    }
    if {$problem ne ""} {
        puts stderr "noise: $folder: $problem"
        set failed 1
    }
}
if {$failed} {
    exit 1
}

# ------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------
set capacitance [measure::measures [pool::slurp [file join $folder_cap run.log]] {cs_ff gain_a}]
set strongarm   [measure::measures [pool::slurp [file join $folder_sa run.log]] {noise_uv}]

set gain      [dict get $capacitance gain_a]
set cs        [expr {[dict get $capacitance cs_ff] * 1e-15}]
set kelvin    [expr {$env(SIGNOFF_TEMP) + 273.15}]
set sampled   [measure::sampled_noise $cs $gain $kelvin]
set comparator [dict get $strongarm noise_uv]

puts [format "noise_lsb = %.3f" [measure::noise_total $sampled $comparator $gain $lsb_uv]]
puts [format "sampled_uv = %.1f" $sampled]
puts [format "strongarm_uv = %.1f" $comparator]
puts [format "strongarm_at_input_uv = %.1f" [expr {$gain * $comparator}]]
puts [format "attenuation = %.4f" $gain]
puts [format "cs_ff = %.1f" [expr {$cs * 1e15}]]
