# Pump reference headroom

The first V/R reference used a standard pfet (w=8, l=1) to carry the unit current from the 60 kohm sense resistor into the nmos diode. The kit pfet at l=1 needs about 1.15 V of source-gate voltage for 10 uA, so with the sense node at 1.2 V its gate had to sit near 0 V. The reference amplifier ran into its rail and the unit current was 3.6 uA instead of 10 uA (code 20 gave 73 uA, scratch operating point, not kept). The device is now an lvt pfet (w=16, l=1), the sense node sits at 1.211 V against the 1.2 V tap, and `benches/blocks/cp_current.sp` reads 199.0 uA for the down current at code 20 and vctrl 0.9 V.

The same threshold rules out pmos passes for the up-side bias (vbp sits near 0.56 to 0.65 V), so the code switches pass vbp through nmos devices.
