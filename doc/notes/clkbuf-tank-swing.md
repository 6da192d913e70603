# clkbuf: gain for the tank's swing at ss

## Cause

Each side of the clock buffer was one AC-coupled, self-biased 6/2 µm inverter followed by a 15/5 and a 45/15 µm taper into the spine. The input inverter drove a fanout of 2.5, so its gain at 3.2 GHz was only about 1.2 at ss and 105 °C, and the `vco` bench found that the buffer needed 1.0 V of differential peak swing to take the spine past a quarter of the supply either side of mid-supply. The tank gives 0.47 V (band 0, 0.4 V) to 0.90 V (band 7, 1.4 V) there.

## Fix

A second 6/2 µm inverter now sits between the self-biased input inverter and the taper, DC-coupled, so the input inverter drives a fanout of 1 and has a gain near 2.4 at ss. With four inversions a side, clk_p is taken from tank_p and clk_n from tank_n. The tail current of the VCO is unchanged.

The taper's first p device is 17 µm rather than 15 µm (3.4 times its n device). In development sweeps of the buffer alone at ss, with a ratio of 3 the spine's low level stayed above a quarter of the supply at ss, and with 4 its high level stayed below three quarters, both from 0.45 V of swing down. At 3.4 both sides pass down to 0.35 V. We also tried an AC coupling and feedback resistor on the second stage, with a ratio of 3 after it. That also needed 0.45 V, so the simpler DC coupling was kept.

The settled oscillator deck now skips an attempt whose tank dies at its first step. At ss, band 0, 0.4 V, the third attempt started with both tank nodes falling below ground within 20 ps, and the tank never restarted, not even from a kick 1.5 times as large. Such an attempt is counted and not measured, and the next start repeats the last correction with the kick scaled by the dead attempt's first swing. That point then settled at its sixth attempt with 0.470 V of swing.

## Results

The `vco` bench now steps its drive by 25 mV from 0.5 V down to 0.25 V and prints the buffer's need over the least settled swing (`buffer_need_over_least_swing`, at most 0.8) and the buffer's own supply power at the three settled points. The runs were `benches/run.sh vco CORNER` on commit 272dafb of the clkbuf branch, at seed 0 with 2 ps steps. No half-step run was made. The power and swing are read from settled points, and the need from the stepped drive after 2.5 ns at each step.

| Figure | tt | ss | ff |
|---|---|---|---|
| Least settled swing, differential peak (V) | 0.548 | 0.470 | 0.592 |
| Buffer need (V) | 0.25 | 0.35 | 0.1 (the least step) |
| Need over least swing | 0.46 | 0.74 | 0.17 |
| Divider need (V) | 0.275 | 0.5 | 0.15 |
| Buffer supply power at band 0, stored band, band 7 (mW) | 8.53, 9.22, 9.85 | 6.87, 7.43, 7.69 | 10.08, 10.83, 11.97 |
| Bench CPU (s) | 337 | 426 | 295 |

The second stage costs about 1.6 mW at tt. Driven alone at 0.7 V of differential peak swing (development sweep, ideal 3.2 GHz drive through 5 ohm), the buffer draws 5.14 mA against 4.26 mA before. At ff the buffer's power at the stored band (10.8 mW) is over its 10 mW share of the power plan.

The divider need at ss is new with the finer steps. The bench judges the divider by counting the rising edges of its first stage in the last four tank periods of a step, and at ss it counted one edge at 0.475 V and three at 0.375 V, against two at every other step from 0.5 V down to 0.275 V. Three edges in four periods means at least one interval shorter than two periods, so the divider did misbehave at 0.375 V, yet it worked again from 0.35 V down to 0.275 V. We have not found whether div32 loses its phase for a while after each 25 mV step or fails at those swings, so the ss divider need of 0.5 V (above the 0.47 V of band 0) is open.

## Decks driven from the tank

The noise deck `benches/noise/tank_edges.sp` and the pushing deck `benches/supply/buffer.sp` take the tank's swing, common mode and frequency from the settled point at the stored band and vctrl, and `benches/supply/sampled.sp` shares that drive. The model bench's mismatch samples use their noise point, and the block-noise bench settles its own point. A run whose clk_p or clk_n does not pass a quarter of the supply either side of mid-supply at that drive fails and names the swing. Neither the block-noise nor the pushing bench has been run with these changes. The tank deck alone at ss, driven at band 0's settled point (0.470 V at 0.759 V common mode and 2.768 GHz, through the deck's 100 ohm of poly), took both buffer outputs from 0.051 to 1.642 V, so it passes the check at the least ss swing.

## Loop at tt

The loop bench's ten-cycle run on transistors at tt (`benches/run.sh loop tt DIR --transistor-only`, seed 0) still locks with the new buffer. The free tank ran at 3198.23 MHz with vctrl at 0.990 V, all 10 judged cycles were randomized, the worst and mean errors were 41.8 and 38.8 ps with a pump charge of +77.4 fC, and the IP drew 18.39 mW against 16.75 mW before. The run took 20.0 CPU minutes (26.0 with the oscillator fit) and 21.6 minutes of wall time.

