* coil: pi model of the centre-tapped tank inductor (outside the IP)

* 1.5 nH differential, Q 11 at 3.2 GHz unless set, from a series R in each half
.subckt coil tank_p tank_n ctap qcoil=11
.param lhalf=0.75n
.param fq=3.2e9
.param rhalf={2*3.14159265359*fq*lhalf/qcoil}

* winding halves
Lp tank_p mid_p {lhalf}
Rp mid_p ctap {rhalf}
Ln tank_n mid_n {lhalf}
Rn mid_n ctap {rhalf}

* end capacitance to substrate, estimate for a 200 um spiral
Cp tank_p 0 20f
Cn tank_n 0 20f
.ends coil
