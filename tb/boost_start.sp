dublo start in the start-boost mode: VDDB absent (code 0), the pair's body forward biased by its network
.include ../src/dublo.spice
.include ../src/coil.spice
.param code=0 vddc_end={vdd}
.include fixture.spice

* START
* from_op=0: VDDC ramps from 0 V in 10 ns and the 1 uA, 1 ns kick lands at the ramp's end. From the
* operating point (from_op=1), a rail too slow to lift BODY, only the network's DC level counts;
* the same kick lands at 0 s, and t90 is counted from it. A later kick would let the tank grow
* from the operating point's numerical residue first: at ff_hot that alone reached 90% by 9 ns.
.param from_op=0
.csparam from_op={from_op}

.control
alterparam vddb_on=0
if from_op > 0.5
  alterparam fast_start=1
  alterparam kick_amp=1u
  alterparam kick_width=1n
end
reset
* 4 ps step: an envelope, a peak or a count (tb/startup.sp gives the reason)
save v(tp) v(tn) xdut.xcore.body
tran 4p 80n 0 4p
let vdiff = v(tp) - v(tn)
meas tran amp_v max vdiff from=70n to=80n
wrdata boost_tank vdiff ; for the datasheet's start-up curve

* BODY in DC (the operating point) or at the end of the ramp
if from_op > 0.5
  meas tran body_dc_v find xdut.xcore.body at=0
else
  meas tran body_ramp_v find xdut.xcore.body at=10n
end

* A seed that never grows leaves no t90.
if amp_v > 0.1
  let t90 = -1
  meas tran t90 when vdiff=$&amp_v*0.9 rise=1
  if t90 > 0
    let t90_ns = t90 * 1e9
    print t90_ns
  end
  * BODY over 20 whole cycles at the end of the run
  meas tran cycle_from when vdiff=0 rise=1 td=68n
  meas tran cycle_to when vdiff=0 rise=21 td=68n
  meas tran body_avg_v avg xdut.xcore.body from=cycle_from to=cycle_to
end
.endc
.end
