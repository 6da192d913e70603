kosi-strobe spur: frequency and vctrl capacitance of the transistor VCO at one vctrl, with its real loads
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

* vctrl through the filter's series resistance, with the MIM part of Cp on the node, because
* it sets the ripple that the varactors put on vctrl at twice the tank frequency (without it
* the tank ran 11 MHz fast at tt). The VCO's own vctrl current is read through Vsense.
Vctrl vctrl_s 0 DC {{VCTRL}} AC 1
Rctrl vctrl_s vctrl 11k
XCp vctrl vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Vsense vctrl vctrl_vco 0

* stored band through kit buffers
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
Cw_tank_p tank_p vss 6f
Cw_tank_n tank_n vss 6f

.ic v(tank_p)=0.8 v(tank_n)=0.7
.option method=trap klu
.control
set num_threads=1

* Capacitance of the VCO's vctrl pin at the reference frequency, before the tank starts
ac lin 1 {{FREF}} {{FREF}}
let vctrl_cap_f = imag(i(vsense)/v(vctrl))/(2*3.141592653589793*{{FREF}})
print vctrl_cap_f

* frequency from the differential tank after start-up, kicked by .ic
tran 2p 14n 0 {{TMAX}}
let tank = v(tank_p) - v(tank_n)
meas tran t_first when tank=0 rise=15
meas tran t_last when tank=0 rise=40
let freq_hz = 25/(t_last - t_first)
print freq_hz
.endc
.end
