# Line trim of a mismatch sample

The `randomizer_span` row judges the line's span after trim, so each mismatch sample of the `model` bench trims its own line the way `pll_ctrl` does and prints `span_error_pct` = 100·(span − 10 ns)/10 ns. `trim_line()` (`model/src/line_trim.cpp`) starts at the corner's stored trim code and lets the sample's own bang-bang sampler (`bb`) decide every step. It runs beside the sample's other runs, and `pllchar line-trim` runs it alone.

## How the trim runs

In trim mode the logic sends reference pulses alone down the line, takes the sampler's majority answer over a window (a tie counts as short), and moves one code toward it, a long line asking for a higher code. It stops at the first code whose answer differs from the start's and steps back once more, so it keeps the last code before the turnover. Walking up from a long start it keeps the highest long code, and walking down from a short start the lowest short code. A walk that would reach code 0 or 127 ends on `trim_fail`, and the trim fails there too.

Each code is its own static run of `benches/loop/line_trim.sp`, with the trim bits fixed from the operating point, the PFD and pump as load and the loop filter preset to 0.9 V. The deck is `line_step.sp` with the sampler read as well. Pulse 0 gives the span (tap 0 to tap 8) and the answer, read 2.5 ns after the next reference edge, and the run stops 0.5 ns later (18.55 ns). The bias takes up the line's load on that pulse, so its span reads about 0.06% shorter than the next pulse's (see Cost). A run whose span lies more than 15% from the period has its bias in the slow state and fails, like one whose sampler level lies between the rails or whose clock has not risen. Because no run changes the code under a running line, no run crosses a major carry of the trim DAC (`line_trim_walk`).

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

## Start from the tap-skew run

In the sign-off run of 0121dc2 every start of the trim deck failed at tt seed 2. The shunt and gmin tries reached ngspice's transient start, and the transient start left the line's bias in its slow state (nbias 0.22 V), so `span_error_pct` and `spur_dbc` were not printed there. The tap-skew runs of the same sample had found the running bias. Both states are solutions of the same bias circuit (design review L17, pending row `randomizer_bias_startup`), and the two decks reach different ones. The trim's stored code now takes the tap-skew run's nodes as `.nodeset`. With that seed the shunt's try at tt seed 2 found nbias at 0.995 V in 103 CPU s, and the trim went on to print its span.

A seed does not force the state. At ff seed 2 the same seed with the shunt's try (a development run of the deck alone) converged straight to the slow state, nbias 0.25 V and pbias 1.18 V, and ran its whole transient for 219 CPU s before it failed on the missing pulse. With gmin at 1e-10, the try that ff starts with, the seeded run went through gmin stepping to the running state (179 CPU s, against 141 s unseeded in the baseline run). Holding the bias by `.ic` at the tap-skew run's values would force the state, but those values belong to the randomized line (nbias 1.022 V against 1.011 V in trim mode at tt seed 1), and the stored code's span and every held code would start from them, so we have not done it.

The other codes hold the stored code's operating point. Against the baseline's `.nodeset` seed, the held runs read the same spans within 0.03 ps at tt seed 1 (codes 47 and 48) and ff seed 2 (codes 34, 35 and 36), and the same answers.

## Runs in the model bench's samples

Development runs of `benches/run.sh model` on this landing, two ngspice runs at a time, 10 ps maximum step. The baseline is the development run of 6c6c09c at tt seed 1 and ff seed 2. The ss run used the start tries in their final order, seeded and then unseeded, and the other three took only the first try seeded, which is all that any of them needed.

| Figure | tt seed 1 | tt seed 2 | ss seed 1 | ff seed 2 |
|---|---|---|---|---|
| Stored code, jump, kept code | 46, 48, 47 | 46, 54, 55 | 84, 92, 94 | 28, 34, 35 |
| Codes run (span in ns, answer) | 46 (9.961, long), 48 (9.760, short), 47 (9.885, long) | 46 (10.432, long), 54 (9.881, long), 55 (9.811, long), 56 (9.725, short) | 84 (9.974, long), 92 (9.760, long), 93 (9.735, long), 94 (9.711, long), 95 (9.688, short) | 28 (10.504, long), 34 (9.942, long), 35 (9.829, long), 36 (9.726, short) |
| Stored code's start | shunt, seeded | shunt, seeded | shunt, seeded | gmin, seeded |
| `span_error_pct` | −1.146 (baseline −1.146) | −1.889 (none in the sign-off run of 0121dc2) | −2.888 (−2.89 in that run) | −1.714 (baseline −1.714) |
| Trim CPU | 295 s (baseline 319 s) | 399 s | 443 s | 509 s (baseline 550 s) |

