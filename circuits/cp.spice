* Current-steering charge pump with its own V/R reference and force ladder

.subckt cp up upb dn dnb icp0 icp1 icp2 icp3 icp4 force0 force1 vctrl vdd vss

* ladder, taps at k/6 of the supply
XRL6 vdd tap5 vss sky130_fd_pr__res_high_po w=2 l=91  $ 15 kohm unit, w=2 as in the filter resistor
XRL5 tap5 tap4 vss sky130_fd_pr__res_high_po w=2 l=91  $ 15 kohm unit, w=2 as in the filter resistor
XRL4 tap4 tap3 vss sky130_fd_pr__res_high_po w=2 l=91  $ 15 kohm unit, w=2 as in the filter resistor
XRL3 tap3 tap2 vss sky130_fd_pr__res_high_po w=2 l=91  $ 15 kohm unit, w=2 as in the filter resistor
XRL2 tap2 tap1 vss sky130_fd_pr__res_high_po w=2 l=91  $ 15 kohm unit, w=2 as in the filter resistor
XRL1 tap1 vss vss sky130_fd_pr__res_high_po w=2 l=91  $ 15 kohm unit, w=2 as in the filter resistor

* unit current, a third of the supply across 60 kohm
* The resistor is of the filter resistor's type and width, so Icp x R moves only
* with the supply and with matching.
XRRef1 vdd rref1 vss sky130_fd_pr__res_high_po w=2 l=91  $ 15 kohm unit
XRRef2 rref1 rref2 vss sky130_fd_pr__res_high_po w=2 l=91  $ 15 kohm unit
XRRef3 rref2 rref3 vss sky130_fd_pr__res_high_po w=2 l=91  $ 15 kohm unit
XRRef4 rref3 sense vss sky130_fd_pr__res_high_po w=2 l=91  $ 15 kohm unit
XRefP vbn refgate sense vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ lvt and wide, keeps its gate above the amplifier tail
XRefD vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit sink, l=2 keeps Icp flat over the window

* reference amplifier, tap4 against the sense node
XRefA1 refmir tap4 reftail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ narrow for a high Vgs and a low tail node
XRefA2 refgate sense reftail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches its pair
XRefA3 refmir refmir vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror load, l=1
XRefA4 refgate refmir vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches its mirror
XRTail1 reftail rtail1 vss sky130_fd_pr__res_high_po w=2 l=91  $ resistor tail starts the loop without a bias
XRTail2 rtail1 rtail2 vss sky130_fd_pr__res_high_po w=2 l=91  $ resistor tail starts the loop without a bias
XRTail3 rtail2 vss vss sky130_fd_pr__res_high_po w=2 l=91  $ resistor tail starts the loop without a bias
XCref refgate vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.5 pF dominant pole

* bias for the amplifier tails
XBiasN vbpf vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about one unit, sets vbpf
XBiasP vbpf vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ unit source, 10 uA at 0.15 V overdrive

* replica branch at code 20 current density
XRepP repp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ unit source
XRepSpn repp vdd repmid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 1/20 of the output pass gate
XRepSpp repp vss repmid vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pmos half of the pass gate
XRepSnn repmid vdd repn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 1/20 of the output pass gate
XRepSnp repmid vss repn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pmos half of the pass gate
XRepN repn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit sink
* Tie the replica mid node through 60 kohm to a buffered copy of vctrl. This
* holds the second pole far above the loop crossover, and the small offset
* current flows into the buffer rather than into vctrl or the dump node.
XRRep1 repmid rrep1 vss sky130_fd_pr__res_high_po w=2 l=91  $ 15 kohm unit
XRRep2 rrep1 rrep2 vss sky130_fd_pr__res_high_po w=2 l=91  $ 15 kohm unit
XRRep3 rrep2 rrep3 vss sky130_fd_pr__res_high_po w=2 l=91  $ 15 kohm unit
XRRep4 rrep3 vfollow vss sky130_fd_pr__res_high_po w=2 l=91  $ 15 kohm unit

