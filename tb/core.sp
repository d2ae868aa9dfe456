dublo drawn core start-up from the VDDC ramp at code 31, with the coil, the feed and both tank buffers
.include ../src/coil.spice
.include routes.spice
.include ../cells/dublo_feed.spice
.include ../cells/dublo_buffer.spice
.include ../cells/dublo_trim.spice
.param code=31 vddc_end={vdd}

* SUPPLIES
vvddc vddc_src 0 dc {vddc_end} pwl(0 0 10n {vddc_end})
rvddc vddc_src vddc 1
vvddb vddb_src 0 dc {vddb} pwl(0 0 1n {vddb})
rvddb vddb_src vddb 1

* TRIM PINS
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)}
vtrim0 trim0_src 0 dc {bit0*vddb} pwl(0 0 1n {bit0*vddb})
rtrim0 trim0_src trim0 1k
vtrim1 trim1_src 0 dc {bit1*vddb} pwl(0 0 1n {bit1*vddb})
rtrim1 trim1_src trim1 1k
vtrim2 trim2_src 0 dc {bit2*vddb} pwl(0 0 1n {bit2*vddb})
rtrim2 trim2_src trim2 1k
vtrim3 trim3_src 0 dc {bit3*vddb} pwl(0 0 1n {bit3*vddb})
rtrim3 trim3_src trim3 1k
vtrim4 trim4_src 0 dc {bit4*vddb} pwl(0 0 1n {bit4*vddb})
rtrim4 trim4_src trim4 1k

* DRAWN CORE WITH ITS TANK, FEED, DRIVERS AND LOADS
xcore tp tn g0 g1 g2 g3 g4 s0 s1 s2 s3 s4 vddc vddb 0 dublo_core
xcoil tp tn ct dublo_coil
xfeed vddc ct 0 dublo_feed
xtrim trim0 trim1 trim2 trim3 trim4 g0 g1 g2 g3 g4 s0 s1 s2 s3 s4 vddc vddb 0 dublo_trim
xtrimw g0 g1 g2 g3 g4 s0 s1 s2 s3 s4 0 dublo_trim_routes
xtank tp tn ct 0 dublo_tank_routes
xbufp tp clkp vddb 0 dublo_buffer
xbufn tn clkn vddb 0 dublo_buffer
xloadp clkp 0 dublo_carrier_load
xloadn clkn 0 dublo_carrier_load

* START KICK
ikick 0 tp pulse(0 1u 10n 10p 10p 1n 1)

.control
save v(tp) v(tn)
tran 2p 120n 0 2p
let vdiff = v(tp) - v(tn)
meas tran amp_v max vdiff from=110n to=120n
print amp_v

* A seed that never grows leaves no t90.
if amp_v > 0.1
  meas tran t90 when vdiff=$&amp_v*0.9 rise=1
  let t90_ns = t90 * 1e9
  print t90_ns
end
.endc
.end
