kosi-strobe line: one reference and divider pulse pair through the randomizer's line to its sampler
.include {{HEADER}}
.include {{STDCELLS}}
.include {{NETLIST}}

* supplies: the IP's own, and one for the bench's kit cells
Vsup vdd_s 0 {{VDD_BLOCK}}
Rsup vdd_s vdd 0.2
Vbench vddb 0 {vdd}
Vgnd vss 0 0

* Reference and divider sit high at the operating point. Their falling edge loads the enable
* register and clears the sampler, and the next rising edge is the pair that is measured.
Vref ref_s 0 PWL({{EDGES}})
Xref_buffer ref_s vss vss vddb vddb ref sky130_fd_sc_hd__clkbuf_4
Vdiv div_s 0 PWL({{EDGES}})
Xdiv_buffer div_s vss vss vddb vddb div sky130_fd_sc_hd__clkbuf_4
Cw_ref ref vss 20f
Cw_div div vss 30f

* randomizer on, tap 0 selected
Xb_rnd vddb vss vss vddb vddb rnd_en sky130_fd_sc_hd__buf_2
Xb_sel0 vss vss vss vddb vddb sel0 sky130_fd_sc_hd__buf_2
Xb_sel1 vss vss vss vddb vddb sel1 sky130_fd_sc_hd__buf_2
Xb_sel2 vss vss vss vddb vddb sel2 sky130_fd_sc_hd__buf_2

* trim code
Xb_trim0 {{TRIM0}} vss vss vddb vddb trim0 sky130_fd_sc_hd__buf_2
Xb_trim1 {{TRIM1}} vss vss vddb vddb trim1 sky130_fd_sc_hd__buf_2
Xb_trim2 {{TRIM2}} vss vss vddb vddb trim2 sky130_fd_sc_hd__buf_2
Xb_trim3 {{TRIM3}} vss vss vddb vddb trim3 sky130_fd_sc_hd__buf_2
Xb_trim4 {{TRIM4}} vss vss vddb vddb trim4 sky130_fd_sc_hd__buf_2
Xb_trim5 {{TRIM5}} vss vss vddb vddb trim5 sky130_fd_sc_hd__buf_2
Xb_coarse {{COARSE0}} vss vss vddb vddb coarse sky130_fd_sc_hd__buf_2
Xb_trim_mode vss vss vss vddb vddb trim_mode sky130_fd_sc_hd__buf_2

Xdut ref div sel0 sel1 sel2 rnd_en trim_mode trim0 trim1 trim2 trim3 trim4 trim5 coarse
+ refr divr bb lost vdd vss randomizer

* loads as in the loop core: PFD, then the pump at code 20 with force off
Xpfd refr divr up upb dn dnb win vdd vss pfd
Xb_icp0 vss vss vss vddb vddb icp0 sky130_fd_sc_hd__buf_2
Xb_icp1 vss vss vss vddb vddb icp1 sky130_fd_sc_hd__buf_2
Xb_icp2 vddb vss vss vddb vddb icp2 sky130_fd_sc_hd__buf_2
Xb_icp3 vss vss vss vddb vddb icp3 sky130_fd_sc_hd__buf_2
Xb_icp4 vddb vss vss vddb vddb icp4 sky130_fd_sc_hd__buf_2
Xb_force0 vss vss vss vddb vddb force0 sky130_fd_sc_hd__buf_2
Xb_force1 vss vss vss vddb vddb force1 sky130_fd_sc_hd__buf_2
Xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 force0 force1 vctrl vdd vss cp
* The pump drives a source at mid-window, as in the pump point bench. A filter left to the
* pump's leakage puts vctrl at a rail at the operating point, and that point then takes
* minutes of gmin and source stepping.
Vhold vctrl vss 0.9
Cw_refr refr vss 4f
Cw_divr divr vss 4f
Cw_up up vss 3f
Cw_upb upb vss 3f
Cw_dn dn vss 3f
Cw_dnb dnb vss 3f
Cw_vctrl vctrl vss 15f
* the logic's input buffer on the sampler output
Xbb_load bb vss vss vddb vddb bb_q sky130_fd_sc_hd__buf_2
Xlost_load lost vss vss vddb vddb lost_q sky130_fd_sc_hd__buf_2

.option method=trap klu

.control
set num_threads=1
set filetype=binary

* The line is idle at the operating point, so the stop node first rises with the measured
* pulse. The run stops there and goes on for the sampler's answer.
save v(xdut.tap0) v(xdut.tap7) v(xdut.tap8) v(xdut.end_first) v(bb)
stop when {{STOP_NODE}} > {{HALF}}

* Newton, gmin and source stepping take minutes on this operating point or fail, and a failed
* Newton start can leave the transient method stuck as well, so it goes straight to that method.
optran 0 0 0 100n 10u 0
tran {{PRINT}} {{TSTOP}} 0 {{STEP}}
let answer_by = time[length(time) - 1] + {{ANSWER}}
delete all
stop when time > $&answer_by
resume
write line.raw
.endc
.end
