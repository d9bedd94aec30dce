elvs column coarse trip for the real-number model
* ------------------------------------------------------------------------
* params_coarse.cir   coarse comparator on two ramp slopes
* ------------------------------------------------------------------------
* Sourced by params.sp. Three comparators at three inputs each see two
* frames timed as the column's: az over cycles 0 to 3, sel_ramp from the
* falling edge in cycle 3, en over cycles 0 to 19, and the ramp leaving
* 0.20 V at edge 3 through 500 Ohm. The first frame's ramp is twice as
* steep as the column's, the second frame's is the column's own.
.include "@HEADER@"
.include "@NETLIST@"
.include "@STDCELLS@"

vdda vdda 0 {vdd}

* Each control edge starts 0.76 ns after its clock edge and takes 0.2 ns,
* as the column's clock buffer, logic bridges and drivers place it.
vcaz  caz_src  0 @AZ@
vcsel csel_src 0 @SEL@
vcen  cen_src  0 @EN@
xbaz  caz  caz_src  vdda 0 sg13g2_buf_1
xbsel csel csel_src vdda 0 sg13g2_buf_1
xben  cen  cen_src  vdda 0 sg13g2_buf_1
vcrmp cramp_src 0 @RAMP@

@COMPARATORS@
.end
