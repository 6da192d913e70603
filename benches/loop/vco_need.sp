kosi-strobe divider and clock buffer: the least tank swing that they follow
.include {{HEADER}}
.include {{STDCELLS}}
.include {{NETLIST}}
.include {{ROOT}}/circuits/spine.spice

* supply
Vsup vdd 0 {vdd}
Vbench vddb 0 {vdd}
Vgnd vss 0 0

* The tank is driven at 3.2 GHz through 5 ohm a side, its differential peak amplitude
* stepping down every STEP_NS from the largest value, after 3 ns at it for the input bias.
Vamp amp 0 PWL({{AMP_PWL}})
Bdrvp drive_p 0 V = {{CM}} + v(amp)/2*sin(2*3.141592653589793*3.2e9*time)
Bdrvn drive_n 0 V = {{CM}} - v(amp)/2*sin(2*3.141592653589793*3.2e9*time)
Rdrvp drive_p tank_p 5
Rdrvn drive_n tank_n 5

Xbias ibias vdd vss bias
Xdiv32 tank_p tank_n div ibias vdd vss div32
Xclkbuf tank_p tank_n clk_p clk_n ibias vdd vss clkbuf
Xspine clk_p clk_n spine
Xdiv_load div vss vss vddb vddb div_load sky130_fd_sc_hd__inv_2
Cw_div div vss 30f
Cw_tank_p tank_p vss 6f
Cw_tank_n tank_n vss 6f

.option method=trap klu
.control
set num_threads=1
set filetype=binary
tran 2p {{TSTOP}} 0 2p
write need.raw v(amp) v(tank_p) v(tank_n) v(xdiv32.q1) v(clk_p) v(clk_n)
.endc
.end
