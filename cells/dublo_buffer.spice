.subckt dublo_buffer IN OUT VDDB VSS

* INPUT COUPLING
* The top plate (first terminal) is on gate, so that the bottom plate's wiring loads the tank and not the gate.
XCC gate IN sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; about 53 fF, passes about 0.8 of IN to the gate, with about 13 fF at IN once drawn

* SELF-BIAS
* The resistor is entered as eight series legs so that its distributed capacitance shows in the loop.
* A single lumped instance reads the phase margin about 8 degrees high at ss. A longer resistor costs
* phase margin without lowering the loss at IN, so keep it near 125 kohm.
XRF1 mid rf1 VSS sky130_fd_pr__res_high_po_0p35 l=15.6 ; about 125 kohm in all, see above
XRF2 rf1 rf2 VSS sky130_fd_pr__res_high_po_0p35 l=15.6
XRF3 rf2 rf3 VSS sky130_fd_pr__res_high_po_0p35 l=15.6
XRF4 rf3 rf4 VSS sky130_fd_pr__res_high_po_0p35 l=15.6
XRF5 rf4 rf5 VSS sky130_fd_pr__res_high_po_0p35 l=15.6
XRF6 rf5 rf6 VSS sky130_fd_pr__res_high_po_0p35 l=15.6
XRF7 rf6 rf7 VSS sky130_fd_pr__res_high_po_0p35 l=15.6
XRF8 rf7 gate VSS sky130_fd_pr__res_high_po_0p35 l=15.6

* INPUT INVERTER
XN1 mid gate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; gm for a 0.2 V input at ss up to 3 GHz
XP1 mid gate VDDB VDDB sky130_fd_pr__pfet_01v8_lvt w=3.78 l=0.35 nf=1 ad=1.096 as=1.096 pd=8.14 ps=8.14 ; 3:1, see below

* GAIN STAGE
* Keep the device types, lengths and 3:1 ratio of the input inverter so that both trip points track.
* The 3:1 ratio centres the duty at ss, where a 2:1 nfet wins on large swings (44% at 3 GHz).
XN2 amp mid VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; smaller raises the loss at IN, larger costs phase margin
XP2 amp mid VDDB VDDB sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; 3:1

* PREDRIVER
XN3 pre amp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; fanout of 3, one finger, so its source vias clear the drain line
XP3 pre amp VDDB VDDB sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=2 ad=1.4616 as=1.4616 pd=11.24 ps=11.24 ; near rail-to-rail input from here on, so the faster standard pfet

* OUTPUT DRIVER
* Check the drive before changing nf. The kit picks its model bin from the total width, and some
* nf values lose most of the current (pfet_01v8 w=5.04 nf=3 gives about 15% of nf=1).
XN4 OUT pre VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.04 l=0.15 nf=4 ad=1.4616 as=1.4616 pd=12.4 ps=12.4 ; the 69 fF of the assembled macro's carrier rail to rail at ss_cold
XP4 OUT pre VDDB VDDB sky130_fd_pr__pfet_01v8 w=15.12 l=0.15 nf=8 ad=4.3848 as=4.3848 pd=34.88 ps=34.88 ; 3:1 for equal edges

.ends
