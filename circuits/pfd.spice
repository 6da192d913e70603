* Tri-state phase-frequency detector with lock-window flag

.subckt pfd refr divr up upb dn dnb win vdd vss

* up flip-flop, D tied high
XUpP1 up_a1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reset gates the precharge
XUpP2 up_a refr up_a1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ Lmin, sets the clock-to-output delay
XUpN1 up_a rst vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ Lmin, in the reset loop
XUpP3 up_b up_a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ Lmin, in the reset loop
XUpN2 up_b refr up_b1 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ series pair, Lmin for the edge
XUpN3 up_b1 up_a vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ matches the clock device
XUpK up_b up_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper for the idle state

* up and upb drivers, one inverter and a pass gate apart
XUpI1n up_q up_b vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ Lmin, drives the second stage
XUpI1p up_q up_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ 2:1 for equal edges
XUpI2n up_qb up_q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ Lmin, balances the pass gate
XUpI2p up_qb up_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ 2:1 for equal edges
XUpI3n up up_qb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives about 90 fF of pump switch gates
XUpI3p up up_qb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 2:1 for equal edges
XUpTN up_qd vdd up_q vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ pass gate matches one inverter delay
XUpTP up_qd vss up_q vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2:1 with its nmos half
XUpI4n upb up_qd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives about 90 fF of pump switch gates
XUpI4p upb up_qd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 2:1 for equal edges

* dn flip-flop, D tied high
XDnP1 dn_a1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reset gates the precharge
XDnP2 dn_a divr dn_a1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ Lmin, sets the clock-to-output delay
XDnN1 dn_a rst vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ Lmin, in the reset loop
XDnP3 dn_b dn_a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ Lmin, in the reset loop
XDnN2 dn_b divr dn_b1 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ series pair, Lmin for the edge
XDnN3 dn_b1 dn_a vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ matches the clock device
XDnK dn_b dn_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper for the idle state

* dn and dnb drivers, one inverter and a pass gate apart
XDnI1n dn_q dn_b vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ Lmin, drives the second stage
XDnI1p dn_q dn_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ 2:1 for equal edges
XDnI2n dn_qb dn_q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ Lmin, balances the pass gate
XDnI2p dn_qb dn_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ 2:1 for equal edges
XDnI3n dn dn_qb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives about 90 fF of pump switch gates
XDnI3p dn dn_qb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 2:1 for equal edges
XDnTN dn_qd vdd dn_q vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ pass gate matches one inverter delay
XDnTP dn_qd vss dn_q vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2:1 with its nmos half
XDnI4n dnb dn_qd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives about 90 fF of pump switch gates
XDnI4p dnb dn_qd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 2:1 for equal edges

* reset, both outputs high
* The loop through this gate and both flip-flops is slow enough on its own to
* hold both pump branches on for about 200 ps, which removes the dead zone.
XTrigN1 trig1 up_q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two mirrored stacks keep the gate
XTrigN2 trigb dn_q trig1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay equal for either input last
XTrigN3 trig2 dn_q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ mirrored stack
XTrigN4 trigb up_q trig2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ mirrored stack
XTrigP1 trigb up_q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fast release of the reset
XTrigP2 trigb dn_q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fast release of the reset
XRdn rst trigb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ drives both flip-flops and the window clock
XRdp rst trigb vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2:1 for equal edges

* first edge, either output high
XAnyN1 any1 up_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ mirrored stacks as in the reset gate
XAnyN2 any dn_b any1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ mirrored stack
XAnyN3 any2 dn_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ mirrored stack
XAnyN4 any up_b any2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ mirrored stack
XAnyP1 any up_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ first edge, equal for either input
XAnyP2 any dn_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ first edge, equal for either input

* window delay
XWd1n wd1 any vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ sets the window
XWd1p wd1 any vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2:1 for equal edges
XWd2n wd2 wd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ sets the window
XWd2p wd2 wd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2:1 for equal edges
XWd3n wd3 wd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ sets the window
XWd3p wd3 wd2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2:1 for equal edges
XWd4n late wd3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ sets the window
XWd4p late wd3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2:1 for equal edges

* window flip-flop, clocked by the reset trigger
* It samples the first edge delayed by the window, so a late sample means the
* edges were closer than the window and win is asserted.
XWinP1 w_x1 late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ true single-phase stage
XWinP2 w_x rst w_x1 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ small clock load on the reset
XWinN1 w_x late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XWinP3 w_y rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ small clock load on the reset
XWinN2 w_y w_x w_y1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series pair, twice the width
XWinN3 w_y1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ small clock load on the reset
XWinP4 w_qb w_y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sets win against the keeper
XWinN4 w_qb rst w_q1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ series pair, twice the width
XWinN5 w_q1 w_y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series pair, twice the width
XWinI1n w_q w_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, latch inverter
XWinI1p w_q w_qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2:1 for equal edges
XWinKn w_qb w_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper holds win for the cycle
XWinKp w_qb w_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, l=1
XWinI2n win w_q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ drives a buffer input and its route
XWinI2p win w_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ 2:1 for equal edges

* local wiring
Cwup_a1 up_a1 vss 2f
Cwup_a up_a vss 2f
Cwup_b up_b vss 2f
Cwup_b1 up_b1 vss 2f
Cwup_q up_q vss 2f
Cwup_qb up_qb vss 2f
Cwup_qd up_qd vss 2f
Cwdn_a1 dn_a1 vss 2f
Cwdn_a dn_a vss 2f
Cwdn_b dn_b vss 2f
Cwdn_b1 dn_b1 vss 2f
Cwdn_q dn_q vss 2f
Cwdn_qb dn_qb vss 2f
Cwdn_qd dn_qd vss 2f
Cwtrigb trigb vss 2f
Cwtrig1 trig1 vss 2f
Cwtrig2 trig2 vss 2f
Cwrst rst vss 4f
Cwany1 any1 vss 2f
Cwany2 any2 vss 2f
Cwany any vss 2f
Cwwd1 wd1 vss 2f
Cwwd2 wd2 vss 2f
Cwwd3 wd3 vss 2f
Cwlate late vss 2f
Cww_x1 w_x1 vss 2f
Cww_x w_x vss 2f
Cww_y w_y vss 2f
Cww_y1 w_y1 vss 2f
Cww_qb w_qb vss 2f
Cww_q1 w_q1 vss 2f
Cww_q w_q vss 2f

.ends pfd
