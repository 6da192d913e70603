# Randomizer: narrow pulses shrink on a single-inverter line

We tried replacing the two-inverter stage with one inverter on a starved nmos foot (pfet 0.8/0.15, nfet 0.42/0.15, foot 1/0.3), so that each edge sees one starved fall and one fast rise every two stages. At 120 uA into the foot diode the line runs at 62 ps a stage, the delay the 10 ns span needs. The width still does not hold for narrow pulses, because a starved node does not finish its swing before the next edge arrives and the pulse loses a little at every stage. The loss grows quickly as the pulse narrows.

`benches/blocks/randomizer_shrink.sp` (40 stages, pairs 400 ps apart, tt) gives:

| Width at the input | At stage 20 | At stage 40 |
|---|---|---|
| 180 ps (2.9 stage delays) | lost | lost |
| 220 ps (3.5 stage delays) | 192 ps | 148 ps |
| 300 ps (4.8 stage delays) | 291 ps | 288 ps |

Both pulses of a pair shrink alike, and a low-going pulse of the same width shrinks alike, so the gap between the pulses needs the same width as the pulses. A pulse of 2.5 stage delays cannot cross even one tap. A regenerating latch at every tap (set by the arriving pulse, cleared one or three stages later) was tried in a draft of the whole block, which is not kept. With a one-stage clear its pulses were too narrow to cross the next tap, and with a three-stage clear they were wider than the gap allows.

The fix is not in. Pulses and gaps of about 4.5 stage delays (280 ps) hold over the line, but then Ts + W grows to about 1 ns, which does not fit the 0.79 ns shortest last slot in the pair budget of the architecture plan. The pair budget, the stage delay or the line structure has to change, and that change needs its own review.
