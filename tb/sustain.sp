dublo sustained oscillation at code 31 after VDDC sags from 0.7 V to a low level
.include ../src/dublo.spice
.include ../src/coil.spice
.param code=31 vddc_end=0.7 sag_level={vdd}
.include fixture.spice

.control
alterparam vddc_next=sag_level
alterparam vddc_move_at=40n
alterparam vddc_move_time=20n
reset
* 4 ps step: an envelope, a peak or a count (tb/startup.sp gives the reason)
save v(tp) v(tn)
tran 4p 200n 0 4p
let vdiff = v(tp) - v(tn)
meas tran amp_v max vdiff from=190n to=200n
.endc
.end
