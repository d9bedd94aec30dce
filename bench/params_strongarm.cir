elvs column StrongARM offset for the real-number model
* ------------------------------------------------------------------------
* params_strongarm.cir   StrongARM on an adaptive input staircase
* ------------------------------------------------------------------------
* Sourced by params.sp, whose control lines step the input once a clock.
.include "@HEADER@"
.include "@NETLIST@"

.param tck = 312.5n
.param vcm = 0.375

vdda vdda 0 {vdd}

* The clock is ideal with 1 ns edges. Through the kit buffer the ramp
* stopped with 'timestep too small' in some samples.
vsclk sclk 0 pulse(0 {vdd} {tck/2} 1n 1n {tck/2-1n} {tck})
* The inputs are ideal sources. Behind 2 kOhm and 4 pF the transient
* stopped on the input node in some samples, and where it ran at 0.1 ns
* the flips came in the same cycles as from ideal sources.
vsinp sinp 0 dc @START@
vsinn sinn 0 {vcm}
xsa   sinp sinn sclk soutp soutn vdda 0 0 0 0 0 0 elvs_sacmp
* Each output carries 3 fF, the input of the kit buffer that reads it in
* the column. The buffer itself stopped the time step here.
csoutp soutp 0 3f
csoutn soutn 0 3f

* The operating point would leave the NOR latch metastable. The tail and
* the set gates' midpoints are held by leakage alone in reset.
.ic v(soutp)=0
.nodeset v(xsa.tail)=0.45 v(xsa.setp_m)=0.2 v(xsa.setn_m)=0.2
.end
