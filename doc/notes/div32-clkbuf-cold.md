# div32 and clkbuf: no gain at the cold end with typical and slow transistors

## Cause

At -40 °C and 1.71 V the standard devices' thresholds add up to within about 0.1 V of the supply. A self-biased 2/1 µm inverter of standard devices then rests at its trip in near-subthreshold: it drew 2.5 µA at ss, -40 °C, 1.71 V against 25 µA at tt, 27 °C, 1.8 V (operating point of an inverter with input tied to output, development run). Its gain at 3.2 GHz is gone, so div32's AC-coupled input inverters and each clkbuf chain's first stages could not lift the tank's swing to a clock. The oscillator chain at ss, -40 °C, 1.71 V (`benches/crossings/chain.sp`, stored band 5 at 0.9 V, coil Q 11, 40 ns) oscillated at 3.178 GHz with 0.537 V of differential peak swing, but div32 gave no edge and the spine stayed at 0 V. Driven through 50 ohm a side by an ideal 3.2 GHz differential sine at the same crossing, the old circuits gave no divider edge at 0.4, 0.6 and 0.8 V of differential peak, a count of 32 only at 1.0 V, and a spine that reached three quarters of the supply only from 0.8 V. The vco bench reads the needs at the three sign-off corners only, none of them cold with typical or slow transistors, so no bench had shown it.

## Fix

Every stage that amplifies the tank's swing is now low-Vt (`nfet_01v8_lvt` at 0.15 µm, `pfet_01v8_lvt` at its minimum 0.35 µm), and each such stage has its own MIM coupling and 25 kohm feedback resistor:

- div32: three AC-coupled, self-biased 2/1 µm inverters a side, then the low-Vt clock buffers, and a first TSPC stage whose NMOS devices are low-Vt.
- clkbuf: three AC-coupled, self-biased 6/2 µm inverters a side, then the standard 17/5 and 45/15 µm taper. With five inversions, clk_p is taken from tank_n.

The steps that led there, all driven through 50 ohm at ss, -40 °C, 1.71 V (development runs of `drive.sp`-style decks, 5 ps step, 30 ns):

| Variant | div32 counts 32 from | spine past a quarter of the supply from |
|---|---|---|
| As landed | 1.0 V | 0.8 V |
| Input stages low-Vt, same topology | above 0.6 V (0.6 V counted one period) | 0.5 V |
| One more DC-coupled low-Vt stage a side | none up to 0.4 V: the clock swung rail to rail but the standard first TSPC stage dropped edges, and at 0.25 to 0.3 V the chain rested at a rail | 0.4 V in one variant, stuck low in another |
| Every gain stage AC-coupled with its own feedback, first TSPC stage low-Vt | 0.4 V | 0.5 V |
| Three AC-coupled stages in each block | 0.25 V | 0.2 V |
| Same, first TSPC stage with standard PMOS and low-Vt NMOS (landed) | 0.25 V (0.2 V miscounts once, 31) | 0.2 V |
| Same, clkbuf's first two stages at 3/1 µm | 0.25 V | fails, the taper rests high |

The DC-coupled chains failed because a low-Vt inverter at its trip has a DC gain of tens, so a few mV between the trips of successive stages drive the third stage to a rail. The landed variant counted 32 and passed the spine rule at 0.25 V of drive at all twelve crossings of tt, ss and ff with 1.71 and 1.89 V and -40 and 105 °C in the same driven deck (40 ns each, development runs).

## Results

The vco bench (`signoff sim signoff/pll.toml vco --corner CORNER`, development runs of fa10232, the three corners at once beside the model bench):

| Figure | tt | ss | ff |
|---|---|---|---|
| Tank swing, band 0 to band 7 (V) | 0.547 to 0.924 | 0.470 to 0.899 | 0.592 to 0.903 |
| Divider and buffer need (V) | 0.1, 0.1 (the least step) | 0.1, 0.25 | 0.1, 0.1 |
| Buffer need over the least swing | 0.18 | 0.53 | 0.17 |
| Buffer supply power at band 0, stored band, band 7 (mW) | 9.36, 9.99, 10.54 | 7.47, 7.80, 7.80 | 11.36, 12.05, 13.12 |
| Range (GHz), least overlap | 2.866 to 3.527, 131% | 2.766 to 3.406, 67% | 2.970 to 3.631, 178% |
| Bench CPU (s) | 759 | 765 | 752 |

The range and overlap are within a few MHz of the CI run of 74a7b27. The buffer draws 0.8 mW more at tt and 1.2 mW more at ff than there. The bench's CPU is over twice that of the CI run of 74a7b27 (297 to 337 s), over the 6 minutes a bench run may take. A 30 ns chain run alone at tt took 36.3 CPU s with the new cells against 33.0 s with the old, and the loop's settling run, whose deck holds neither cell, took 38.2 CPU minutes at tt against 20.0 in the CI run of 3f2f642, so most of the rise comes from this machine and its load.

