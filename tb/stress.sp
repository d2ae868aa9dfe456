dublo device stress at codes 0 and 31, and the on-switch gate drive at code 31
.include ../src/dublo.spice
.include ../src/coil.spice
.param code=0 vddc_end={vdd}
.include fixture.spice

.control
setplot const
let stress_v = 0
let drive_v = 0
let runs_oscillating = 0

foreach code_now 0 31
  alterparam code=$code_now
  reset
  * 4 ps step: an envelope, a peak or a count (tb/startup.sp gives the reason)
  save v(tp) v(tn)
  + xdut.g0 xdut.xcore.a0 xdut.xcore.b0 xdut.g1 xdut.xcore.a1 xdut.xcore.b1
  + xdut.g2 xdut.xcore.a2 xdut.xcore.b2 xdut.g3 xdut.xcore.a3 xdut.xcore.b3
  + xdut.g4 xdut.xcore.a4 xdut.xcore.b4
  tran 4p 100n 0 4p
  set run_plot = $curplot
  let vdiff = v(tp) - v(tn)
  meas tran amp_v max vdiff from=90n to=100n

  * PAIR, DRAINS ON THE TANK AND SOURCES ON VSS
  let pair_ds_p = abs(v(tp))
  let pair_ds_n = abs(v(tn))
  let pair_gd = abs(vdiff)
  meas tran pair_ds_p_v max pair_ds_p from=0 to=100n
  meas tran pair_ds_n_v max pair_ds_n from=0 to=100n
  meas tran pair_gd_v max pair_gd from=0 to=100n
  let run_stress = pair_gd_v
  if pair_ds_p_v > run_stress
    let run_stress = pair_ds_p_v
  end
  if pair_ds_n_v > run_stress
    let run_stress = pair_ds_n_v
  end

  * TRIM SWITCHES
  * Every switch's channel counts, and its gate oxide only while it is off. An on switch's gate
  * sits about VDDB above its channel by design, which the drive figure holds to the rail.
  let run_drive = 0
  let code_bits = $code_now
  foreach bit 0 1 2 3 4
    let switch_ds = abs(v(xdut.xcore.a$bit) - v(xdut.xcore.b$bit))
    let gate_a = v(xdut.g$bit) - v(xdut.xcore.a$bit)
    let gate_b = v(xdut.g$bit) - v(xdut.xcore.b$bit)
    meas tran switch_ds_v max switch_ds from=0 to=100n
    if switch_ds_v > run_stress
      let run_stress = switch_ds_v
    end
    let on = floor(code_bits / 2^$bit) - 2 * floor(code_bits / 2^($bit + 1))
    if on > 0.5
      meas tran gate_a_v max gate_a from=0 to=100n
      meas tran gate_b_v max gate_b from=0 to=100n
      if gate_a_v > run_drive
        let run_drive = gate_a_v
      end
      if gate_b_v > run_drive
        let run_drive = gate_b_v
      end
    else
      let gate_a_off = abs(gate_a)
      let gate_b_off = abs(gate_b)
      meas tran gate_a_off_v max gate_a_off from=0 to=100n
      meas tran gate_b_off_v max gate_b_off from=0 to=100n
      if gate_a_off_v > run_stress
        let run_stress = gate_a_off_v
      end
      if gate_b_off_v > run_stress
        let run_stress = gate_b_off_v
      end
    end
  end

  * WORST OVER THE CODES
  setplot const
  let run_amp = {$run_plot}.amp_v
  let run_stress = {$run_plot}.run_stress
  let run_drive = {$run_plot}.run_drive
  destroy $run_plot
  if run_amp > 0.1
    let runs_oscillating = runs_oscillating + 1
  end
  if run_stress > stress_v
    let stress_v = run_stress
  end
  if run_drive > drive_v
    let drive_v = run_drive
  end
end

* A core that stays still at either code stresses nothing there, so both codes must oscillate.
if runs_oscillating > 1.5
  print stress_v drive_v
end
.endc
.end
