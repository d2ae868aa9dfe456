dublo burst end at code 31 and restart: VDDB and the trim pins fall at 50 ns, VDDC at 70 ns, restart at 100 ns
.include ../src/dublo.spice
.include ../src/coil.spice
.param code=31 vddc_end={vdd}
.include fixture.spice

.control
alterparam vddb_fall_at=50n
alterparam vddc_next=0
alterparam vddc_move_at=70n
alterparam vddc_move_time=10n
alterparam restart_at=100n
reset
* 4 ps step: an envelope, a peak or a count (tb/startup.sp gives the reason)
save v(tp) v(tn) xdut.g0 xdut.g1 xdut.g2 xdut.g3 xdut.g4
tran 4p 200n 0 4p
let vdiff = v(tp) - v(tn)

* BURST AT CODE 31
meas tran amp_burst_v max vdiff from=40n to=50n
meas tran amp_after_fall_v max vdiff from=60n to=70n

* GATES AFTER THE VDDB FALL
foreach bit 0 1 2 3 4
  meas tran gate{$bit}_fall_v find v(xdut.g$bit) at=52n
  meas tran gate{$bit}_off_v find v(xdut.g$bit) at=70n
end

* RESTART
* The tank must be quiet when the restart ramp begins, or the crossing below would belong to the burst.
meas tran amp_off_v max vdiff from=95n to=100n
meas tran amp_v max vdiff from=190n to=200n
if amp_v > 0.1
  if amp_off_v < 0.1 * amp_v
    let restart_t90 = -1
    meas tran restart_t90 when vdiff=$&amp_v*0.9 rise=1 td=100n
    if restart_t90 > 0
      let t90_ns = (restart_t90 - 100n) * 1e9
      print t90_ns
    end
  end
end

* HIGHEST SWITCH GATE FROM THE RESTART ON
let gate_v = -1
foreach bit 0 1 2 3 4
  meas tran gate_max max v(xdut.g$bit) from=100n to=200n
  if gate_max > gate_v
    let gate_v = gate_max
  end
end
print gate_v
.endc
.end
