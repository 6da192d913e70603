# Randomizer: bang-bang sampler offset and trim range

The sampler flip-flop (`bb_ff`) takes the reference, delayed like the entry (`ref_late`), on the clock `end_first`. That clock is the first pulse at the line end passed through the reset flip-flop `end_a` and an inverter, about 154 ps after the pulse itself. Nothing matches that delay on the reference side, so the sampler calls the span long from about 9.83 ns, not 10.0 ns.

`benches/blocks/randomizer_line.sp` at tt (100 MHz) gives:

| Trim code | Span | bb | Clock lead of `ref_late` over `end_first` |
|---|---|---|---|
| 32 | 10.30 ns | 1 | -460 ps |
| 40 | 10.07 ns | 1 | -233 ps |
| 46 | 9.94 ns | 1 | -109 ps |
| 52 | 9.84 ns | 1 | -6 ps |
| 63 | 9.70 ns | 0 | +133 ps |

At code 52 the span is 1.6% short and bb still reads long. The threshold is near 9.83 ns (code 46 span plus its clock lead, without the flip-flop's setup time), so trim would settle the span about 1.7% short. That is inside the 5% row but uses a third of it before mismatch.

The trim also has little reach at the fast end. Near code 46 a step moves the span by 0.19%, not the 1.5% of the architecture plan, and code 63 shortens the span only 2.4% from code 46. Below code 40 the steps grow (code 32 gives 10.30 ns, and code 0 gives a span beyond 13.5 ns in a development run of the same deck). At 102.5 MHz (9.76 ns) tt is already near the end of the range, so a slow corner will not reach the span. Only tt was run.

The fix is not in. The sampler's reference path needs the delay of `end_a` and its inverter, and the starving current needs more range above code 46, for example a smaller floor or a larger top weight.
