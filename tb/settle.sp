dublo sweep start against a long run from the ramp, codes 0, 16 and 31
.include ../src/dublo.spice
.include ../src/coil.spice
.param code=0 vddc_end={vdd}
.include fixture.spice

.control
setplot const
let worst_ppm = 0
let measured = 0
foreach code_now 0 16 31
  alterparam code = $code_now

  * FAST START, AS IN THE SWEEP
  * Both runs at 2 ps, so that they differ in their start alone. The sweep itself runs at 4 ps,
  * which lowers every code nearly alike (tb/sweep.sp).
  alterparam fast_start=1
  reset
  save v(tp) v(tn)
  tran 2p 26n 0 2p
  let tank_start = -1
  let tank_end = -1
  meas tran tank_start when v(tp)=v(tn) rise=1 td=15n
  meas tran tank_end when v(tp)=v(tn) rise=21 td=15n
  set run_plot = $curplot
  setplot const
  let fast_first = {$run_plot}.tank_start
  let fast_last = {$run_plot}.tank_end
  destroy $run_plot

  * LONG RUN FROM THE RAMP
  alterparam fast_start=0
  reset
  save v(tp) v(tn)
  tran 2p 380n 300n 2p
  let tank_start = -1
  let tank_end = -1
  meas tran tank_start when v(tp)=v(tn) rise=1 td=300n
  meas tran tank_end when v(tp)=v(tn) rise=21 td=300n
  set run_plot = $curplot
  setplot const
  let long_first = {$run_plot}.tank_start
  let long_last = {$run_plot}.tank_end
  destroy $run_plot

  if fast_last > 0
    if long_last > 0
      let fast_hz = 20 / (fast_last - fast_first)
      let long_hz = 20 / (long_last - long_first)
      let ppm = (fast_hz - long_hz) / long_hz * 1e6
      echo code $code_now fast $&fast_hz long $&long_hz ppm $&ppm
      if abs(ppm) > abs(worst_ppm)
        let worst_ppm = ppm
      end
      let measured = measured + 1
    end
  end
end

if measured > 2.5
  let settle_ppm = worst_ppm
  print settle_ppm
end
.endc
.end
