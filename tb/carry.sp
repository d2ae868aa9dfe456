dublo carry step from trim code 15 to code 16
.include ../src/dublo.spice
.include ../src/coil.spice
.include ../cells/dublo_core.spice
.include ../cells/dublo_feed.spice
.include ../cells/dublo_buffer.spice
.include ../cells/dublo_div2.spice
.include ../cells/dublo_div4.spice
.param code=15 vddc_end={vdd}
.include fixture.spice
.include fixture_routes.spice

.control
* FAST START, AS IN THE SWEEP
alterparam fast_start=1

setplot const
let freq = vector(2)
let measured = 0
let index = 0
foreach code_now 15 16
  alterparam code = $code_now
  reset
  save v(tp) v(tn)
  tran 2p 26n 0 2p
  let tank_start = -1
  let tank_end = -1
  meas tran tank_start when v(tp)=v(tn) rise=1 td=15n
  meas tran tank_end when v(tp)=v(tn) rise=21 td=15n
  set run_plot = $curplot
  setplot const
  let run_start = {$run_plot}.tank_start
  let run_end = {$run_plot}.tank_end
  if run_end > 0
    let freq[index] = 20 / (run_end - run_start)
    let measured = measured + 1
  end
  destroy $run_plot
  let index = index + 1
end

* Code 16 switches every bit and its driver, so it must run below code 15 by about one step.
if measured > 1.5
  let freq_code15_ghz = freq[0] / 1e9
  let freq_code16_ghz = freq[1] / 1e9
  let step_pct = (freq[0] - freq[1]) / freq[0] * 100
  print freq_code15_ghz freq_code16_ghz step_pct
end
.endc
.end
