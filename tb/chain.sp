dublo divider chain at code 0
.include ../src/dublo.spice
.include ../src/coil.spice
.param code=0 vddc_end={vdd}
.include fixture.spice

.control
* FAST START
* Only the steady division is judged, so the run starts from the operating point with both rails
* up and a 0.1 pC kick into TP, as the sweep does.
alterparam fast_start=1
reset
* 4 ps step: an envelope, a peak or a count (tb/startup.sp gives the reason)
save v(tp) v(tn) v(f8) v(vddb)
tran 4p 42n 0 4p

* TANK CYCLES PER F8 CYCLE
let f8_threshold = v(vddb) / 2
let f8_start = -1
let f8_end = -1
let tank_start = -1
let tank_end = -1
meas tran f8_start when v(f8)=f8_threshold rise=1 td=12n
meas tran f8_end when v(f8)=f8_threshold rise=9 td=12n
if f8_start > 0
  meas tran tank_start when v(tp)=v(tn) rise=1 td=$&f8_start
  meas tran tank_end when v(tp)=v(tn) rise=65 td=$&f8_start
end
if f8_end > 0 and tank_end > 0
  let ratio = (f8_end - f8_start) / 8 / ((tank_end - tank_start) / 64)
  print ratio
end
.endc
.end
