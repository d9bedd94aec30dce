elvs column StrongARM offset and noise for the real-number model
* ------------------------------------------------------------------------
* params_strongarm.cir   StrongARM circuit sourced by params.sp
* ------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"

.param tck   = 312.5n
.param vcm   = 0.375
.param vint  = 0.15

vdda vdda 0 {vdd}
vddn vddn 0 {vdd}

* ------------------------------------------------------------------------
* StrongARM offset: one slow ramp up and down
* ------------------------------------------------------------------------
* The clock is ideal with 1 ns edges. Through the kit buffer the ramp
* stopped with 'timestep too small' in some samples.
vsclk sclk 0 pulse(0 {vdd} {tck/2} 1n 1n {tck/2-1n} {tck})
* The inputs are ideal sources. Behind 2 kOhm and 4 pF the transient
* stopped on the input node in some samples, and where it ran at 0.1 ns
* the flips came in the same cycles as from ideal sources.
vsinp sinp 0 @SRAMP@
vsinn sinn 0 {vcm}
xsa   sinp sinn sclk soutp soutn vdda 0 elvs_sacmp
* Each output carries 3 fF, the input of the kit buffer that reads it in
* the column. The buffer itself stopped the time step here.
csoutp soutp 0 3f
csoutn soutn 0 3f

* ------------------------------------------------------------------------
* StrongARM noise copy frozen in evaluation
* ------------------------------------------------------------------------
* rst is held low, so the tail is on and the resets are off. dp and dn sit
* at vint and sp, sn at vss through chokes, which open to 1 GH for .noise.
vnzp  nzp 0 dc {vcm} ac 1
vnzn  nzn 0 {vcm}
vnzc  nzclk 0 {vdd}
xnz   nzp nzn nzclk nzoutp nzoutn vddn 0 elvs_sacmp
vnzr  xnz.rst 0 0
vnzi  nzint 0 {vint}
lnzdp xnz.dp nzint 1
lnzdn xnz.dn nzint 1
lnzsp xnz.sp 0 1
lnzsn xnz.sn 0 1

* The operating point would leave the NOR latch metastable.
.ic v(soutp)=0
.end
