* randomizer: an 8-tap starved line carrying the reference and divider pulses, two ping-pong sets
* of tap gates, mux and decoder, the bang-bang sampler and the bypass

* Both edges are starved, the head and foot sitting at the rails. Each shares an uncontacted
* diffusion with its switch, so the internal nodes stay small: charge left on them from one edge
* speeds the next one and shrinks a pulse by about 0.5% of a stage delay per stage.
.subckt randomizer_stage in out nbias pbias vdd vss
XMh head pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.3 ad=0.7056 as=0.9744 pd=2.1 ps=7.3 $ 2x Lmin for matching, 2x the switch, wider would hold more charge on head
XMp out in head vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0 pd=3.94 ps=0 $ Lmin, 2x the nmos switch for the pfet mobility
XMn out in foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0 pd=2.26 ps=0 $ Lmin, twice minimum so full-on delay stays near the intrinsic
XMf foot nbias vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.3528 as=0.4872 pd=1.26 ps=3.94 $ 2x Lmin for matching, 2x the switch, wider would hold more charge on foot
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

* The starving current is VDD/3 over a kit resistor, so the starved part of a stage delay
* (C*VDD/2I) does not move with the supply. The switch-limited rest still does.
* trim[5:0] adds 0 to 63 units to a 32-unit floor and coarse adds 64, so {coarse, trim} is one
* monotonic 7-bit code. A 6-bit range cannot hold ff and ss with steps under 1.5% near the
* period, hence the band bit.
.subckt randomizer_bias trim0 trim1 trim2 trim3 trim4 trim5 coarse nbias pbias vdd vss

* VDD/3
XRtop vdd third2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31 $ 90 kohm divider third
XRmid third2 third vss sky130_fd_pr__res_xhigh_po w=0.69 l=31 $ 90 kohm divider third
XRbot third vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=31 $ 90 kohm divider third

* VDD/3 across the reference resistor
XRref xref vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=19.8 $ about 68 kohm, 8.9 uA at 1.8 V and tt
XMtail tail third vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail, a few uA
XMa1 amir third tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair, 3x Lmin for offset
XMa2 aout xref tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair, 3x Lmin for offset
XMa3 amir amir vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long mirror load
XMa4 aout amir vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long mirror load
XCa aout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.13 pF, dominant pole of the loop
XMref ref aout xref vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt follower forces VDD/3 on the resistor
XMp0 ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long diode for the copy's accuracy
XMp1 unit ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unity copy
XMn0 unit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 $ sixteen DAC units of 0.55 uA, 4 um2 each so a carry errs by well under an LSB

* start-up, pulls the reference diode down while no unit current flows
XMs1 start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak, well under 1 uA
XMs2 start unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 $ four units overpower Ms1 once the loop runs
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
XMfloor pbias unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 $ floor, 32 units keep every step near the period under 1.5%
XMleg0 leg0 unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weight 1
XMsw0 pbias trim0 leg0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small drop
XMleg1 leg1 unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ weight 2
XMsw1 pbias trim1 leg1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small drop
XMleg2 leg2 unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 $ weight 4
XMsw2 pbias trim2 leg2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small drop
XMleg3 leg3 unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 $ weight 8
XMsw3 pbias trim3 leg3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small drop
XMleg4 leg4 unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 $ weight 16
XMsw4 pbias trim4 leg4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ switch, small drop
XMleg5 leg5 unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 $ weight 32
XMsw5 pbias trim5 leg5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ switch, small drop
XMleg6 leg6 unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=64 $ coarse band, weight 64
XMsw6 pbias coarse leg6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ switch, small drop
Cw_leg0 leg0 vss 1f
Cw_leg1 leg1 vss 1f
Cw_leg2 leg2 vss 1f
Cw_leg3 leg3 vss 1f
Cw_leg4 leg4 vss 1f
Cw_leg5 leg5 vss 1f
Cw_leg6 leg6 vss 1f

* head and foot diodes, each half a stage's device
XMhd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ half a head, a stage draws twice the DAC current
XMhc nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ copy of the head diode into the foot diode
XMfd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half a foot
XCpbias pbias vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF holds the head bias against edge kicks
XCnbias nbias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF holds the foot bias against edge kicks

* the head and foot biases run the length of the line, about 800 um
Cw_pbias pbias vss 120f
Cw_nbias nbias vss 120f
.ends randomizer_bias

