.subckt dublo_core TP TN G0 G1 G2 G3 G4 S0 S1 S2 S3 S4 VDDC VDDB VSS

* CROSS-COUPLED PAIR
* The pair sits in a p-well of its own (BODY) inside a deep n-well whose ring is on VDDC. The
* kit's FET models carry no gate resistance and the extraction is capacitance only, so no
* netlist shows the drawn 3.7 ohm a device (38 fingers of 5 um, one 152 ohm poly contact at each
* end, 48 ohm/sq poly). It is booked in the start margin by hand.
XM1 TP TN VSS BODY sky130_fd_pr__nfet_01v8_lvt w=190 l=0.3 nf=38 ad=27.55 as=29.0 pd=201 ps=212 ; widest pair that the tank capacitance allows once drawn, L with the most gm per farad at ss_cold
XM2 TN TP VSS BODY sky130_fd_pr__nfet_01v8_lvt w=190 l=0.3 nf=38 ad=27.55 as=29.0 pd=201 ps=212 ; 5 um fingers, narrower ones lose current to the narrow-width threshold

* START BOOST
* While VDDB is absent the pair's body is forward biased, which lowers its threshold for every
* start. The source junctions pass only 63 pA at 0.3 V at ss_cold, so they do not set the level:
* a divider from VDDC does, 0.58 of the rail (0.29 to 0.34 V at ss_cold from 0.5 to 0.6 V), and
* two diode-connected LVT clamps hold it near 0.32 V at ff_hot and 0.9 V, where the divider alone
* would give 0.52 V. Two MIMs from VDDC lift BODY with a fast rail. When VDDB is up XOFF empties
* BODY, and the core is the normal mode's.
XRT VDDC BODY VSS sky130_fd_pr__res_high_po_0p35 l=112 ; five 22.4 um segments beside the left array, 2 to 6 uA over the corners
XRB BODY VSS VSS sky130_fd_pr__res_high_po_0p35 l=154 ; seven 22 um segments beside the right array, ratio 0.58: every 20 mV of BODY at 0.5 V counts at ss_cold
XCL BODY BODY VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ; clamp, left of the pair: with XCR sinks the divider's excess at ff_hot near 0.32 V, and under 2% of its current at ss_cold
XCR BODY BODY VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ; clamp, right of the pair, the mirror of XCL
XCBL BODY VDDC sky130_fd_pr__cap_mim_m3_1 w=2.4 l=22 ; lift, left: with XCBR lifts BODY with a fast VDDC rail, as the deep n-well's unextracted capacitance to the p-well does; the widest that keeps 1.2 um from the array (capm.2b), BODY at the end of a 0.5 V ramp at ss_cold 0.20 -> 0.26 V
XCBR BODY VDDC sky130_fd_pr__cap_mim_m3_1 w=2.4 l=22 ; lift, right, the mirror of XCBL, beside the TN spine as XCBL is beside TP's
XOFF BODY VDDB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=10 ; tens of ohms once VDDB is up, so that BODY is a firm ground at the carrier's second harmonic: at w = 2 its wobble moved the normal mode's frequency by -0.43%, at w = 30 by -0.15%

* TRIM BANK, BIT 0
XB0P TP A0 dublo_core_mim1
XS0 A0 G0 B0 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; narrow, so the LSB's off-state node matches the larger bits per unit
XB0N TN B0 dublo_core_mim1
XRA0 A0 S0 VSS sky130_fd_pr__res_high_po_0p35 l=60 ; each bit's length sits near its best per-unit step, between shunting and end capacitance
XRB0 B0 S0 VSS sky130_fd_pr__res_high_po_0p35 l=60

* TRIM BANK, BIT 1
XB1P TP A1 dublo_core_mim2
XS1 A1 G1 B1 VSS sky130_fd_pr__nfet_01v8 w=8.6 l=0.15 nf=2 ad=1.247 as=2.494 pd=9.18 ps=18.36 ; trimmed with XS2 for an equal step per unit
XB1N TN B1 dublo_core_mim2
XRA1 A1 S1 VSS sky130_fd_pr__res_high_po_0p35 l=30
XRB1 B1 S1 VSS sky130_fd_pr__res_high_po_0p35 l=30

* TRIM BANK, BIT 2
XB2P TP A2 dublo_core_mim4
XS2 A2 G2 B2 VSS sky130_fd_pr__nfet_01v8 w=22 l=0.15 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74 ; bits 2 to 4 widened on the drawn core, so the step per unit matches the small bits
XB2N TN B2 dublo_core_mim4
XRA2 A2 S2 VSS sky130_fd_pr__res_high_po_0p35 l=80
XRB2 B2 S2 VSS sky130_fd_pr__res_high_po_0p35 l=80

* TRIM BANK, BIT 3
XB3P TP A3 dublo_core_mim8
XS3 A3 G3 B3 VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XB3N TN B3 dublo_core_mim8
XRA3 A3 S3 VSS sky130_fd_pr__res_high_po_0p35 l=160
XRB3 B3 S3 VSS sky130_fd_pr__res_high_po_0p35 l=160

* TRIM BANK, BIT 4
XB4P TP A4 dublo_core_mim16
XS4 A4 G4 B4 VSS sky130_fd_pr__nfet_01v8 w=105 l=0.15 nf=20 ad=15.225 as=16.747 pd=110.8 ps=121.88 ; about 6.6 um a unit, Q near 100 per branch with the VDDB gate
XB4N TN B4 dublo_core_mim16
XRA4 A4 S4 VSS sky130_fd_pr__res_high_po_0p35 l=320
XRB4 B4 S4 VSS sky130_fd_pr__res_high_po_0p35 l=320

.ends

.subckt dublo_core_mim1 TOP BOTTOM
XC1 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; the smallest unit the kit draws
.ends

.subckt dublo_core_mim2 TOP BOTTOM
X1 TOP BOTTOM dublo_core_mim1
X2 TOP BOTTOM dublo_core_mim1
.ends

.subckt dublo_core_mim4 TOP BOTTOM
X1 TOP BOTTOM dublo_core_mim2
X2 TOP BOTTOM dublo_core_mim2
.ends

.subckt dublo_core_mim8 TOP BOTTOM
X1 TOP BOTTOM dublo_core_mim4
X2 TOP BOTTOM dublo_core_mim4
.ends

.subckt dublo_core_mim16 TOP BOTTOM
X1 TOP BOTTOM dublo_core_mim8
X2 TOP BOTTOM dublo_core_mim8
.ends