The loop and model benches on the change (development runs of `signoff sim signoff/pll.toml loop` and `model`, the corners at once):

| Figure | tt | ss | ff |
|---|---|---|---|
| Loop: settled error, randomized cycles of the ten-cycle run, model error | 27.9 ps, 10, 12.3% | 8.8 ps, 10, 12.3% | -32.1 ps, 11, 11.0% |
| Loop: supply power, ten-cycle run (row at most 35 mW at tt) | 19.82 mW | 16.96 mW | 22.55 mW |
| Loop bench CPU | 94.4 min | 88.3 min | 121.8 min |
| Model: bandwidth least, peaking greatest | 2.53 MHz, 0.92 dB | 2.21 MHz, 0.78 dB | 2.57 MHz, 1.18 dB |
| Model: divider path, reference path pushing (ps/mV) | -1.92, -1.41 | -2.57, -1.84 | -1.37, -1.02 |
| Model: supply jitter, worst (row at most 5 ps pp) | 22.0 ps pp | 25.9 ps pp | 15.2 ps pp |
| Model bench CPU without mismatch | 38.0 min | 39.5 min | 48.0 min |

In the CI run of 74a7b27, before the change, the supply jitter read 23.9, 27.0 and 16.8 ps pp, so it fell by 1.1 to 1.9 ps pp. The three tt samples gave 0.58, 0.69 and 0.67 ps rms of jitter, with the clock buffer's term (its five-stage path, timed in the block-noise run) at 0.012 to 0.013 ps, and took 30.4 to 36.7 CPU minutes each.

## Crossing sweep

`make crossings` (`benches/crossings/sweep.sh`) on the circuits of fa10232: band 0 at 0.4 V, the stored band at 0.9 V and band 7 at 1.4 V, coil Q 10 and 12, at each of the twelve crossings of tt, ss and ff with 1.71 and 1.89 V and -40 and 105 °C, 5 ps step, 100 ns, periods counted after 20 ns (development runs, started in parts: the tt and ss band 0 and stored-band runs at Q 10 first, then the ff ones, then the rest, with the same script and circuits). All 72 runs counted 32 in every period and took both spine sides past a quarter of the supply either side of mid-rail.

