kosi-strobe noise: width of the pulses that both pump switches see in lock, refr and divr rising together
.include {{HEADER}}
.include {{STDCELLS}}
.include {{NETLIST}}

* supplies: the IP's through 0.5 ohm and one for the bench's kit cells
Vsup vdd_s 0 {vdd}
Rsup vdd_s vdd 0.5
Vbench vddb 0 {vdd}
Vgnd vss 0 0

* refr and divr from one source through a kit inverter each
Vedge edge_s 0 PWL({{EDGE_PWL}})
Xrefr_drive edge_s vss vss vddb vddb refr sky130_fd_sc_hd__inv_2
Xdivr_drive edge_s vss vss vddb vddb divr sky130_fd_sc_hd__inv_2

* stored code through kit buffers, force off
Xb_icp0 {{ICP0}} vss vss vddb vddb icp0 sky130_fd_sc_hd__buf_2
Xb_icp1 {{ICP1}} vss vss vddb vddb icp1 sky130_fd_sc_hd__buf_2
Xb_icp2 {{ICP2}} vss vss vddb vddb icp2 sky130_fd_sc_hd__buf_2
Xb_icp3 {{ICP3}} vss vss vddb vddb icp3 sky130_fd_sc_hd__buf_2
Xb_icp4 {{ICP4}} vss vss vddb vddb icp4 sky130_fd_sc_hd__buf_2
Xb_force0 vss vss vss vddb vddb force0 sky130_fd_sc_hd__buf_2
Xb_force1 vss vss vss vddb vddb force1 sky130_fd_sc_hd__buf_2

* PFD, pump and filter with the IP's wire loads and the oscillator's varactors
Xpfd refr divr up upb dn dnb win vdd vss pfd
Xb_win win vss vss vddb vddb win_q sky130_fd_sc_hd__buf_2
Xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 force0 force1 vctrl vdd vss cp
Xlpf vctrl vss lpf
Cw_refr refr vss 4f
Cw_divr divr vss 4f
Cw_up up vss 3f
Cw_upb upb vss 3f
Cw_dn dn vss 3f
Cw_dnb dnb vss 3f
Cw_vctrl vctrl vss 15f
Cvco vctrl vss 1.2p
.ic v(vctrl)={{VCTRL}}

.option method=trap klu
.control
set num_threads=1
tran 1p {{TSTOP}} 0 {{STEP}}
meas tran up_rise when v(up)={{HALF}} rise=2
meas tran up_fall when v(up)={{HALF}} fall=2
meas tran dn_rise when v(dn)={{HALF}} rise=2
meas tran dn_fall when v(dn)={{HALF}} fall=2
let up_width_s = up_fall - up_rise
let dn_width_s = dn_fall - dn_rise
print up_width_s
print dn_width_s
.endc
.end
