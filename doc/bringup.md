# Loop bring-up

We closed the loop on behavioural blocks first and then swapped in the transistor blocks one at a time, keeping the loop locked at each swap. Every step is a settling run of `pllchar loop --settle-only` at tt through `benches/loop/bringup.sh`, with the oscillator and divider behavioural (3.2 GHz at 0.9 V, 150 MHz/V, 1.2 pF on vctrl, given on the command line rather than fitted), the logic in Icarus through `d_cosim`, 0.3 ns of starting phase error, and 3.4 us simulated. The cores are in `benches/behavioural/cores.spice`. In steps 1 to 3 the randomizer is a bypass stand-in that ignores `rnd_en`, so the randomized cycles counted there are cycles with the logic's enable high, not cycles with a moving tap.

| Step | Core | Lock time | Residual | Worst of last 64 | Enable on | CPU |
|---|---|---|---|---|---|---|
| 1 | behavioural PFD and pump, kit filter | 0.15 us | -5.2 ps | -6.7 ps | 0.78 us | 1.8 min |
| 2 | transistor PFD | 0.14 us | -15.9 ps | -16.8 ps | 0.77 us | 2.7 min |
| 3 | transistor PFD, pump and filter | 0.15 us | -13.2 ps | -14.1 ps | 0.78 us | 4.2 min |
| 4 | transistor randomizer too (`pll_core`), trim code 46 | lost after 17 randomized cycles | -115 ps | -193 ps | 0.78 us | 32.2 min |

The residual is the mean phase error at the IP's inputs, positive when the divider is late. Step 2's residual is the transistor PFD's own offset against the behavioural pump. Steps 1 to 3 had no cycle slip. Step 4 slipped once and did not lock again before the end of the run; the cause and the fixes tried since are in `notes/randomizer-loop-slip.md` and `notes/randomizer-decoder-timing.md`. With those fixes the `loop` bench (oscillator fitted, trim code 56) still slipped in the 15th randomized cycle at its 40 ps maximum step. It holds lock since the step was cut to 20 ps (see the loop-slip note), which completes the last swap.

One failure of the bench itself was met on the way. With a `tran` print step of 50 ps or 20 ps and the XSPICE devices in the deck, ngspice stopped with "time step too small" at a fixed time (383 ns, later 1.05 us), whatever we changed in the behavioural oscillator. A 5 ps print step with a 40 ps maximum step runs through. While chasing it we also replaced the oscillator's unbounded phase node, which ngspice would solve only to its relative tolerance after a few hundred cycles, by a unit vector turning at f/32.
