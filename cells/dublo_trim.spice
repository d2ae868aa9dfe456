.subckt dublo_trim TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 G0 G1 G2 G3 G4 S0 S1 S2 S3 S4 VDDC VDDB VSS

* ON-STATE CHANNEL LEVEL
* An on switch's channel follows the tank's common-mode second harmonic, which dips about 0.13 V
* at ff_hot. Holding the channel near 0.2 VDDC rather than VSS keeps its gate-to-channel voltage
* within the VDDB rail. The divider draws about 7 uA from VDDC.
XRL1 VDDC LOW VSS sky130_fd_pr__res_high_po_0p35 l=80
XRL2 LOW VSS VSS sky130_fd_pr__res_high_po_0p35 l=20

* ONE DRIVER A BIT
XD0 TRIM0 G0 S0 LOW VDDC VDDB VSS dublo_trim_driver
XD1 TRIM1 G1 S1 LOW VDDC VDDB VSS dublo_trim_driver
XD2 TRIM2 G2 S2 LOW VDDC VDDB VSS dublo_trim_driver
XD3 TRIM3 G3 S3 LOW VDDC VDDB VSS dublo_trim_driver
XD4 TRIM4 G4 S4 LOW VDDC VDDB VSS dublo_trim_driver

.ends

.subckt dublo_trim_driver TRIM GATE BIAS LOW VDDC VDDB VSS

* GATE, TWO INVERTERS ON VDDB
XP1 TRIMB TRIM VDDB VDDB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1 TRIMB TRIM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 GATE TRIMB VDDB VDDB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2 GATE TRIMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* GATE KEEPER
* Pulls an undriven gate to VSS once VDDB is gone, so a burst that ends with a bit on leaves
* the switch off rather than floating. Gated from VDDC, which is up whenever the core runs.
XK1 GATE VDDC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; low threshold to hold at 0.6 V, tens of uA at most against the driver

* OFF-STATE BIAS ON VDDC
XP3 BIAS GATE VDDC VDDC sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds an off switch at VDDC, so |VGD| stays under 1.95 V, and low threshold to settle at 0.6 V and 0 C
XN3 BIAS GATE LOW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends
