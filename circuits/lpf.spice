* Loop filter: series R and Cz with a MIM part of Cp

.subckt lpf vctrl vss
* 11 kohm, about 33 squares at w=2 for matching with the pump reference
XRz vctrl zero vss sky130_fd_pr__res_high_po w=2 l=66.6
* 80 pF as 44 tiles of 30 um x 30 um
XCz zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=44
* 2 pF, the rest of Cp is the varactors and the pump
XCp vctrl vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* 60 um route from resistor to capacitor bank
Cwzero zero vss 9f
.ends lpf
