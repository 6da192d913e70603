# PFD and pump static offset

`benches/blocks/pfd_cp_offset.sp` finds the phase error at which the net charge per cycle is zero. With 12/24 um steering switches and no dummies it was -5.5, -28.7 and -56.2 ps at vctrl 0.5, 0.9 and 1.3 V. Part of that was the bench. The `meas integ` result disagreed with the charge on the filter capacitors, and a 0 V sense source between two capacitive nodes made the trapezoidal current ring. The bench now adds the 5 ohm vctrl route in series and integrates the current as a vector, which agrees with the capacitor charge within 0.01 fC.

The rest is switch charge. Half-width steering switches (8.4/16.8 um) and half-size dummy pass gates on vctrl bring the offset to -1.1, 0.0 and -23.8 ps. The residue at 1.3 V is still open. It appears at the turn-on of the steering gates (about 3.4 fC of the 5.5 fC), where only the pmos halves conduct and the up and down nodes sit 100 mV apart. It uses most of the 30 ps that the architecture plan gives the PFD and pump, before mismatch.

## Offset at the ends of the window

The earlier pump was measured at 0.5, 0.9 and 1.3 V only. Over the whole window (`benches/blocks/pfd_cp_offset_window.sp`, 0.4 to 1.4 V) it reached 21.4 ps at 0.4 V and -36.3 ps at 1.4 V at tt, and -58.9 ps at 1.4 V at ss. Probing every switch at vctrl showed two causes. Toward either end of the window only one half of each pass gate conducts (the pmos above about 1.1 V, the nmos below about 0.7 V), and because the PFD's upb and dnb lead up and dn by 10 to 15 ps, the up and dn currents reach vctrl for unequal times during the switch edges. The nmos halves and the dummies carry almost nothing there. Below 0.7 V the dump follower also sat up to 12 mV under vctrl, because the idle difference of the up and dn currents loads its single output stage, and each mV there costs about 2.7 ps. Holding the steering nodes at vctrl with ideal loops removed neither effect, so the fix is in the follower and the switch sizes.

The follower's output devices are now four times wider, with a 4 pF MIM on the dump node, which holds dump within about 3 mV of vctrl at every corner. The dump-side nmos halves are wider than the vctrl side (10 and 12.6 um against 8.4 um) and the dn dump-side pmos slightly narrower (16.3 against 16.8 um), which evens out the charge at both ends. The offset now stays within 7.3, 13.0 and 18.2 ps at tt, ss and ff without mismatch (README). Under mismatch it does not: with seed 1 at tt the dump node of a further re-balanced variant of these sizes (not landed) sat 18 mV off vctrl at 0.9 V and the offset read -27 to -75 ps. The follower needs larger matched devices or a second stage before the pump's offset can meet the row under mismatch.
