dublo sustained oscillation at a low VDDC
.include ../src/dublo.spice
.include ../src/coil.spice
.param code=31 vddc_end={vdd}
.include fixture.spice

.control
save v(tp) v(tn)
tran 2p 200n 0 2p
let vdiff = v(tp) - v(tn)
meas tran amp_v max vdiff from=190n to=200n
.endc
.end
