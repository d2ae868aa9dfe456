dublo power-up sequence: VDDC first at code 0, VDDB at 40 ns, code 31 at 60 ns
.include ../src/dublo.spice
.include ../src/coil.spice
.param code=0 vddc_end={vdd}
.include fixture.spice

.control
alterparam vddb_at=40n
alterparam code_next=31
alterparam code_at=60n
reset
* 4 ps step: an envelope, a peak or a count (tb/startup.sp gives the reason). The dip after the
* code step moves most: at tt the smallest peak read 0.99711 V at 2 ps (the CI run of 68af9db) and
* 0.99521 V at 4 ps (a scratch run of this deck), 0.19%.
save v(tp) v(tn) v(f8) v(vddb) xdut.xcore.body
tran 4p 105n 0 4p
let vdiff = v(tp) - v(tn)
let body = xdut.xcore.body
wrdata sequence_wave vdiff v(vddb) body ; for the datasheet's power-up curve

* SMALLEST PEAK AFTER THE STEP
* Rising zero crossings are counted on the samples, and the last two are left out, so that
* every crossing asked of meas below exists.
let positive = vdiff gt 0
let last = length(positive) - 1
let ahead = length(positive) - 2
let rising = positive[1,$&last] * (1 - positive[0,$&ahead]) * (time[1,$&last] gt 60n)
let cycles = mean(rising) * length(rising) - 2
let edge_prev = -1
meas tran edge_prev when vdiff=0 rise=1 td=60n
let amp_min_v = 1e3
let cycle = 1
while cycle <= cycles
  let next = cycle + 1
  meas tran edge_next when vdiff=0 rise=$&next td=60n
  meas tran peak max vdiff from=$&edge_prev to=$&edge_next
  if peak < amp_min_v
    let amp_min_v = peak
  end
  let edge_prev = edge_next
  let cycle = cycle + 1
end

* A core that stops before the end of the run gives no figure. The last rising crossing after the
* step is printed always, so that a sweep of VDDC tells a stopped core from a run that failed.
let last_edge_ns = edge_prev * 1e9
print last_edge_ns
if edge_prev > 100n
  print amp_min_v
end

* TANK CYCLES PER F8 CYCLE
let f8_threshold = v(vddb) / 2
let f8_start = -1
let f8_end = -1
let tank_start = -1
let tank_end = -1
meas tran f8_start when v(f8)=f8_threshold rise=1 td=65n
meas tran f8_end when v(f8)=f8_threshold rise=9 td=65n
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
