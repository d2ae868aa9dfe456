.subckt dublo TP TN CT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CLKP CLKN F8 VDDC VDDB VSS

* TANK
XFEED VDDC CT VSS dublo_feed
XCORE TP TN G0 G1 G2 G3 G4 S0 S1 S2 S3 S4 VDDC VDDB VSS dublo_core

* TRIM DRIVERS
XTRIM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 G0 G1 G2 G3 G4 S0 S1 S2 S3 S4 VDDC VDDB VSS dublo_trim

* CARRIER BUFFERS
XBUFP TP CLKP VDDB VSS dublo_buffer
XBUFN TN CLKN VDDB VSS dublo_buffer

* DIVIDE BY 8
XDIV2 CLKP CLKN QP QN VDDB VSS dublo_div2
XCONV QP Q2 VDDB VSS dublo_buffer
XDUMMY QN VSS sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 ; the drawn converter's input, 13.4 fF at 2.44 GHz, so the latches stay balanced
XDIV4 Q2 F8 VDDB VSS dublo_div4

.ends
