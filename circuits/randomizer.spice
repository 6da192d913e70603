* randomizer: one 8-tap starved line carrying the reference and divider pulses, tap mux and decoder

* line stage, inverter on a starved nmos foot
.subckt randomizer_stage in out nbias vdd vss
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ Lmin, rise near the starved fall
XMn out in foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the foot sets the fall
XMf foot nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x Lmin starver, matches the bias diode
Cw_foot foot vss 0.5f
Cw_out out vss 2f
.ends randomizer_stage

* one tap of the line, 20 stages (even, so a tap keeps the entry's polarity)
.subckt randomizer_segment in out nbias vdd vss
X1 in n1 nbias vdd vss randomizer_stage
X2 n1 n2 nbias vdd vss randomizer_stage
X3 n2 n3 nbias vdd vss randomizer_stage
X4 n3 n4 nbias vdd vss randomizer_stage
X5 n4 n5 nbias vdd vss randomizer_stage
X6 n5 n6 nbias vdd vss randomizer_stage
X7 n6 n7 nbias vdd vss randomizer_stage
X8 n7 n8 nbias vdd vss randomizer_stage
X9 n8 n9 nbias vdd vss randomizer_stage
X10 n9 n10 nbias vdd vss randomizer_stage
X11 n10 n11 nbias vdd vss randomizer_stage
X12 n11 n12 nbias vdd vss randomizer_stage
X13 n12 n13 nbias vdd vss randomizer_stage
X14 n13 n14 nbias vdd vss randomizer_stage
X15 n14 n15 nbias vdd vss randomizer_stage
X16 n15 n16 nbias vdd vss randomizer_stage
X17 n16 n17 nbias vdd vss randomizer_stage
X18 n17 n18 nbias vdd vss randomizer_stage
X19 n18 n19 nbias vdd vss randomizer_stage
X20 n19 out nbias vdd vss randomizer_stage
.ends randomizer_segment

* four stages and an inverter: the pulse width W, inverted
.subckt randomizer_width in outb nbias vdd vss
X1 in n1 nbias vdd vss randomizer_stage
X2 n1 n2 nbias vdd vss randomizer_stage
X3 n2 n3 nbias vdd vss randomizer_stage
X4 n3 n4 nbias vdd vss randomizer_stage
X5 n4 outb vdd vss randomizer_inv
.ends randomizer_width

* twelve stages: the divider offset Ts, and Ts' in the decoder
.subckt randomizer_offset in out nbias vdd vss
X1 in n1 nbias vdd vss randomizer_stage
X2 n1 n2 nbias vdd vss randomizer_stage
X3 n2 n3 nbias vdd vss randomizer_stage
X4 n3 n4 nbias vdd vss randomizer_stage
X5 n4 n5 nbias vdd vss randomizer_stage
X6 n5 n6 nbias vdd vss randomizer_stage
X7 n6 n7 nbias vdd vss randomizer_stage
X8 n7 n8 nbias vdd vss randomizer_stage
X9 n8 n9 nbias vdd vss randomizer_stage
X10 n9 n10 nbias vdd vss randomizer_stage
X11 n10 n11 nbias vdd vss randomizer_stage
X12 n11 out nbias vdd vss randomizer_stage
.ends randomizer_offset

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

.subckt randomizer ref div sel0 sel1 sel2 rnd_en trim0 trim1 trim2 trim3 trim4 trim5 refr divr bb vdd vss

* reference current, VDD/3 across 60 kohm
XRtop vdd third2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=31 $ 90 kohm divider third
XRmid third2 third vss sky130_fd_pr__res_xhigh_po w=0.69 l=31 $ 90 kohm divider third
XRbot third vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=31 $ 90 kohm divider third
XRref xref vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=20.6 $ 60 kohm, 10 uA at 1.8 V
XMtail tail third vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail, a few uA
XMa1 amir third tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair, 3x Lmin for offset
XMa2 aout xref tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair, 3x Lmin for offset
XMa3 amir amir vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long mirror load
XMa4 aout amir vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long mirror load
XCa aout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.13 pF, dominant pole of the loop
XMref vbp0 aout xref vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt follower forces VDD/3 on the resistor
XMp0 vbp0 vbp0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt diode for headroom
XMp1 vn0 vbp0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unity copy
XMn0 vn0 vn0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ four 2.5 uA units
Cw_third third vss 2f
Cw_third2 third2 vss 2f
Cw_xref xref vss 2f
Cw_amir amir vss 2f
Cw_aout aout vss 2f
Cw_tail tail vss 2f
Cw_vbp0 vbp0 vss 2f
Cw_vn0 vn0 vss 2f

* trim DAC, 2.5 uA a step on a 16-unit floor, 120 uA at code 32
XMbase vbp1 vn0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ floor, 40 uA
XMleg0 leg0 vn0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weight 1
XMsw0 vbp1 trim0 leg0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small drop
XMleg1 leg1 vn0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ weight 2
XMsw1 vbp1 trim1 leg1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small drop
XMleg2 leg2 vn0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ weight 4
XMsw2 vbp1 trim2 leg2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small drop
XMleg3 leg3 vn0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ weight 8
XMsw3 vbp1 trim3 leg3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ switch, small drop
XMleg4 leg4 vn0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ weight 16
XMsw4 vbp1 trim4 leg4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ switch, small drop
XMleg5 leg5 vn0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 $ weight 32
XMsw5 vbp1 trim5 leg5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ switch, small drop
Cw_leg0 leg0 vss 1f
Cw_leg1 leg1 vss 1f
Cw_leg2 leg2 vss 1f
Cw_leg3 leg3 vss 1f
Cw_leg4 leg4 vss 1f
Cw_leg5 leg5 vss 1f
XMp2 vbp1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 $ diode, folds the DAC current
XMp3 nbias vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 $ unity copy to the foot diode
XMnd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, one stage foot
XCnbias nbias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF holds the foot bias against edge kicks
Cw_vbp1 vbp1 vss 2f
* foot bias runs the length of the line, about 800 um
Cw_nbias nbias vss 120f

* input buffers. ref_x and div_x carry the edges that are compared, so they see equal loads;
* the registers and resets take the reference from their own buffer.
Xref_in ref ref_b vdd vss randomizer_inv
Xref_buf ref_b ref_x vdd vss randomizer_inv
Xref_clock ref_b ref_ck vdd vss randomizer_inv
Xref_clockb ref_ck ref_ckb vdd vss randomizer_inv
Xref_select_clock ref_b ref_sel_ck vdd vss randomizer_drive
Xdiv_in div div_b vdd vss randomizer_inv
Xdiv_buf div_b div_x vdd vss randomizer_inv
Xdiv_dummy div_b div_spare vdd vss randomizer_inv
Xdiv_dummy2 div_b div_spare2 vdd vss randomizer_drive
Xdiv_load div_x vdd vdd div_load vdd vss randomizer_nand3
Xdiv_load2 div_x vdd vdd div_load2 vdd vss randomizer_nand3
Cw_div_spare div_spare vss 2f
Cw_div_spare2 div_spare2 vss 2f
Cw_div_load div_load vss 2f
Cw_div_load2 div_load2 vss 2f
Xsel0_in sel0 sel0_b vdd vss randomizer_inv
Xsel1_in sel1 sel1_b vdd vss randomizer_inv
Xsel2_in sel2 sel2_b vdd vss randomizer_inv
Xrnd_in rnd_en rnd_en_b vdd vss randomizer_inv

* select and enable registers. The logic's select and enable are taken on the falling reference
* edge, away from its own update after the rising edge. The decoded select is registered on the
* rising edge, so the tap gates change in the short idle time of the taps between the last tap's
* pair of the previous cycle and the first tap's pair of this one.
Xsel0_p sel0_b ref_ckb selp0 vdd vss randomizer_tspc
Xsel1_p sel1_b ref_ckb selp1 vdd vss randomizer_tspc
Xsel2_p sel2_b ref_ckb selp2 vdd vss randomizer_tspc
Xsel0_pb selp0 selp0b vdd vss randomizer_inv
Xsel1_pb selp1 selp1b vdd vss randomizer_inv
Xsel2_pb selp2 selp2b vdd vss randomizer_inv
Xrnd_q rnd_en_b ref_ckb rnd_q vdd vss randomizer_tspc
Xrnd_out_ff rnd_q_b ref_ck rnd_out vdd vss randomizer_tspc
Xrnd_qi rnd_q rnd_q_b vdd vss randomizer_inv
Xrnd_out_i rnd_out rnd_out_b vdd vss randomizer_inv

* encoder: a W-wide pulse from each reference edge and each divider edge delayed by Ts
Xref_width ref_x ref_wb nbias vdd vss randomizer_width
Xref_pulse ref_x ref_wb rnd_q ref_pb vdd vss randomizer_nand3
Xdiv_offset div_x div_ts nbias vdd vss randomizer_offset
Xdiv_width div_ts div_wb nbias vdd vss randomizer_width
Xdiv_pulse div_ts div_wb rnd_q div_pb vdd vss randomizer_nand3
Xentry ref_pb div_pb entry vdd vss randomizer_nand2

* two inverters move every tap 80 ps later, away from the decoder's reset and the select switch
Xentry_d1 entry entry_b vdd vss randomizer_inv
Xentry_d2 entry_b tap0 vdd vss randomizer_inv

* line, tap k after 20k stages
Xseg0 tap0 tap1 nbias vdd vss randomizer_segment
Xseg1 tap1 tap2 nbias vdd vss randomizer_segment
Xseg2 tap2 tap3 nbias vdd vss randomizer_segment
Xseg3 tap3 tap4 nbias vdd vss randomizer_segment
Xseg4 tap4 tap5 nbias vdd vss randomizer_segment
Xseg5 tap5 tap6 nbias vdd vss randomizer_segment
Xseg6 tap6 tap7 nbias vdd vss randomizer_segment
Xseg7 tap7 line_end nbias vdd vss randomizer_segment

* tap mux: a NAND on each tap and a NAND-NOR tree, about four gates
Xdec0 selp0b selp1b selp2b one0b vdd vss randomizer_nand3
Xdec1 selp0 selp1b selp2b one1b vdd vss randomizer_nand3
Xdec2 selp0b selp1 selp2b one2b vdd vss randomizer_nand3
Xdec3 selp0 selp1 selp2b one3b vdd vss randomizer_nand3
Xdec4 selp0b selp1b selp2 one4b vdd vss randomizer_nand3
Xdec5 selp0 selp1b selp2 one5b vdd vss randomizer_nand3
Xdec6 selp0b selp1 selp2 one6b vdd vss randomizer_nand3
Xdec7 selp0 selp1 selp2 one7b vdd vss randomizer_nand3
Xone0 one0b ref_sel_ck one0 vdd vss randomizer_tspc
Xone1 one1b ref_sel_ck one1 vdd vss randomizer_tspc
Xone2 one2b ref_sel_ck one2 vdd vss randomizer_tspc
Xone3 one3b ref_sel_ck one3 vdd vss randomizer_tspc
Xone4 one4b ref_sel_ck one4 vdd vss randomizer_tspc
Xone5 one5b ref_sel_ck one5 vdd vss randomizer_tspc
Xone6 one6b ref_sel_ck one6 vdd vss randomizer_tspc
Xone7 one7b ref_sel_ck one7 vdd vss randomizer_tspc
Xg0 tap0 one0 g0b vdd vss randomizer_nand2
Xg1 tap1 one1 g1b vdd vss randomizer_nand2
Xg2 tap2 one2 g2b vdd vss randomizer_nand2
Xg3 tap3 one3 g3b vdd vss randomizer_nand2
Xg4 tap4 one4 g4b vdd vss randomizer_nand2
Xg5 tap5 one5 g5b vdd vss randomizer_nand2
Xg6 tap6 one6 g6b vdd vss randomizer_nand2
Xg7 tap7 one7 g7b vdd vss randomizer_nand2
Xlow g0b g1b g2b g3b any_low vdd vss randomizer_nand4
Xhigh g4b g5b g6b g7b any_high vdd vss randomizer_nand4
Xany any_low any_high mux_b vdd vss randomizer_nor2
Xmux_o mux_b mux vdd vss randomizer_drive
* the taps run up to 100 um to their gates
Cw_g0b g0b vss 4f
Cw_g1b g1b vss 4f
Cw_g2b g2b vss 4f
Cw_g3b g3b vss 4f
Cw_g4b g4b vss 4f
Cw_g5b g5b vss 4f
Cw_g6b g6b vss 4f
Cw_g7b g7b vss 4f
Cw_any_low any_low vss 2f
Cw_any_high any_high vss 2f

* decoder reset, 0.33 to 0.59 ns after each reference edge at tt: after the last tap's
* second pulse of the previous cycle has been taken, and before the first tap's first pulse.
Xdr1 ref_ck dr1 vdd vss randomizer_inv
Xdr2 dr1 dr2 vdd vss randomizer_inv
Xdr3 dr2 dr3 vdd vss randomizer_inv
Xdr4 dr3 dr4 vdd vss randomizer_inv
Xdr5 dr4 dr5 vdd vss randomizer_inv
Xdr_nand ref_ck dr5 dec_rstb vdd vss randomizer_nand2
Xdr_inv dec_rstb dec_rst vdd vss randomizer_inv

* decoder: the first rising edge from the mux sets A, the second sets B
Xdec_a vdd mux dec_rst dec_rstb first_b vdd vss randomizer_tspcr
Xdec_ai first_b first vdd vss randomizer_inv
Xdec_b first mux dec_rst dec_rstb second_b vdd vss randomizer_tspcr
Xdec_bi second_b caught vdd vss randomizer_inv

* second pulse's path, delayed to balance it against Ts'
Xdec_d1 caught caught_d1 vdd vss randomizer_inv
Xdec_d2 caught_d1 caught_d vdd vss randomizer_inv
XCdec_d1 caught_d1 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ about 5 fF, balances the second pulse's path against Ts'

* Ts' carries a W-wide pulse from the first flip-flop, so the line of stages is quiet before the
* next cycle's first pulse even when the last tap's pair comes just before the reset
Xa_width first first_wb nbias vdd vss randomizer_width
Xa_pulse first first_wb a_pb vdd vss randomizer_nand2
Xa_inv a_pb a_p vdd vss randomizer_inv
Xref_offset a_p refr_dec nbias vdd vss randomizer_offset

* bypass paths, slower than the enable register so that the switch-over drops one whole cycle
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
Xod_dec caught_d divr_sel rnd_out rnd_out_b vdd vss randomizer_tgate
Xor_1 refr_sel refr_n vdd vss randomizer_inv
Xod_1 divr_sel divr_n vdd vss randomizer_inv
XMor_p refr refr_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives the PFD input and its route
XMor_n refr refr_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the PFD input and its route
XMod_p divr divr_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ matched to refr
XMod_n divr divr_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to refr
Cw_refr_sel refr_sel vss 2f
Cw_divr_sel divr_sel vss 2f

* bang-bang sampler: the first pulse at the line's end samples the reference, delayed like the entry
Xmr1 ref_ckb mr1 vdd vss randomizer_inv
Xmr2 mr1 mr2 vdd vss randomizer_inv
Xmr3 mr2 mr3 vdd vss randomizer_inv
Xmr_nand ref_ckb mr3 end_rstb vdd vss randomizer_nand2
Xmr_inv end_rstb end_rst vdd vss randomizer_inv
Xend_a vdd line_end end_rst end_rstb end_first_b vdd vss randomizer_tspcr
Xend_ai end_first_b end_first vdd vss randomizer_inv
Xlate1 ref_x vdd vdd late1 vdd vss randomizer_nand3
Xlate2 late1 vdd ref_late vdd vss randomizer_nand2
Xbb_ff ref_late end_first bb_b vdd vss randomizer_tspc
Xbb_o bb_b bb vdd vss randomizer_inv

* wire loads: the entry and the line end run the line's length, about 800 um to the sampler
Cw_line_end line_end vss 15f
Cw_caught caught vss 2f
Cw_first first vss 4f
Cw_ref_x ref_x vss 6f
Cw_div_x div_x vss 6f
Cw_ref_b ref_b vss 4f
* the select clock fans out to eight flip-flops over about 60 um
Cw_ref_sel_ck ref_sel_ck vss 9f
.ends randomizer
