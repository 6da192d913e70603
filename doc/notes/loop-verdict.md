# Loop verdict passed a run that was not in lock

The loop bench printed `locked = 1` at tt, ss and ff in the CI run of 9e8546e, but a reading of that run's waveforms showed the ten-cycle transistor run drifting out of the lock window and the settling run judged in its own tail.

## Cause

The transistor run started settled at the fitted lock vctrl, but its oscillator ran about 1.7 MHz slow there (312.67 ps a period at tt). The oscillator fit drives vctrl through an ideal 11 kohm resistor with no pump on the node, so its lock point is not the whole IP's. The phase error climbed from 45.6 to 67.6 ps at tt and to 75.9 ps at ss, and every randomized cycle lay outside the 60 ps window. The verdict read only the first cycle's error. It did not count the randomized cycles either (6 of 11), and it summed the pump's charge from the first reference edge, so the bypass cycles alone could give the sign.

The charge itself was read from vctrl at single instants, and vctrl carries about 26 mV pp of ripple at twice the tank frequency. That is about 82 fC of reach against a sign guard of about 12 fC.

The settling run's slow pole has a time constant near 0.8 us, so its last 64 cycles (0.55 to 1.18 us) still carried 10 to 29 ps of tail. The mean of those cycles was mostly tail, and a loop settling at +70 ps would have read about +50 ps and passed.

## Fix

The transistor run now finds the vctrl where the transistor tank runs at 3.2 GHz. Its start run at the fitted lock point measures the free-running tank ahead of the first divider edge (the PFD has seen no edge yet, so the loop is open), and the bench moves vctrl by the frequency error over the fitted Kvco. The tank starts from its `.ic` at t = 0, so the first divider edge moves in proportion to the period, and the reference is placed from the scaled edge. The logic image of the run is locked before the first reference edge (the cosim wrapper gives the controller four clock pulses of its own with win held high after reset), so the randomizer's output switch is on the decoders from the third reference edge. The run has 13 reference edges, which bound 11 judged cycles, and at least 10 of them must be randomized. The bench reads each cycle's state from the randomizer's own output switch (`rnd_out`) instead of assuming a latency after `rnd_en`.

Every randomized cycle must lie inside the window, the mean error is taken over the randomized cycles, and the pump's charge over them comes from tank-period means of vctrl and of the zero node (`filter_charge_mean`). Its sign guard is 10 fC.

The settling run is judged on a fit of e = e_ss + A·exp(−(t − t0)/τ) over its last 64 cycles, with τ the slow closed-loop pole of the loop's measured parts at that corner: Icp from the pump alone, Kvco and the varactor capacitance from the oscillator fit, and the filter's R and C from an AC run of the filter alone. The run is locked when every judged cycle is randomized, none slipped, |e_ss| plus the fit's scatter lies inside the window, and the fit's mean residual over the last 16 cycles differs from that over the first 16 by at most 6 ps. With the tail in the fit, the judged cycles start 4 cycles after the decoders take over instead of 20, and the run ends 16 cycles sooner.

Kvco is the slope at the lock point of the cubic through four settled points around the stored lock vctrl (±0.05 and ±0.15 V), and the vctrl capacitance is interpolated there. The old seven-point least-squares cubic over 0.4 to 1.4 V gave 142.1 MHz/V at ss where the points beside the lock point give 134 to 135.

Each judge has tests with known answers that fail the old judge (`model/tests/test_judge.cpp`).

## Runs

In the sign-off run of `.ci/run` on a clean clone of 4adf68c every corner locked under the new verdict:

| | tt | ss | ff |
|---|---|---|---|
| free tank at the fitted point, vctrl used | 3198.33 MHz, 0.7754 V | 3198.23 MHz, 0.7977 V | 3198.75 MHz, 0.6704 V |
| first divider period | 9.99991 ns | 10.0000 ns | 9.99921 ns |
| randomized cycles, their errors | 10, 40.1 to 19.7 ps | 10, 40.0 to 32.5 ps | 11, 39.2 to 24.3 ps |
| charge over them | +93.7 fC | +43.4 fC | +110.3 fC |
| settling run: e_ss, scatter, drift, τ | −5.8, 0.63, −0.27 ps, 0.765 µs | +20.2, 2.82, +0.05 ps, 1.058 µs | −28.4, 2.14, −0.50 ps, 0.524 µs |


`make loop-halfstep` at tt on the decks of 4adf68c (settling run at 20 ps) gave e_ss −0.9 ps, scatter 1.03 ps and drift −0.09 ps, and was locked. That is 4.9 ps from the 40 ps figure, against 53.6 ps of margin to the window. ss and ff have not been run at half the step.

Development runs of the bench (`benches/run.sh loop CORNER FOLDER`, working tree of this landing):

| | tt | ff |
|---|---|---|
| free tank at the fitted lock point | 3198.28 MHz at 0.7639 V | 3198.75 MHz at 0.6633 V |
| corrected vctrl, tank there (a second start run) | 0.7756 V, 3199.99 MHz | 0.6704 V, 3200.005 MHz |
| first divider edge, predicted and run | | 5.4553 and 5.4553 ns |
| first divider period of the ten-cycle run | 10.0001 ns | |

At tt the ten-cycle run then read 40.1, 39.6, 38.7, 37.4, 35.5, 33.2, 30.7, 28.6, 26.1, 23.1 and 20.1 ps, the last ten randomized, with +94.5 fC into the filter over them. The settling run's fit gave e_ss = −5.6 ps, a tail of −30.1 ps at the first judged cycle, 0.53 ps of scatter and −0.2 ps of drift, with τ = 0.765 µs from Icp 197.2 µA, Kvco 147.3 MHz/V, 11.02 kΩ and 81.8 pF. The old judge's mean over the same kind of cycles read −21.7 ps.

Two development runs failed on the way. The first handed the settling run's behavioural oscillator a cubic centred at the lock point where the oscillator model takes its cubic about 0.9 V, so the oscillator started about 20 MHz off, the settling run started 386 ps off and turned the randomizer on only at 1.56 µs; the verdict gave `settled_locked = 0`. At ff, four points centred on the stored vctrl put one at 0.712 V, where the oscillator deck's fourth attempt sat in ngspice's transient operating point for over 8 CPU minutes, so the points now come from the grid that has finished at every corner (`loop_fit_start`).

At ff the transistor deck's operating point spent about 5 of the start run's 8 CPU minutes in gmin stepping that failed before source stepping succeeded, and with `gminsteps=0` the start run found the same operating point, node for node, in 2.4 CPU minutes. The ten-cycle run therefore tries without gmin stepping first and runs once more with it when ngspice fails, and the bench counts the failed try's CPU. The start run's plain try failed at every corner in development runs of fa10232, partly because its deck stopped on `div` low, which already holds at the first time point, and then resumed, which made ngspice solve the operating point again and restart the transient from zero. The start deck now stops once, at the divider's first rising edge, and the start run takes gmin stepping with gmin at 1e-10 from its first try. On a copy of the tt start deck the single stop gave the same first edge (5.60372 against 5.60373 ns) and free tank (3198.3469 against 3198.3474 MHz) in 182 instead of 291 CPU s, and the loop bench at tt then printed every settling, fit and power figure of the reference run unchanged, with the ten-cycle figures within 0.011 ps (development runs of 4da4980 and 44a980e). At ss the ten-cycle run's plain try still fails and costs about 2.5 minutes.
