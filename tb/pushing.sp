dublo frequency pushing by VDDC at mid-code
.include ../src/dublo.spice
.include ../src/coil.spice
.param code=16 vddc_end=0.6
.include fixture.spice

.control
* FAST START
* As in the sweep, each supply starts from the operating point with a 0.1 pC kick into TP and
* no initial condition across the tank.
alterparam fast_start=1

* 4 ps step, as in the sweep: the row is a slope between supplies, and the trapezoidal rule's
* nearly even shift of every frequency (tb/sweep.sp) falls out of it. At tt the row read 29.159
* MHz/V at 2 ps (the CI run of 68af9db) and 29.205 at 4 ps (a scratch run of this deck), a change of
* 1 ppm of f in one step of 0.05 V.

setplot const
let supply = vector(7) * 0.05 + 0.6
let freq = vector(7)
let measured = 0
let index = 0
while index < 7
  let supply_now = supply[index]
  alterparam vddc_end = $&supply_now
  reset
  save v(tp) v(tn)
  tran 4p 26n 0 4p
  let tank_start = -1
  let tank_end = -1
  meas tran tank_start when v(tp)=v(tn) rise=1 td=15n
  meas tran tank_end when v(tp)=v(tn) rise=21 td=15n
  set run_plot = $curplot
  setplot const
  let run_start = {$run_plot}.tank_start
  let run_end = {$run_plot}.tank_end
  if run_end > 0
    let freq_now = 20 / (run_end - run_start)
    print freq_now
    let freq[index] = freq_now
    let measured = measured + 1
  end
  destroy $run_plot
  let index = index + 1
end

* LARGEST SLOPE BETWEEN ADJACENT SUPPLIES
if measured > 6.5
  let slope = abs(freq[1,6] - freq[0,5]) / 0.05 / 1e6
  let mhz_per_v = vecmax(slope)
  print mhz_per_v
end
.endc
.end