* replica amplifier sets the up current equal to the down current at vctrl
* Both pairs sum into one mirror output stage, so the inputs span 0.4 to 1.4 V
* and the output swings close to either rail.
XMatchN1 match_src repmid match_nt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt pair for the upper part of the window
XMatchN2 match_nb vctrl match_nt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches its pair
XMatchNT match_nt vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half unit, low gm for a slow loop
XMatchP1 match_snk repmid match_pt vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt pair for the lower part of the window
XMatchP2 match_pb vctrl match_pt vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches its pair
XMatchPT match_pt vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ half unit, low gm for a slow loop
XMatchM1 match_nb match_nb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt load keeps the nmos pair saturated at 1.4 V
XMatchM2 match_snk match_nb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches its mirror
XMatchM3 match_pb match_pb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror, l=1
XMatchM4 match_src match_pb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches its mirror
XMatchM5 match_src match_src vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ sums the plus-side currents, l=2 for gain
XMatchM6 vbp match_src vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ output source, l=2 for gain
XMatchM7 match_snk match_snk vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sums the minus-side currents, l=2 for gain
XMatchM8 vbp match_snk vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ output sink, l=2 for gain
XCrep vbp vdd sky130_fd_pr__cap_mim_m3_1 w=63 l=63  $ 8 pF dominant pole, 5 MHz loop at any code

* dump follower, vctrl to the dump node
* The dump node carries the idle difference of the up and dn currents, so the
* output stage is four times the mirror to keep that load from pulling dump,
* and with it both steering nodes, away from vctrl.
* Both pairs sum into one mirror output stage, so the inputs span 0.4 to 1.4 V
* and the output swings close to either rail.
XDumpN1 dump_src vctrl dump_nt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt pair for the upper part of the window
XDumpN2 dump_nb dump dump_nt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches its pair
XDumpNT dump_nt vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2 units of the reference sink
XDumpP1 dump_snk vctrl dump_pt vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt pair for the lower part of the window
XDumpP2 dump_pb dump dump_pt vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches its pair
XDumpPT dump_pt vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 m=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 2 units of the bias source
XDumpM1 dump_nb dump_nb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt load keeps the nmos pair saturated at 1.4 V
XDumpM2 dump_snk dump_nb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches its mirror
XDumpM3 dump_pb dump_pb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror, l=1
XDumpM4 dump_src dump_pb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches its mirror
XDumpM5 dump_src dump_src vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ sums the plus-side currents, l=2 for gain
XDumpM6 dump dump_src vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 4x output source, dump within 3 mV of vctrl
XDumpM7 dump_snk dump_snk vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sums the minus-side currents, l=2 for gain
XDumpM8 dump dump_snk vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4x output sink, dump within 3 mV of vctrl
XCdump dump vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44  $ 4 pF, dominant pole for the 4x output stage

* vctrl copy for the replica resistor
* Both pairs sum into one mirror output stage, so the inputs span 0.4 to 1.4 V
* and the output swings close to either rail.
XCopyN1 copy_src vctrl copy_nt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt pair for the upper part of the window
XCopyN2 copy_nb vfollow copy_nt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches its pair
XCopyNT copy_nt vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one unit of the reference sink
XCopyP1 copy_snk vctrl copy_pt vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt pair for the lower part of the window
XCopyP2 copy_pb vfollow copy_pt vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches its pair
XCopyPT copy_pt vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ one unit of the bias source
XCopyM1 copy_nb copy_nb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt load keeps the nmos pair saturated at 1.4 V
XCopyM2 copy_snk copy_nb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches its mirror
XCopyM3 copy_pb copy_pb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror, l=1
XCopyM4 copy_src copy_pb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches its mirror
XCopyM5 copy_src copy_src vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ sums the plus-side currents, l=2 for gain
XCopyM6 vfollow copy_src vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ output source, l=2 for gain
XCopyM7 copy_snk copy_snk vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sums the minus-side currents, l=2 for gain
XCopyM8 vfollow copy_snk vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ output sink, l=2 for gain
XCcopy vfollow vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.5 pF dominant pole

* pump disable while forcing
XEnN2 enb force0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ nor of the force bits
XEnN3 enb force1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ nor of the force bits
XEnP1 enb_p1 force0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series pair, twice the width
XEnP2 enb force1 enb_p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series pair, twice the width
XEnIn en enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static control
XEnIp en enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2:1 for equal edges
XGateN1 vbn_g enb vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static pass, minimum
XGateN2 vbn_g en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static pull-down, minimum
XGateP1 vbp_g enb vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ nmos pass, vbp sits near 0.6 V
XGateP2 vbp_g enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static pull-up, minimum

