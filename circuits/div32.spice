* div32: tank to div, divide by 32, TSPC chain retimed by the input clock

.subckt div32 tank_p tank_n div ibias vdd vss
* ibias is not used, the input stage biases itself

* input coupling
XCp tank_p gate_p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 76 fF, about 5x the inverter gate
XCn tank_n gate_n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ same as tank_p side for a balanced tank load
XRp gate_p clock vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.5 $ 25 kohm, settles in a few ns, corner far below 3.2 GHz
XRn gate_n clock_b vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.5 $ as XRp

* three AC-coupled, self-biased inverters a side, then a clock buffer
* Every device up to the first TSPC stage is low-Vt. With the standard devices
* Vtn + |Vtp| comes within about 0.1 V of the supply at ss, -40 C, 1.71 V, so a
* 2/1 inverter at its trip draws 2.5 uA and has no gain at 3.2 GHz there. Each
* stage has its own coupling and feedback, because a DC-coupled chain of such
* high-gain stages rests at a rail on a few mV of trip difference.
XMIP1 clock gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low-Vt Lmin, 2x wn for the weaker pull-up
XMIN1 clock gate_p vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low-Vt Lmin, gain at 3.2 GHz when cold
XMIP2 clock_b gate_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMIP1
XMIN2 clock_b gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMIN1

XCg1p clock gain1_in sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 76 fF, as XCp
XRg1p gain1_in gain1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.5 $ 25 kohm, as XRp
XMG1P gain1 gain1_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMIP1, fanout 1
XMG1N gain1 gain1_in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMIN1, fanout 1
XCg1n clock_b gain1_b_in sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ as XCg1p
XRg1n gain1_b_in gain1_b vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.5 $ as XRg1p
XMH1P gain1_b gain1_b_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMG1P
XMH1N gain1_b gain1_b_in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMG1N

XCg2p gain1 gain2_in sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 76 fF, as XCp
XRg2p gain2_in gain2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.5 $ 25 kohm, as XRp
XMG2P gain2 gain2_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMIP1, the third stage's gain reaches 0.25 V at ss
XMG2N gain2 gain2_in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMIN1
XCg2n gain1_b gain2_b_in sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ as XCg2p
XRg2n gain2_b_in gain2_b vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.5 $ as XRg2p
XMH2P gain2_b gain2_b_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMG2P
XMH2N gain2_b gain2_b_in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMG2N

* clock buffers
* The retime clock comes from the tank_n side, so both tank sides see a
* similar load.
XMAP stage_clock gain2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low-Vt, same ratio as the stage ahead, so it rests at the same trip
XMAN stage_clock gain2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low-Vt, same ratio as the stage ahead
XMBP stage_clock_b gain2_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMAP
XMBN stage_clock_b gain2_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMAN
XMCP retime_clock stage_clock_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low-Vt, one gate of delay centres the retime window
XMCN retime_clock stage_clock_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low-Vt, one gate of delay centres the retime window

* divide by 32
Xstage1 stage_clock q1 vdd vss div32_toggle_first
Xstage2 q1 q2 vdd vss div32_toggle
Xstage3 q2 q3 vdd vss div32_toggle
Xstage4 q3 q4 vdd vss div32_toggle
Xstage5 q4 q5 vdd vss div32_toggle

* retime
* q5 is taken back one stage at a time, on the stage 3, stage 2 and input
* clocks. Each flop then sees its data about two gate delays after its own
* clock edge, so no window depends on the delay of the whole chain.
Xretime3 q2 q5 q5_at_q2 vdd vss div32_flop
Xretime2 q1 q5_at_q2 q5_at_q1 vdd vss div32_flop
Xretime1 retime_clock q5_at_q1 retimed vdd vss div32_flop

* output buffer
XMBP1 retimed_b retimed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Lmin, keeps the div edge delay short
XMBN1 retimed_b retimed vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ Lmin, light load on the flop
XMBP2 div retimed_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ Lmin, drives inv_2 and 30 fF
XMBN2 div retimed_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ Lmin, drives inv_2 and 30 fF

