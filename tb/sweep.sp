dublo frequency over the 32 trim codes
.include ../src/dublo.spice
.include ../src/coil.spice
.param code=0 vddc_end={vdd}
.include fixture.spice

.control
* FAST START
* Each code starts from the operating point with both rails up and a 0.1 pC kick into TP, which
* reaches full swing within a few cycles. No initial condition is set across the tank, because
* the operating point would then drive about 72 mA through the coil.
alterparam fast_start=1

* STEP
* 4 ps, about 100 points a cycle. The trapezoidal rule reads a tank low by about (2 pi f h)^2 / 12,
* which grows with the step: against 2 ps, every code read 159 to 251 ppm lower (code 31 to code
* 0, tt, a scratch run of this deck). The rows are steps between adjacent codes and a crossing code,
* which that nearly even shift moved by under 0.001 point and by 0.06 code. The model bench compares
* the model with the transistors at this same step; the trim and typ, whose rows are absolute
* frequencies, keep 2 ps.

setplot const
let freq = vector(32)
let measured = 0
let index = 0
while index < 32
  alterparam code = $&index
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

* STEPS BETWEEN ADJACENT CODES
if measured > 31.5
  let step = (freq[0,30] - freq[1,31]) / freq[0,30] * 100
  let step_max_pct = vecmax(step)
  let step_min_pct = vecmin(step)
  print step_max_pct step_min_pct

  * FRACTIONAL CODE AT 2.44 GHZ
  let target_code = -1
  let index = 0
  while index < 31
    if freq[index] >= 2.44e9
      if freq[index + 1] < 2.44e9
        let target_code = index + (freq[index] - 2.44e9) / (freq[index] - freq[index + 1])
      end
    end
    let index = index + 1
  end
  if target_code >= 0
    print target_code
  end
end
.endc
.end
