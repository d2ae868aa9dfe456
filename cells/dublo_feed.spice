.subckt dublo_feed VDDC CT VSS

* FEED RESISTOR
XR1 VDDC CT VSS sky130_fd_pr__res_high_po_5p73 l=1.36 ; two legs, about 75 ohm at tt, the lowest that keeps the core under 1.4 mW
XR2 VDDC CT VSS sky130_fd_pr__res_high_po_5p73 l=1.36 ; 150 ohm a leg at tt, 59 ohm of it the contact heads, which set most of the corner spread

* CENTRE-TAP DECOUPLING
XC1 CT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 6 x 1.8 pF puts the common-mode resonance below f0
XC2 CT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 CT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 CT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5 CT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC6 CT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends
