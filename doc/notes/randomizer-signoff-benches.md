# The randomizer's benches in sign-off

The `line`, `phase` and `spur` benches of `pllchar` were written for the first randomizer, and none of them ran on the rebuilt one. This note gives what had to change in each, what their development runs measured and what failed, and why they are still make targets. The figures in the tables are development runs through `benches/run.sh` (seed 0 without mismatch, seeds 1 to 3 with it), on the schematic. The README gives the figures of their one sign-off run.

## Line

The old deck held the trim code from time zero, so every code needed its own operating point, and at the trim ends ngspice's search did not finish in 30 CPU minutes at tt. At ff it finds no operating point at codes 0 and 127 at all. Every run now finds its operating point at the corner's stored code and sets its own code 0.3 ns later. One run measures the stored code and then code 127, one measures code 0 after holding the reference for 40 ns (a step from the stored code down to 0 loses the pulses launched while nbias follows), and one walks the trim on the sampler's answer, two cycles a code, one code at a time. Three more runs at the settled code give its span at the step and at half of it and at 20 mV more supply.

| Seed 1, 40 ps step | tt | ss | ff |
|---|---|---|---|
| Span at code 0 and 127 | 19.14, 7.13 ns | 21.67, 9.16 ns | 16.62, 5.57 ns |
| Sampler turn-over | 9.796 ns | 9.735 ns | 9.841 ns |
| Settled code, its dither code | 48, 49 | 98, 97 | 30, 29 |
| `span_error_pct` | -2.77 | -3.28 | -2.72 |
| Span change at half the step | -0.82% | -0.76% | -0.51% |
| Ts per mV, tap 7 per mV | -1.18, -9.15 ps/mV | -1.32, -8.51 ps/mV | failed (slow bias state) |
| CPU of the bench | 7.2 min | 7.2 min | 25.2 min |

In the development runs at ff with seed 1 the +20 mV run started the bias in its slow state (nbias 0.830 V, pbias 0.702 V), seeded from the nominal operating point or not, so the bench failed there. In the sign-off run with seed 3 the same run came up running and read -1.57 ps/mV. This is the bias's second state (review finding L17), and the bench reports it rather than working round it. At ff every run goes through ngspice's transient operating point, about 4 CPU minutes each, which is why the bench costs 25 minutes there.

The walk holds each code for two cycles, which is too short after a major carry of the trim DAC. At tt at a 20 ps step it read 9.691 ns at code 47 against 9.914 ns at code 48, so that run's dither pair was wrong. Holding three cycles should cure it, and has not been tried. The 40 ps step moves the span by -0.5 to -0.8% when halved, over the 0.2% that the line's timing benches are held to, and the figures per mV moved by up to 29%. A 20 ps step doubles the bench's CPU.

## Phase

The old plan put each tap on the same cycle parity every time, so only one of the two sets ever served it. The bench now runs each lead's taps in an order that puts every tap once on each parity and reads from the waveforms which set served each cycle, so all 16 pairs of tap and set are measured at divider leads of 0, 50 and 100 ps. Every measured cycle must give one refr and one divr within 0.35 ns of each other. The deck starts like the loop decks (filter preset, 1 Tohm shunt) with its select on tap 7, because at ff with mismatch a deck whose select started on tap 3 failed every stepping method and stayed in the transient start for over 18 CPU minutes. All 48 cycles run in one deck, at a 20 ps step.

| 20 ps step | tt seed 0 | tt seed 1 | ss seed 1 | ff seed 1 |
|---|---|---|---|---|
| Worst pump offset over 0.4 to 1.4 V | +9.0 ps | -41.3 ps | -55.2 ps | -29.2 ps |
| Mean skew of set A and set B, lead 0 | -12.0, -12.0 ps | -27.4, -9.4 ps | -43.4, -10.6 ps | -18.2, -8.0 ps |
| Worst tap skew | -16.2 ps | -31.9 ps | -51.1 ps | -20.8 ps |
| Spread over the 16 pairs | 2.55 ps rms | 9.33 ps rms | 16.52 ps rms | 5.28 ps rms |
| `error_ps` | 25.1 | 73.2 | 106.3 | 50.0 |

These came from the bench with its 48 cycles split over two decks run in parallel (17 to 23 CPU minutes a run). Halving the step at tt seed 1 moved no tap skew by more than 1.23 ps, while a 40 ps step moved single taps by up to 14.6 ps. `static_phase_error` fails at tt and ss with seed 1, where the pump offset and the tap skew have the same sign. Under mismatch the two sets differ by 10 to 33 ps, an offset that alternates every cycle and sets the spread far over the 1.0 ps budget. The skews were taken at the stored trim code, where the spans under mismatch were 9.60, 9.85 and 9.21 ns.

## Spur

The record of 127 cycles was built from each tap's cycle, whichever set served it. It is now built from each pair of tap and set, over 254 cycles (two periods of the sequence, which has odd length, so each position is served once by each set). The run is 4 bypass cycles, a lead-in and PRBS positions 5 to 26, the shortest stretch that holds all 16 pairs. The bench also prints the line at fr/2 that a difference between the sets makes. The VCO deck got the filter's 2 pF MIM on vctrl and reads the pin through a 0 V source, as the loop's oscillator deck does. Without it the tank ran about 10 MHz fast and the tt lock point read 0.69 V instead of 0.753 V.

| 20 ps step | tt | ss | ff |
|---|---|---|---|
| `spur_dbc`, seed 0 | -94.74 | -95.36 | -95.77 |
| `spur_dbc`, seeds 1 to 3 | -95.78 (seed 1) | -99.18 (seed 1) | -84.16, -94.81, -100.22 |
| Spur with randomization off, seed 1 | -65.11 dBc | -69.70 dBc | -64.21 dBc |
| Pump current at fr/2, seed 1 | 229 nA | 537 nA | 143 nA |
| CPU of the bench | 9.4 to 9.6 min | 10.0 to 10.2 min | 11.0 to 12.7 min |

Halving the step moved `spur_dbc` by +2.65 dB at tt and +3.30 dB at ff (seed 1), far inside the 38 dB of margin but not converged. A 40 ps step moved it by up to 12.9 dB (ff seed 3) and saved only about 15% of the CPU, so the bench keeps 20 ps. The spur uses the stored trim code, whose span under mismatch is -7.7 to +5.4% off at ff.

## Cost and memory

Each of the three benches misses its 6 CPU minutes a run. The phase bench measures 48 cycles, the spur bench 28, and at ff every line run pays a transient operating point. In the CI run of de89225, which had them in `signoff/pll.toml`, sign-off took 561 CPU minutes and 83 minutes of wall time on 8 cores.

That run failed on memory. Every ngspice run of a deck that holds the randomizer grows to about 1.6 to 2.2 GB (2.1 GB for the loop's settling deck and 2.2 GB for its transistor deck after two minutes at tt, measured here), and sign-off ran eight bench runs at once, of which the loop runs up to four such decks a corner and the line bench two. With up to 15 of them at once on a 23 GB machine the kernel's log shows its out-of-memory killer stopping two ngspice runs, and the loop's transistor start run at ff failed with an empty log, so `lock_corners` failed there. The line bench also failed at ff with seeds 1 and 2 (too many iterations without convergence in its first run) and at ss with seed 3 (the bias in its slow state), which are circuit failures and not memory.

So the three benches were taken out of sign-off again, which returns it to the configuration of the green CI run of 674ca30. They go back once sign-off bounds how many of these runs share the machine, for example by running the loop's two line runs after its settling and transistor runs and letting no bench run more than one ngspice at a time.
