kosi-strobe spur: randomizer, PFD and pump on transistors with the PRBS select, pump current into the loop filter
.include {{HEADER}}
.include {{STDCELLS}}
.include {{NETLIST}}

* supplies: the IP's own and one for the bench's kit cells
Vsup vdd_s 0 {vdd}
Rsup vdd_s vdd 0.2
Vbench vddb 0 {vdd}
Vgnd vss 0 0

* reference and divider with their edges together at the sources, two kit inverters each
Vref ref_s 0 PULSE(0 {vdd} {{TREF}} 100p 100p 4.9n 10n)
Xref_drive1 ref_s vss vss vddb vddb ref_n sky130_fd_sc_hd__inv_2
Xref_drive2 ref_n vss vss vddb vddb ref sky130_fd_sc_hd__inv_2
Vdiv div_s 0 PULSE(0 {vdd} {{TREF}} 100p 100p 4.9n 10n)
Xdiv_drive1 div_s vss vss vddb vddb div_n sky130_fd_sc_hd__inv_2
Xdiv_drive2 div_n vss vss vddb vddb div sky130_fd_sc_hd__inv_2

* rnd_en and the PRBS select as the logic drives them, half a nanosecond after each reference edge
Vrnd rnd_s 0 PWL({{RND_PWL}})
Vsel0 sel0_s 0 PWL({{SEL0_PWL}})
Vsel1 sel1_s 0 PWL({{SEL1_PWL}})
Vsel2 sel2_s 0 PWL({{SEL2_PWL}})
Xb_rnd rnd_s vss vss vddb vddb rnd_en sky130_fd_sc_hd__buf_2
Xb_sel0 sel0_s vss vss vddb vddb sel0 sky130_fd_sc_hd__buf_2
Xb_sel1 sel1_s vss vss vddb vddb sel1 sky130_fd_sc_hd__buf_2
Xb_sel2 sel2_s vss vss vddb vddb sel2 sky130_fd_sc_hd__buf_2

* stored codes through kit buffers, force off
Xb_trim0 {{TRIM0}} vss vss vddb vddb trim0 sky130_fd_sc_hd__buf_2
Xb_trim1 {{TRIM1}} vss vss vddb vddb trim1 sky130_fd_sc_hd__buf_2
Xb_trim2 {{TRIM2}} vss vss vddb vddb trim2 sky130_fd_sc_hd__buf_2
Xb_trim3 {{TRIM3}} vss vss vddb vddb trim3 sky130_fd_sc_hd__buf_2
Xb_trim4 {{TRIM4}} vss vss vddb vddb trim4 sky130_fd_sc_hd__buf_2
Xb_trim5 {{TRIM5}} vss vss vddb vddb trim5 sky130_fd_sc_hd__buf_2
Xb_coarse {{COARSE0}} vss vss vddb vddb coarse sky130_fd_sc_hd__buf_2
Xb_trim_mode vss vss vss vddb vddb trim_mode sky130_fd_sc_hd__buf_2
Xb_icp0 {{ICP0}} vss vss vddb vddb icp0 sky130_fd_sc_hd__buf_2
Xb_icp1 {{ICP1}} vss vss vddb vddb icp1 sky130_fd_sc_hd__buf_2
Xb_icp2 {{ICP2}} vss vss vddb vddb icp2 sky130_fd_sc_hd__buf_2
Xb_icp3 {{ICP3}} vss vss vddb vddb icp3 sky130_fd_sc_hd__buf_2
Xb_icp4 {{ICP4}} vss vss vddb vddb icp4 sky130_fd_sc_hd__buf_2
Xb_force0 vss vss vss vddb vddb force0 sky130_fd_sc_hd__buf_2
Xb_force1 vss vss vss vddb vddb force1 sky130_fd_sc_hd__buf_2

* randomizer, PFD and pump
Xrandomizer ref div sel0 sel1 sel2 rnd_en trim_mode trim0 trim1 trim2 trim3 trim4 trim5 coarse
+ refr divr bb lost vdd vss randomizer
Xpfd refr divr up upb dn dnb win vdd vss pfd
Xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 force0 force1 pump vdd vss cp

* The sense source sits in series with the vctrl route, whose resistance keeps the trapezoidal
* current through a zero-volt source between two capacitive nodes from ringing.
Vsense pump sense 0
Rroute sense vctrl 5
Xlpf vctrl vss lpf
Cvco vctrl vss {{CVCO}}  $ vctrl capacitance of the transistor VCO at the lock point

* logic inputs that take win and bb
Xwin_load win vss vss vddb vddb win_q sky130_fd_sc_hd__buf_2
Xbb_load bb vss vss vddb vddb bb_q sky130_fd_sc_hd__buf_2
Xlost_load lost vss vss vddb vddb lost_q sky130_fd_sc_hd__buf_2

.ic v(vctrl)={{VCTRL0}} v(sense)={{VCTRL0}} v(pump)={{VCTRL0}} v(xlpf.zero)={{VCTRL0}}
* The 1 Tohm shunt on every node is the loop decks' own. With it ngspice's operating point found
* the line's bias in its running state at tt, ss and ff, and the bench checks it from nbias and pbias.
.option method=trap klu rshunt=1e12

.control
set num_threads=1
set filetype=binary
save v(ref) v(refr) v(divr) v(up) v(dn) v(vctrl) i(vsense) v(xrandomizer.t) v(xrandomizer.nbias) v(xrandomizer.pbias)
tran 5p {{TSTOP}} 0 {{TMAX}}
write pump_current.raw
.endc
.end
