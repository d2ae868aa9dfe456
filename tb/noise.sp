dublo phase noise, a Leeson estimate from .noise
.include ../src/dublo.spice
.include ../src/coil.spice
.param code=16 vddc_end={vdd}
.include fixture.spice
inoise_ref tp tn dc 0 ac 1 ; input reference that .noise requires, no current flows

.control
save v(tp) v(tn)
tran 2p 70n 0 2p
meas tran tank_start when v(tp)=v(tn) rise=1 td=50n
meas tran tank_end when v(tp)=v(tn) rise=41 td=50n
let freq_hz = 40 / (tank_end - tank_start)
print freq_hz
let vdiff = v(tp) - v(tn)
meas tran amp_v max vdiff from=50n to=70n

* Noise of the linearised pair and tank at the operating point, at the carrier frequency.
* The pair's noise factor is read from the device contributions by the post script.
let freq_stop = freq_hz * 1.001
delete all
noise v(tp, tn) inoise_ref lin 2 $&freq_hz $&freq_stop 1
setplot noise1
set filetype=ascii
write noise.raw all
.endc
.end
