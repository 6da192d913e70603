# One tap-skew run a mismatch sample

A mismatch sample of the model bench measures its 16 tap skews and pair charges in one run of `benches/phase/tap_skew.sp` instead of two. The run holds a warm-up cycle on tap 7, the 16 measured cycles in the order 0 to 7, 7, 0 to 6 (every tap once on each parity, so once for each ping-pong set), and the trailing edge on tap 7. It lasts 189 ns at a 20 ps maximum step. Two runs of eight measured cycles each paid for their own operating point, warm-up cycle and trailing 16 ns, which is 29 ns and one start more than one run needs. The step, the deck and the reading of each pair are unchanged. The phase bench and `pllchar tap-skews` still take two runs by default.

The trim now waits for this run, because its stored code starts from the run's operating point (see the line-trim note).

## Development runs

The runs below used `benches/run.sh model` with two ngspice runs at a time. The baseline is the development run of 6c6c09c with two tap-skew runs.

| Figure | tt seed 1, two runs | tt seed 1, one run | ff seed 2, two runs | ff seed 2, one run |
|---|---|---|---|---|
| tap-skew CPU | 506 s | 353 s | 502 s | 357 s |
| `skew_worst_ps` | −28.37 (set A, tap 1) | −28.42 (set A, tap 7) | −21.21 (set B, tap 4) | −20.53 (set A, tap 1) |
| spread about the set means | 0.993 ps | 0.992 ps | 1.763 ps | 1.472 ps |
| sets' offset | −18.12 ps | −18.06 ps | −0.02 ps | −0.43 ps |
| `phase_error_ps` | 48.63 | 48.68 | 100.13 | 99.45 |
| `jitter_ps` | 0.582 | 0.582 | 0.716 | 0.665 |
| `spur_dbc` | −98.55 | −99.49 | −70.02 | −65.29 |
| `spur_off_dbc` | −81.47 | −81.46 | −56.07 | −56.07 |

At ss seed 1 the single run took 325 CPU s and gave a worst skew of −45.42 ps, a spread of 1.07 ps, `phase_error_ps` 59.49, `spur_dbc` −94.17 and −75.82 dBc off and `jitter_ps` 0.545, against −45.5, 1.10, 59.3, −94.3, −73.2 and 0.520 in the sign-off run of 0121dc2 with two runs.

A pair that follows the same taps in both plans reads the same skew and charge to the printed digits (set A tap 1, set B taps 0 and 2 at ff seed 2). The others moved by up to 0.5 ps at tt and 2.5 ps at ff, because the cycle before them is not the same.

At ff seed 2 the pair charges depend on their history far more than at tt. The first measured cycle (set B, tap 0) carries 115 fC in both plans against about 10 fC for most pairs. The second run of the old plan started with set B, tap 4, which read 63.2 fC and −21.2 ps there against 10.1 fC and −18.7 ps in the single run. Set A tap 0 and set B tap 7, which now follow tap 7, read −1.2 and 20.4 fC against 10.1 and 9.9 fC before. These few pairs set the sample's spur, so `spur_dbc` at ff seed 2 moved by 4.7 dB with the cycle order alone, and the jitter's tap-skew term fell from 0.486 to 0.406 ps when the second run's first cycle went away. The warm-up cycle does not settle the pump's charge at ff. We have not yet found which node carries the first cycle's extra charge, and a longer warm-up was not run.
