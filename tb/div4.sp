div4 testbench
.include ../cells/dublo_div4.spice

.param fin=1.22e9
.param ffast=1.5e9
.param cycles=16
.param tskip={40/fin}
.param tstop={tskip + (cycles+4)*4/min(fin,ffast)}

* SUPPLIES
vvddb vddb_src 0 {vddb}
rvddb vddb_src vddb 1
vvdrv vdrv 0 {vddb} ; drivers on their own rail so that i(vvddb) holds the divider alone

* INPUT DRIVER
* Two kit inverters stand in for the output stage of the CML-to-CMOS buffer.
vclk clk_src 0 pulse(0 {vddb} 0 40p 40p {0.5/fin-40p} {1/fin})
xpd1 clk_mid clk_src vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd1 clk_mid clk_src 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd2 clk_drv clk_mid vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd2 clk_drv clk_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vprobe clk_drv in 0

* DEVICE UNDER TEST
xdut in f8 vddb 0 dublo_div4
cf8 f8 0 50f ; on-chip test route

* SECOND DIVIDER AT 1.5 GHZ
vvddb_fast vddb_fast 0 {vddb}
vclk_fast fast_src 0 pulse(0 {vddb} 0 40p 40p {0.5/ffast-40p} {1/ffast})
xpf1 fast_mid fast_src vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnf1 fast_mid fast_src 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpf2 in_fast fast_mid vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnf2 in_fast fast_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfast in_fast f8_fast vddb_fast 0 dublo_div4
cf8_fast f8_fast 0 50f

.tran 2p {tstop}

* MEASUREMENTS
.meas tran t_first when v(f8)={vddb/2} rise=1 td={tskip}
.meas tran t_last when v(f8)={vddb/2} rise={cycles+1} td={tskip}
.meas tran t_fall1 when v(f8)={vddb/2} fall=1 td={tskip}
.meas tran t_fall2 when v(f8)={vddb/2} fall=2 td={tskip}
.meas tran ratio param='(t_last-t_first)*fin/cycles'
.meas tran f8_mhz param='cycles/(t_last-t_first)/1e6'
.meas tran t_high param='t_fall1 > t_first ? t_fall1-t_first : t_fall2-t_first'
.meas tran duty_pct param='100*t_high*cycles/(t_last-t_first)'
* INTEG takes fixed times only, so the charge is summed over the same number of
* whole F8 cycles from tskip and divided by the measured span.
.meas tran q_vddb integ i(vvddb) from={tskip} to={tskip+cycles*4/fin}
.meas tran current_ma param='-q_vddb/(t_last-t_first)*1e3'
.meas tran q_in integ par('abs(i(vprobe))') from={tskip} to={tskip+cycles*4/fin}
.meas tran cin_ff param='q_in/(2*cycles*4*vddb)*1e15'
.meas tran f8_max max v(f8) from={tskip} to={tskip+cycles*4/fin}
.meas tran f8_min min v(f8) from={tskip} to={tskip+cycles*4/fin}
.meas tran swing_v param='f8_max-f8_min'

.meas tran t_first_fast when v(f8_fast)={vddb/2} rise=1 td={tskip}
.meas tran t_last_fast when v(f8_fast)={vddb/2} rise={cycles+1} td={tskip}
.meas tran ratio_fast param='(t_last_fast-t_first_fast)*ffast/cycles'

.end
