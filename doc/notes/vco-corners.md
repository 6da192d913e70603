# VCO at the corners

The VCO's tuning is measured by the `vco` bench of `pllchar` (`benches/run.sh vco CORNER FOLDER`). Three settled transistor points set the range and anchor the table: band 0 at 0.4 V, band 7 at 1.4 V and the corner's stored band at 0.9 V, each with the divider, buffer and spine as load and vctrl on the filter's own cell behind 1 Mohm. A drive run gives the tank's large-signal capacitance against vctrl at the stored band's swing, and a tank model (the coil's 1.5 nH, a fixed extra capacitance and a band step) spreads it over the eight bands. The model is pinned to the three points, and its error at the two end points before pinning is printed (3.1 and 7.8 MHz at tt). Overlap and the slope ratios come from that table. The bench costs about 4.6 CPU minutes at tt.

## Band step

The first review's tuning gave 22% least overlap at ss with band steps up to 118 MHz. One attempt was made.

| Attempt | Change | Figure |
|---|---|---|
| 1 | Bank unit MIM 212 to 170 fF with its switch scaled (60 to 48 um), fixed MIM 0.86 to 0.93 pF to bring the range back onto 3.2 GHz | step 70 MHz at tt between bands 3 and 4 at 0.9 V (3.1159 to 3.1856 GHz), least overlap 131% at tt |

## Varactor gate voltage

The top section's gate rides the tank swing on its ladder tap, and the swing is largest in band 7, where every bank switch is off and the tank's Q is highest. At tt, band 7, 1.4 V the settled differential peak is 0.93 V against 0.71 V in band 4.

| Attempt | Change | Figure |
|---|---|---|
| 1 | Taps 0.626, 0.959, 1.292, 1.665 V to 0.60, 0.92, 1.24, 1.53 V at 1.8 V | top gate 1.975 V at ff, band 7, 1.4 V (over 1.95 V); 1.90 V at ff, band 4, 0.9 V |
| 2 | Top tap 1.50 V, top section 110 units on a MIM of only 2.2x its varactor maximum, which cuts its gate swing | top gate 1.877 V at ff, band 7, 1.4 V; 1.851 V at tt over the bench's points |

The lower top tap costs slope at the top of the window, because no section's transition lies there any longer. In the drive runs used to choose the ladder (0.1 V steps, stored band's swing) the ratio of local slope to the 0.6 to 1.2 V chord fell to 0.47 to 0.50 between 1.3 and 1.4 V at ss, against 0.37 with the first attempt's ladder and the original sizes. A tap high enough to put a transition at 1.35 V at ss would sit above the ss supply, so a ladder from VDD cannot give it. The bench prints each band's least and greatest ratio over the window in 0.05 V steps (0.82 to 1.20 at tt).

## Start of the oscillator point

`benches/loop/vco_point.sp` starts each attempt from forced node voltages. On the filter's own cell its first time step failed in development runs (tt, band 4, 0.8 and 1.2 V, and ss, band 5, 1.0 V), with ngspice naming a band buffer or a band switch driver. Wire loads of 10 fF on the band nets and a reltol of 5e-4 cleared the tt cases. The ss case still failed at reltol 5e-4 and passed with gmin at 1e-11 instead, so the start remains sensitive to the solver's path and a corner point can still fail its first step. The bench then exits non-zero.

At ss the bench's band 0 point at 0.4 V failed in its third attempt: the tank crossed zero fewer times than the attempt's measurement window needs (`m_tb` out of interval) after two attempts at 2.77 GHz. Five more spare periods in the window did not help. A failed point now runs once more with gmin at 1e-11 (folder suffix `_gmin`), and that run settled at 2.768 GHz in five attempts.

In the sign-off run of `.ci/run` on a clean clone of 3f2f642 the loop bench's fit at ff hung. Its point at band 3, 0.8 V ran one attempt and then sat in ngspice's transient operating point for 26 CPU minutes, after gmin and source stepping had failed, and the retry of its 0.6 V point hung the same way. The transient operating point runs 10 us by default, and with the tank oscillating at a few ps a step it does not end. The runs were stopped by hand. The deck now bounds it to 4 ns (`optran 1 1 1 1n 4n 0`), which turns the hang into a failed attempt. In the development run that followed, the 0.8 V point failed once and settled on its retry with gmin at 1e-11, and the 0.6 V point failed both ways (one attempt aborted with a time step too small at a band driver's output, the retry counted too few tank crossings). The loop bench's fit now replaces a point that fails twice or does not settle by the unused grid point nearest the stored vctrl and prints the points it used.

## Divider and buffer need

The bench drives the divider, buffer and spine with a stepped tank swing and reads the least swing that each follows. The buffer was first required to take the spine's input within 10% of either rail. That was stricter than its receivers need, and at ss no step up to 0.7 V met it, so the bench failed there. Its receivers are inverters with their threshold near mid-supply, so the buffer must now take the spine past a quarter of the supply either side of mid-supply, and the steps start at 1.0 V. At ss the one-stage buffer needed the 1.0 V step, against settled tank swings of 0.47 to 0.90 V. The buffer's second stage took that need to 0.35 V, and the steps now run from 0.5 V down in 25 mV (`clkbuf-tank-swing.md`).

## Figures

Runs of `benches/run.sh vco` on this landing's circuits (schematic).

| Corner | fmin (GHz) | fmax (GHz) | Least overlap | Slope ratio | Top gate (V) | Highest terminal pair (V) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 2.869 | 3.532 | 131% | 0.82 to 1.20 | 1.851 | 1.851 | 277 |
| ff | 2.974 | 3.637 | 178% | 0.80 to 1.36 | 1.876 | 1.897 | 260 |
| ss | 2.768 | 3.411 | 67% | 0.28 to 1.14 | 1.802 | 1.802 | 305 |

The tt and ff runs used the first buffer rule (divider and buffer need 0.25 and 0.70 V at tt, 0.15 and 0.40 V at ff); the ss run used the present one (0.35 and 1.0 V).

At ss the oscillator point of band 5 at 0.9 V fails its first time step both ways, the forced start and its gmin retry (a varactor's cosh out of range), in the model bench's development runs with seed 1. At 0.92 V it settles. So a failed centre point now runs once more at 0.92 V in both the vco and the model bench, and the tank model takes the point where it was made. In the CI run of b1fc0ab neither bench needed it at ss without mismatch.
