.subckt dublo TP TN CT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CLKP CLKN F8 VDDC VDDB VSS

* TANK
XFEED VDDC CT VSS dublo_feed
XCORE TP TN G0 G1 G2 G3 G4 S0 S1 S2 S3 S4 VSS dublo_core

* TRIM DRIVERS
XTRIM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 G0 G1 G2 G3 G4 S0 S1 S2 S3 S4 VDDC VDDB VSS dublo_trim
XTRIMW G0 G1 G2 G3 G4 S0 S1 S2 S3 S4 VSS dublo_trim_routes

* CARRIER BUFFERS
XBUFP TP CLKP VDDB VSS dublo_buffer
XBUFN TN CLKN VDDB VSS dublo_buffer

* DIVIDE BY 8
XDIV2 CLKP CLKN QP QN VDDB VSS dublo_div2
XCONV QP Q2 VDDB VSS dublo_buffer
XDUMMY QN VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; QN sees the converter's input load, so the latches stay balanced
XDIV4 Q2 F8 VDDB VSS dublo_div4

* ROUTE LOADS
* Estimated from the floorplan, with the core on the coil edge with TP, TN and CT pinned there, one tank buffer
* mirrored on each side of it, the feed beyond the TN-side buffer. Each tank node has about 40 um of
* 2 um metal 4 and a 10 x 10 um metal 5 pin (3.8 and 2.2 fF) and a short metal 3 stub into its
* buffer. TP and TN must stay equal.
CTP TP VSS 8f
CTN TN VSS 8f
CCT CT VSS 8f ; about 60 um of 3 um metal 4 from the feed and its pin, held by the decoupling
CCLKP CLKP VSS 10f ; estimated carrier route to the divider and the macro edge
CCLKN CLKN VSS 10f
CQP QP VSS 2f ; estimated
CQN QN VSS 2f
CQ2 Q2 VSS 3f ; estimated

.ends

.subckt dublo_trim_routes G0 G1 G2 G3 G4 S0 S1 S2 S3 S4 VSS

* Estimated wires from the trim drivers into the drawn core, about 40 um of metal 1 each
CWG0 G0 VSS 4f
CWG1 G1 VSS 4f
CWG2 G2 VSS 4f
CWG3 G3 VSS 4f
CWG4 G4 VSS 4f
CWS0 S0 VSS 4f
CWS1 S1 VSS 4f
CWS2 S2 VSS 4f
CWS3 S3 VSS 4f
CWS4 S4 VSS 4f

.ends