* binary current branches, gates switched by the code
* bit 0, 10 uA
XB0In icp0b icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static control
XB0Ip icp0b icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2:1 for equal edges
XB0N1 gn0 icp0 vbn_g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static pass, minimum
XB0N2 gn0 icp0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static pull-down, minimum
XB0P1 gp0 icp0 vbp_g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ nmos pass, vbp sits near 0.6 V
XB0P2 gp0 icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static pull-up, minimum
XB0U upnode gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ one unit of the replica source
XB0D dnnode gn0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ one unit of the reference sink
* bit 1, 20 uA
XB1In icp1b icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static control
XB1Ip icp1b icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2:1 for equal edges
XB1N1 gn1 icp1 vbn_g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static pass, minimum
XB1N2 gn1 icp1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static pull-down, minimum
XB1P1 gp1 icp1 vbp_g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ nmos pass, vbp sits near 0.6 V
XB1P2 gp1 icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static pull-up, minimum
XB1U upnode gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 m=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 2 units of the replica source
XB1D dnnode gn1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2 units of the reference sink
* bit 2, 40 uA
XB2In icp2b icp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static control
XB2Ip icp2b icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2:1 for equal edges
XB2N1 gn2 icp2 vbn_g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static pass, minimum
XB2N2 gn2 icp2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static pull-down, minimum
XB2P1 gp2 icp2 vbp_g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ nmos pass, vbp sits near 0.6 V
XB2P2 gp2 icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static pull-up, minimum
XB2U upnode gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 m=4 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 4 units of the replica source
XB2D dnnode gn2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 4 units of the reference sink
* bit 3, 80 uA
XB3In icp3b icp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static control
XB3Ip icp3b icp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2:1 for equal edges
XB3N1 gn3 icp3 vbn_g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static pass, minimum
XB3N2 gn3 icp3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static pull-down, minimum
XB3P1 gp3 icp3 vbp_g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ nmos pass, vbp sits near 0.6 V
XB3P2 gp3 icp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static pull-up, minimum
XB3U upnode gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 m=8 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 8 units of the replica source
XB3D dnnode gn3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 8 units of the reference sink
* bit 4, 160 uA
XB4In icp4b icp4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static control
XB4Ip icp4b icp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2:1 for equal edges
XB4N1 gn4 icp4 vbn_g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static pass, minimum
XB4N2 gn4 icp4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static pull-down, minimum
XB4P1 gp4 icp4 vbp_g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ nmos pass, vbp sits near 0.6 V
XB4P2 gp4 icp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static pull-up, minimum
XB4U upnode gp4 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 m=16 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 16 units of the replica source
XB4D dnnode gn4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 16 units of the reference sink

* steering pass gates, each current to vctrl or to the dump node
* Toward either end of the window only one half of each pass gate conducts,
* and during the switch edges the up and dn currents then reach vctrl for
* unequal times. The dump-side halves are sized apart from the vctrl side to
* even out that charge.
XSwUpn upnode up vctrl vss sky130_fd_pr__nfet_01v8_lvt w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38  $ lvt pair conducts over the whole window
XSwUpp upnode upb vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=16.8 l=0.35 ad=4.872 as=4.872 pd=34.18 ps=34.18  $ pmos half of the pass gate
XSwUpDumpn upnode upb dump vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ wider than the vctrl side, sets the up charge below 0.7 V
XSwUpDumpp upnode up dump vdd sky130_fd_pr__pfet_01v8_lvt w=16.8 l=0.35 ad=4.872 as=4.872 pd=34.18 ps=34.18  $ pmos half of the pass gate
XSwDnn dnnode dn vctrl vss sky130_fd_pr__nfet_01v8_lvt w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38  $ lvt pair conducts over the whole window
XSwDnp dnnode dnb vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=16.8 l=0.35 ad=4.872 as=4.872 pd=34.18 ps=34.18  $ pmos half of the pass gate
XSwDnDumpn dnnode dnb dump vss sky130_fd_pr__nfet_01v8_lvt w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78  $ wider than the vctrl side, tilts the balance toward 1.4 V
XSwDnDumpp dnnode dn dump vdd sky130_fd_pr__pfet_01v8_lvt w=16.3 l=0.35 ad=4.727 as=4.727 pd=33.18 ps=33.18  $ narrower than the vctrl side, sets the dn charge above 1.1 V

