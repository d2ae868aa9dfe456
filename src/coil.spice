.subckt dublo_coil TP TN CT

* TWO COUPLED HALVES
L1 TP tap_p 3n ; 2 L (1 + k) = 9 nH differential
R1 tap_p CT 6.9 ; 13.8 ohm in series gives Q = 10 at 2.44 GHz
L2 CT tap_n 3n
R2 tap_n TN 6.9
K1 L1 L2 0.5

.ends
