dublo whole circuit at mid-code
.include ../src/dublo.spice
.include ../src/coil.spice
.param code=16 vddc_end={vdd}
.include fixture.spice

.control
save v(tp) v(tn) v(ct) v(f8) v(vddc) v(vddb) i(vvddc) i(vvddb)
tran 2p 100n 0 2p
let vdiff = v(tp) - v(tn)
meas tran amp_v max vdiff from=80n to=100n

* A core that does not oscillate leaves every other figure without a value.
if amp_v > 0.1

  * TANK, OVER 40 CYCLES
  meas tran tank_start when v(tp)=v(tn) rise=1 td=80n
  meas tran tank_end when v(tp)=v(tn) rise=41 td=80n
  let freq_ghz = 40 / (tank_end - tank_start) / 1e9
  print freq_ghz
  meas tran vct_v avg v(ct) from=$&tank_start to=$&tank_end
  let core_current = i(vvddc) * -1e3
  meas tran core_ma avg core_current from=$&tank_start to=$&tank_end
  let core_power = v(vddc) * i(vvddc) * -1e3
  meas tran core_mw avg core_power from=$&tank_start to=$&tank_end

  * WHOLE CIRCUIT, OVER 5 F8 CYCLES
  let f8_threshold = v(vddb) / 2
  meas tran f8_start when v(f8)=f8_threshold rise=1 td=80n
  meas tran f8_end when v(f8)=f8_threshold rise=6 td=80n
  let f8_mhz = 5 / (f8_end - f8_start) / 1e6
  print f8_mhz
  let total_power = (v(vddc) * i(vvddc) + v(vddb) * i(vvddb)) * -1e3
  meas tran total_mw avg total_power from=$&f8_start to=$&f8_end
end
.endc
.end
