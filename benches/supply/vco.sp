kosi-strobe supply pushing of the oscillator: cycle frequency against the supply of the VCO and its bias, at the stored band and vctrl
.include {{HEADER}}
.include {{STDCELLS}}
.include {{NETLIST}}
.include {{ROOT}}/circuits/coil.spice
.include {{ROOT}}/circuits/spine.spice

* rippled supply of the oscillator and its bias, clean supply of its loads and drivers
Vsup vdd_s 0 SIN({vdd} {{RIPPLE_AMP}} {{RIPPLE_HZ}})
Rsup vdd_s vdd 0.2
Vbench vddb 0 {vdd}
Vgnd vss 0 0

* vctrl on the loop filter's own cell behind 1 Mohm of kit poly, as at the oscillator point
Vctrl vctrl_s 0 {{VCTRL}}
XRsrc vctrl_s vctrl vss sky130_fd_pr__res_xhigh_po w=0.35 l=147.5 $ 1 Mohm, near the pump's output resistance
Xlpf vctrl vss lpf

* stored band through kit buffers
Xb_band0 {{BAND0}} vss vss vddb vddb band0 sky130_fd_sc_hd__buf_2
Xb_band1 {{BAND1}} vss vss vddb vddb band1 sky130_fd_sc_hd__buf_2
Xb_band2 {{BAND2}} vss vss vddb vddb band2 sky130_fd_sc_hd__buf_2
Cw_band0 band0 vss 10f
Cw_band1 band1 vss 10f
Cw_band2 band2 vss 10f

* oscillator under test with its loads
Xbias ibias vdd vss bias
Xvco tank_p tank_n ctap vctrl band0 band1 band2 ibias vdd vss vco
Xcoil tank_p tank_n ctap coil
Xdiv32 tank_p tank_n div ibias vddb vss div32
Xclkbuf tank_p tank_n clk_p clk_n ibias vddb vss clkbuf
Xspine clk_p clk_n spine
Xdiv_load div vss vss vddb vddb div_load sky130_fd_sc_hd__inv_2
Cw_div div vss 30f
Cw_tank_p tank_p vss 6f
Cw_tank_n tank_n vss 6f

* settled start of the oscillator point at this band and vctrl
.ic {{START_IC}}

.option method=trap klu noinit rshunt=1e12 reltol=5e-4 {{START_OPTION}}
.control
set num_threads=1
optran 1 1 1 1n 4n 0
save v(tank_p) v(tank_n) v(vdd)
tran {{STEP}} {{STOP}} 0 {{STEP}}
let tank = v(tank_p) - v(tank_n)
let supply = v(vdd)
set filetype=binary
write vco.raw tank supply
.endc
.end
