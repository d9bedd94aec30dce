elvs_sample tracking
.param vdd=1.2
vdda vdda 0 {vdd}
vcm vcm 0 0.375
vin vin_src 0 pwl 0 0.2 100n 0.2 101n 1.0
rsrc vin_src vin 10k
xdut vin x xr vcm trk xrst hold vcm vdda 0 elvs_sample
vtrk trk 0 {vdd}
vxrst xrst 0 {vdd}
vhold hold 0 0
.tran 1n 800n
.meas tran vs_end find v(xdut.s) at=700n
.control
run
.endc
.end
