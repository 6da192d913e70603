kosi-strobe noise: voltage noise of the loop filter on vctrl, the pump's output open and the loop open
.include {{HEADER}}
.include {{NETLIST}}

Vgnd vss 0 0
Xlpf vctrl vss lpf
Cw_vctrl vctrl vss 15f
* .noise needs an input source. This one carries no current; the 1 Tohm shunt on every node
* gives the open vctrl its DC path.
Iin vss vctrl DC 0 AC 1

.option method=trap rshunt=1e12
.control
set num_threads=1
noise v(vctrl) iin dec {{PER_DECADE}} {{FROM}} {{TO}}
setplot noise1
wrdata {{TABLE}} onoise_spectrum
.endc
.end
