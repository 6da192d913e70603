kosi-strobe noise: switching point of every gate by DC sweeps, each gate with its own load
.include {{HEADER}}
.include {{STDCELLS}}
.include {{NETLIST}}

* supplies
Vsup vdd 0 {vdd}
Vbench vddb 0 {vdd}
Vgnd vss 0 0

{{BIAS}}

* one copy of every gate with its next stage as load
{{STAGES}}

* A 1 Tohm shunt on every node gives the held nodes of the loads a DC path.
.option method=trap rshunt=1e12
.control
set num_threads=1
{{CONTROL}}
.endc
.end
