kosi-strobe pump table: up, down and idle currents at one code over the control window, and the filter's admittance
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

* code through kit buffers, force off
Xb_icp0 {{ICP0}} vss vss vddb vddb icp0 sky130_fd_sc_hd__buf_2
Xb_icp1 {{ICP1}} vss vss vddb vddb icp1 sky130_fd_sc_hd__buf_2
Xb_icp2 {{ICP2}} vss vss vddb vddb icp2 sky130_fd_sc_hd__buf_2
Xb_icp3 {{ICP3}} vss vss vddb vddb icp3 sky130_fd_sc_hd__buf_2
Xb_icp4 {{ICP4}} vss vss vddb vddb icp4 sky130_fd_sc_hd__buf_2
Xb_force0 vss vss vss vddb vddb force0 sky130_fd_sc_hd__buf_2
Xb_force1 vss vss vss vddb vddb force1 sky130_fd_sc_hd__buf_2

* pump into a source that steps over the window
Vc vctrl 0 DC 0.9
Xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 force0 force1 vctrl vdd vss cp
Cw_vctrl vctrl vss 15f

* the loop filter alone on a small-signal source
Vfilter filter_in 0 DC 0.9 AC 1
Xlpf filter_in vss lpf

.control
set num_threads=1

* Each level takes three operating points: both off (leakage), up on, down on. A current is
* positive into vctrl, where ngspice gives it into the source's plus node. The figures live in
* the const plot, made before the first analysis, because every op starts a plot of its own.
let index = 0
let idle = 0
let up_on = 0
let icp_up_ua = 0
let icp_dn_ua = 0
let leak_na = 0
foreach level {{LEVELS}}
  alter vc dc = $level
  alter vup dc = 0
  alter vupb dc = {{VDD}}
  alter vdn dc = 0
  alter vdnb dc = {{VDD}}
  op
  let idle = vc#branch
  alter vup dc = {{VDD}}
  alter vupb dc = 0
  op
  let up_on = vc#branch
  alter vup dc = 0
  alter vupb dc = {{VDD}}
  alter vdn dc = {{VDD}}
  alter vdnb dc = 0
  op
  let icp_up_ua = (up_on - idle) * 1e6
  let icp_dn_ua = (idle - vc#branch) * 1e6
  let leak_na = idle * 1e9
  echo "vctrl_v_$&index = $level"
  echo "icp_up_ua_$&index = $&icp_up_ua"
  echo "icp_dn_ua_$&index = $&icp_dn_ua"
  echo "leak_na_$&index = $&leak_na"
  let index = index + 1
end
echo "levels = $&index"

* Cz dominates the admittance at 10 kHz and R and Cp at 10 MHz, so the two points give all three.
ac dec 3 10k 10meg
let admittance = -i(vfilter)/v(filter_in)
let last = length(admittance) - 1
let f_low_hz = real(frequency[0])
let f_high_hz = real(frequency[last])
let y_low_re = real(admittance[0])
let y_low_im = imag(admittance[0])
let y_high_re = real(admittance[last])
let y_high_im = imag(admittance[last])
echo "f_low_hz = $&f_low_hz"
echo "f_high_hz = $&f_high_hz"
echo "y_low_re = $&y_low_re"
echo "y_low_im = $&y_low_im"
echo "y_high_re = $&y_high_re"
echo "y_high_im = $&y_high_im"
.endc
.end