.subckt randomizer_inv in out vdd vss
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ Lmin, 3x nmos for the weak pfet
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Cw_out out vss 2f
.ends randomizer_inv

.subckt randomizer_drive in out vdd vss
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ Lmin, drives a transmission-gate branch
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Lmin, 3x weaker pfet
Cw_out out vss 2f
.ends randomizer_drive

* slow inverter for the bypass delay
.subckt randomizer_slow in out vdd vss
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ long channel, about 60 ps
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, about 60 ps
Cw_out out vss 2f
.ends randomizer_slow

.subckt randomizer_nand2 a b out vdd vss
XMpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ Lmin, weak pfet
XMpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ Lmin, weak pfet
XMna out a x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the stack
XMnb x b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the stack
Cw_x x vss 0.5f
Cw_out out vss 2f
.ends randomizer_nand2

* NAND with each input at the top of one stack and the bottom of the other, so both inputs
* see the same delay
.subckt randomizer_nand2s a b out vdd vss
XMpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ Lmin, weak pfet
XMpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ Lmin, weak pfet
XMna1 out a x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of the doubled stack
XMnb1 x b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of the doubled stack
XMnb2 out b y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of the doubled stack
XMna2 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of the doubled stack
Cw_x x vss 0.5f
Cw_y y vss 0.5f
Cw_out out vss 2f
.ends randomizer_nand2s

.subckt randomizer_nand3 a b c out vdd vss
XMpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ Lmin, weak pfet
XMpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ Lmin, weak pfet
XMpc out c vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ Lmin, weak pfet
XMna out a x vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ tripled for the stack
XMnb x b y vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ tripled for the stack
XMnc y c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ tripled for the stack
Cw_x x vss 0.5f
Cw_y y vss 0.5f
Cw_out out vss 2f
.ends randomizer_nand3

.subckt randomizer_nand4 a b c d out vdd vss
XMpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ Lmin, weak pfet
XMpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ Lmin, weak pfet
XMpc out c vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ Lmin, weak pfet
XMpd out d vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ Lmin, weak pfet
XMna out a x vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4x for the stack
XMnb x b y vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4x for the stack
XMnc y c z vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4x for the stack
XMnd z d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4x for the stack
Cw_x x vss 0.5f
Cw_y y vss 0.5f
Cw_z z vss 0.5f
Cw_out out vss 2f
.ends randomizer_nand4

.subckt randomizer_nor2 a b out vdd vss
XMpa x a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ doubled for the stack, weak pfet
XMpb out b x vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ doubled for the stack, weak pfet
XMna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Cw_x x vss 0.5f
Cw_out out vss 2f
.ends randomizer_nor2

.subckt randomizer_tgate a b en enb vdd vss
XMn a en b vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ Lmin, low on-resistance
XMp a enb b vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ Lmin, twice the nmos
.ends randomizer_tgate

* true single-phase flip-flop, rising edge, inverted output
.subckt randomizer_tspc d clk qb vdd vss
XMp1 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMp2 a clk x1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMn1 a d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMp3 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMn2 b a x2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the stack
XMn3 x2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the stack
XMp4 qb b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMn4 qb clk x3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the stack
XMn5 x3 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the stack
Cw_x1 x1 vss 0.5f
Cw_a a vss 1f
Cw_b b vss 1f
Cw_x2 x2 vss 0.5f
Cw_x3 x3 vss 0.5f
Cw_qb qb vss 2f
.ends randomizer_tspc

* the same flip-flop with a reset that clears it whatever the clock does
.subckt randomizer_tspcr d clk rst rstb qb vdd vss
XMp1 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMp2 a clk x1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMn1 a d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMp3 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMn2 b a x2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the stack
XMn3 x2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the stack
XMp4 qb b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMn4 qb clk x3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the stack
XMn5 x3 b x4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the stack
XMn6 x4 rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ opens the pull-down in reset
XMr1 b rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ b low, so a high clock after reset keeps qb high
XMr2 qb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ qb high, q cleared
Cw_x1 x1 vss 0.5f
Cw_a a vss 1f
Cw_b b vss 1f
Cw_x2 x2 vss 0.5f
Cw_x3 x3 vss 0.5f
Cw_x4 x4 vss 0.5f
Cw_qb qb vss 2f
.ends randomizer_tspcr

