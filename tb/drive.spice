* Macro fixture of the model's block runs: one source across the coil sets the differential
* tank voltage. The including deck sets code, amp and drive_hz.

* SUPPLIES
vvddc vddc_src 0 dc {vdd}
rvddc vddc_src vddc 1
vvddb vddb_src 0 dc {vddb}
rvddb vddb_src vddb 1

* TRIM PINS
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)}
vtrim0 trim0_src 0 dc {vddb*bit0}
rtrim0 trim0_src trim0 1k
vtrim1 trim1_src 0 dc {vddb*bit1}
rtrim1 trim1_src trim1 1k
vtrim2 trim2_src 0 dc {vddb*bit2}
rtrim2 trim2_src trim2 1k
vtrim3 trim3_src 0 dc {vddb*bit3}
rtrim3 trim3_src trim3 1k
vtrim4 trim4_src 0 dc {vddb*bit4}
rtrim4 trim4_src trim4 1k

* MACRO AND LOADS
xdut pin_p pin_n ct trim0 trim1 trim2 trim3 trim4 clkp clkn f8 vddc vddb 0 dublo
cclkp clkp 0 20f ; transmitter driver
cclkn clkn 0 20f
cf8 f8 0 50f ; on-chip test route

* TANK DRIVE
* The coil stays, so the centre tap and the tank's common mode move as in oscillation, and one
* source across it sets the differential voltage. The differential current into the macro is
* (i(vsense_p) - i(vsense_n)) / 2.
xcoil tp tn ct dublo_coil
vdrive tp tn dc 0 ac 1 sin(0 {amp} {drive_hz})
vsense_p tp pin_p dc 0
vsense_n tn pin_n dc 0
