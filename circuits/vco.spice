* vco: NMOS cross-coupled LC oscillator, 3-bit MIM bank, distributed-bias varactor

* one switched MIM pair of the band bank
.subckt vco_bank_unit tank_p tank_n swon swoff vss
XCp tank_p sw_p sky130_fd_pr__cap_mim_m3_1 w=9.1 l=9.1  $ 170 fF sets the band step near 70 MHz
XCn tank_n sw_n sky130_fd_pr__cap_mim_m3_1 w=9.1 l=9.1  $ same as XCp
XMsw sw_p swon sw_n vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12
+ ad=6.96 as=8.12 pd=51.48 ps=60.06  $ Lmin, scaled with the MIM to keep Q 37 at tt and 24 at ss
* switch nodes go to vhold when off, so the junctions are reverse biased
XRp sw_p swoff vss sky130_fd_pr__res_xhigh_po w=0.35 l=7.4  $ 50k, far above the MIM reactance
XRn sw_n swoff vss sky130_fd_pr__res_xhigh_po w=0.35 l=7.4  $ same as XRp
.ends vco_bank_unit

* one AC-coupled varactor section, tank side biased from its ladder tap
.subckt vco_varactor_section tank_p tank_n vctrl vbias vss units=51 side=22.9
XCp tank_p gate_p sky130_fd_pr__cap_mim_m3_1 w={side} l={side}  $ about 5x the varactor maximum
XCn tank_n gate_n sky130_fd_pr__cap_mim_m3_1 w={side} l={side}  $ same as XCp
XVp gate_p vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm={units}  $ short fingers for Q
XVn gate_n vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm={units}  $ same as XVp
XRp gate_p vbias vss sky130_fd_pr__res_xhigh_po w=0.35 l=29.5  $ 200k, loads the tank by under 1%
XRn gate_n vbias vss sky130_fd_pr__res_xhigh_po w=0.35 l=29.5  $ same as XRp
.ends vco_varactor_section

.subckt vco tank_p tank_n ctap vctrl band0 band1 band2 ibias vdd vss

* cross-coupled pair
XM1 tank_p tank_n vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16
+ ad=11.6 as=13.05 pd=84.64 ps=95.22  $ Lmin for tank capacitance, gm/2 twice the tank loss at ss
XM2 tank_n tank_p vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16
+ ad=11.6 as=13.05 pd=84.64 ps=95.22  $ same as XM1

* tail mirror, 10 uA to 100 uA to 3.5 mA
XMn1 pdiode ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10
+ ad=2.9 as=3.48 pd=22.9 ps=27.48  $ ten copies of the bias diode
XMp1 pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74  $ 4 units of 5 um against 137
XRf pdiode pgate vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.8  $ 110k with Cf, pole near 750 kHz
XCf pgate vdd sky130_fd_pr__cap_mim_m3_1 w=31 l=31  $ 2 pF gate filter
XMp2 ctap pgate vdd vdd sky130_fd_pr__pfet_01v8 w=685 l=0.5 nf=137
+ ad=100.05 as=100.05 pd=730.02 ps=730.02  $ 137 units, vdsat 0.25 V with 1 V across it

* band bank, binary weighted by repeated units
* An off switch's nodes ride the tank swing on top of their bias, so they are held at 1.2 V
* (vhold) rather than vdd to keep the drain-to-gate voltage under 1.95 V.
XIa0 band0 swon0 vdd vss vco_inverter
XIb0 swon0 swoff0 vhold vss vco_inverter
XIa1 band1 swon1 vdd vss vco_inverter
XIb1 swon1 swoff1 vhold vss vco_inverter
XIa2 band2 swon2 vdd vss vco_inverter
XIb2 swon2 swoff2 vhold vss vco_inverter
XRh1 vdd vhold vss sky130_fd_pr__res_xhigh_po w=0.35 l=40.7  $ 300k, 2 uA
XRh0 vhold vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=81.4  $ 600k, vhold = 2/3 vdd
XCh vhold vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF
XB0a tank_p tank_n swon0 swoff0 vss vco_bank_unit
XB1a tank_p tank_n swon1 swoff1 vss vco_bank_unit
XB1b tank_p tank_n swon1 swoff1 vss vco_bank_unit
XB2a tank_p tank_n swon2 swoff2 vss vco_bank_unit
XB2b tank_p tank_n swon2 swoff2 vss vco_bank_unit
XB2c tank_p tank_n swon2 swoff2 vss vco_bank_unit
XB2d tank_p tank_n swon2 swoff2 vss vco_bank_unit

* fixed tank capacitance, centres the bank on 3.2 GHz
XCfix tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=21.6 l=21.6  $ 0.93 pF differential, centres the range on 3.2 GHz

* varactor sections 0.32 V apart, the top one 0.26 V
* The bottom section is 1.4x the inner ones to hold the slope up at 0.4 V. The top section
* is 2.2x, on a MIM of only 2.2x its varactor maximum, because its low tap leaves little
* slope at 1.4 V and the smaller MIM cuts its gate swing.
XV0 tank_p tank_n vctrl vbias0 vss vco_varactor_section units=72 side=27.2
XV1 tank_p tank_n vctrl vbias1 vss vco_varactor_section units=51 side=22.9
XV2 tank_p tank_n vctrl vbias2 vss vco_varactor_section units=51 side=22.9
XV3 tank_p tank_n vctrl vbias3 vss vco_varactor_section units=110 side=22.5

* bias ladder, 1.25 uA, taps 0.60 0.92 1.24 1.50 V at 1.8 V
* High resistance and 2 pF a tap keep supply ripple above 1 MHz off the varactors. The top
* tap sits 0.3 V under vdd because its gate rides up to 0.4 V of swing in band 7, and at ff
* that gate must stay under 1.95 V.
XR4 vdd vbias3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=32.56  $ 240k, sets the top tap
XR3 vbias3 vbias2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=28.22  $ 208k, narrower top step under the lowered top tap
XR2 vbias2 vbias1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=34.74  $ 256k for each 0.32 V
XR1 vbias1 vbias0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=34.74  $ same step as XR2
XR0 vbias0 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=65.14  $ 480k
XC3 vbias3 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2 pF, corners 0.25 to 0.8 MHz with the ladder
XC2 vbias2 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ same as XC3
XC1 vbias1 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ same as XC3
XC0 vbias0 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ same as XC3

* estimated wire loads
Cwp tank_p vss 15f  $ 100 um tank route
Cwn tank_n vss 15f  $ same route as tank_p
Cwc ctap vss 10f  $ 60 um to the coil tap
Cwv vctrl vss 8f  $ 50 um from the filter
Cwg pgate vss 2f  $ local
.ends vco

* band switch driver
.subckt vco_inverter in out vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the NMOS for mobility
.ends vco_inverter
