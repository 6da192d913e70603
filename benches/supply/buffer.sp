kosi-strobe supply pushing of the clock buffer: tank crossing to the spine's far end with ripple on the buffer's supply
.include {{HEADER}}
.include {{STDCELLS}}
.include {{NETLIST}}
.include {{ROOT}}/circuits/spine.spice

* rippled supply of the buffer, clean supply of everything else
Vsup vdd_s 0 SIN({vdd} {{RIPPLE_AMP}} {{RIPPLE_HZ}})
Rsup vdd_s vdd 0.2
Vbench vddb 0 {vdd}
Vgnd vss 0 0

* tank-like drive at the settled point's frequency, swing and common mode
Vtank_p drive_p 0 SIN({{CM}} {{AMP}} {{FREQ}})
Vtank_n drive_n 0 SIN({{CM}} {-{{AMP}}} {{FREQ}})
XRtank_p drive_p tank_p vss sky130_fd_pr__res_high_po w=5.73 l=1.74 $ about 100 ohm, near the tank's own source impedance
XRtank_n drive_n tank_n vss sky130_fd_pr__res_high_po w=5.73 l=1.74 $ as XRtank_p
Cw_tank_p tank_p vss 6f
Cw_tank_n tank_n vss 6f

* buffer under test and its spine; the divider loads the tank from the clean supply
Xbias ibias vddb vss bias
Xclkbuf tank_p tank_n clk_p clk_n ibias vdd vss clkbuf
Xspine clk_p clk_n spine
Xdiv32 tank_p tank_n div ibias vddb vss div32
Xdiv_load div vss vss vddb vddb div_load sky130_fd_sc_hd__inv_2
Cw_div div vss 30f

.option method=trap klu
.control
set num_threads=1
save v(tank_p) v(tank_n) v(xspine.p10) v(xspine.n10) v(vdd) v(clk_p) v(clk_n)
tran {{STEP}} {{STOP}} 0 {{STEP}}
let path_in = v(tank_p) - v(tank_n)
let path_out = v(xspine.p10) - v(xspine.n10)
let supply = v(vdd)
set filetype=binary
write buffer.raw path_in path_out supply v(clk_p) v(clk_n)
.endc
.end
