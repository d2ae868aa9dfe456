dublo frequency over the 32 trim codes
.include ../src/dublo.spice
.include ../src/coil.spice
.param code=0 vddc_end={vdd}
.include fixture.spice

.control
save v(tp) v(tn)
setplot const
let freq = vector(32)
let index = 0
while index < 32
  alterparam code = $&index
  reset
  tran 2p 70n 0 2p
  meas tran tank_start when v(tp)=v(tn) rise=1 td=60n
  meas tran tank_end when v(tp)=v(tn) rise=21 td=60n
  let freq_now = 20 / (tank_end - tank_start)
  print freq_now
  set run_plot = $curplot
  setplot const
  let freq[index] = {$run_plot}.freq_now
  destroy $run_plot
  let index = index + 1
end

* STEPS BETWEEN ADJACENT CODES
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
.endc
.end
