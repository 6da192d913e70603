kosi-strobe oscillator chain at one crossing: divider count and spine swing from the tank's own swing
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

* vctrl on the filter's own cell behind 1 Mohm of kit poly, about the pump's output resistance
Vctrl vctrl_s 0 {{VCTRL}}
XRsrc vctrl_s vctrl vss sky130_fd_pr__res_xhigh_po w=0.35 l=147.5  $ 1 Mohm, well above Rz
Xlpf vctrl vss lpf

* band through kit buffers
Xb_band0 {{BAND0}} vss vss vddb vddb band0 sky130_fd_sc_hd__buf_2
Xb_band1 {{BAND1}} vss vss vddb vddb band1 sky130_fd_sc_hd__buf_2
Xb_band2 {{BAND2}} vss vss vddb vddb band2 sky130_fd_sc_hd__buf_2
Cw_band0 band0 vss 10f
Cw_band1 band1 vss 10f
Cw_band2 band2 vss 10f

* the chain as the top level has it
Xbias ibias vdd vss bias
Xvco tank_p tank_n ctap vctrl band0 band1 band2 ibias vdd vss vco
Xcoil tank_p tank_n ctap coil qcoil={{QCOIL}}
Xdiv32 tank_p tank_n div ibias vdd vss div32
Xclkbuf tank_p tank_n clk_p clk_n ibias vdd vss clkbuf
Xspine clk_p clk_n spine
Cw_div div vss 30f
Cw_ibias ibias vss 45f
Cw_tank_p tank_p vss 6f
Cw_tank_n tank_n vss 6f
Xdiv_load div vss vss vddb vddb div_load sky130_fd_sc_hd__inv_1

* start kick, 0.2 mA for 100 ps across the tank
Ikick tank_p tank_n PULSE(0 0.2m 20p 10p 10p 100p 1)

.option method=trap klu reltol=5e-4
.control
set num_threads=1
set filetype=binary
tran {{STEP}} {{TSTOP}} 0 {{STEP}}
write chain.raw v(tank_p) v(tank_n) v(div) v(clk_p) v(clk_n) v(xspine.p10) v(xspine.n10) v(xdiv32.stage_clock) v(xdiv32.q1) v(vdd)
.endc
.end
