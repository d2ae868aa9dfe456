* Route estimates between the blocks, for the benches that run the top level from its schematic
* around one drawn block (the core, feed, trim and buffer configurations). Each value is an
* estimate, rounded from the extracted macro (doc/records/routes.csv, make routes). The
* whole-circuit benches simulate the extracted macro and include none of these.

.subckt dublo_tank_routes TP TN CT VSS
CTP TP VSS 7.3f ; TP and TN must stay equal
CTN TN VSS 7.3f
CCT CT VSS 34f ; the metal 5 strap over the core, held by the decoupling
.ends

.subckt dublo_carrier_routes CLKP CLKN QP QN Q2 VSS
CCLKP CLKP VSS 42f ; each column from its buffer to the bottom edge and the branch to the divider
CCLKN CLKN VSS 42f
CQP QP VSS 0.7f
CQN QN VSS 1.7f
CQ2 Q2 VSS 0.4f
.ends

* One carrier output as the whole circuit loads it: 20 fF of transmitter driver, its route above and
* the drawn divide-by-2's clock input (tb/div2.sp, cin_ff, 6.8 fF)
.subckt dublo_carrier_load OUT VSS
CLOAD OUT VSS 69f
.ends

.subckt dublo_trim_routes G0 G1 G2 G3 G4 S0 S1 S2 S3 S4 VSS
CWG0 G0 VSS 3.8f
CWG1 G1 VSS 2.3f
CWG2 G2 VSS 3.6f
CWG3 G3 VSS 3.8f
CWG4 G4 VSS 4.5f
CWS0 S0 VSS 4.8f
CWS1 S1 VSS 3.9f
CWS2 S2 VSS 2.7f
CWS3 S3 VSS 2.0f
CWS4 S4 VSS 2.3f
.ends
