kosi-strobe spur: loop filter impedance at the reference frequency with the VCO's vctrl capacitance beside it
.include {{HEADER}}
.include {{NETLIST}}

Vgnd vss 0 0

* one ampere into vctrl, so the node voltage reads the impedance
Iprobe 0 vctrl DC 0 AC 1
Xlpf vctrl vss lpf
Cvco vctrl vss {{CVCO}}  $ vctrl capacitance of the transistor VCO at the lock point
Rdc vctrl vss 1e12

.control
set num_threads=1
ac lin 1 {{FREF}} {{FREF}}
let zlp_ohm = abs(v(vctrl))
print zlp_ohm
.endc
.end
