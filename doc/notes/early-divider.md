# Early divider: merged pairs pump the wrong way

The randomizer's encoder puts a reference pulse of W (5 stage delays) and the divider pulse, delayed by Ts (12 stages), on the one line. With the divider in step the gap between them is about 7 stage delays, 700 to 720 ps at tap 0. A divider that leads by L shortens the gap by L. A gap on the starved line keeps its width only from about 4.5 stage delays up (see the pulse-shrink note), and a narrower gap loses a little at every stage until the two pulses merge. The mux then passes one long pulse. Its rising edge sets `first`, so refr leaves on time, but `second` gets no edge of its own and the set's window end clocks it. divr therefore reaches the PFD 1.11 to 1.23 ns after refr. The PFD takes that as a divider 1.2 ns late and pumps up for the whole spacing, 1.8 to 3.8 times the down charge that the lead asks for. Nothing stops it today. The early-divider guard of the architecture (the divider sampled at the reference edge through the first stages of Ts, that cycle left without a pulse, a status output to `pll_ctrl`'s `early` input) is not built, and the randomizer has no `early` output.

## Bench

`make lead-sweep` (`pllchar lead-sweep`, `CORNER=tt|ss|ff`, all three in turn by default) runs the randomizer, PFD, pump and filter as `benches/phase/tap_skew.sp` holds them, with the same drivers, loads and start tries. Its own deck, `benches/phase/lead_sweep.sp`, also saves each set's window end and lost-pulse register, the line's taps and the PFD outputs. The divider leads the reference by 0 to 500 ps in 50 ps steps, at the stored codes, without mismatch and at a 20 ps maximum step.

Every lead takes taps 7 down to 0 and then 0 up to 7, so each tap falls once on each parity and is served once by each set. Four runs share the eleven leads (run r takes leads r, r + 4 and r + 8 in rising order), each with the tap-skew deck's warm-up cycle on tap 7 and its trailing edge. The plan never steps from tap 7 to tap 0, because there the next pair comes one slot after the tap-7 pair. An ended tap-7 pair's divr would then fall after the next pair's divr, and neither cycle's charge could be told apart.

Each cycle owns the outputs from halfway after the previous cycle's expected refr to halfway to the next one's, and must give exactly one refr and one divr, one serving set and one window end of that set. Its charge is the change of the charge held on vctrl's capacitance and behind the filter resistor, over a window that runs 2 ns either side of the pair's edges and at most halfway to the neighbouring pairs' edges, and must leave at least 0.4 ns clear on each side. A cycle that breaks any of these fails the run. A pair is ended when its divr comes after its set's window end, and flagged when that set's lost-pulse register is set 0.5 ns after the window end. With the divider ahead the due charge is down, so a pair of positive charge at a lead above 0 is of the wrong sign. The bench fails when it finds one. The table (`build/runs/lead-sweep/table.txt`) gives for each pair the lead at the pins, the refr-to-divr spacing, the charge, the due charge (the pump's current at 0.9 V times the lead), the gap at its tap, and whether it merged at the tap, was ended and was flagged.

## Results

Development run of 8274e27, `make lead-sweep`:

| Figure | tt | ss | ff |
|---|---|---|---|
| Codes: Icp, line trim | 16, 46 | 20, 84 | 17, 28 |
| Pump current at 0.9 V, up and down | 159.5, 159.3 µA | 160.1, 159.8 µA | 214.0, 214.0 µA |
| `wrong_sign_pairs` (of 160 judged) | 62 | 68 | 62 |
| Least lead with a pair of the wrong sign | 300 ps | 250 ps | 300 ps |
| Charge of the wrong-sign pairs | +146.5 to +181.3 fC | +132.2 to +184.7 fC | +192.3 to +240.5 fC |
| Charge of the right-sign pairs, leads 50 to 500 ps | −11.4 to −73.4 fC | −15.3 to −86.7 fC | −5.9 to −74.1 fC |
| Ended pairs, and lost flags among them | 62, 62 | 68, 68 | 62, 62 |
| Ended divr after refr, and after the window end | 1.12 to 1.23 ns, 0.65 to 0.67 ns | 1.12 to 1.23 ns, 0.89 to 0.91 ns | 1.11 to 1.22 ns, 0.50 to 0.51 ns |
| Gap at tap 0, lead 0 and 500 ps | 718, 211 ps | 702, 120 ps | 721, 219 ps |
| CPU, four runs and the pump run | 65.0 min | 63.9 min | 91.0 min |

