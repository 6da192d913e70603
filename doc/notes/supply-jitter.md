# Supply-induced jitter

The model bench estimates the output jitter that 20 mV pp of ripple on the 1.8 V supply causes, from block sensitivities in the loop model's event runs. Every figure is an estimate from noiseless transients and the model, and says so.

## Pushing benches

Each deck ripples the supply of the block under test through 0.2 ohm and keeps its drivers and loads on a clean supply (`benches/supply`). The delay of each edge, or the frequency of each tank cycle, is regressed on the supply at the edge and on its quadrature, because a self-biased stage follows its supply with a lag (the clock buffer leads it by 51° at 20 MHz at ss). The printed slope is the response's magnitude with the sign of its in-phase part.

| Figure | Deck | Ripple |
|---|---|---|
| VCO, MHz/V | `vco.sp`, the oscillator settled at the stored band and vctrl with its real loads | 10 MHz, 480 tank cycles |
| clock buffer and spine, ps/mV | `buffer.sp`, a tank-like drive through kit poly | 20 MHz, 320 edges |
| divider path, ps/mV | `sampled.sp`, tank drive into div32 and the randomizer's divider bypass gates, to the PFD's input | 10 MHz, 20 edges |
| reference path, ps/mV | `sampled.sp`, a kit `buf_2` into the randomizer's reference bypass gates, to the PFD's input | same run |
| randomizer residual, ps pp at the PFD | `randomizer_ripple.sp`, taps 3 and 7, with the PFD, pump and filter | 10 MHz and fr − 1 MHz, at 0 and 90° |

The randomizer deck runs its ripple at 100 mV pp and scales the skew's change to 20 mV pp, because at 20 mV the change is of the size of the step's own error. In development runs at ss, at a 40 ps step the 20 mV deck read 15.7 ps pp at 10 MHz, tap 7, against 2.1 ps at 20 ps. With 100 mV at 20 ps the figures agree with 200 mV within 0.2 ps at 99 MHz, and halving the step to 10 ps moved the worst by 0.15 ps.

## Model sweep

The loop model runs each start-up's lock on the tuning table with the ripple applied to all five sensitivities at once: the oscillator's frequency, the reference and divider edges at the PFD, the randomizer's skew on randomized cycles (added in the sense that worsens the residual of the two paths, since its phase is not measured) and the output buffer's delay. After twelve of the loop's slowest time constants it reads the output's time interval error over whole PRBS periods that hold at least two periods of the ripple's alias at fr. The sweep covers 10 to 100 MHz in 10 MHz steps and 99 MHz at fr = 100 MHz, and fr less the loop's peak frequency at 97.5 and 102.5 MHz, at ripple phases 0 and 90°.

## Where it misses

In the CI run of 3af5049 the sweep read 25.1 ps pp at ss at 97.08 MHz with the 97.5 MHz reference, against 5 ps, and 24.3 ps at 99 MHz. It read 23.0 ps pp at tt and 16.5 at ff. Between 20 and 80 MHz it stays near 2.1 to 2.3 ps at ss, which is the clock buffer's direct 1.76 ps and the VCO.

Two terms set the miss, and both alias into the loop band:

- The reference and divider paths are not balanced. At ss they move by −1.85 and −2.60 ps/mV, a difference of 0.75 ps/mV, which is 15 ps pp at the PFD for 20 mV. The plan's budget is 1.0 ps pp. The ratio of the two is nearly the same at every corner (1.41, 1.40 and 1.37 at ss, tt and ff), because both are chains of CMOS gates whose delay follows the supply alike, and the divider's is about 1.4 times longer.
- The randomizer's residual is 6.45 ps pp at 99 MHz on tap 7 and 3.7 ps on tap 3 at ss (7.30 at tt, 4.73 at ff), against the 0.6 ps pp of the rule. The gates that the divr and refr paths cross at different times do not cancel the ripple.

The VCO moves 9.6 MHz/V at ss but 14.5 and 11.3 MHz/V at tt and ff, over the plan's 10 MHz/V. Its share of the sweep is about 1 ps at 10 MHz.

## Attempts

| Attempt | Change | Figure |
|---|---|---|
| 1 | The plan as built: the reference and divider paths' sensitivities balanced by design, every gate from the encoder inputs to the merge gates on the line's supply | 25.1 ps pp at ss (model bench, CI run of 3af5049) |
| 2 | Bench study (`pllchar pushing --reference-stages 2`, `benches/supply/balance`): two more of the bypass's slow inverters on the reference path, on the rippled supply | the difference falls to 0.234, 0.185 and 0.106 ps/mV at ss, tt and ff (about 70% less at every corner, 0.51 ns more delay at ss); 14.0 ps pp at ss on the nominal loop with the ss sensitivities, and 8.9 ps pp with the paths balanced exactly, because the randomizer's residual stays |
| 3 | Bench study (`pllchar randomizer-ripple --supply-filter 10,800`): the randomizer's supply through 10 ohm of kit poly and 800 pF of MIM (pole 19.9 MHz, 0.40 mm², 6.4 mV of DC drop), beside attempt 2 | the randomizer's residual falls to 0.66 ps pp at 99 MHz on tap 7 at ss; 7.66 ps pp at ss on the nominal loop (`benches/supply/balance/ss-stages-2-filter.txt`) |

Attempts 2 and 3 are studies in bench decks. The product's reference path and supply are unchanged, and the row stays unmet at its figures from the product, 23.0, 25.1 and 16.5 ps pp at tt, ss and ff. In attempt 3 every 0° run moved the skew by about 1.1 ps whatever the frequency or tap, which looks like a common offset of the start rather than the ripple, so its residual may be smaller; no half-step or 200 mV run checked it. The studies' model figures use the linear oscillator of the plan's loop (`tests/cases/model/nominal.txt`), not the corner's tuning table.

What remains after both is the reference and divider paths' leftover difference: two slow inverters are too coarse a step to balance them. The next steps are a finer delay cell on the reference path and the local regulator for the randomizer, clkbuf and div32 that the plan gives as the fallback. A regulator lowers the supply of the blocks it feeds, so the line's trim range and div32's speed at ss must be checked on it.