| Process | Run (temperature, supply, band, Q) | Tank, differential peak (V) | Periods | Cycles a period | Spine, worse side (V) | Counts 32 | Spine follows |
|---|---|---|---|---|---|---|---|
| tt | t-40_v1.71_b0_q10 | 0.402 | 7 | 32-32 | -0.02 to 1.67 | 1 | 1 |
| tt | t-40_v1.71_b0_q12 | 0.502 | 7 | 32-32 | -0.02 to 1.66 | 1 | 1 |
| tt | t-40_v1.71_b4_q10 | 0.534 | 7 | 32-32 | -0.00 to 1.61 | 1 | 1 |
| tt | t-40_v1.71_b4_q12 | 0.659 | 7 | 32-32 | -0.00 to 1.60 | 1 | 1 |
| tt | t-40_v1.71_b7_q10 | 0.746 | 8 | 32-32 | 0.02 to 1.53 | 1 | 1 |
| tt | t-40_v1.71_b7_q12 | 0.893 | 8 | 32-32 | 0.01 to 1.53 | 1 | 1 |
| tt | t-40_v1.89_b0_q10 | 0.437 | 6 | 32-32 | -0.02 to 1.89 | 1 | 1 |
| tt | t-40_v1.89_b0_q12 | 0.544 | 6 | 32-32 | -0.02 to 1.89 | 1 | 1 |
| tt | t-40_v1.89_b4_q10 | 0.572 | 7 | 32-32 | -0.01 to 1.86 | 1 | 1 |
| tt | t-40_v1.89_b4_q12 | 0.701 | 7 | 32-32 | -0.01 to 1.86 | 1 | 1 |
| tt | t-40_v1.89_b7_q10 | 0.782 | 8 | 32-32 | -0.00 to 1.80 | 1 | 1 |
| tt | t-40_v1.89_b7_q12 | 0.926 | 8 | 32-32 | -0.00 to 1.80 | 1 | 1 |
| tt | t105_v1.71_b0_q10 | 0.567 | 7 | 32-32 | 0.02 to 1.62 | 1 | 1 |
| tt | t105_v1.71_b0_q12 | 0.701 | 7 | 32-32 | 0.02 to 1.62 | 1 | 1 |
| tt | t105_v1.71_b4_q10 | 0.756 | 7 | 32-32 | 0.04 to 1.54 | 1 | 1 |
| tt | t105_v1.71_b4_q12 | 0.892 | 7 | 32-32 | 0.04 to 1.54 | 1 | 1 |
| tt | t105_v1.71_b7_q10 | 0.999 | 8 | 32-32 | 0.06 to 1.43 | 1 | 1 |
| tt | t105_v1.71_b7_q12 | 1.119 | 8 | 32-32 | 0.05 to 1.44 | 1 | 1 |
| tt | t105_v1.89_b0_q10 | 0.609 | 7 | 32-32 | 0.01 to 1.85 | 1 | 1 |
| tt | t105_v1.89_b0_q12 | 0.748 | 7 | 32-32 | 0.01 to 1.85 | 1 | 1 |
| tt | t105_v1.89_b4_q10 | 0.792 | 7 | 32-32 | 0.03 to 1.80 | 1 | 1 |
| tt | t105_v1.89_b4_q12 | 0.924 | 7 | 32-32 | 0.03 to 1.80 | 1 | 1 |
| tt | t105_v1.89_b7_q10 | 1.015 | 8 | 32-32 | 0.05 to 1.73 | 1 | 1 |
| tt | t105_v1.89_b7_q12 | 1.131 | 8 | 32-32 | 0.05 to 1.73 | 1 | 1 |
| ss | t-40_v1.71_b0_q10 | 0.317 | 6 | 32-32 | -0.01 to 1.61 | 1 | 1 |
| ss | t-40_v1.71_b0_q12 | 0.404 | 6 | 32-32 | -0.01 to 1.60 | 1 | 1 |
| ss | t-40_v1.71_b5_q10 | 0.473 | 7 | 32-32 | 0.01 to 1.50 | 1 | 1 |
| ss | t-40_v1.71_b5_q12 | 0.589 | 7 | 32-32 | 0.01 to 1.49 | 1 | 1 |
| ss | t-40_v1.71_b7_q10 | 0.619 | 8 | 32-32 | 0.03 to 1.42 | 1 | 1 |
| ss | t-40_v1.71_b7_q12 | 0.761 | 8 | 32-32 | 0.03 to 1.42 | 1 | 1 |
| ss | t-40_v1.89_b0_q10 | 0.348 | 6 | 32-32 | -0.02 to 1.87 | 1 | 1 |
| ss | t-40_v1.89_b0_q12 | 0.440 | 6 | 32-32 | -0.02 to 1.87 | 1 | 1 |
| ss | t-40_v1.89_b5_q10 | 0.502 | 7 | 32-32 | -0.01 to 1.80 | 1 | 1 |
| ss | t-40_v1.89_b5_q12 | 0.621 | 6 | 32-32 | -0.01 to 1.80 | 1 | 1 |
| ss | t-40_v1.89_b7_q10 | 0.660 | 7 | 32-32 | 0.00 to 1.74 | 1 | 1 |
| ss | t-40_v1.89_b7_q12 | 0.807 | 7 | 32-32 | 0.00 to 1.74 | 1 | 1 |
| ss | t105_v1.71_b0_q10 | 0.432 | 6 | 32-32 | 0.03 to 1.59 | 1 | 1 |
| ss | t105_v1.71_b0_q12 | 0.549 | 6 | 32-32 | 0.03 to 1.59 | 1 | 1 |
| ss | t105_v1.71_b5_q10 | 0.662 | 7 | 32-32 | 0.05 to 1.46 | 1 | 1 |
| ss | t105_v1.71_b5_q12 | 0.807 | 7 | 32-32 | 0.05 to 1.46 | 1 | 1 |
| ss | t105_v1.71_b7_q10 | 0.868 | 7 | 32-32 | 0.06 to 1.34 | 1 | 1 |
| ss | t105_v1.71_b7_q12 | 1.005 | 7 | 32-32 | 0.06 to 1.34 | 1 | 1 |
| ss | t105_v1.89_b0_q10 | 0.469 | 6 | 32-32 | 0.01 to 1.83 | 1 | 1 |
| ss | t105_v1.89_b0_q12 | 0.590 | 6 | 32-32 | 0.01 to 1.83 | 1 | 1 |
| ss | t105_v1.89_b5_q10 | 0.686 | 6 | 32-32 | 0.04 to 1.75 | 1 | 1 |
| ss | t105_v1.89_b5_q12 | 0.829 | 6 | 32-32 | 0.04 to 1.75 | 1 | 1 |
| ss | t105_v1.89_b7_q10 | 0.897 | 7 | 32-32 | 0.05 to 1.68 | 1 | 1 |
| ss | t105_v1.89_b7_q12 | 1.029 | 7 | 32-32 | 0.05 to 1.69 | 1 | 1 |
| ff | t-40_v1.71_b0_q10 | 0.520 | 7 | 32-32 | -0.02 to 1.70 | 1 | 1 |
| ff | t-40_v1.71_b0_q12 | 0.638 | 7 | 32-32 | -0.02 to 1.70 | 1 | 1 |
| ff | t-40_v1.71_b3_q10 | 0.636 | 7 | 32-32 | -0.01 to 1.66 | 1 | 1 |
| ff | t-40_v1.71_b3_q12 | 0.771 | 7 | 32-32 | -0.01 to 1.66 | 1 | 1 |
| ff | t-40_v1.71_b7_q10 | 0.881 | 8 | 32-32 | -0.00 to 1.60 | 1 | 1 |
| ff | t-40_v1.71_b7_q12 | 1.000 | 8 | 32-32 | -0.00 to 1.60 | 1 | 1 |
| ff | t-40_v1.89_b0_q10 | 0.563 | 7 | 32-32 | -0.01 to 1.90 | 1 | 1 |
| ff | t-40_v1.89_b0_q12 | 0.690 | 7 | 32-32 | -0.01 to 1.90 | 1 | 1 |
| ff | t-40_v1.89_b3_q10 | 0.680 | 7 | 32-32 | -0.01 to 1.88 | 1 | 1 |
| ff | t-40_v1.89_b3_q12 | 0.821 | 7 | 32-32 | -0.01 to 1.88 | 1 | 1 |
| ff | t-40_v1.89_b7_q10 | 0.906 | 8 | 32-32 | -0.01 to 1.84 | 1 | 1 |
| ff | t-40_v1.89_b7_q12 | 1.020 | 8 | 32-32 | -0.01 to 1.84 | 1 | 1 |
| ff | t105_v1.71_b0_q10 | 0.726 | 7 | 32-32 | 0.02 to 1.62 | 1 | 1 |
| ff | t105_v1.71_b0_q12 | 0.872 | 7 | 32-32 | 0.02 to 1.62 | 1 | 1 |
| ff | t105_v1.71_b3_q10 | 0.874 | 7 | 32-32 | 0.04 to 1.57 | 1 | 1 |
| ff | t105_v1.71_b3_q12 | 1.002 | 7 | 32-32 | 0.04 to 1.57 | 1 | 1 |
| ff | t105_v1.71_b7_q10 | 1.121 | 8 | 32-32 | 0.06 to 1.44 | 1 | 1 |
| ff | t105_v1.71_b7_q12 | 1.234 | 8 | 32-32 | 0.06 to 1.44 | 1 | 1 |
| ff | t105_v1.89_b0_q10 | 0.780 | 7 | 32-32 | 0.02 to 1.85 | 1 | 1 |
| ff | t105_v1.89_b0_q12 | 0.925 | 7 | 32-32 | 0.02 to 1.85 | 1 | 1 |
| ff | t105_v1.89_b3_q10 | 0.918 | 7 | 32-32 | 0.03 to 1.81 | 1 | 1 |
| ff | t105_v1.89_b3_q12 | 1.045 | 7 | 32-32 | 0.03 to 1.81 | 1 | 1 |
| ff | t105_v1.89_b7_q10 | 1.133 | 8 | 32-32 | 0.05 to 1.73 | 1 | 1 |
| ff | t105_v1.89_b7_q12 | 1.246 | 8 | 32-32 | 0.05 to 1.73 | 1 | 1 |

The least swing, 0.317 V at ss, -40 °C, 1.71 V in band 0 with Q 10, is below the 0.37 V that band 0 gave there with the old circuits. Why was not looked into; the chain divides by 32 and drives the spine at that swing.

## Not run

The ss and ff mismatch samples of the model bench were not run on this change, so jitter, spur, span and static phase error under mismatch are shown at tt only. `.ci/run` on a clean clone of 3142c60 did not finish within 120 minutes: its sign-off locked the loop at every corner but stopped the vco bench at ff, the model bench at tt and seven of the nine samples at their 100-minute time-outs, as the CI run of fa10232 did; on this machine a whole sign-off needs about 850 CPU minutes (`ci_wall_time`). Of the crossing sweep only two runs had a half-step check: at 2.5 ps, ss and tt at -40 °C, 1.71 V in band 0 with Q 10 again counted 32 in every period with the same spine rule met, the tank's swing moved by under 0.1 mV and its frequency by 1.3 and 1.5 MHz (`STEP=2.5p benches/crossings/run.sh`, development runs). No half-step run was made of the vco bench's needs or of the loop's runs on the change.
