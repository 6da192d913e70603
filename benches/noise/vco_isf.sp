kosi-strobe VCO impulse sensitivity: charge kicks on tank_p and ctap across the cycle of the settled oscillator
.include {{HEADER}}
.include {{STDCELLS}}
.include {{NETLIST}}
.include {{ROOT}}/circuits/coil.spice
.include {{ROOT}}/circuits/spine.spice

* supply
Vsup vdd_s 0 {vdd}
Rsup vdd_s vdd 0.2
Vbench vddb 0 {vdd}
Vgnd vss 0 0

* vctrl on the loop filter's own cell, held behind 1 Mohm of kit poly
Vctrl vctrl_s 0 DC {{VCTRL}}
XRsrc vctrl_s vctrl vss sky130_fd_pr__res_xhigh_po w=0.35 l=147.5  $ 1 Mohm, well above Rz
Xlpf vctrl vss lpf

* stored band through kit buffers
Xb_band0 {{BAND0}} vss vss vddb vddb band0 sky130_fd_sc_hd__buf_2
Xb_band1 {{BAND1}} vss vss vddb vddb band1 sky130_fd_sc_hd__buf_2
Xb_band2 {{BAND2}} vss vss vddb vddb band2 sky130_fd_sc_hd__buf_2

* oscillator with its loads: divider, clock buffer and spine
Xbias ibias vdd vss bias
Xvco tank_p tank_n ctap vctrl band0 band1 band2 ibias vdd vss vco
Xcoil tank_p tank_n ctap coil
Xdiv32 tank_p tank_n div ibias vdd vss div32
Xclkbuf tank_p tank_n clk_p clk_n ibias vdd vss clkbuf
Xspine clk_p clk_n spine
Xdiv_load div vss vss vddb vddb div_load sky130_fd_sc_hd__inv_2
Cw_div div vss 30f
Cw_band0 band0 vss 10f
Cw_band1 band1 vss 10f
Cw_band2 band2 vss 10f
Cw_tank_p tank_p vss 6f
Cw_tank_n tank_n vss 6f

* kicks of charge, trapezoids of 1 ps edges and 2 ps top
Ikick_p 0 tank_p PWL({{KICKS_P}})
Ikick_c 0 ctap PWL({{KICKS_C}})

* kicks of charge on one varactor gate of each section, for each section's share of Kvco
Ikick_g0 0 xvco.xv0.gate_p PWL({{KICKS_G0}})
Ikick_g1 0 xvco.xv1.gate_p PWL({{KICKS_G1}})
Ikick_g2 0 xvco.xv2.gate_p PWL({{KICKS_G2}})
Ikick_g3 0 xvco.xv3.gate_p PWL({{KICKS_G3}})

* start state learned by the settled oscillator point
.ic v(tank_p)={{START_TANK_P}} v(tank_n)={{START_TANK_N}} v(vctrl)={{START_VCTRL}}
+ v(xvco.xv0.gate_p)={{START_GATE0P}} v(xvco.xv0.gate_n)={{START_GATE0N}}
+ v(xvco.xv1.gate_p)={{START_GATE1P}} v(xvco.xv1.gate_n)={{START_GATE1N}}
+ v(xvco.xv2.gate_p)={{START_GATE2P}} v(xvco.xv2.gate_n)={{START_GATE2N}}
+ v(xvco.xv3.gate_p)={{START_GATE3P}} v(xvco.xv3.gate_n)={{START_GATE3N}}
+ v(xvco.vbias0)={{START_TAP0}} v(xvco.vbias1)={{START_TAP1}} v(xvco.vbias2)={{START_TAP2}} v(xvco.vbias3)={{START_TAP3}}
+ v(xdiv32.gate_p)={{START_DIV_P}} v(xdiv32.gate_n)={{START_DIV_N}}
+ v(xclkbuf.xpath_p.gate)={{START_BUF_P}} v(xclkbuf.xpath_n.gate)={{START_BUF_N}}

.save v(tank_p) v(tank_n) v(ctap) v(xvco.xv0.gate_p) v(xvco.xv1.gate_p) v(xvco.xv2.gate_p) v(xvco.xv3.gate_p)
.option method=trap klu noinit rshunt=1e12 reltol=5e-4 {{START_OPTION}}
.control
set num_threads=1
optran 1 1 1 1n 4n 0
tran {{STEP}} {{STOP}} 0 {{STEP}}
let reached = time[length(time) - 1]
print reached
write isf.raw v(tank_p) v(tank_n) v(ctap) v(xvco.xv0.gate_p) v(xvco.xv1.gate_p) v(xvco.xv2.gate_p) v(xvco.xv3.gate_p)
.endc
.end
