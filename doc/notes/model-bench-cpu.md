# Model bench CPU

Every run of the `model` bench must stay under 15 CPU minutes. The nominal run (tt, ss and ff without mismatch) measures the tuning table, three pump codes, the line's span at three codes, the pushing decks and the randomizer's ripple deck before the loop model runs. A mismatch sample measures the oscillator's phase noise, the other blocks' device noise, a second oscillator point for Kvco, the tap skews and the line trim. In the CI run of 0121dc2 the nominal runs took 20.8, 22.2 and 27.4 CPU minutes at tt, ss and ff and the samples 20 to 35.

## Where the time goes

The nominal run at ff on this machine (development run of 6c6c09c) took 23.2 CPU minutes:

| Part | Runs | CPU s |
|---|---|---|
| tuning | band 0 at 0.4 V, band 3 at 0.9 V, band 7 at 1.4 V, drive run | 65, 78, 70, 34 |
| pump | three codes | 8 |
| line spans | codes 27 (seeded), 28, 29 (seeded) | 66, 147, 149 |
| pushing | oscillator point at 0.765 V, tank deck, buffer deck, sampled paths | 98, 112, 22, 95 |
| ripple deck | static run, four ripple runs | 153, 63 to 80 each |

Two things cost CPU without adding anything. First, at ff ngspice's own operating point sequence fails for the randomizer with the PFD and pump. Dynamic and true gmin stepping fail, then source stepping, and the 10 us transient start finds the bias. The line's run at code 28, its seeded run at code 29 and the ripple deck's static run all went this way. The static run's operating point alone took 71 of its 153 CPU s (10113 iterations, `rusage` of an `op` on its deck). Second, every settled oscillator point started from its operating point, which costs four attempts of about 12.5 ns of tank at a 2 ps step. The first attempt is off by about 0.15 V at the varactor gates and 0.13 V at the tank's common mode.

## What changed

The randomizer decks' full start leaves out gmin stepping at ff (`optran 1 0 1 100n 10u 0`, `full_start_optran`). This applies to the ripple deck's static run and to the unseeded line run. On copies of the ff decks of the run above, the static run's `op` took 48 instead of 75 CPU s and brought the bias up in the same state (nbias 0.96479 against 0.96476 V, pbias 0.49704 against 0.49698 V). The line run at code 28 took 100 instead of 147 CPU s with the same span (10.0243 ns) and bias. The seeded line runs keep ngspice's own sequence, because from the seed gmin stepping settled code 27 (66 CPU s). Without it code 27 went on to the transient start, took 113 CPU s, and read 10.143 ns against 10.1559, so the start also moves the span by 0.13%.

An oscillator point in the same band as one already settled now starts from that point's learned start. `benches/loop/vco_point.sp` takes a `WARM_START` block (empty for the loop and vco benches), which `warm_start` fills from the settled point's printed start state. It moves vctrl's start by the difference of the two set values. The deck now also prints the input bias means (`input_bias_mean_0_v` to `_3_v`), which the warm start needs. We use it in two places:

- The pushing decks' oscillator point at the stored vctrl starts from the tuning table's centre point at 0.9 V, once that has settled.
- A sample's second oscillator point, 50 mV above the noise point, starts from the noise point.

A warm start that fails is made once more from the operating point, and its CPU counts. The settling rules of the deck are unchanged, so a warm point meets the same residuals as a cold one.

At ff the sample's noise point takes its gmin try first, as the pushing point does, because the plain try at the stored codes fails there (seed 2).

We also tried letting one oscillator point serve both the tuning table and the pushing decks, by moving the centre point from 0.9 V to the stored vctrl. At ff the table then moved by under 0.01%, but the start-up at 102.5 MHz chose Icp code 16 instead of 17. bandwidth_mhz moved from 2.579 to 2.457 MHz and peaking_db from 1.177 to 1.201 dB, so we dropped it.

## Results

Development runs on this machine, before (6c6c09c) and after (this change), with other benches running beside them. A run's CPU seconds vary by 10 to 20% from one run to the next under that load (the unchanged seeded line run at code 29 took 149 and 177 CPU s), so only the larger moves below are the change's own.

| Run | Part | Before, CPU s | After, CPU s |
|---|---|---|---|
| ff nominal | pushing's oscillator point | 98 (4 attempts) | 40 (2 attempts, warm) |
| ff nominal | line at code 28 | 147 | 94 |
| ff nominal | ripple deck's static run | 153 | 141 |
| ff nominal | whole run | 1392 (23.2 min) | 1320 (22.0 min) |
| tt seed 1 | second oscillator point | 75 (4 attempts) | 40 (2 attempts, warm) |
| tt seed 1 | VCO noise, block noise | 156, 102 | 170, 100 |
| tt seed 1 | whole run | 1181 (19.7 min) | 1126 (18.8 min) |
| ff seed 2 | VCO noise | 306 (plain try failed, then gmin) | 173 (gmin first) |
| ff seed 2 | second oscillator point | 119 (5 attempts) | 137 (6 attempts, warm) |
| ff seed 2 | block noise | 233 | 221 |
| ff seed 2 | whole run | 1733 (28.9 min) | 1449 (24.1 min) |
| tt nominal | whole run | not run here | 1033 (17.2 min) |
| ss nominal | whole run | not run here | 1158 (19.3 min) |

