kosi-strobe noise: the pump's output noise current with both switches on and vctrl held at the lock point
.include {{HEADER}}
.include {{STDCELLS}}
.include {{NETLIST}}

* supplies
Vsup vdd 0 {vdd}
Vbench vddb 0 {vdd}
Vgnd vss 0 0

* both switches on, the stored code and force off, all through kit buffers
Xb_up vddb vss vss vddb vddb up sky130_fd_sc_hd__buf_2
Xb_upb vss vss vss vddb vddb upb sky130_fd_sc_hd__buf_2
Xb_dn vddb vss vss vddb vddb dn sky130_fd_sc_hd__buf_2
Xb_dnb vss vss vss vddb vddb dnb sky130_fd_sc_hd__buf_2
Xb_icp0 {{ICP0}} vss vss vddb vddb icp0 sky130_fd_sc_hd__buf_2
Xb_icp1 {{ICP1}} vss vss vddb vddb icp1 sky130_fd_sc_hd__buf_2
Xb_icp2 {{ICP2}} vss vss vddb vddb icp2 sky130_fd_sc_hd__buf_2
Xb_icp3 {{ICP3}} vss vss vddb vddb icp3 sky130_fd_sc_hd__buf_2
Xb_icp4 {{ICP4}} vss vss vddb vddb icp4 sky130_fd_sc_hd__buf_2
Xb_force0 vss vss vss vddb vddb force0 sky130_fd_sc_hd__buf_2
Xb_force1 vss vss vss vddb vddb force1 sky130_fd_sc_hd__buf_2

Xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 force0 force1 pump_out vdd vss cp
Cw_up up vss 3f
Cw_upb upb vss 3f
Cw_dn dn vss 3f
Cw_dnb dnb vss 3f

* vctrl held at the lock point. The 0 V source reads the pump's current and the probe gives
* it as a voltage (1 V per A), because .noise takes only a voltage as its output.
Vhold vctrl 0 DC {{VCTRL}} AC 1
Vsense pump_out vctrl 0
Hprobe probe 0 Vsense 1

.option method=trap
.control
set num_threads=1
op
let pump_dc_a = i(vsense)
print pump_dc_a
noise v(probe) vhold dec {{PER_DECADE}} {{FROM}} {{TO}}
setplot noise1
wrdata {{TABLE}} onoise_spectrum
.endc
.end
