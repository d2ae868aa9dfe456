dublo device stress in the start-boost mode: VDDB absent (code 0), from the operating point
.include ../src/dublo.spice
.include ../src/coil.spice
.param code=0 vddc_end={vdd}
.include fixture.spice

.control
alterparam vddb_on=0
alterparam fast_start=1
reset
* 4 ps step: an envelope, a peak or a count (tb/startup.sp gives the reason)
save v(tp) v(tn) xdut.xcore.body
+ xdut.g0 xdut.xcore.a0 xdut.xcore.b0 xdut.g1 xdut.xcore.a1 xdut.xcore.b1
+ xdut.g2 xdut.xcore.a2 xdut.xcore.b2 xdut.g3 xdut.xcore.a3 xdut.xcore.b3
+ xdut.g4 xdut.xcore.a4 xdut.xcore.b4
tran 4p 80n 0 4p
let vdiff = v(tp) - v(tn)
meas tran amp_v max vdiff from=70n to=80n

* PAIR, DRAINS ON THE TANK AND SOURCES ON VSS: |VDS| and |VGS| are the tank nodes, |VGD| the
* differential swing
let pair_ds_p = abs(v(tp))
let pair_ds_n = abs(v(tn))
let pair_gd = abs(vdiff)
meas tran pair_ds_p_v max pair_ds_p from=0 to=80n
meas tran pair_ds_n_v max pair_ds_n from=0 to=80n
meas tran pair_gd_v max pair_gd from=0 to=80n
let stress_v = pair_gd_v
if pair_ds_p_v > stress_v
  let stress_v = pair_ds_p_v
end
if pair_ds_n_v > stress_v
  let stress_v = pair_ds_n_v
end

* TRIM SWITCHES, ALL OFF: channel and gate oxide to either side
foreach bit 0 1 2 3 4
  let switch_ds = abs(v(xdut.xcore.a$bit) - v(xdut.xcore.b$bit))
  let gate_a = abs(v(xdut.g$bit) - v(xdut.xcore.a$bit))
  let gate_b = abs(v(xdut.g$bit) - v(xdut.xcore.b$bit))
  meas tran switch_ds_v max switch_ds from=0 to=80n
  meas tran gate_a_v max gate_a from=0 to=80n
  meas tran gate_b_v max gate_b from=0 to=80n
  if switch_ds_v > stress_v
    let stress_v = switch_ds_v
  end
  if gate_a_v > stress_v
    let stress_v = gate_a_v
  end
  if gate_b_v > stress_v
    let stress_v = gate_b_v
  end
end

* A core that stays still stresses nothing, so it must oscillate.
if amp_v > 0.1
  print stress_v amp_v
  * BODY in DC (the operating point) and over 20 whole cycles at the end of the run
  meas tran body_dc_v find xdut.xcore.body at=0
  meas tran cycle_from when vdiff=0 rise=1 td=68n
  meas tran cycle_to when vdiff=0 rise=21 td=68n
  meas tran body_avg_v avg xdut.xcore.body from=cycle_from to=cycle_to
end
.endc
.end
