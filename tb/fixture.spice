* Whole-circuit fixture shared by the benches. The including deck sets code and vddc_end.
* The dc values serve .op and .noise; a transient starts from the ramps at zero.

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

* MACRO, COIL AND LOADS
xdut tp tn ct trim0 trim1 trim2 trim3 trim4 clkp clkn f8 vddc vddb 0 dublo
xcoil tp tn ct dublo_coil
cclkp clkp 0 20f ; transmitter driver
cclkn clkn 0 20f
cf8 f8 0 50f ; on-chip test route

* START KICK
ikick 0 tp pulse(0 1u 10n 10p 10p 1n 1)