* wire loads, local nets 2 fF
Cwgp gate_p vss 2f
Cwgn gate_n vss 2f
Cwck clock vss 2f
Cwckb clock_b vss 2f
Cwg1i gain1_in vss 2f
Cwg1bi gain1_b_in vss 2f
Cwg1 gain1 vss 2f
Cwg1b gain1_b vss 2f
Cwg2i gain2_in vss 2f
Cwg2bi gain2_b_in vss 2f
Cwg2 gain2 vss 2f
Cwg2b gain2_b vss 2f
Cwsck stage_clock vss 2f
Cwsckb stage_clock_b vss 2f
Cwrck retime_clock vss 2f
Cwq1 q1 vss 2f
Cwq2 q2 vss 2f
Cwq3 q3 vss 2f
Cwq4 q4 vss 2f
Cwq5 q5 vss 2f
Cwq5q2 q5_at_q2 vss 2f
Cwq5q1 q5_at_q1 vss 2f
Cwrt retimed vss 2f
Cwrtb retimed_b vss 2f
.ends div32

* TSPC divide-by-2
* Every stage is at Lmin. At 2x Lmin the three stages after q2 took 0.87 ns,
* which left the q2-clocked retime flop 21 ps of setup at 3.6 GHz.
.subckt div32_toggle clk q vdd vss
XM1 s1 q vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ Lmin, stacked pull-up
XM2 a clk s1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ Lmin, stacked pull-up
XM3 a q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ Lmin, small load on q
XM4 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Lmin, precharge
XM5 b a s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Lmin, evaluate
XM6 s2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Lmin, evaluate
XM7 q b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ Lmin, drives the next clock
XM8 q clk s3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Lmin, stacked pull-down
XM9 s3 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Lmin, stacked pull-down
Cws1 s1 vss 1f
Cwa a vss 2f
Cwb b vss 2f
Cws2 s2 vss 1f
Cws3 s3 vss 1f
.ends div32_toggle

* first TSPC divide-by-2, at the tank's rate
* Its NMOS devices are low-Vt. With standard ones it dropped every other edge
* from a full-swing clock at ss, -40 C, 1.71 V.
.subckt div32_toggle_first clk q vdd vss
XM1 s1 q vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ Lmin, stacked pull-up
XM2 a clk s1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ Lmin, stacked pull-up
XM3 a q vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ low-Vt Lmin, small load on q
XM4 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Lmin, precharge
XM5 b a s2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low-Vt Lmin, evaluate when cold
XM6 s2 clk vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low-Vt Lmin, evaluate when cold
XM7 q b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ Lmin, drives the next clock
XM8 q clk s3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low-Vt Lmin, stacked pull-down
XM9 s3 b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low-Vt Lmin, stacked pull-down
Cws1 s1 vss 1f
Cwa a vss 2f
Cwb b vss 2f
Cws2 s2 vss 1f
Cws3 s3 vss 1f
.ends div32_toggle_first

* TSPC flip-flop, q is the inverse of d at the clock rise
* The evaluate pair is wide and the output pull-down narrow, so that q dips
* little at a clock rise while it holds high.
.subckt div32_flop clk d q vdd vss
XM1 s1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ Lmin, sampled at 3.6 GHz
XM2 a clk s1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ Lmin, sampled at 3.6 GHz
XM3 a d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ Lmin, sampled at 3.6 GHz
XM4 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Lmin, precharge
XM5 b a s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ Lmin, wide for a short dip on q
XM6 s2 clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ Lmin, wide for a short dip on q
XM7 q b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ Lmin, sets the div rising edge
XM8 q clk s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, limits the dip on q
XM9 s3 b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ Lmin, limits the dip on q
Cws1 s1 vss 1f
Cwa a vss 2f
Cwb b vss 2f
Cws2 s2 vss 1f
Cws3 s3 vss 1f
.ends div32_flop
