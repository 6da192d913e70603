kosi-strobe noise: output slope of each gate at its crossing, the gates in their own chain
.include {{HEADER}}
.include {{STDCELLS}}
.include {{NETLIST}}

* supplies
Vsup vdd 0 {vdd}
Vbench vddb 0 {vdd}
Vgnd vss 0 0

{{BIAS}}

* the chain's input through a kit inverter
Vedge edge_s 0 PWL({{EDGE_PWL}})
Xdrive edge_s vss vss vddb vddb chain_in sky130_fd_sc_hd__inv_2

{{STAGES}}

.option method=trap
.control
set num_threads=1
tran 1p {{TSTOP}} 0 {{STEP}}
{{CONTROL}}
.endc
.end