## Loop starts with the second stage

In the sign-off run of 0121dc2 the second stage broke two starts, so it was taken out again. The loop bench's settling run at ss found no operating point without ngspice's transient start, neither on its first try nor on its shunt retry, and the model bench at ff seed 2 had its oscillator noise point fail to settle and its kicked run fail its operating point. The stage is now back unchanged, with the same sizes as above.

The settling deck does not contain the clock buffer. It runs the behavioural oscillator, and what the buffer changes is the oscillator fit that feeds it: at ss the lock point moved to vctrl 1.0916 V, with a Kvco of 155 MHz/V and 0.886 pF on vctrl. From that start both tries failed again in our own run (`benches/run.sh loop ss DIR --settle-only`, seed 0). Newton, gmin and source stepping all failed, with ngspice naming the node between the randomizer bias's top two divider resistors as singular, and each try stopped at its transient start after about a CPU minute.

The line alone at the same codes finds the bias running at ss (nbias 1.109 V, pbias 0.297 V), so the settling run now takes a third try that puts a `.nodeset` on the line's nbias and pbias at the line-alone run's operating point, without the shunt. ngspice then finds the operating point by dynamic gmin stepping, for the first point and for the second one that the logic's events ask for, with the bias at nbias 1.1087 V and pbias 0.2963 V. The third try waits for the line run, but it is made only when both earlier tries have failed, so tt and ff are not slowed. The bench prints `settle_nodeset` beside `settle_shunt` to say which try it judged.

That operating point leaves the PFD's window latch balanced at 0.68 and 0.91 V, with win high, where the first try at tt finds win low. The reference and divider edges of the second cycle write it low at 14.0 ns, before the logic leaves reset at 15 ns, so the logic sees the same window sequence as at tt (win rises at 114 ns at ss and at 133 ns at tt). We also tried nodeset terms that set the latch with win low. The gmin stepping did not hold them, every node voltage of the operating point came out within 10 nV of the try without them, and they were taken out again. The ss run in the table below was made with them in the deck. An earlier ss run of the third try without them was stopped by hand after the randomizer had turned on, because the message that ngspice prints at the deck's stop on rnd_en was misread as a failure.

| Settling run, 40 ps step, seed 0 | tt | ss |
|---|---|---|
| Try judged | first | nodeset |
| Residual settled error (ps) | 31.9 | 10.8 |
| Settled scatter (ps) | 1.85 | 2.30 |
| Settled drift (ps) | -1.06 | -0.54 |
| Worst error (ps) | 12.4 | -29.9 |
| Randomizer on (us) | 0.311 | 0.291 |
| Randomized judged cycles, slips | 64, 0 | 64, 0 |
| Locked | yes | yes |
| Settling CPU, failed tries included (min) | 20.8 | 21.3 |
| Fit, pump, line and settling CPU (min) | 29.5 | 29.9 |

Both runs were made on the clkbuf branch with `KOSI_STROBE_OWN_RUNS=1 benches/run.sh loop CORNER DIR --settle-only`. At ss the lock point, Kvco and capacitance are as above, and at tt the fit gave vctrl 0.980 V, 182 MHz/V and 1.23 pF. The transistor run and the ff settling run were not made.

The `vco` bench was run again on the branch with the stage back (`benches/run.sh vco CORNER DIR`, seed 0). It read the same figures as before: need over least swing 0.456, 0.745 and 0.169 at tt, ss and ff (needs 0.25, 0.35 and 0.1 V against least swings of 0.548, 0.470 and 0.592 V), and buffer power at the stored band of 9.22, 7.43 and 10.83 mW, in 292, 362 and 293 CPU s.

## Model bench at ff, seed 2

The model bench at ff with seed 2 (`benches/run.sh model ff DIR --seed 2`) now runs through with the second stage, on the two fallbacks that the oscillator noise run gained after the sign-off run of 0121dc2. The noise point at the stored vctrl did not settle, so the bench moved it 20 mV up and it settled at 0.785 V. The kicked run at a 3 ps step went into ngspice's transient start with a varactor's cosh out of range, and its retry at 1.5 ps with gmin at 1e-11 found the operating point. The sample gave 0.651 ps of jitter against 0.716 ps with the one-stage buffer (development run of 6c6c09c). The clock buffer's term fell from 0.150 to 0.013 ps. It is now read with the second stage and with the tank deck driven at the settled point, and we have not run the two changes apart. The oscillator's term moved from 0.385 to 0.357 ps at the shifted noise point. The run took 29.0 CPU minutes.

In the CI run of 74a7b27 the ss settling run again took its third try and locked with the same figures as in the table above. The same run at half its step (`make loop-halfstep CORNER=ss`, 20 ps, development run of 4c4add3) also took the third try and read a residual of 2.7 ps, a scatter of 2.59 ps, a drift of −0.03 ps and a worst error of −32.1 ps, locked. The residual moved 8.1 ps, inside the 46.9 ps left of the ±60 ps window.
