kosi-strobe noise: output slopes of the divider's retiming flop and driver, and of the clock buffer, on a 3.2 GHz tank swing
.include {{HEADER}}
.include {{STDCELLS}}
.include {{NETLIST}}
.include {{ROOT}}/circuits/spine.spice

* supplies
Vsup vdd 0 {vdd}
Vbench vddb 0 {vdd}
Vgnd vss 0 0

* The tank swing comes from two antiphase sines at the settled point's frequency, swing and
* common mode, through about 100 ohm of kit poly each, near the tank's own impedance at resonance.
Vtank_p tank_p_s 0 SIN({{CM}} {{AMP}} {{FREQ}} 0 0 0)
Vtank_n tank_n_s 0 SIN({{CM}} {{AMP}} {{FREQ}} 0 0 180)
XRtank_p tank_p_s tank_p vss sky130_fd_pr__res_high_po w=5.73 l=1.7  $ about 100 ohm
XRtank_n tank_n_s tank_n vss sky130_fd_pr__res_high_po w=5.73 l=1.7  $ about 100 ohm

* divider and clock buffer with their loads
Xbias ibias vdd vss bias
Xdiv32 tank_p tank_n div ibias vdd vss div32
Xclkbuf tank_p tank_n clk_p clk_n ibias vdd vss clkbuf
Xspine clk_p clk_n spine
Xdiv_load div div_b vdd vss randomizer_inv
Cw_div div vss 30f
Cw_tank_p tank_p vss 6f
Cw_tank_n tank_n vss 6f

.option method=trap
.control
set num_threads=1
tran 1p {{TSTOP}} 0 {{STEP}}
{{CONTROL}}

* buffer outputs over the timed periods
meas tran buffer_low_p min v(clk_p) from=6n to={{TSTOP}}
meas tran buffer_high_p max v(clk_p) from=6n to={{TSTOP}}
meas tran buffer_low_n min v(clk_n) from=6n to={{TSTOP}}
meas tran buffer_high_n max v(clk_n) from=6n to={{TSTOP}}
print buffer_low_p buffer_high_p buffer_low_n buffer_high_n
.endc
.end
