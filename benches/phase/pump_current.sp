kosi-strobe phase: pump up and down currents at the stored code over the control window
.include {{HEADER}}
.include {{STDCELLS}}
.include {{NETLIST}}

* supplies: the IP's through 0.5 ohm and one for the bench's kit cells
Vsup vdd_s 0 {vdd}
Rsup vdd_s vdd 0.5
Vbench vddb 0 {vdd}
Vgnd vss 0 0

* static pump controls through kit buffers, as the PFD's outputs would hold them
Vup up_s 0 0
Vupb upb_s 0 {vdd}
Vdn dn_s 0 0
Vdnb dnb_s 0 {vdd}
Xb_up up_s vss vss vddb vddb up sky130_fd_sc_hd__buf_2
Xb_upb upb_s vss vss vddb vddb upb sky130_fd_sc_hd__buf_2
Xb_dn dn_s vss vss vddb vddb dn sky130_fd_sc_hd__buf_2
Xb_dnb dnb_s vss vss vddb vddb dnb sky130_fd_sc_hd__buf_2

* stored code through kit buffers, force off
Xb_icp0 {{ICP0}} vss vss vddb vddb icp0 sky130_fd_sc_hd__buf_2
Xb_icp1 {{ICP1}} vss vss vddb vddb icp1 sky130_fd_sc_hd__buf_2
Xb_icp2 {{ICP2}} vss vss vddb vddb icp2 sky130_fd_sc_hd__buf_2
Xb_icp3 {{ICP3}} vss vss vddb vddb icp3 sky130_fd_sc_hd__buf_2
Xb_icp4 {{ICP4}} vss vss vddb vddb icp4 sky130_fd_sc_hd__buf_2
Xb_force0 vss vss vss vddb vddb force0 sky130_fd_sc_hd__buf_2
Xb_force1 vss vss vss vddb vddb force1 sky130_fd_sc_hd__buf_2

* pump into a source held at each point of the window
Vc vctrl 0 DC 0.9
Xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 force0 force1 vctrl vdd vss cp
Cw_vctrl vctrl vss 15f

.control
set num_threads=1
{{POINTS}}
.endc
.end
