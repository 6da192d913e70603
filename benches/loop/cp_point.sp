kosi-strobe pump point: up and down currents at the lock point's vctrl with the stored code
.include {{HEADER}}
.include {{STDCELLS}}
.include {{NETLIST}}

* supplies: the IP's and one for the bench's kit cells
Vsup vdd_s 0 {vdd}
Rsup vdd_s vdd 0.2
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

* pump into a source held at the lock point
Vc vctrl 0 DC {{VCTRL}}
Xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 force0 force1 vctrl vdd vss cp
Cw_vctrl vctrl vss 15f

* The loop filter alone on a small-signal source, for the loop's time constant at this corner
Vfilter filter_in 0 DC {{VCTRL}} AC 1
Xlpf filter_in vss lpf

.control
set num_threads=1

* both off: leakage
op
set idle = $&vc#branch

* up on
alter vup dc = {{VDD}}
alter vupb dc = 0
op
set up_on = $&vc#branch

* down on
alter vup dc = 0
alter vupb dc = {{VDD}}
alter vdn dc = {{VDD}}
alter vdnb dc = 0
op
let icp_up_ua = ($up_on - $idle) * 1e6
let icp_dn_ua = ($idle - vc#branch) * 1e6
let leak_na = $idle * 1e9
print icp_up_ua icp_dn_ua leak_na

* filter resistor from the real part at 10 MHz, where Cz is a short (199 ohm against 11 kohm),
* and the whole filter capacitance from the imaginary part at 10 kHz
ac dec 3 10k 10meg
let admittance = -i(vfilter)/v(filter_in)
let last = length(admittance) - 1
let filter_r_ohm = 1/real(admittance[last])
let filter_c_f = imag(admittance[0])/(2*3.141592653589793*1e4)
print filter_r_ohm filter_c_f
.endc
.end
