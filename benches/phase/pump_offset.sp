kosi-strobe phase: offset of PFD and pump on the loop filter, refr and divr rising at set spacings
.include {{HEADER}}
.include {{STDCELLS}}
.include {{NETLIST}}

.param vstart=0.9

* supplies: the IP's through 0.5 ohm and one for the bench's kit cells
Vsup vdd_s 0 {vdd}
Rsup vdd_s vdd 0.5
Vbench vddb 0 {vdd}
Vgnd vss 0 0

* refr and divr from their own sources through a kit inverter each
Vref_edge ref_s 0 PWL({{REF_PWL}})
Vdiv_edge div_s 0 PWL({{DIV_PWL}})
Xrefr_drive ref_s vss vss vddb vddb refr sky130_fd_sc_hd__inv_2
Xdivr_drive div_s vss vss vddb vddb divr sky130_fd_sc_hd__inv_2

* stored code through kit buffers, force off
Xb_icp0 {{ICP0}} vss vss vddb vddb icp0 sky130_fd_sc_hd__buf_2
Xb_icp1 {{ICP1}} vss vss vddb vddb icp1 sky130_fd_sc_hd__buf_2
Xb_icp2 {{ICP2}} vss vss vddb vddb icp2 sky130_fd_sc_hd__buf_2
Xb_icp3 {{ICP3}} vss vss vddb vddb icp3 sky130_fd_sc_hd__buf_2
Xb_icp4 {{ICP4}} vss vss vddb vddb icp4 sky130_fd_sc_hd__buf_2
Xb_force0 vss vss vss vddb vddb force0 sky130_fd_sc_hd__buf_2
Xb_force1 vss vss vss vddb vddb force1 sky130_fd_sc_hd__buf_2

* PFD, pump and filter with the IP's wire loads
Xpfd refr divr up upb dn dnb win vdd vss pfd
Xb_win win vss vss vddb vddb win_q sky130_fd_sc_hd__buf_2
Xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 force0 force1 pump_out vdd vss cp
* The 0 V source reads the pump's current; the 5 ohm route keeps it off two capacitive nodes.
Vsense pump_out sense_out 0
Rroute sense_out vctrl 5
Xlpf vctrl vss lpf
Cw_refr refr vss 4f
Cw_divr divr vss 4f
Cw_up up vss 3f
Cw_upb upb vss 3f
Cw_dn dn vss 3f
Cw_dnb dnb vss 3f
Cw_vctrl vctrl vss 15f
* the oscillator's varactor load on vctrl
Cvco vctrl vss 1.2p
.ic v(vctrl)={vstart}

.option method=trap klu

.control
set num_threads=1
set filetype=binary
save v(refr) v(divr) v(vctrl) i(vsense)
{{RUNS}}
.endc
.end
