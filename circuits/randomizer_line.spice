* randomizer line: starved stage, tap buffer and the line's trimmed bias

* Both edges are starved. The head and foot sit at the rails, so their drains are precharged
* between edges and the switches see the full gate drive.
.subckt randomizer_stage in out nbias pbias vdd vss
XMh head pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.3 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ 2x Lmin for matching, 4x the switch so the stack stays fast at full on
XMp out in head vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ Lmin, 2x the nmos switch for the pfet mobility
XMn out in foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Lmin, twice minimum so full-on delay stays near the intrinsic
XMf foot nbias vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.3 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 2x Lmin for matching, 4x the switch so the stack stays fast at full on
Cw_head head vss 0.5f
Cw_foot foot vss 0.5f
Cw_out out vss 2f
.ends randomizer_stage

* A tap's gates and enable registers load the line through this buffer. Hung on the line
* directly they would make the tapped stage about four times slower and eat the pair.
.subckt randomizer_tap in out vdd vss
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic, light on the line
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic, light on the line
XMp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ Lmin, drives about 25 fF of tap load
XMn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ Lmin, drives about 25 fF of tap load
Cw_mid mid vss 1f
.ends randomizer_tap

* The starving current is VDD/3 over a kit resistor, so a stage delay near C*VDD/2I does not
* move with the supply. trim[5:0] adds 1 to 63 units to a 67-unit floor, and coarse adds 64.
.subckt randomizer_bias trim0 trim1 trim2 trim3 trim4 trim5 coarse nbias pbias vdd vss

* VDD/3
XRtop vdd third2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31 $ 90 kohm divider third
XRmid third2 third vss sky130_fd_pr__res_xhigh_po w=0.69 l=31 $ 90 kohm divider third
XRbot third vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=31 $ 90 kohm divider third

* VDD/3 across the reference resistor
XRref xref vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=37 $ 107 kohm, 5.6 uA at 1.8 V
XMtail tail third vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail, a few uA
XMa1 amir third tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair, 3x Lmin for offset
XMa2 aout xref tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair, 3x Lmin for offset
XMa3 amir amir vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long mirror load
XMa4 aout amir vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long mirror load
XCa aout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.13 pF, dominant pole of the loop
XMref ref aout xref vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt follower forces VDD/3 on the resistor
XMp0 ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long diode for the copy's accuracy
XMp1 unit ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unity copy
XMn0 unit unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ sixteen DAC units of 0.35 uA

* start-up, pulls the reference diode down while no unit current flows
XMs1 start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak, well under 1 uA
XMs2 start unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ four units overpower Ms1 once the loop runs
XMs3 ref start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small kick, off once the loop runs
Cw_start start vss 2f
Cw_third third vss 2f
Cw_third2 third2 vss 2f
Cw_xref xref vss 2f
Cw_amir amir vss 2f
Cw_aout aout vss 2f
Cw_tail tail vss 2f
Cw_ref ref vss 2f
Cw_unit unit vss 2f

* trim DAC into the head diode
XMfloor pbias unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=67 $ floor, 67 units keep every step under 1.5%
XMleg0 leg0 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weight 1
XMsw0 pbias trim0 leg0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small drop
XMleg1 leg1 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ weight 2
XMsw1 pbias trim1 leg1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small drop
XMleg2 leg2 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ weight 4
XMsw2 pbias trim2 leg2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small drop
XMleg3 leg3 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ weight 8
XMsw3 pbias trim3 leg3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small drop
XMleg4 leg4 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ weight 16
XMsw4 pbias trim4 leg4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ switch, small drop
XMleg5 leg5 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 $ weight 32
XMsw5 pbias trim5 leg5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ switch, small drop
XMleg6 leg6 unit vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 $ coarse band, weight 64
XMsw6 pbias coarse leg6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ switch, small drop
Cw_leg0 leg0 vss 1f
Cw_leg1 leg1 vss 1f
Cw_leg2 leg2 vss 1f
Cw_leg3 leg3 vss 1f
Cw_leg4 leg4 vss 1f
Cw_leg5 leg5 vss 1f
Cw_leg6 leg6 vss 1f

* head and foot diodes, each half a stage's device
XMhd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.3 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ half a head, a stage draws twice the DAC current
XMhc nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.3 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ copy of the head diode into the foot diode
XMfd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ half a foot
XCpbias pbias vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF holds the head bias against edge kicks
XCnbias nbias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF holds the foot bias against edge kicks

* the head and foot biases run the length of the line, about 800 um
Cw_pbias pbias vss 120f
Cw_nbias nbias vss 120f
.ends randomizer_bias
