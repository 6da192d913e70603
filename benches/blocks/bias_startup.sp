bias start-up from a 1 us supply ramp
* run by benches/run-deck.sh in its run folder: header.spice holds the corner, cells.spice the circuits
.include header.spice
.include cells.spice

* supply ramps from zero, so the operating point is the all-off state
Vdd vsup 0 pwl(0 0 1u {vdd})
Rsup vsup vdd 1
Vddl vsupl 0 pwl(0 0 1u {vdd})
Rsupl vsupl vddl 1

Xbias ibias vdd 0 bias

* ibias route and the mirrors of vco, div32 and clkbuf (ten units each)
Cwire ibias 0 45f
XMvco dvco ibias 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
XMdiv ddiv ibias 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
XMbuf dbuf ibias 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
Vmvco vddl dvco 0
Vmdiv vddl ddiv 0
Vmbuf vddl dbuf 0

.options method=trap reltol=1e-4 noinit
.control
set num_threads=1
save all @m.xbias.xmn3.msky130_fd_pr__nfet_01v8[id]
tran 2n 4u 0 5n
let idiode = @m.xbias.xmn3.msky130_fd_pr__nfet_01v8[id]
meas tran ifinal find idiode at=4u > /dev/null
let i90 = 0.9*ifinal
let i110 = 1.1*ifinal
meas tran trise when idiode=i90 rise=1 > /dev/null
meas tran imax max idiode from=1u to=4u > /dev/null
meas tran isup avg i(Vdd) from=3.5u to=4u > /dev/null
meas tran imirror find i(Vmvco) at=4u > /dev/null
meas tran vbias find v(ibias) at=4u > /dev/null
meas tran vsupply find v(vsup) at=4u > /dev/null
let ibias_ua = ifinal*1e6
let rise_us = trise*1e6
let overshoot_pct = 100*(imax/ifinal - 1)
let power_mw = -isup*vsupply*1e3
let isupply_ua = -isup*1e6
let mirror_ua = imirror*1e6
echo "ibias_ua = $&ibias_ua"
echo "ibias_v = $&vbias"
echo "start_us = $&rise_us"
echo "overshoot_pct = $&overshoot_pct"
echo "supply_ua = $&isupply_ua"
echo "power_mw = $&power_mw"
echo "mirror10_ua = $&mirror_ua"
.endc
.end
