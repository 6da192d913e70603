kosi-strobe supply: tap skew of the randomizer with ripple on its supply
.include {{HEADER}}
.include {{STDCELLS}}
.include {{NETLIST}}

* supplies: the randomizer's with ripple, PFD and pump clean, each through 0.5 ohm
Vsup_r vddr_s 0 SIN({vdd} {{AMPLITUDE}} {{FREQUENCY}} 0 0 {{PHASE}})
Rsup_r vddr_s vddr 0.5
* optional RC filter from vddr to the randomizer's pin (vddr_f), empty by default
{{SUPPLY_FILTER}}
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

* The loop core's blocks as pll_core connects them, with the randomizer on its own supply node.
Xrandomizer ref div sel0 sel1 sel2 rnd_en trim_mode trim0 trim1 trim2 trim3 trim4 trim5 coarse
+ refr divr bb lost {{RANDOMIZER_SUPPLY}} vss randomizer
Xpfd refr divr up upb dn dnb win vdd vss pfd
Xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 force0 force1 vctrl vdd vss cp
Xlpf vctrl vss lpf
Cw_refr refr vss 4f
Cw_divr divr vss 4f
Cw_up up vss 3f
Cw_upb upb vss 3f
Cw_dn dn vss 3f
Cw_dnb dnb vss 3f
Cw_vctrl vctrl vss 15f
Xb_win win vss vss vddb vddb win_q sky130_fd_sc_hd__buf_2
Xb_bb bb vss vss vddb vddb bb_q sky130_fd_sc_hd__buf_2
Xb_lost lost vss vss vddb vddb lost_q sky130_fd_sc_hd__buf_2
* the oscillator's varactor load on vctrl
Cvco vctrl vss 1.2p

.ic v(vctrl)=0.9 v(xlpf.zero)=0.9
* SHUNT is a 1 Tohm shunt on every node; without it stepping failed at ff as well.
.option method=trap klu {{SHUNT}}
{{HELD}}

.control
set num_threads=1
set filetype=binary

* The static run keeps ngspice's full sequence in OPTRAN with its default 10 us transient start.
* At ff gmin and source stepping fail (with and without the shunt, and with gmin at 1e-10), and a
* transient start with stepping skipped left the bias in its slow state. A ripple run holds the
* static run's operating point by .ic (HELD) and bounds the transient start to 4 ns, and a ripple
* run that reaches it is stopped.
{{OPTRAN}}
save v(ref) v(div) v(refr) v(divr) v(vddr) v(xrandomizer.nbias) v(xrandomizer.pbias)
+ v(xrandomizer.tap0) v(xrandomizer.tap8) {{FILTER_SAVE}}
+ @m.xrandomizer.xbias.xmhd.msky130_fd_pr__pfet_01v8[id] @m.xrandomizer.xbias.xmfd.msky130_fd_pr__nfet_01v8[id]
tran 5p {{TSTOP}} 0 {{TMAX}}
write randomizer_ripple.raw
.endc
.end
