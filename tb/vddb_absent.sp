dublo start-up from the VDDC ramp with VDDB absent, every trim switch off (code 0)
.include ../src/dublo.spice
.include ../src/coil.spice
.param code=0 vddc_end={vdd}
.include fixture.spice

.control
alterparam vddb_on=0
reset
* 4 ps step: an envelope, a peak or a count (tb/startup.sp gives the reason)
save v(tp) v(tn)
tran 4p 120n 0 4p
let vdiff = v(tp) - v(tn)
meas tran amp_v max vdiff from=110n to=120n

* A seed that never grows leaves no t90.
if amp_v > 0.1
  let t90 = -1
  meas tran t90 when vdiff=$&amp_v*0.9 rise=1
  if t90 > 0
    let t90_ns = t90 * 1e9
    print t90_ns
  end
end
.endc
.end
