# Randomizer: the pair separation drifts along the line

Both pulses of a pair cross the same stages, so the tap skew should not depend on the tap. In the first cut it does, because the second pulse gains on the first as it travels. The gain grows as the gap between the pulses closes, so it also depends on how far the divider leads the reference.

`benches/blocks/randomizer_pairs.sp` at tt (trim code 46, 100 MHz) steps the select through taps 0 to 7 with the divider leading or lagging the reference at the pins. Skew is (divr - refr) - (div - ref), and the shift is the change of the pulse separation from tap 0 to the line end.

| Divider | Smallest gap | Shift at line end | Skew, taps 0 to 7 (ps) | rms | Peak to peak |
|---|---|---|---|---|---|
| lead 0 | 399 ps | -15 ps | 36.4 18.6 19.2 20.1 19.4 19.9 19.6 17.7 | 5.7 ps | 18.7 ps |
| lead 50 ps | 343 ps | -29 ps | 13.7 18.0 17.5 23.7 22.4 23.0 22.3 15.2 | 3.6 ps | 9.9 ps |
| lead 100 ps | 261 ps | -62 ps | 35.2 13.2 12.9 20.7 18.8 18.1 15.8 -2.3 | 9.7 ps | 37.5 ps |
| lead 150 ps | 142 ps | 107 ps by tap 7, pair lost at the line end | 30.8 2.3 -3.4 -1.2 -7.2 -20.9 -43.5 -115.8 | 41.2 ps | 146.6 ps |
| lag 100 ps | 499 ps | -1 ps | 36.9 18.5 19.3 14.8 14.4 14.9 15.1 11.6 | 7.4 ps | 25.3 ps |

At a 150 ps lead the line end gets no second pulse in any of the seven cycles checked, so the pair does not survive the full line. The architecture plan allows 1.0 ps rms across taps and 15 ps for the worst tap, and every case misses both. Tap 0 reads 31 to 37 ps in four of the five cases for a separate reason, described in the decoder timing note.

The fix is not in. The pair budget note found about 3 ps of drift over the eight taps with Ts of twelve stages, but that was with the divider aligned and counted only up to tap 7. The line end and a leading divider are where the gap is smallest, so the gap (Ts less the lead less W) needs margin at the largest lead that the lock window lets through, or the stages must recover fully within the gap.
