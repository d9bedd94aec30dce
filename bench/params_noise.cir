elvs column StrongARM noise for the real-number model
* ------------------------------------------------------------------------
* params_noise.cir   StrongARM frozen in evaluation for .noise
* ------------------------------------------------------------------------
* Sourced by params.sp. rst is held low, so the tail is on and the resets
* are off. dp and dn sit at vint and sp, sn at vss through chokes, which
* open to 1 GH for .noise.
.include "@HEADER@"
.include "@NETLIST@"

.param vcm  = 0.375
.param vint = 0.15

vddn  vddn 0 {vdd}
vnzp  nzp 0 dc {vcm} ac 1
vnzn  nzn 0 {vcm}
vnzc  nzclk 0 {vdd}
xnz   nzp nzn nzclk nzoutp nzoutn vddn 0 0 0 0 0 0 elvs_sacmp
vnzr  xnz.rst 0 0
vnzi  nzint 0 {vint}
lnzdp xnz.dp nzint 1
lnzdn xnz.dn nzint 1
lnzsp xnz.sp 0 1
lnzsn xnz.sn 0 1

* The operating point would leave the NOR latch metastable.
.ic v(nzoutp)=0
.end