The ended pairs, the flagged pairs and the wrong-sign pairs are the same pairs at every corner. The wrong-sign pairs by lead, with the taps they sit on (the same taps in both sets at every lead):

| Lead | tt | ss | ff |
|---|---|---|---|
| 0 to 200 ps | none | none | none |
| 250 ps | none | 2 (tap 7) | none |
| 300 ps | 8 (taps 4 to 7) | 10 (taps 3 to 7) | 8 (taps 4 to 7) |
| 350 ps | 12 (taps 2 to 7) | 12 (taps 2 to 7) | 12 (taps 2 to 7) |
| 400 to 450 ps | 14 (taps 1 to 7) | 14 (taps 1 to 7) | 14 (taps 1 to 7) |
| 500 ps | 14 (taps 1 to 7) | 16 (every tap) | 14 (taps 1 to 7) |

At lead 0 the pairs read −3.9 to −2.4 fC at tt, −7.7 to −6.5 fC at ss and +1.8 to +3.8 fC at ff, which the bench prints and does not judge.

## Cause as the runs show it

The gap at tap 0 is the in-step gap less the lead at every corner (for example 418.9 ps at tt with the divider 300 ps ahead). A gap of about 500 ps holds over the line (tt, 200 ps ahead: 518.5 ps at tap 0, 524.6 ps at tap 7). Narrower ones shrink at every tap, faster as they narrow, and a gap under about 330 ps at one tap is gone by the next (tt, 300 ps ahead: 418.9 ps at tap 0, 329.9 ps at tap 3, merged at tap 4). The later the tap, the smaller the lead that merges it, so the failure starts at tap 7 (ss) or taps 4 to 7 (tt, ff) and works down the line as the lead grows. Tap 0 still holds at 500 ps except at ss, where its gap of 120 ps still showed at the tap but the tap gate, mux and decoder passed the pair as one edge. The same happened at ss tap 3 at 300 ps (gaps of 103 and 117 ps), so a gap of about 120 ps or less is lost in the decoder even where the tap still shows two pulses.

Below the merge the sign holds but the spacing does not. The shrinking gap moves the second pulse earlier along the line, so the spacing grows with the tap: at 250 ps it reads −260 ps at tap 0 and −392 ps at tap 7 at tt, and −269 ps at tap 0 and −455 ps at tap 6 at ss. That is a tap skew of up to 205 ps at a lead twice the PFD's lock window (±120.7 ps at tt, see the PFD-window note).

The architecture asks the guard's threshold to lie above the PFD's lock window and at least one stage delay (about 104 ps with the span trimmed to the period) below the smallest merge lead at ss and ff. The sweep puts that lead between 200 and 250 ps at ss and between 250 and 300 ps at ff, in 50 ps steps, so at ss the threshold must sit at or below 96 to 146 ps.

## Not covered

- The step from tap 7 to tap 0 with an ended tap-7 pair is not in the plan, because the two cycles' pairs share their time and their charges cannot be told apart (a model test checks that such a pair fails the reading). At every failing lead the ended divr comes after the next cycle's tap-0 divr, so that cycle's charge will also be wrong.
- The divider behind the reference, mismatch, the 97.5 and 102.5 MHz references and a span off the period were not run.
- No run at half the step was made, so the least failing leads (50 ps resolution) and the gaps and spacings are not confirmed against the step. The sign of the ended pairs' charge (+132 fC and more against 0) is far outside what the step can move.
- vctrl starts at the deck's 0.9 V preset at tt and ss and near 0.75 V at ff, where every run needed the 100 ns transient start, and moves over 0.69 to 1.10 V during the runs. The due charge takes the pump's current at 0.9 V.
- At ff the gmin try reached ngspice's transient start in all four runs (2.0 CPU minutes each), and with the transient start the corner took 91.0 CPU minutes, over the 60 the sweep aims at. tt and ss took 65.0 and 63.9.
