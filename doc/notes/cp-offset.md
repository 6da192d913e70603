# PFD and pump static offset

`benches/blocks/pfd_cp_offset.sp` finds the phase error at which the net charge per cycle is zero. With 12/24 um steering switches and no dummies it was -5.5, -28.7 and -56.2 ps at vctrl 0.5, 0.9 and 1.3 V. Part of that was the bench. The `meas integ` result disagreed with the charge on the filter capacitors, and a 0 V sense source between two capacitive nodes made the trapezoidal current ring. The bench now adds the 5 ohm vctrl route in series and integrates the current as a vector, which agrees with the capacitor charge within 0.01 fC.

The rest is switch charge. Half-width steering switches (8.4/16.8 um) and half-size dummy pass gates on vctrl bring the offset to -1.1, 0.0 and -23.8 ps. The residue at 1.3 V is still open. It appears at the turn-on of the steering gates (about 3.4 fC of the 5.5 fC), where only the pmos halves conduct and the up and down nodes sit 100 mV apart. It uses most of the 30 ps that the architecture plan gives the PFD and pump, before mismatch.
