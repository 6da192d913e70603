kosi-strobe loop on transistors: every block of the IP, coil and clock spine outside
.include {{HEADER}}
.include {{STDCELLS}}
.include {{NETLIST}}
.include {{ROOT}}/circuits/pll.spice
.include {{ROOT}}/circuits/coil.spice
.include {{ROOT}}/circuits/spine.spice
.include {{ROOT}}/benches/logic.inc

* supplies: the IP's own, measured, and one for the bench's kit cells
Vsup vdd_s 0 {vdd}
Rsup vdd_s vdd 0.2
Vbench vddb 0 {vdd}
Vgnd vss 0 0

* reference: 100 ps edges through 100 ohm into a kit clock buffer
Vref ref_s 0 PULSE(0 {vdd} {{TREF}} 100p 100p 4.9n 10n)
Rref ref_s ref_r 100
Xref_buffer ref_r vss vss vddb vddb ref sky130_fd_sc_hd__clkbuf_4
Cw_ref ref vss 20f

* A copy of the reference driver into a copy of the IP's reference-pin load (its wire and the
* randomizer's input inverter), one edge at 0.2 ns, from which the bench reads the driver's
* delay at this corner to place the reference against the divider
Vprobe probe_s 0 PWL(0 0 0.2n 0 0.3n {vdd})
Rprobe probe_s probe_r 100
Xprobe_buffer probe_r vss vss vddb vddb probe sky130_fd_sc_hd__clkbuf_4
Cw_probe probe vss 20f
Xprobe_load probe probe_b vddb vss randomizer_inv

* reset released before the first reference edge, warm start set
Vrst rst_s 0 PWL(0 0 0.5n 0 0.6n {vdd})
Xrst_buffer rst_s vss vss vddb vddb rst_n sky130_fd_sc_hd__buf_2
Xwarm_buffer vddb vss vss vddb vddb warm_start sky130_fd_sc_hd__buf_2

* stored codes through kit buffers
Xb_icp0 {{ICP0}} vss vss vddb vddb icp0 sky130_fd_sc_hd__buf_2
Xb_icp1 {{ICP1}} vss vss vddb vddb icp1 sky130_fd_sc_hd__buf_2
Xb_icp2 {{ICP2}} vss vss vddb vddb icp2 sky130_fd_sc_hd__buf_2
Xb_icp3 {{ICP3}} vss vss vddb vddb icp3 sky130_fd_sc_hd__buf_2
Xb_icp4 {{ICP4}} vss vss vddb vddb icp4 sky130_fd_sc_hd__buf_2
Xb_trim0 {{TRIM0}} vss vss vddb vddb trim0 sky130_fd_sc_hd__buf_2
Xb_trim1 {{TRIM1}} vss vss vddb vddb trim1 sky130_fd_sc_hd__buf_2
Xb_trim2 {{TRIM2}} vss vss vddb vddb trim2 sky130_fd_sc_hd__buf_2
Xb_trim3 {{TRIM3}} vss vss vddb vddb trim3 sky130_fd_sc_hd__buf_2
Xb_trim4 {{TRIM4}} vss vss vddb vddb trim4 sky130_fd_sc_hd__buf_2
Xb_trim5 {{TRIM5}} vss vss vddb vddb trim5 sky130_fd_sc_hd__buf_2
Xb_force0 vss vss vss vddb vddb force0 sky130_fd_sc_hd__buf_2
Xb_force1 vss vss vss vddb vddb force1 sky130_fd_sc_hd__buf_2
Xb_coarse {{COARSE0}} vss vss vddb vddb coarse sky130_fd_sc_hd__buf_2
Xb_trim_mode vss vss vss vddb vddb trim_mode sky130_fd_sc_hd__buf_2

* the logic's input buffers on the sampler and status outputs
Xbb_load bb vss vss vddb vddb bb_q sky130_fd_sc_hd__buf_2
Xlost_load lost vss vss vddb vddb lost_q sky130_fd_sc_hd__buf_2

* stored band
Xb_band0 {{BAND0}} vss vss vddb vddb band0 sky130_fd_sc_hd__buf_2
Xb_band1 {{BAND1}} vss vss vddb vddb band1 sky130_fd_sc_hd__buf_2
Xb_band2 {{BAND2}} vss vss vddb vddb band2 sky130_fd_sc_hd__buf_2

