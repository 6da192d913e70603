* clkbuf: tank to clock spine, AC-coupled self-biased inverter chains

.subckt clkbuf tank_p tank_n clk_p clk_n ibias vdd vss
* ibias is not used, the input stages bias themselves

* four inversions a side, so clk_p follows tank_p
Xpath_p tank_p clk_p vdd vss clkbuf_chain
Xpath_n tank_n clk_n vdd vss clkbuf_chain
.ends clkbuf

.subckt clkbuf_chain tank out vdd vss
* input coupling
XCin tank gate sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 76 fF, about 8x the first gate
XRfb gate first vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.5 $ 25 kohm, settles in a few ns, corner far below 3.2 GHz

* self-biased input inverter
XM1P first gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ Lmin, 3x wn puts the trip near mid-rail
XM1N first gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Lmin, gain at 3.2 GHz

* second gain stage, DC-coupled
XM2P second first vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ Lmin, as M1P, so its trip matches the first stage's bias
XM2N second first vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Lmin, fanout 1 gives the head a gain near 2.4 at ss

* taper to the spine
XM3P third second vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=0.15 nf=2 ad=2.47 as=4.93 pd=17.58 ps=35.16 $ Lmin, 3.4x wn centres the spine's swing at ss
XM3N third second vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ Lmin, 3x taper
XM4P out third vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=6 ad=6.52 as=8.70 pd=46.74 ps=62.32 $ Lmin, near full swing into the 0.3 pF spine
XM4N out third vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.17 as=4.35 pd=15.58 ps=31.16 $ Lmin, near full swing into the 0.3 pF spine

* wire loads, local nets 2 fF
Cwgate gate vss 2f
Cwfirst first vss 2f
Cwsecond second vss 2f
Cwthird third vss 2f
.ends clkbuf_chain
