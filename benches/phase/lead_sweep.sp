kosi-strobe phase: pump charge of the randomizer's pairs with the divider leading, tap and lead stepped cycle by cycle
.include {{HEADER}}
.include {{STDCELLS}}
.include {{NETLIST}}
.include {{ROOT}}/circuits/pll.spice

* supplies: the IP's through 0.5 ohm and one for the bench's kit cells
Vsup vdd_s 0 {vdd}
Rsup vdd_s vdd 0.5
Vbench vddb 0 {vdd}
Vgnd vss 0 0

* Both sources start high and fall once before the first rising edge, so the select and
* enable registers hold defined values from the first cycle on.
Vref ref_s 0 PWL({{REF_PWL}})
Xref_drive1 ref_s vss vss vddb vddb ref_n sky130_fd_sc_hd__inv_2
Xref_drive2 ref_n vss vss vddb vddb ref sky130_fd_sc_hd__inv_2
Vdiv div_s 0 PWL({{DIV_PWL}})
Xdiv_drive1 div_s vss vss vddb vddb div_n sky130_fd_sc_hd__inv_2
Xdiv_drive2 div_n vss vss vddb vddb div sky130_fd_sc_hd__inv_2

* select for the next cycle, 0.5 ns after each reference edge as the logic sets it
Vsel0 sel0_s 0 PWL({{SEL0_PWL}})
Vsel1 sel1_s 0 PWL({{SEL1_PWL}})
Vsel2 sel2_s 0 PWL({{SEL2_PWL}})
Xb_sel0 sel0_s vss vss vddb vddb sel0 sky130_fd_sc_hd__buf_2
Xb_sel1 sel1_s vss vss vddb vddb sel1 sky130_fd_sc_hd__buf_2
Xb_sel2 sel2_s vss vss vddb vddb sel2 sky130_fd_sc_hd__buf_2
Xb_rnd vddb vss vss vddb vddb rnd_en sky130_fd_sc_hd__buf_2

* stored codes through kit buffers, force off
Xb_trim0 {{TRIM0}} vss vss vddb vddb trim0 sky130_fd_sc_hd__buf_2
Xb_trim1 {{TRIM1}} vss vss vddb vddb trim1 sky130_fd_sc_hd__buf_2
Xb_trim2 {{TRIM2}} vss vss vddb vddb trim2 sky130_fd_sc_hd__buf_2
Xb_trim3 {{TRIM3}} vss vss vddb vddb trim3 sky130_fd_sc_hd__buf_2
Xb_trim4 {{TRIM4}} vss vss vddb vddb trim4 sky130_fd_sc_hd__buf_2
Xb_trim5 {{TRIM5}} vss vss vddb vddb trim5 sky130_fd_sc_hd__buf_2
Xb_icp0 {{ICP0}} vss vss vddb vddb icp0 sky130_fd_sc_hd__buf_2
Xb_icp1 {{ICP1}} vss vss vddb vddb icp1 sky130_fd_sc_hd__buf_2
Xb_icp2 {{ICP2}} vss vss vddb vddb icp2 sky130_fd_sc_hd__buf_2
Xb_icp3 {{ICP3}} vss vss vddb vddb icp3 sky130_fd_sc_hd__buf_2
Xb_icp4 {{ICP4}} vss vss vddb vddb icp4 sky130_fd_sc_hd__buf_2
Xb_force0 vss vss vss vddb vddb force0 sky130_fd_sc_hd__buf_2
Xb_force1 vss vss vss vddb vddb force1 sky130_fd_sc_hd__buf_2
Xb_coarse {{COARSE0}} vss vss vddb vddb coarse sky130_fd_sc_hd__buf_2
Xb_trim_mode vss vss vss vddb vddb trim_mode sky130_fd_sc_hd__buf_2

* randomizer, PFD, pump and filter as the IP connects them; the logic reads win, bb and lost
Xcore ref div sel0 sel1 sel2 rnd_en trim_mode trim0 trim1 trim2 trim3 trim4 trim5 coarse
+ icp0 icp1 icp2 icp3 icp4 force0 force1 vctrl win bb lost vdd vss pll_core
Xb_win win vss vss vddb vddb win_q sky130_fd_sc_hd__buf_2
Xb_bb bb vss vss vddb vddb bb_q sky130_fd_sc_hd__buf_2
Xb_lost lost vss vss vddb vddb lost_q sky130_fd_sc_hd__buf_2
* the oscillator's varactor load on vctrl, which the model bench counts in the pump's charge
Cvco vctrl vss 1.2p

* The loop filter is preset to mid-window. START holds the try's options: the loop decks' 1 Tohm
* shunt on every node first, from which true gmin stepping finds the line's bias running at tt and
* ss. At ff with mismatch every stepping method failed with the shunt, with or without gmin at
* 1e-10, and the retry drops the shunt and raises gmin to 1e-10, from which source stepping finds it
* (seeds 1 and 2).
.ic v(vctrl)=0.9 v(xcore.xlpf.zero)=0.9
.option method=trap klu {{START}}

.control
set num_threads=1
set filetype=binary

* OPTRAN bounds the transient operating point. The stepping tries bound it to 4 ns and are stopped
* when they reach it, since its default 10 us ran for many CPU minutes at ff with mismatch and then
* failed on its time step with the shunt. At ff seed 3 every stepping method failed on both tries,
* so the last try runs it for 100 ns without the shunt. That brings the bias up running, but it
* ignores the filter's preset and leaves vctrl near 0.75 V.
{{OPTRAN}}
* The tap-skew deck's vectors, then each set's window end and lost-pulse register, the line's
* taps and the PFD's outputs.
save v(ref) v(div) v(xcore.refr) v(xcore.divr) v(xcore.xrandomizer.refr_pb_a) v(xcore.xrandomizer.refr_pb_b)
+ v(xcore.xrandomizer.nbias) v(xcore.xrandomizer.pbias) v(xcore.xrandomizer.tap0) v(xcore.xrandomizer.tap8)
+ v(vctrl) v(xcore.xlpf.zero)
+ v(xcore.xrandomizer.xset_a.window_end) v(xcore.xrandomizer.xset_b.window_end)
+ v(xcore.xrandomizer.kept_a) v(xcore.xrandomizer.kept_b) v(lost)
+ v(xcore.xrandomizer.tap1) v(xcore.xrandomizer.tap2) v(xcore.xrandomizer.tap3) v(xcore.xrandomizer.tap4)
+ v(xcore.xrandomizer.tap5) v(xcore.xrandomizer.tap6) v(xcore.xrandomizer.tap7)
+ v(xcore.up) v(xcore.dn)
tran 5p {{TSTOP}} 0 {{TMAX}}
write lead_sweep.raw
.endc
.end
