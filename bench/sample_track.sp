elvs_sample tracking of a full-scale step
* ------------------------------------------------------------------------
* sample_track.sp   full-scale step through the pixel source
* ------------------------------------------------------------------------
.param vdd = 1.2
.param lsb = '0.8/2048'

vdda vdda 0 {vdd}
vcm  vcm  0 0.375

* rising and falling full-scale steps, 10 kOhm and 1 pF of column line each
vup   up_src   0 pwl(0 0.2 10n 0.2 11n 1.0)
vdown down_src 0 pwl(0 1.0 10n 1.0 11n 0.2)
xrup   up_src   vin_up   0 rppd w=0.5e-6 l=18.96e-6 b=0 m=1
xrdown down_src vin_down 0 rppd w=0.5e-6 l=18.96e-6 b=0 m=1
cup   vin_up   0 1p
cdown vin_down 0 1p

* tracking with x held at vcm
vtrk  trk  0 {vdd}
vxrst xrst 0 {vdd}
vhold hold 0 0
xup   vin_up   x_up   xr_up   vcm trk xrst hold vcm vdda 0
+ 0 0 0 0 0 0 0 elvs_sample
xdown vin_down x_down xr_down vcm trk xrst hold vcm vdda 0
+ 0 0 0 0 0 0 0 elvs_sample

.tran 1n 620n
.meas tran s_up   find v(xup.s)   at=610n
.meas tran s_down find v(xdown.s) at=610n
.meas tran track_err_up_lsb   param='abs(1.0-s_up)/lsb'
.meas tran track_err_down_lsb param='abs(s_down-0.2)/lsb'
.meas tran track_err_lsb      param='max(track_err_up_lsb,track_err_down_lsb)'
.end
