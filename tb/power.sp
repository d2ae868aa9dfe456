dublo core power through the feed at mid-code, from the operating point
.include ../src/dublo.spice
.include ../src/coil.spice
.include ../cells/dublo_core.spice
.include ../cells/dublo_trim.spice
.include ../cells/dublo_buffer.spice
.include ../cells/dublo_div2.spice
.include ../cells/dublo_div4.spice
.param code=16 vddc_end={vdd}
.include fixture.spice
.include fixture_routes.spice

.control
* FAST START, AS IN THE SWEEP
alterparam fast_start=1
reset
save v(tp) v(tn) v(vddc) i(vvddc)
tran 2p 26n 0 2p

* CORE POWER, OVER 20 TANK CYCLES
let tank_start = -1
let tank_end = -1
meas tran tank_start when v(tp)=v(tn) rise=1 td=15n
meas tran tank_end when v(tp)=v(tn) rise=21 td=15n
if tank_end > 0
  let freq_ghz = 20 / (tank_end - tank_start) / 1e9
  print freq_ghz
  let core_power = v(vddc) * i(vvddc) * -1e3
  meas tran core_mw avg core_power from=$&tank_start to=$&tank_end
end
.endc
.end
