* clkbuf: tank to clock spine, AC-coupled self-biased inverter chains

.subckt clkbuf tank_p tank_n clk_p clk_n ibias vdd vss
* ibias is not used, the input stages bias themselves

* five inversions a side, so each chain takes the opposite tank side
Xpath_p tank_n clk_p vdd vss clkbuf_chain
Xpath_n tank_p clk_n vdd vss clkbuf_chain
.ends clkbuf

.subckt clkbuf_chain tank out vdd vss
* three AC-coupled, self-biased gain stages
* They are low-Vt, because the standard pair sits close to subthreshold at its
* trip at ss, -40 C, 1.71 V and has no gain at 3.2 GHz there. Each stage has
* its own coupling and feedback, because a DC-coupled chain of these stages
* rests at a rail on a few mV of trip difference.
XCin tank gate sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 76 fF, about 3x the first gate
XRfb gate first vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.5 $ 25 kohm, settles in a few ns, corner far below 3.2 GHz
XM1P first gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ low-Vt Lmin, 3x wn puts the trip near mid-rail
XM1N first gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low-Vt Lmin, gain at 3.2 GHz when cold

XC2 first second_in sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ as XCin
XR2 second_in second vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.5 $ as XRfb
XM2P second second_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XM1P, fanout 1
XM2N second second_in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM1N, fanout 1

XC3 second third_in sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ as XCin
XR3 third_in third vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.5 $ as XRfb
XM3P third third_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XM1P, 3/1 sized stages did not hold the taper's bias at ss
XM3N third third_in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM1N

* taper to the spine
XM4P fourth third vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=0.15 nf=2 ad=2.47 as=4.93 pd=17.58 ps=35.16 $ Lmin, 3.4x wn centres the spine's swing at ss
XM4N fourth third vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ Lmin, 3x taper
XM5P out fourth vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=6 ad=6.52 as=8.70 pd=46.74 ps=62.32 $ Lmin, near full swing into the 0.3 pF spine
XM5N out fourth vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.17 as=4.35 pd=15.58 ps=31.16 $ Lmin, near full swing into the 0.3 pF spine

* wire loads, local nets 2 fF
Cwgate gate vss 2f
Cwfirst first vss 2f
Cwsecondin second_in vss 2f
Cwsecond second vss 2f
Cwthirdin third_in vss 2f
Cwthird third vss 2f
Cwfourth fourth vss 2f
.ends clkbuf_chain
