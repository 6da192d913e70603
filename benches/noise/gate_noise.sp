kosi-strobe noise: output noise of gates, each held at its switching point with its own load
.include {{HEADER}}
.include {{STDCELLS}}
.include {{NETLIST}}

* supplies
Vsup vdd 0 {vdd}
Vbench vddb 0 {vdd}
Vgnd vss 0 0

{{BIAS}}

* one held copy of every gate with its next stage as load
{{STAGES}}

* A 1 Tohm shunt on every node gives the held nodes of the loads a DC path.
.option method=trap rshunt=1e12
.control
set num_threads=1
{{CONTROL}}
.endc
.end
