kosi-strobe vctrl capacitance: the VCO's own share at one band and vctrl, with its real loads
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

* vctrl on the loop filter's own cell behind 1 Mohm, as in vco_point.sp; the VCO's own vctrl
* current is read through Vsense
Vctrl vctrl_s 0 DC {{VCTRL}} AC 1
XRsrc vctrl_s vctrl vss sky130_fd_pr__res_xhigh_po w=0.35 l=147.5  $ 1 Mohm, well above Rz
Xlpf vctrl vss lpf
Vsense vctrl vctrl_vco 0

* band through kit buffers
Xb_band0 {{BAND0}} vss vss vddb vddb band0 sky130_fd_sc_hd__buf_2
Xb_band1 {{BAND1}} vss vss vddb vddb band1 sky130_fd_sc_hd__buf_2
Xb_band2 {{BAND2}} vss vss vddb vddb band2 sky130_fd_sc_hd__buf_2

* oscillator with its loads: divider, clock buffer and spine
Xbias ibias vdd vss bias
Xvco tank_p tank_n ctap vctrl_vco band0 band1 band2 ibias vdd vss vco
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

.option method=trap klu noinit rshunt=1e12 reltol=5e-4
.control
set num_threads=1
optran 1 1 1 1n 4n 0

* at the loop's bandwidth, on the operating point before the tank starts, as vco_point.sp reads it
ac lin 1 2meg 2meg
let vctrl_cap_f = abs(imag(i(vsense)/v(vctrl)))/(2*3.141592653589793*2e6)
echo "vctrl_cap_f = $&vctrl_cap_f"
.endc
.end