The figures that the changed runs feed stayed as they were. At ff without mismatch the tuning table, Kvco (170.72 MHz/V), the three start-ups, bandwidth_mhz (2.579), peaking_db (1.177), the spur figures, every line span and every ripple figure are unchanged to the printed digit. The pushing figures moved by at most 0.3% (push_vco_mhz_per_v 11.269 to 11.300, push_reference_minus_divider_ps_per_mv 0.3767 to 0.3760), and supply_jitter_ps went from 16.440 to 16.424. At tt seed 1 the noise point and its phase noise are unchanged, kvco_mhz_per_v went from 187.62 to 186.45 (-0.62%) and jitter_ps from 0.5821 to 0.5822, of which the vco share went from 0.3380 to 0.3400 ps. The Kvco move is the settled point's own tolerance. The second point read 3.20486 GHz from its cold start and 3.20480 GHz from the warm one, both inside the deck's settling rules, and 0.06 MHz over the 50 mV chord is 1.2 MHz/V. At ff seed 2 the noise point and its phase noise are unchanged, kvco_mhz_per_v went from 194.20 to 194.66 (+0.24%) and jitter_ps from 0.7164 to 0.7165, with the vco share from 0.3846 to 0.3838 ps.

The warm start did not help at ff seed 2. Its first attempt came within 5 mV and its second within 2 mV of vctrl's target, just over the 1.5 mV rule, and the deck's vctrl correction then threw the third attempt back out, as it did in the cold run's third attempt. The point settled on its sixth and last allowed attempt. The deck's vctrl correction at ff needs looking at before the warm start saves anything there.

In the ss nominal run the pushing point settled in three attempts from the centre point's start, 193 mV below it (57 CPU s). The band 0 point at 0.4 V took 258 CPU s there, because its plain try was rejected after six attempts and its gmin retry settled, and that is the largest single item left at ss. In the tt nominal run the pushing point settled in two attempts from the centre point's start (38 CPU s), its line runs took 37, 69 and 34 CPU s and the ripple deck 361 CPU s in all.

No maximum step or settling time was changed, so no figure needs a half-step or settling check.

The nominal run is still over its 15 CPU minutes at ff (22.0 here, where the run that CI's 0121dc2 took 27.4 minutes for took 23.2). The rest is in transients that every figure needs as they are: the four ripple runs (about 75 CPU s each), the tank deck (112), the sampled paths (95), the seeded line run at code 29, which still reaches the transient start (150 to 180), and the tuning points.

## In sign-off

The CI run of 74a7b27 carried these changes together with the one tap-skew run, the seeded trim and the clock buffer's second stage. Its model runs took, in CPU minutes:

| Run | tt | ss | ff |
|---|---|---|---|
| Without mismatch | 16.3 | 17.3 | 20.0 |
| Seed 1 | 14.5 | 17.1 | 17.6 |
| Seed 2 | 16.1 | 17.6 | 21.1 |
| Seed 3 | 12.7 | 16.9 | 23.9 |

Every run is still over its 15 minutes but tt seeds 1 and 3. In a sample the tap-skew run takes 5.0 to 7.9 minutes, the trim 2.9 to 8.7, the oscillator's noise runs 2.1 to 2.9 and the block noise 1.3 to 3.7 (3.3 to 3.7 at ff). The tap-skew run and the trim behind it are the sample's longest chain, and they take their ngspice slots with no priority over the sample's shorter runs or the other benches', so in that CI run the tap-skew run of ss seed 2 got its first slot only 43 minutes in and the sample ended about 56 minutes in.

## Oscillator point start and learning step, tried and taken back

Every settled oscillator point (`benches/loop/vco_point.sp`) takes about four attempts of 14 ns of tank at a 2 ps step at tt, and three of them only learn the next start. We tried three changes to the deck together and took them back, because the 4 ps step made the varactor model fail at ff and ss.

The changes were these. The filter's Cz was held at the set vctrl by its own `.ic` term, as it was in the pushing tank deck (`benches/supply/vco.sp`). vctrl's start moved by its whole residual instead of by the residual over its relaxation's mean in the window (0.83 through Rz alone, while at tt the mean moved by 0.86 to 1.03 of a move of its start). An attempt far from its start state ran at a 4 ps step, and only the 2 ps attempts after it were judged, by the unchanged rules.

At tt (development runs of fa6fc3f and 3731dd5) the points took 14000 to 20000 time points against 27000 to 31000, the model bench without mismatch took 31.6 CPU minutes against 38.0 and the vco bench 469 CPU s against 759. The tuning table moved by under 0.01%, `bandwidth_mhz` read 2.537 against 2.528, `peaking_db` 0.923 against 0.924 and `supply_jitter_ps` 21.99 against 21.98. At ff (development run of the merge of those changes) the first 4 ps attempt at band 7, 1.4 V stopped at 12.45 ns with "out of range for cosh" in a varactor's gate source (`b.xvco.xv2.xvp.bcg`) and "Timestep too small" at the tank, in the plain try and in the gmin retry alike, so the vco bench and the model bench found no point there. At ss the plain try at band 5, 0.9 V stopped the same way 0.08 ps into its first attempt, and its gmin retry settled. The deck is back as it was.

One finding stands. With Cz held at the set vctrl in both decks, the pushing tank deck at tt stayed within 0.14 MHz over its whole run and read `push_vco_mhz_per_v` 6.49 MHz/V with a lag of 3.6 degrees, against 13.52 MHz/V and -8.1 degrees in the reference run, whose tank drifts down by 0.73 MHz over its first 80 ns. The point deck's operating point puts Cz at vctrl's learned start, a few mV from the set value, and Cz then drifts through the 1 Mohm source far slower than the run, so the fit's linear time term reads part of that drift as pushing. `supply_jitter_ps` moved by 0.01 ps with it. The pushing deck is also back as it was, since no run at ss or ff has checked it on its own.
