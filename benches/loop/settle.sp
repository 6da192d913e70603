kosi-strobe loop settling run: behavioural oscillator and divider, transistor randomizer, PFD, pump and filter
.include {{HEADER}}
.include {{STDCELLS}}
.include {{NETLIST}}
.include {{ROOT}}/circuits/pll.spice
.include {{ROOT}}/benches/behavioural/vco_div.spice
.include {{ROOT}}/benches/logic.inc
{{BRINGUP}}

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

* reset released after the supply, warm start set
Vrst rst_s 0 PWL(0 0 15n 0 15.1n {vdd})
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

* loop
Xcore ref div sel0 sel1 sel2 rnd_en trim_mode trim0 trim1 trim2 trim3 trim4 trim5 coarse
+ icp0 icp1 icp2 icp3 icp4 force0 force1 vctrl win bb lost vdd vss {{CORE}}
Xoscillator vctrl div vdd vss vco_div_behavioural f0={{F0}} k1={{K1}} k2={{K2}} k3={{K3}} cvar={{CVAR}}
Cw_div div vss 30f
Xlogic ref rst_n win warm_start sel0 sel1 sel2 rnd_en lock vddb vss pll_ctrl_spice

.ic v(vctrl)={{VCTRL0}} v(xcore.xlpf.zero)={{VCTRL0}} v(xoscillator.cos)={{COS0}} v(xoscillator.sin)={{SIN0}}
* SHUNT is empty on the first try and a 1 Tohm shunt on every node on the second (see the
* loop operating-point note). NODESET is empty on both, and on a third try it sets the line's
* bias at the line-alone run's operating point, without the shunt.
.option method=trap klu {{SHUNT}}
{{NODESET}}

.control
set num_threads=1
set filetype=binary
set xtrtol=7

* Bound the transient operating point to 20 ns. Its default 10 us, with the oscillator and the
* line running, never ended when gmin and source stepping failed (ss, the second operating point
* that the logic's events ask for). A run that needed it at all is a failed try, because the
* oscillator's phase has moved (1.86 ns of start error at ss), and goes to the shunt retry.
optran 1 1 1 1n 20n 0
save v(ref) v(div) v(rnd_en) {{SAVE_OUT}} v(lock) v(win) v(vctrl) v(vdd_s) i(vsup)

* run to the randomizer's turn-on, then for the judged cycles after it
stop when v(rnd_en) > {{HALF}}
tran 5p {{TSTOP}} 0 {{TMAX}}
let stopped = time[length(time) - 1]
if stopped < {{TSTOP}} - 1e-9
  delete all
  let finish = stopped + {{RUN_ON}}
  stop when time > $&finish
  resume
end
write settle.raw
.endc
.end