* half-size dummies on vctrl take back the switch charge
XDumUpn vctrl upb vctrl vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98  $ half of the switch it cancels
XDumUpp vctrl up vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.35 ad=2.436 as=2.436 pd=17.38 ps=17.38  $ pmos half of the pass gate
XDumDnn vctrl dnb vctrl vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98  $ half of the switch it cancels
XDumDnp vctrl dn vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.35 ad=2.436 as=2.436 pd=17.38 ps=17.38  $ pmos half of the pass gate

* force selector, 0.6 or 1.2 V by force1, then 0.9 V by force0, then enable
XF0In force0b force0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static control
XF0Ip force0b force0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2:1 for equal edges
XF1In force1b force1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static control
XF1Ip force1b force1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2:1 for equal edges
XFselHin tap4 force1 fsel1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static pass, minimum
XFselHip tap4 force1b fsel1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pmos half of the pass gate
XFselLon tap2 force1b fsel1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static pass, minimum
XFselLop tap2 force1 fsel1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pmos half of the pass gate
XFselOddn fsel1 force0 fsel2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static pass, minimum
XFselOddp fsel1 force0b fsel2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pmos half of the pass gate
XFselMidn tap3 force0b fsel2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static pass, minimum
XFselMidp tap3 force0 fsel2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pmos half of the pass gate
XFoutn fsel2 en vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, keeps vctrl leakage and load low
XFoutp fsel2 enb vctrl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pmos half of the pass gate

* wiring
Cwtap5 tap5 vss 2f
Cwtap4 tap4 vss 2f
Cwtap3 tap3 vss 2f
Cwtap2 tap2 vss 2f
Cwtap1 tap1 vss 2f
Cwrref1 rref1 vss 2f
Cwrref2 rref2 vss 2f
Cwrref3 rref3 vss 2f
Cwsense sense vss 2f
Cwrefgate refgate vss 2f
Cwrefmir refmir vss 2f
Cwreftail reftail vss 2f
Cwrtail1 rtail1 vss 2f
Cwrtail2 rtail2 vss 2f
Cwvbpf vbpf vss 2f
Cwrepp repp vss 2f
Cwrepmid repmid vss 2f
Cwrepn repn vss 2f
Cwrrep1 rrep1 vss 2f
Cwrrep2 rrep2 vss 2f
Cwrrep3 rrep3 vss 2f
Cwmatch_src match_src vss 2f
Cwmatch_snk match_snk vss 2f
Cwmatch_nb match_nb vss 2f
Cwmatch_pb match_pb vss 2f
Cwmatch_nt match_nt vss 2f
Cwmatch_pt match_pt vss 2f
Cwdump_src dump_src vss 2f
Cwdump_snk dump_snk vss 2f
Cwdump_nb dump_nb vss 2f
Cwdump_pb dump_pb vss 2f
Cwdump_nt dump_nt vss 2f
Cwdump_pt dump_pt vss 2f
Cwcopy_src copy_src vss 2f
Cwcopy_snk copy_snk vss 2f
Cwcopy_nb copy_nb vss 2f
Cwcopy_pb copy_pb vss 2f
Cwcopy_nt copy_nt vss 2f
Cwcopy_pt copy_pt vss 2f
Cwenb_p1 enb_p1 vss 2f
Cwenb enb vss 2f
Cwen en vss 2f
Cwvbn_g vbn_g vss 2f
Cwvbp_g vbp_g vss 2f
Cwforce0b force0b vss 2f
Cwforce1b force1b vss 2f
Cwfsel1 fsel1 vss 2f
Cwfsel2 fsel2 vss 2f
Cwicp0b icp0b vss 2f
Cwicp1b icp1b vss 2f
Cwicp2b icp2b vss 2f
Cwicp3b icp3b vss 2f
Cwicp4b icp4b vss 2f
* 100 um bias routes along the branch array
Cwvbn vbn vss 15f
Cwvbp vbp vss 15f
* 30 um from each branch gate to its bit logic
Cwgn0 gn0 vss 4.5f
Cwgp0 gp0 vss 4.5f
Cwgn1 gn1 vss 4.5f
Cwgp1 gp1 vss 4.5f
Cwgn2 gn2 vss 4.5f
Cwgp2 gp2 vss 4.5f
Cwgn3 gn3 vss 4.5f
Cwgp3 gp3 vss 4.5f
Cwgn4 gn4 vss 4.5f
Cwgp4 gp4 vss 4.5f
* 40 um drain buses and dump route
Cwupnode upnode vss 6f
Cwdnnode dnnode vss 6f
Cwdump dump vss 6f
Cwvfollow vfollow vss 6f

.ends cp
