dublo start-up from the VDDC ramp at code 31
.include ../src/dublo.spice
.include ../src/coil.spice
.param code=31 vddc_end={vdd}
.include fixture.spice

.control
save v(tp) v(tn)
tran 2p 120n 0 2p
let vdiff = v(tp) - v(tn)
meas tran amp_v max vdiff from=110n to=120n
wrdata startup_tank vdiff ; for the datasheet's start-up curve

* A seed that never grows leaves no t90.
if amp_v > 0.1
  meas tran t90 when vdiff=$&amp_v*0.9 rise=1
  let t90_ns = t90 * 1e9
  print t90_ns
end

.endc
.end
