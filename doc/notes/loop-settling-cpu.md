# Loop bench over its CPU budget

The `loop` bench must stay under 90 CPU minutes and 55 minutes of wall time a corner, so that tt, ss and ff fit CI's two hours on 8 cores together with the build and tests. On the rebuilt randomizer it did not: 123.6 CPU minutes at tt in the CI run of 5633ef8, 80.6 of them in a settling run of 2.1 us at a 40 ps step, and the whole `.ci/run` took 6021 s with that one corner.

The cost is the randomizer. With the PFD it takes about 4.0 CPU seconds per simulated ns at a 20 ps maximum step and 2.7 at 40 ps, and its line carries some pair at every moment, so no stretch of the run is idle. A longer step does not help (at 40 ps the span already runs 0.65% long at tt against a 20 ps step), so the run had to get shorter.

Most of the settling run was spent waiting. The logic turned the randomizer on only after 64 consecutive cycles inside the PFD's window, at about 0.78 us, and the bench then ran 127 randomized cycles, a full PRBS period. The lock count is now a register of `pll_ctrl` (64 after reset) that the warm start sets to 16, and the bench judges the last 64 cycles, all of which must be randomized, so the run ends 89 cycles after the randomizer turns on, 20 of them to let the loop's overshoot from the 0.3 ns start decay before the judged cycles begin. At tt the randomizer now turns on at 0.30 us and the run ends near 1.2 us.

The ten-cycle transistor run keeps its cost, because it runs the oscillator at a 5 ps step. It now runs twelve cycles, since the randomizer serves only from about the fifth. The oscillator fit costs more than before (about 10 CPU minutes for seven settled points against about 5), and the bench also runs the line alone twice for the settling step's span error (about 4 CPU minutes).

In the sign-off run of `.ci/run` on a clean clone of 1c30743, with the three corners in parallel on 8 cores, the bench took 50.0, 49.5 and 61.8 CPU minutes and 24.2, 24.3 and 30.4 minutes of wall time at tt, ss and ff. The settling run took 19.5 to 26.1 of them and the transistor run 18.4 to 22.8. The whole of `.ci/run` took 1834 s, against 6021 s with one corner before.
