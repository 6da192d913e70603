* bias: beta multiplier with start-up, ibias is a 10 uA diode of nfet_01v8 w=2 l=1

.subckt bias ibias vdd vss

* core, K = 4
XMn1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same unit as the ibias diode
XMn2 pgate ngate nsrc vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74  $ four units
XRs nsrc vss vss sky130_fd_pr__res_high_po w=1 l=27.0  $ sets 10 uA
XMp1 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16  $ long for mirror matching
XMp2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16  $ mirror of Mp1

* output diode
XMp3 ibias pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16  $ copy of Mp1, 10 uA out
XMn3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58  $ the unit every block mirrors
XCo ibias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 200 fF against coupling on the route

* start-up, injects into the PMOS gates while ngate is low
XMs1 start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long and weak, 1.4 uA
XMs2 start ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58  $ overpowers Ms1 once the core runs
XMs3 pgate start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small kick, off once the core runs

* estimated wire loads
Cwi ibias vss 30f  $ 200 um route to the blocks
Cwp pgate vss 2f  $ local
Cwn ngate vss 2f  $ local
.ends bias
