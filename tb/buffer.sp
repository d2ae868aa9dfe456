dublo_buffer testbench
.include ../cells/dublo_buffer.spice
.include routes.spice

* SUPPLY
* The ramp is for the bias start-up run. The ac runs use the dc value.
vvddb vddb_src 0 dc {vddb} pwl(0 0 10n {vddb})
rvddb vddb_src vddb 1

* TANK STAND-IN
* A sine at the tank dc level through the tank's 700 ohm impedance at resonance.
vin tank 0 dc {vdd} ac 1
vsig src tank dc 0 sin(0 0.2 2.44g)
rsrc src in 700

* DEVICE UNDER TEST
xdut in out vddb 0 dublo_buffer

* LOAD
xload out 0 dublo_carrier_load

* LOOP PROBES
iinjg 0 xdut.gate dc 0 ac 0
iinjo 0 xdut.mid dc 0 ac 0

.control

* BIAS START-UP
alter @vsig[sin] = [ 0 0 2.44g ]
tran 10p 300n
let vfinal = v(xdut.gate)[length(v(xdut.gate)) - 1]
let band = abs(v(xdut.gate) - vfinal) - 0.1 * vfinal
* Time after the ramp, held at zero before it so that a gate already in the band reads 0 ns
let after_ns = 1e9 * (time - 10n) * (time gt 10n)
meas tran settle_ns find after_ns when band=0 fall=last

* SWITCHING, SMALL INPUT
alter @vsig[sin] = [ 0 0.2 2.44g ]
tran 0.5p 48.2n
let supply_ma = -1000 * i(vvddb)
let high_pct = 100 * (v(out) gt 0.5 * v(vddb_src))
meas tran current_ma avg supply_ma from=40n to=48.19672n
meas tran duty_pct avg high_pct from=40n to=48.19672n
meas tran swing_v pp v(out) from=40n to=48.19672n

* SWITCHING, LARGE INPUT
alter @vsig[sin] = [ 0 0.9 2.44g ]
tran 0.5p 48.2n
let high_pct = 100 * (v(out) gt 0.5 * v(vddb_src))
meas tran duty_large_pct avg high_pct from=40n to=48.19672n
meas tran swing_large_v pp v(out) from=40n to=48.19672n

* INPUT ADMITTANCE
ac dec 50 1g 10g
let yin = (v(src) - v(in)) / 700 / v(in)
let cin = 1e15 * imag(yin) / (2 * pi * frequency)
let rin = 1e-3 / real(yin)
meas ac cin_ff find cin at=2.44g
meas ac rin_kohm find rin at=2.44g

* SELF-BIAS LOOP
* Nodal impedances from two injections give L = -Zgo*Zog/(Zgg*Zoo) around gate and mid.
alter vin acmag=0
alter iinjg acmag=1
ac dec 50 1k 100g
let zgg = v(xdut.gate)
let zog = v(xdut.mid)
set gate_run = $curplot
alter iinjg acmag=0
alter iinjo acmag=1
ac dec 50 1k 100g
let zgo = v(xdut.gate)
let zoo = v(xdut.mid)
let loop = -(zgo * {$gate_run}.zog) / ({$gate_run}.zgg * zoo)
let loop_mag = mag(loop)
let margin = 180 + 180 / pi * cph(loop)
meas ac pm_deg find margin when loop_mag=1 cross=1

.endc
.end
