dublo start-up from the VDDC ramp at code 31
.include ../src/dublo.spice
.include ../src/coil.spice
.param code=31 vddc_end={vdd}
.include fixture.spice

* RUN LENGTH
* The final amplitude is taken over the last 10 ns. A start near 50 ns has settled well before
* 80 ns, and a row that looks at slower starts sets stop_ns itself.
.param stop_ns=80
.csparam stop_ns={stop_ns}

.control
let stop = stop_ns * 1e-9
let settled = stop - 10n
* STEP
* 4 ps, about 100 points a cycle at 2.44 GHz: an envelope, a peak or a count needs no finer step.
* At ss_cold and ff_hot, 4 ps against 2 ps moved t90 by 3 ps and the amplitude by 0.012% (scratch
* runs of this deck, code 31, 0.6 V). A peak read from the points falls short by at most
* 1 - cos(pi 4 ps / 410 ps), 0.05%. The trapezoidal rule reads a tank's frequency lower at a
* longer step (typ at tt: 189 ppm lower at 4 ps than at 2 ps, scratch runs), so the typ and trim
* benches, whose rows are absolute frequencies, keep 2 ps.
save v(tp) v(tn)
tran 4p $&stop 0 4p
let vdiff = v(tp) - v(tn)
meas tran amp_v max vdiff from=$&settled to=$&stop
wrdata startup_tank vdiff ; for the datasheet's start-up curve

* A seed that never grows leaves no t90.
if amp_v > 0.1
  meas tran t90 when vdiff=$&amp_v*0.9 rise=1
  let t90_ns = t90 * 1e9
  print t90_ns
end

.endc
.end