* IP with its coil and clock spine
Xpll ref tank_p tank_n ctap clk_p clk_n band0 band1 band2 sel0 sel1 sel2 rnd_en trim_mode
+ trim0 trim1 trim2 trim3 trim4 trim5 coarse icp0 icp1 icp2 icp3 icp4 force0 force1 vctrl div win bb lost vdd vss pll
Xcoil tank_p tank_n ctap coil
Xspine clk_p clk_n spine
Xlogic ref rst_n win warm_start sel0 sel1 sel2 rnd_en lock vddb vss pll_ctrl_spice

* The oscillator starts settled, from its settled point at the lock vctrl. With so many nodes
* held, the operating point at ff overflowed a varactor's cosh on the way, and a 1 Tohm shunt on
* every node keeps it in range.
.ic v(vctrl)={{VCTRL0}} v(xpll.xcore.xlpf.zero)={{VCTRL0}}{{START_IC}}

* The divider's TSPC stages have no reset, and the operating point leaves them anywhere in a count
* (at ff partway through one, behind a retime chain that sent an early, lone edge). The run starts
* them at 25 of their down count (q5..q1 = 11001): q5 falls ten oscillator cycles in, and the
* retime chain passes it on as the first divider edge, a whole count's edge clear of the logic's
* reset (5.4 ns in at ff, then 32 cycles a count, in a development run without a reference). Each
* stage's dynamic nodes match its clock's level (clock high: a low, b the inverse of q; clock
* low: b precharged, a the inverse of q), and the retime flops hold the q5 they last sampled.
* Stage 1 and the last retime flop run on the oscillator's phase and are left to it, which
* moves the first edge by at most one oscillator cycle.
.ic v(xpll.xdiv32.q1)={vdd} v(xpll.xdiv32.q2)=0 v(xpll.xdiv32.q3)=0 v(xpll.xdiv32.q4)={vdd} v(xpll.xdiv32.q5)={vdd}
+ v(xpll.xdiv32.xstage2.a)=0 v(xpll.xdiv32.xstage2.b)={vdd}
+ v(xpll.xdiv32.xstage3.a)={vdd} v(xpll.xdiv32.xstage3.b)={vdd}
+ v(xpll.xdiv32.xstage4.a)=0 v(xpll.xdiv32.xstage4.b)={vdd}
+ v(xpll.xdiv32.xstage5.a)=0 v(xpll.xdiv32.xstage5.b)=0
+ v(xpll.xdiv32.q5_at_q2)=0 v(xpll.xdiv32.xretime3.a)=0 v(xpll.xdiv32.xretime3.b)={vdd}
+ v(xpll.xdiv32.q5_at_q1)={vdd} v(xpll.xdiv32.xretime2.a)={vdd} v(xpll.xdiv32.xretime2.b)=0
+ v(xpll.xdiv32.retimed)=0 v(xpll.xdiv32.xretime1.a)=0 v(xpll.xdiv32.xretime1.b)={vdd}
+ v(xpll.xdiv32.retimed_b)={vdd} v(div)=0
.option method=trap klu rshunt=1e12 {{GMIN_VALUE}}

.control
set num_threads=1
set filetype=binary

* The operating point's methods, and the transient one bounded to 4 ns as the oscillator point's
* is. Its default 10 us, with the tank oscillating at a few ps a step, never ended when gmin and
* source stepping failed (ff, the start run and its gmin retry), and a bounded one that fails sends
* the run to its retry. GMIN is 0 on the ten-cycle run's first try and 1 on its retry and on the
* start run (see the loop verdict note): at ff gmin stepping fails after about 5 CPU minutes before
* source stepping finds the operating point, and at ss and ff the start run's operating point failed
* without it. GMIN_VALUE raises gmin to 1e-10 alongside, without which gmin stepping, source
* stepping and the transient start all failed at ff with this VCO's settled start.
optran 1 {{GMIN}} 1 1n 4n 0
save v(ref) v(probe) v(div) v(rnd_en) v(xpll.xcore.xrandomizer.rnd_out) v(lock) v(win) v(vctrl) v(vdd_s) i(vsup) {{SAVE}}

* The start run stops at the divider's first rising edge, with div low from its .ic. We use one
* stop because a stop and resume (a first stop on div low, met at the first time point) made
* ngspice run its operating point a second time and start the transient again.
if {{FIND_EDGE}}
  stop when v(div) > {{HALF}}
end
tran 2p {{TSTOP}} 0 5p
write transistor.raw
.endc
.end
