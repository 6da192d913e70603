kosi-strobe VCO device noise: .noise with the tank nodes held at points of the settled cycle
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

* The tank nodes are held at one point of the cycle. Each device's noise current into a held
* node is read through that node's source as a 1 ohm transresistance.
Vhold_p tank_p 0 DC 0.7 AC 1
Vhold_n tank_n 0 DC 0.7
Vhold_c ctap 0 DC 0.7
Hread_p read_p 0 Vhold_p 1
Hread_n read_n 0 Vhold_n 1
Hread_c read_c 0 Vhold_c 1

* no KLU, which breaks .noise
.option rshunt=1e12
.control
set num_threads=1
set filetype=ascii
{{POINTS}}
.endc
.end
