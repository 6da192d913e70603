# Randomizer at the corners and under mismatch

The `line`, `phase` and `spur` benches ran the first randomizer at tt, ss and ff with mismatch seed 1, and at tt without mismatch (README, section Randomizer and pump benches). Without mismatch at tt it works: the span settles 2.9% short, the worst tap skew is -31.6 ps and the spur is -93.6 dBc with randomization on. Everywhere else it fails, for the reasons the review of the first loop gave.

At ss the line spans 13.37 ns at its fastest code, so the trim ends with the span 33.7% long, the tap-5 to tap-7 pairs land in the next cycle and the phase and spur benches lose their cycles. The stage is not starved (review finding L1). With the tt code at ff the line is 27% short.

Under mismatch at tt and ff, divr is lost at two taps. The tap-7 pair of one cycle reaches the decoder just after the next reference edge, 0.23 ns before its clear at tt, and with mismatch or a 40 ps step the second pulse arrives as a runt cut by the clear (finding L2). Tap 3 loses or delays its divider pulse with seed 1 at tt (skew up to 238 ps) and ff, which points at the gap between the pulses having no width margin at that tap. A lost divr holds up for most of a period, about 1.5 pC into the filter (finding L9).

Ts moves -0.70 ps/mV at tt and -1.10 ps/mV at ss, and tap 7 moves -7.8 and -12.0 ps/mV (finding L5).

At ff with seed 1 the line bench found the line dead at code 13: ngspice's transient operating point settled with tap 7 at 1.13 V, the line end at 0.45 V and no pulse in 25 ns, and Newton found no operating point at code 15. The VDD/3 reference loop that biases the line has no start-up circuit, which is the likely cause. It is listed as `randomizer_bias_startup` and not yet confirmed.

None of these is mended here, because the fix is the rebuilt randomizer of the changed plan: truly starved stages with trim reach at every corner, ping-pong sets with per-tap enables so that no pair meets a clear, matched decoder paths, a pair ended at its set's window, and a bias with a start-up circuit. The three benches are its measurement. On this randomizer they cost 8 to 27 CPU minutes a run against 1.5 to 5 in the plan, so they run as make targets and not in signoff, and the rebuild must also cut the cost of simulating the line.
