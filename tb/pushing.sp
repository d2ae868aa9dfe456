dublo frequency pushing by VDDC at mid-code
.include ../src/dublo.spice
.include ../src/coil.spice
.param code=16 vddc_end=0.6
.include fixture.spice

.control
save v(tp) v(tn)
setplot const
let supply = vector(7) * 0.05 + 0.6
let freq = vector(7)
let index = 0
while index < 7
  let supply_now = supply[index]
  alterparam vddc_end = $&supply_now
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

* LARGEST SLOPE BETWEEN ADJACENT SUPPLIES
let slope = abs(freq[1,6] - freq[0,5]) / 0.05 / 1e6
let mhz_per_v = vecmax(slope)
print mhz_per_v
.endc
.end