The stored code's seeded run cost 97 s at tt seed 1 against 115 s unseeded, and a held code 97 to 101 s at tt, 86 to 95 s at ss and 107 to 115 s at ff against 99 to 105 s and 127 to 145 s with `.nodeset`. At ff the stored code's seeded gmin start took longer than the unseeded one, so the trim saved only 41 s there. The transient sets the cost of a code at tt, where the whole operating point with the kit's library takes about 20 s of a 100 s run.

## Step

The trim runs at a 10 ps maximum step. At 20 ps tt seed 1 kept code 48 (9.780 ns, −2.20%), but a run of code 48 alone at 10 ps read 9.760 ns (−0.21%, over the 0.2% rule) and its sampler answered short there. At 5 ps code 47 alone read 9.881 ns against 9.885 ns at 10 ps (−0.05%) and still answered long. That check was made at tt only. At 20 ps ff seed 1 kept code 28 (9.884 ns, −1.16%). The start from the tap-skew run and the held codes change neither the step nor the reading instant, so no half-step check was run for them. At ff seed 2 the whole trim was run again at 5 ps (`benches/run.sh line-trim ff DIR --seed 2 --step 5 --skew-run` on the tap-skew run of the CI run of 74a7b27). Codes 34 and 35 read 9.937 and 9.824 ns against 9.942 and 9.829 ns at 10 ps (−0.05% each), inside the 0.2% rule, but the sampler's answer at code 35 turned from long to short, because the span there lies within 17 ps of the sampler's threshold (9.841 ns). The trim then kept code 34 (−0.63%) where the 10 ps trim of that CI run kept code 35 (−1.71%). The span after trim moves by one code's step, 1.08%, less than its 3.29% margin to the ±5% row, so the figure stands, but a sample's kept code is only as sure as its sampler's answer at the turnover.

## Cost

A code cost about 100 CPU seconds at tt and 110 at ff at 10 ps while it read pulse 1, of which the 28.6 ns transient took about 80. A trim needs the stored code and both codes of its turnover, and one more run for each code by which the jump falls short of the turnover (one at tt seed 2 and ff seed 2, two at ss seed 1). Pulse 0 reads 6.2 ps (0.06%) shorter than pulse 1 at tt seed 1 and 10.5 ps (0.11%) shorter at ff seed 2. Over the nine codes that the tt samples of a development run of the model bench on the same circuits ran (seeds 1 to 3), it read 0.055 to 0.065% shorter, inside the 0.2% that the line's timing is held to, so each run now reads pulse 0 and stops at 18.55 ns instead of 28.55 ns (1894 time points against 2906 at 10 ps). No half-step run was made for this, since the step is unchanged.

A development run of `signoff sim signoff/pll.toml model --corner tt --samples 2` on this change (signoff takes no single sample) compared with that run at the same seeds:

| Figure | tt seed 1, pulse 1 | tt seed 1, pulse 0 | tt seed 2, pulse 1 | tt seed 2, pulse 0 |
|---|---|---|---|---|
| Codes run and answers | 46 long, 48 short, 47 long | the same | 46, 54, 55 long, 56 short | the same |
| Kept code | 47 | 47 | 55 | 55 |
| Span after trim (ns) | 9.88538 | 9.87912 | 9.81112 | 9.80507 |
| `span_error_pct` (row ±5%) | −1.146 | −1.209 | −1.889 | −1.949 |
| `spur_dbc` (row −42) | −99.688 | −99.665 | −94.223 | −94.229 |
| Trim CPU | 548 s | 441 s | 737 s | 534 s |

The sampler thresholds moved by under 0.5 ps, and every other figure of the two samples (`jitter_ps`, `phase_error_ps` and the skews among them) was unchanged. The CPU of that machine varies by up to two from hour to hour. The trim is still over the 4 minutes aimed at for a sample at every corner.
