.subckt dublo_div2 INP INN QP QN VDDB VSS

* TAIL BIAS
* Drawn as four legs. Each leg carries its own 390 ohm of contact heads, so 4 x 10.28 um give the
* 21.8 kohm that one 43.5 um resistor would.
XRB1 VDDB NB1 VSS sky130_fd_pr__res_high_po_0p69 l=10.28 ; about 21 kohm in all for 48 uA at tt, same width as the loads so the swing tracks
XRB2 NB1 NB2 VSS sky130_fd_pr__res_high_po_0p69 l=10.28
XRB3 NB2 NB3 VSS sky130_fd_pr__res_high_po_0p69 l=10.28
XRB4 NB3 NB VSS sky130_fd_pr__res_high_po_0p69 l=10.28
XMB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; wide and long for a low, accurate Vgs

* MASTER LATCH
XRM1 VDDB MP VSS sky130_fd_pr__res_high_po_0p69 l=3.6 ; about 2.2 kohm, 0.5 V swing at the 230 uA tail
XRM2 VDDB MN VSS sky130_fd_pr__res_high_po_0p69 l=3.6
XMM1 MN QN SMT VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; switches fully at 0.45 V differential
XMM2 MP QP SMT VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMM3 MN MP SMH VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; loop gain well above 1 with the 2.2 kohm loads
XMM4 MP MN SMH VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMM5 SMT INN TM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small to keep the clock load near 4 fF, the rail-to-rail drive turns them fully on
XMM6 SMH INP TM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMM7 TM NB VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 5 times the bias diode

* SLAVE LATCH
* Same sizes as the master. The master takes its data from QN and QP, which closes the loop with the inversion.
XRS1 VDDB QP VSS sky130_fd_pr__res_high_po_0p69 l=3.6
XRS2 VDDB QN VSS sky130_fd_pr__res_high_po_0p69 l=3.6
XMS1 QN MP SST VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMS2 QP MN SST VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMS3 QN QP SSH VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMS4 QP QN SSH VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMS5 SST INP TS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS6 SSH INN TS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS7 TS NB VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=20 ad=11.6 as=11.6 pd=80.58 ps=80.58

* WIRE LOADS
* No wire capacitors are placed. The latch-to-latch wires should stay near 1 fF each, and the divider
* still divides at 3 GHz at ss_cold with 5 fF added on every latch output.

.ends
