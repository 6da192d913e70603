* Loop filter: series R and Cz with a MIM part of Cp

.subckt lpf vctrl vss
XRz vctrl zero vss sky130_fd_pr__res_high_po w=2 l=66.6  $ 11 kohm, 33 squares at w=2 to match the pump reference
XCz zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=44  $ 80 pF as 44 tiles of 30 um
XCp vctrl vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2 pF, the varactors and pump make up the rest of Cp
Cwzero zero vss 9f  $ 60 um from resistor to capacitor bank
.ends lpf
