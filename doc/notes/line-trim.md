# Line trim of a mismatch sample

The `randomizer_span` row judges the line's span after trim, so each mismatch sample of the `model` bench trims its own line the way `pll_ctrl` does and prints `span_error_pct` = 100·(span − 10 ns)/10 ns. `trim_line()` (`model/src/line_trim.cpp`) starts at the corner's stored trim code and lets the sample's own bang-bang sampler (`bb`) decide every step. It runs beside the sample's other runs, and `pllchar line-trim` runs it alone.

## How the trim runs

In trim mode the logic sends reference pulses alone down the line, takes the sampler's majority answer over a window (a tie counts as short), and moves one code toward it, a long line asking for a higher code. It stops at the first code whose answer differs from the start's and steps back once more, so it keeps the last code before the turnover. Walking up from a long start it keeps the highest long code, and walking down from a short start the lowest short code. A walk that would reach code 0 or 127 ends on `trim_fail`, and the trim fails there too.

Each code is its own static run of `benches/loop/line_trim.sp`, with the trim bits fixed from the operating point, the PFD and pump as load and the loop filter preset to 0.9 V. The deck is `line_step.sp` with the sampler read as well. Pulse 0 lets the bias take up the line's load, and pulse 1 gives the span (tap 0 to tap 8) and the answer, read 2.5 ns after the next reference edge. A run whose span lies more than 15% from the period has its bias in the slow state and fails, like one whose sampler level lies between the rails or whose clock has not risen. Because no run changes the code under a running line, no run crosses a major carry of the trim DAC (`line_trim_walk`).

The stored code runs first. In a mismatch sample of the model bench it starts from the tap-skew run of the same sample, whose randomizer, PFD, pump and filter nodes (under `xcore`) are given to the trim deck's own instances as `.nodeset` lines, and it still goes through the start tries of the tap-skew bench (the 1 Tohm shunt, then gmin at 1e-10, then a 100 ns transient start), seeded first and then unseeded. The tap-skew run has already passed its own bias check, so the stored code begins next to the running state. Every other code holds the stored code's operating point by `.ic`, except the trim bits and the bias with its DAC (`xdut.xbias`, `nbias`, `pbias`), which keep it as `.nodeset` and settle to their own code. A held run falls back to the tries unseeded. `pllchar line-trim` alone has no tap-skew run and starts the stored code from the tries as before.

From the stored code the trim jumps to the code that the sampler's estimated turnover (span plus the lead of `ref_late` over `end_first`) and a span per code of the design runs (−75, −29 and −119 ps at tt, ss and ff) predict. From there it steps one code at a time, closing in on the turnover from whichever side the jump landed. The jump only saves runs. `next_trim_step()` gives the code the logic keeps from any set of answers that bracket the turnover, and it fails on answers that no line whose span falls with the code could give. The trim stops after 12 runs.

The estimated turnover is not the sampler's own. The flip-flop still reads long with `ref_late` up to about 20 ps behind its clock (ss seed 1, code 94), and short with it 40 ps behind (tt seed 1, code 48), so the sampler alone decides the code.

## Results

Development runs of `benches/run.sh line-trim` on this landing's circuits, mismatch seed 1, 10 ps maximum step:

| Figure | tt | ss | ff |
|---|---|---|---|
| Stored code, jump, kept code | 46, 48, 47 | 84, 92, 94 | 28, 28 (no jump), 28 |
| Codes run (span in ns, answer) | 46 (9.961, long), 48 (9.760, short), 47 (9.885, long) | 84 (9.974, long), 92 (9.760, long), 93 (9.735, long), 94 (9.711, long), 95 (9.688, short) | 28 (9.861, long), 29 (9.745, short) |
| Logic's steps to the turnover | 3 | 12 | 2 |
| Span after trim | 9.885 ns | 9.711 ns | 9.861 ns |
| `span_error_pct` (row ±5%) | −1.15 | −2.89 | −1.39 |
| CPU | 5.7 min | 9.3 min | 7.7 min |

Every run found the bias in its running state. At tt and ss the stored code's first try (the shunt) worked. At ff it ended in ngspice's transient start and was stopped, and gmin at 1e-10 found the operating point. Every seeded run held.

## Step

The trim runs at a 10 ps maximum step. At 20 ps tt seed 1 kept code 48 (9.780 ns, −2.20%), but a run of code 48 alone at 10 ps read 9.760 ns (−0.21%, over the 0.2% rule) and its sampler answered short there. At 5 ps code 47 alone read 9.881 ns against 9.885 ns at 10 ps (−0.05%) and still answered long. That check was made at tt only. At 20 ps ff seed 1 kept code 28 (9.884 ns, −1.16%).

## Cost

A code costs about 100 to 125 CPU seconds at 10 ps, and a trim needs the stored code and both codes of its turnover (two runs when the stored code is one of them), so tt takes 5.7 minutes and ss, where a code moves the span by only 0.25%, 9.3 minutes. At ff the stored code's failed shunt try and its gmin try together took 6.0 minutes, and the trim 7.7. Every corner is over the 4 minutes aimed at for a sample.