* one tap of the line, 12 stages (even, so a tap keeps the entry's polarity)
.subckt randomizer_segment in out nbias pbias vdd vss
X1 in n1 nbias pbias vdd vss randomizer_stage
X2 n1 n2 nbias pbias vdd vss randomizer_stage
X3 n2 n3 nbias pbias vdd vss randomizer_stage
X4 n3 n4 nbias pbias vdd vss randomizer_stage
X5 n4 n5 nbias pbias vdd vss randomizer_stage
X6 n5 n6 nbias pbias vdd vss randomizer_stage
X7 n6 n7 nbias pbias vdd vss randomizer_stage
X8 n7 n8 nbias pbias vdd vss randomizer_stage
X9 n8 n9 nbias pbias vdd vss randomizer_stage
X10 n9 n10 nbias pbias vdd vss randomizer_stage
X11 n10 n11 nbias pbias vdd vss randomizer_stage
X12 n11 out nbias pbias vdd vss randomizer_stage
.ends randomizer_segment

* five stages, inverting: the pulse width W
.subckt randomizer_width in out nbias pbias vdd vss
X1 in n1 nbias pbias vdd vss randomizer_stage
X2 n1 n2 nbias pbias vdd vss randomizer_stage
X3 n2 n3 nbias pbias vdd vss randomizer_stage
X4 n3 n4 nbias pbias vdd vss randomizer_stage
X5 n4 out nbias pbias vdd vss randomizer_stage
.ends randomizer_width

* twelve stages: the divider offset Ts in the encoder, and Ts' in each decoder
.subckt randomizer_offset in out nbias pbias vdd vss
X1 in n1 nbias pbias vdd vss randomizer_stage
X2 n1 n2 nbias pbias vdd vss randomizer_stage
X3 n2 n3 nbias pbias vdd vss randomizer_stage
X4 n3 n4 nbias pbias vdd vss randomizer_stage
X5 n4 n5 nbias pbias vdd vss randomizer_stage
X6 n5 n6 nbias pbias vdd vss randomizer_stage
X7 n6 n7 nbias pbias vdd vss randomizer_stage
X8 n7 n8 nbias pbias vdd vss randomizer_stage
X9 n8 n9 nbias pbias vdd vss randomizer_stage
X10 n9 n10 nbias pbias vdd vss randomizer_stage
X11 n10 n11 nbias pbias vdd vss randomizer_stage
X12 n11 out nbias pbias vdd vss randomizer_stage
.ends randomizer_offset

* a W-wide low pulse from each rising edge of x while en is high
.subckt randomizer_pulse x en pb nbias pbias vdd vss
Xwidth x wb nbias pbias vdd vss randomizer_width
Xnand x wb en pb vdd vss randomizer_nand3
.ends randomizer_pulse

* the decoders' output pulse, about 0.2 ns wide. Its leading edge is the same gate as the encoder's.
.subckt randomizer_edge x pb vdd vss
Xw1 x w1 vdd vss randomizer_inv
Xw2 w1 w2 vdd vss randomizer_inv
Xw3 w2 w3 vdd vss randomizer_inv
Xw4 w3 w4 vdd vss randomizer_inv
Xw5 w4 wb vdd vss randomizer_inv
Xnand x wb vdd pb vdd vss randomizer_nand3
Cw_w1 w1 vss 1f
Cw_w2 w2 vss 1f
Cw_w3 w3 vss 1f
Cw_w4 w4 vss 1f
Cw_wb wb vss 1f
.ends randomizer_edge

* one tap's slice of both sets. Each set's enable is loaded by the line's pulse two taps on, so it
* changes only after the pair has left this tap; the register is held clear while the line is off.
.subckt randomizer_slice tap clk match_b next_a next_b rst rstb ga_b gb_b ena_b enb_b vdd vss
Xda match_b next_b da vdd vss randomizer_nor2
Xdb match_b next_a db vdd vss randomizer_nor2
Xra da clk rst rstb ena_b vdd vss randomizer_tspcr
Xrb db clk rst rstb enb_b vdd vss randomizer_tspcr
Xea ena_b ena vdd vss randomizer_inv
Xeb enb_b enb vdd vss randomizer_inv
Xga tap ena ga_b vdd vss randomizer_nand2
Xgb tap enb gb_b vdd vss randomizer_nand2
Cw_da da vss 1f
Cw_db db vss 1f
Cw_ena ena vss 2f
Cw_enb enb vss 2f
.ends randomizer_slice

* one set's mux and decoder. The first rising edge from the mux sets first, the second sets second.
* The end of the set's window (its last enable falling) also clocks second, so a pair that lost its
* divider pulse still ends there, and kept falls until the set's next window end. refr and divr
* take the same pulse cell, refr after Ts', from flip-flops clocked through the same gate.
.subckt randomizer_set g0b g1b g2b g3b g4b g5b g6b g7b en0b en1b en2b en3b en4b en5b en6b en7b
+ clr clrb off offb refr_pb divr_pb kept nbias pbias vdd vss
Xlow g0b g1b g2b g3b any_low vdd vss randomizer_nand4
Xhigh g4b g5b g6b g7b any_high vdd vss randomizer_nand4
Xany any_low any_high mux_b vdd vss randomizer_nor2
Xmux_o mux_b mux vdd vss randomizer_drive

* window end: every enable of the set low
Xoff_low en0b en1b en2b en3b on_low vdd vss randomizer_nand4
Xoff_high en4b en5b en6b en7b on_high vdd vss randomizer_nand4
Xoff on_low on_high window_end vdd vss randomizer_nor2

Xck1 mux vss ck1_b vdd vss randomizer_nor2
Xck1_i ck1_b ck1 vdd vss randomizer_inv
Xck2 mux window_end ck2_b vdd vss randomizer_nor2
Xck2_i ck2_b ck2 vdd vss randomizer_inv
Xfirst vdd ck1 clr clrb first_b vdd vss randomizer_tspcr
Xfirst_i first_b first vdd vss randomizer_inv
Xfirst_load first_b first_load vdd vss randomizer_inv
Xsecond first ck2 clr clrb second_b vdd vss randomizer_tspcr
Xsecond_i second_b second vdd vss randomizer_inv
Xkept second_b window_end off offb kept vdd vss randomizer_tspcr

Xts first refr_ts nbias pbias vdd vss randomizer_offset
Xrefr_pulse refr_ts refr_pb vdd vss randomizer_edge
Xdivr_pulse second divr_pb vdd vss randomizer_edge

* the gates' outputs run up to 100 um to the tree
Cw_any_low any_low vss 2f
Cw_any_high any_high vss 2f
Cw_mux_b mux_b vss 1f
Cw_mux mux vss 4f
Cw_on_low on_low vss 2f
Cw_on_high on_high vss 2f
Cw_window_end window_end vss 2f
Cw_ck1_b ck1_b vss 1f
Cw_ck2_b ck2_b vss 1f
Cw_ck1 ck1 vss 2f
Cw_ck2 ck2 vss 2f
Cw_first first vss 4f
Cw_first_load first_load vss 1f
Cw_second second vss 2f
.ends randomizer_set

.subckt randomizer ref div sel0 sel1 sel2 rnd_en trim_mode trim0 trim1 trim2 trim3 trim4 trim5 coarse
+ refr divr bb lost vdd vss
Xbias trim0 trim1 trim2 trim3 trim4 trim5 coarse nbias pbias vdd vss randomizer_bias

* input buffers. The pulse generators and the Ts offset have their own buffers, loaded like the
* decoder nodes they are matched to (second, and first with the next flip-flop's input).
Xref_in ref ref_b vdd vss randomizer_inv
Xref_buf ref_b ref_x vdd vss randomizer_inv
Xref_pg_in ref_b ref_pg vdd vss randomizer_inv
Xref_rep_in ref_b rep_x vdd vss randomizer_inv
Xref_clock ref_b ref_ck vdd vss randomizer_drive
Xref_clockb ref_ck ref_ckb vdd vss randomizer_drive
Xdiv_in div div_b vdd vss randomizer_inv
Xdiv_buf div_b div_x vdd vss randomizer_inv
Xdiv_ts_in div_b div_tsin vdd vss randomizer_inv
Xdiv_ts_load div_tsin div_ts_load vdd vss randomizer_inv
Xdiv_dummy div_b div_spare vdd vss randomizer_drive
Cw_div_ts_load div_ts_load vss 1f
Cw_div_spare div_spare vss 2f

* The logic's select and enable change just after the rising reference edge. Taps 0 to 3 load
* their enables a quarter to two thirds of a period later and take them straight; taps 4 to 7
* load theirs up to a third of a period into the next cycle and take copies made on the falling edge.
Xsel0_in sel0 sel0_b vdd vss randomizer_inv
Xsel0_r sel0_b sel0_r vdd vss randomizer_inv
Xsel0_rb sel0_r sel0_rb vdd vss randomizer_inv
Xsel0_f sel0_b ref_ckb sel0_f vdd vss randomizer_tspc
Xsel0_fb sel0_f sel0_fb vdd vss randomizer_inv
Xsel1_in sel1 sel1_b vdd vss randomizer_inv
Xsel1_r sel1_b sel1_r vdd vss randomizer_inv
Xsel1_rb sel1_r sel1_rb vdd vss randomizer_inv
Xsel1_f sel1_b ref_ckb sel1_f vdd vss randomizer_tspc
Xsel1_fb sel1_f sel1_fb vdd vss randomizer_inv
Xsel2_in sel2 sel2_b vdd vss randomizer_inv
Xsel2_r sel2_b sel2_r vdd vss randomizer_inv
Xsel2_rb sel2_r sel2_rb vdd vss randomizer_inv
Xsel2_f sel2_b ref_ckb sel2_f vdd vss randomizer_tspc
Xsel2_fb sel2_f sel2_fb vdd vss randomizer_inv
Xrnd_in rnd_en rnd_en_b vdd vss randomizer_inv
Xrnd_r rnd_en_b rnd_r vdd vss randomizer_inv
Xrnd_q rnd_en_b ref_ckb rnd_q vdd vss randomizer_tspc
Xrnd_qi rnd_q rnd_q_b vdd vss randomizer_inv
Xtrm_in trim_mode trim_mode_b vdd vss randomizer_inv
Xtrm_q trim_mode_b ref_ckb trm_q vdd vss randomizer_tspc
Xtrm_qi trm_q trm_q_b vdd vss randomizer_inv

* cycle parity: set A serves the cycles with t low, set B the others
Xt_ff t_q ref_ck t_q vdd vss randomizer_tspc
Xt_i t_q t vdd vss randomizer_inv
Xt_b t tb vdd vss randomizer_inv
Xtf_ff t ref_ckb tf_b vdd vss randomizer_tspc
Xtf_i tf_b tf vdd vss randomizer_inv

* The enables are held clear while the line is off. They are released when the entry opens and
* cleared one cycle after it closes, when the last pair has left the line.
Xrnd_q2 rnd_q_b ref_ckb rnd_q2 vdd vss randomizer_tspc
Xoff_n rnd_q rnd_q2 off_raw vdd vss randomizer_nor2
Xoff_b off_raw offb vdd vss randomizer_drive
Xoff offb off vdd vss randomizer_drive

* The outputs switch to the decoders two rising edges after the entry opens, when the first
* pair of the new enables is due, and back two edges after it closes. The bypass paths are
* slower than this register, so the switch drops one whole cycle.
Xrnd_r1 rnd_q_b ref_ck rnd_r1 vdd vss randomizer_tspc
Xrnd_r1i rnd_r1 rnd_r1_b vdd vss randomizer_inv
Xrnd_out_ff rnd_r1_b ref_ck rnd_out vdd vss randomizer_tspc
Xrnd_out_i rnd_out rnd_out_b vdd vss randomizer_inv

* each set's decoder is cleared just after the falling reference edge of a cycle it does not serve
Xcr1 ref_ckb cr1 vdd vss randomizer_inv
Xcr2 cr1 cr2 vdd vss randomizer_inv
Xcr3 cr2 cr3 vdd vss randomizer_inv
Xcr4 cr3 cr4 vdd vss randomizer_inv
Xcr5 cr4 cr5 vdd vss randomizer_inv
Xclr_a ref_ckb cr5 t clr_a_b vdd vss randomizer_nand3
Xclr_ai clr_a_b clr_a vdd vss randomizer_inv
Xclr_b ref_ckb cr5 tb clr_b_b vdd vss randomizer_nand3
Xclr_bi clr_b_b clr_b vdd vss randomizer_inv

* encoder: a W-wide pulse from each reference edge and from each divider edge delayed by Ts.
* In trim mode the line runs on reference pulses alone.
Xref_en rnd_q_b trm_q_b ref_en vdd vss randomizer_nand2
Xdiv_en rnd_q_b trm_q div_en vdd vss randomizer_nor2
Xref_pulse ref_pg ref_en ref_pb nbias pbias vdd vss randomizer_pulse
Xdiv_offset div_tsin div_ts nbias pbias vdd vss randomizer_offset
Xdiv_pulse div_ts div_en div_pb nbias pbias vdd vss randomizer_pulse
Xentry ref_pb div_pb entry vdd vss randomizer_nand2s
Xentry_d1 entry entry_b vdd vss randomizer_inv
Xentry_d2 entry_b line0 vdd vss randomizer_inv

* line, tap k after 12k stages, on to tap 9 for the last enables' clocks
Xseg0 line0 line1 nbias pbias vdd vss randomizer_segment
Xseg1 line1 line2 nbias pbias vdd vss randomizer_segment
Xseg2 line2 line3 nbias pbias vdd vss randomizer_segment
Xseg3 line3 line4 nbias pbias vdd vss randomizer_segment
Xseg4 line4 line5 nbias pbias vdd vss randomizer_segment
Xseg5 line5 line6 nbias pbias vdd vss randomizer_segment
Xseg6 line6 line7 nbias pbias vdd vss randomizer_segment
Xseg7 line7 line8 nbias pbias vdd vss randomizer_segment
Xseg8 line8 line9 nbias pbias vdd vss randomizer_segment

* tap buffers, so the gates and registers do not slow the tapped stage
Xtap_buf0 line0 tap0 vdd vss randomizer_tap
Xtap_buf1 line1 tap1 vdd vss randomizer_tap
Xtap_buf2 line2 tap2 vdd vss randomizer_tap
Xtap_buf3 line3 tap3 vdd vss randomizer_tap
Xtap_buf4 line4 tap4 vdd vss randomizer_tap
Xtap_buf5 line5 tap5 vdd vss randomizer_tap
Xtap_buf6 line6 tap6 vdd vss randomizer_tap
Xtap_buf7 line7 tap7 vdd vss randomizer_tap
Xtap_buf8 line8 tap8 vdd vss randomizer_tap
Xtap_buf9 line9 tap9 vdd vss randomizer_tap

* tap slices: each tap's enables in both sets, loaded from the pulse at tap k + 2
Xmatch0 rnd_r sel2_rb sel1_rb sel0_rb match0_b vdd vss randomizer_nand4
Xmatch1 rnd_r sel2_rb sel1_rb sel0_r match1_b vdd vss randomizer_nand4
Xmatch2 rnd_r sel2_rb sel1_r sel0_rb match2_b vdd vss randomizer_nand4
Xmatch3 rnd_r sel2_rb sel1_r sel0_r match3_b vdd vss randomizer_nand4
Xmatch4 rnd_q sel2_f sel1_fb sel0_fb match4_b vdd vss randomizer_nand4
Xmatch5 rnd_q sel2_f sel1_fb sel0_f match5_b vdd vss randomizer_nand4
Xmatch6 rnd_q sel2_f sel1_f sel0_fb match6_b vdd vss randomizer_nand4
Xmatch7 rnd_q sel2_f sel1_f sel0_f match7_b vdd vss randomizer_nand4
Xtap0 tap0 tap2 match0_b t tb off offb ga0_b gb0_b ena0_b enb0_b vdd vss randomizer_slice
Xtap1 tap1 tap3 match1_b t tb off offb ga1_b gb1_b ena1_b enb1_b vdd vss randomizer_slice
Xtap2 tap2 tap4 match2_b t tb off offb ga2_b gb2_b ena2_b enb2_b vdd vss randomizer_slice
Xtap3 tap3 tap5 match3_b t tb off offb ga3_b gb3_b ena3_b enb3_b vdd vss randomizer_slice
Xtap4 tap4 tap6 match4_b tf tf_b off offb ga4_b gb4_b ena4_b enb4_b vdd vss randomizer_slice
Xtap5 tap5 tap7 match5_b tf tf_b off offb ga5_b gb5_b ena5_b enb5_b vdd vss randomizer_slice
Xtap6 tap6 tap8 match6_b tf tf_b off offb ga6_b gb6_b ena6_b enb6_b vdd vss randomizer_slice
Xtap7 tap7 tap9 match7_b tf tf_b off offb ga7_b gb7_b ena7_b enb7_b vdd vss randomizer_slice
* taps 0 and 1 clock no register and taps 8 and 9 feed no gate, so dummies even the loads
Xclock_dummy0a tap0 clock_dummy0a vdd vss randomizer_drive
Xclock_dummy0b tap0 clock_dummy0b vdd vss randomizer_drive
Xclock_dummy1a tap1 clock_dummy1a vdd vss randomizer_drive
Xclock_dummy1b tap1 clock_dummy1b vdd vss randomizer_drive
Xgate_dummy8a tap8 vss gate_dummy8a vdd vss randomizer_nand2
Xgate_dummy8b tap8 vss gate_dummy8b vdd vss randomizer_nand2
Xgate_dummy9a tap9 vss gate_dummy9a vdd vss randomizer_nand2
Xgate_dummy9b tap9 vss gate_dummy9b vdd vss randomizer_nand2

* the two sets and their merged outputs
Xset_a ga0_b ga1_b ga2_b ga3_b ga4_b ga5_b ga6_b ga7_b ena0_b ena1_b ena2_b ena3_b ena4_b ena5_b ena6_b ena7_b
+ clr_a clr_a_b off offb refr_pb_a divr_pb_a kept_a nbias pbias vdd vss randomizer_set
Xset_b gb0_b gb1_b gb2_b gb3_b gb4_b gb5_b gb6_b gb7_b enb0_b enb1_b enb2_b enb3_b enb4_b enb5_b enb6_b enb7_b
+ clr_b clr_b_b off offb refr_pb_b divr_pb_b kept_b nbias pbias vdd vss randomizer_set
Xrefr_merge refr_pb_a refr_pb_b refr_dec vdd vss randomizer_nand2
Xdivr_merge divr_pb_a divr_pb_b divr_dec vdd vss randomizer_nand2
Xlost kept_a kept_b lost_n vdd vss randomizer_nand2
Xlost_1 lost_n lost_b vdd vss randomizer_inv
Xlost_o lost_b lost vdd vss randomizer_drive

* bypass paths
Xbr1 ref_x br1 vdd vss randomizer_slow
Xbr2 br1 br2 vdd vss randomizer_slow
Xbr3 br2 br3 vdd vss randomizer_slow
Xbr4 br3 ref_bypass vdd vss randomizer_slow
Xbd1 div_x bd1 vdd vss randomizer_slow
Xbd2 bd1 bd2 vdd vss randomizer_slow
Xbd3 bd2 bd3 vdd vss randomizer_slow
Xbd4 bd3 div_bypass vdd vss randomizer_slow

* output muxes and drivers
Xor_byp ref_bypass refr_sel rnd_out_b rnd_out vdd vss randomizer_tgate
Xor_dec refr_dec refr_sel rnd_out rnd_out_b vdd vss randomizer_tgate
Xod_byp div_bypass divr_sel rnd_out_b rnd_out vdd vss randomizer_tgate
Xod_dec divr_dec divr_sel rnd_out rnd_out_b vdd vss randomizer_tgate
Xor_1 refr_sel refr_n vdd vss randomizer_inv
Xod_1 divr_sel divr_n vdd vss randomizer_inv
XMor_p refr refr_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives the PFD input and its route
XMor_n refr refr_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the PFD input and its route
XMod_p divr divr_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ matched to refr
XMod_n divr divr_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to refr

* bang-bang sampler: the first pulse at tap 8 samples the reference, which reaches its own
* flip-flop through the same gates as the pulse's way into the line
Xmr1 ref_ckb mr1 vdd vss randomizer_inv
Xmr2 mr1 mr2 vdd vss randomizer_inv
Xmr3 mr2 mr3 vdd vss randomizer_inv
Xmr_nand ref_ckb mr3 end_rstb vdd vss randomizer_nand2
Xmr_inv end_rstb end_rst vdd vss randomizer_inv
Xend_a vdd tap8 end_rst end_rstb end_first_b vdd vss randomizer_tspcr
Xend_ai end_first_b end_first vdd vss randomizer_inv
Xrep_pulse rep_x vdd vdd rep_pb vdd vss randomizer_nand3
Xrep_entry rep_pb vdd rep_entry vdd vss randomizer_nand2s
Xrep_d1 rep_entry rep_entry_b vdd vss randomizer_inv
Xrep_d2 rep_entry_b rep_tap vdd vss randomizer_inv
Xrep_a vdd rep_tap end_rst end_rstb rep_first_b vdd vss randomizer_tspcr
Xrep_ai rep_first_b ref_late vdd vss randomizer_inv
Xbb_ff ref_late end_first bb_b vdd vss randomizer_tspc
Xbb_o bb_b bb vdd vss randomizer_inv

* wire loads. The taps run up to 100 um to their gates and registers, the entry and tap 8 the
* line's length, about 800 um, to the sampler.
Cw_tap0 tap0 vss 4f
Cw_tap1 tap1 vss 4f
Cw_tap2 tap2 vss 4f
Cw_tap3 tap3 vss 4f
Cw_tap4 tap4 vss 4f
Cw_tap5 tap5 vss 4f
Cw_tap6 tap6 vss 4f
Cw_tap7 tap7 vss 4f
Cw_tap8 tap8 vss 15f
Cw_tap9 tap9 vss 4f
Cw_ref_x ref_x vss 6f
Cw_div_x div_x vss 6f
Cw_ref_b ref_b vss 4f
Cw_div_b div_b vss 4f
Cw_ref_pg ref_pg vss 2f
Cw_div_tsin div_tsin vss 4f
Cw_rep_x rep_x vss 2f
Cw_ref_ck ref_ck vss 12f
Cw_ref_ckb ref_ckb vss 15f
Cw_t_q t_q vss 1f
Cw_t t vss 6f
Cw_tb tb vss 6f
Cw_tf tf vss 6f
Cw_tf_b tf_b vss 6f
Cw_rnd_r rnd_r vss 6f
Cw_rnd_q rnd_q vss 8f
Cw_rnd_q_b rnd_q_b vss 2f
Cw_rnd_q2 rnd_q2 vss 1f
Cw_off_raw off_raw vss 1f
Cw_off off vss 20f
Cw_offb offb vss 20f
Cw_rnd_r1 rnd_r1 vss 1f
Cw_rnd_r1_b rnd_r1_b vss 1f
Cw_rnd_out rnd_out vss 4f
Cw_rnd_out_b rnd_out_b vss 4f
Cw_clr_a clr_a vss 4f
Cw_clr_a_b clr_a_b vss 4f
Cw_clr_b clr_b vss 4f
Cw_clr_b_b clr_b_b vss 4f
Cw_ref_en ref_en vss 1f
Cw_div_en div_en vss 1f
Cw_entry entry vss 2f
Cw_entry_b entry_b vss 1f
Cw_line0 line0 vss 2f
Cw_refr_dec refr_dec vss 4f
Cw_divr_dec divr_dec vss 4f
Cw_refr_pb_a refr_pb_a vss 4f
Cw_refr_pb_b refr_pb_b vss 4f
Cw_divr_pb_a divr_pb_a vss 4f
Cw_divr_pb_b divr_pb_b vss 4f
Cw_lost_n lost_n vss 1f
Cw_lost_b lost_b vss 1f
Cw_refr_sel refr_sel vss 2f
Cw_divr_sel divr_sel vss 2f
Cw_end_first end_first vss 2f
Cw_ref_late ref_late vss 2f
Cw_rep_tap rep_tap vss 1f
Cw_rep_entry rep_entry vss 1f
Cw_rep_pb rep_pb vss 1f
Cw_sel0_r sel0_r vss 4f
Cw_sel0_rb sel0_rb vss 4f
Cw_sel0_f sel0_f vss 4f
Cw_sel0_fb sel0_fb vss 4f
Cw_sel1_r sel1_r vss 4f
Cw_sel1_rb sel1_rb vss 4f
Cw_sel1_f sel1_f vss 4f
Cw_sel1_fb sel1_fb vss 4f
Cw_sel2_r sel2_r vss 4f
Cw_sel2_rb sel2_rb vss 4f
Cw_sel2_f sel2_f vss 4f
Cw_sel2_fb sel2_fb vss 4f
Cw_match0_b match0_b vss 2f
Cw_match1_b match1_b vss 2f
Cw_match2_b match2_b vss 2f
Cw_match3_b match3_b vss 2f
Cw_match4_b match4_b vss 2f
Cw_match5_b match5_b vss 2f
Cw_match6_b match6_b vss 2f
Cw_match7_b match7_b vss 2f
.ends randomizer
