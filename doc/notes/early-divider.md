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

## Attempts at the guard

None of these is in the circuits. Each attempt made two changes together.

- Ts, and Ts' with it (the same cell), grew from 12 to 14 stages, so the gap between a pair's pulses is about 9 stage delays: 0.91 to 0.92 ns at tap 0 in step, against 0.70 to 0.72 ns before. The pair then merges only from a lead about two stage delays larger.
- The guard. At each rising reference edge the register of the set that serves the new cycle samples the output of a copy of Ts's first three stages, through one OAI gate that also lets the other set's register take its own mark back. The copy is driven from `div_b` and the registers are clocked from `ref_b`, through two equal drivers, so the threshold is three stage delays plus the gate and the register's set-up. A mark holds from its set's edge to that set's next edge, past the window end of a tap-7 pair in the next cycle. Both of the set's output pulse cells take the mark on the input that was tied high, so a marked set gives the PFD no edge in that cycle. `early` is the OR of the two marks through a driver, and both registers are cleared while the line is off.

The architecture plans that such a cycle puts no pulse on the line. The enable registers are clocked by the line's own pulses two taps on, so a cycle without pulses would leave the serving set's enable standing and the other set's enables unloaded. The next cycle's pair would then be decoded by the wrong set at the wrong tap. Blocking the set's two output pulse cells leaves the line, the enables and the window ends running as in any other cycle, and still gives no correction.

### The four attempts

Attempts 1 and 3 missed the guard's own threshold. Attempt 2 would have worsened a listed miss. Attempt 4 broke the model bench at ss and ff. The runs are development runs of the working tree at ss, `benches/run.sh lead-sweep ss FOLDER`, with Ts of 14 stages.

1. The node after two stages of Ts itself, through an inverter and a NOR, NOR and inverter select, with the registers on `ref_ck`. No cycle was marked at any lead up to 500 ps (69.6 CPU minutes, before the reading knew guarded cycles). A run at 500 ps alone with the inner nodes saved showed the inverter's output falling 649 ps after the divider's pin edge, against `ref_ck` 332 ps after the reference's, and the select's two more gates missed the clock. So the threshold lay above 500 ps. The wider gap held up to 450 ps, and at 500 ps 4 pairs (taps 6 and 7 of both sets) merged and pumped up, by +99.8 to +130.6 fC.
2. The first stage of Ts itself straight into the OAI gate, the registers clocked from `ref_b` through their own driver (with an equal one on `div_b`), and two equal drivers on the first stage of each decoder's Ts' as its load. Runs of one lead each (150, 200, 250 and 300 ps) put the clock 292 ps after the reference's pin edge and `div_tsin` 309 ps after the divider's. The first stage's output fell 30 ps after the clock at 150 ps ahead, 20, 70 and 117 ps before it at 200, 250 and 300 ps. The full sweeps at tt and ss found no pair of the wrong sign, with cycles guarded from 300 and 250 ps (87.9 and 86.3 CPU minutes). But the in-step spacing moved from -18.5 ps in attempt 1 to -35 to -39 ps at ss, and read -29 to -38 ps at tt, because the encoder's guard gates load the first stage of Ts more lightly than the dummy drivers load Ts': only one of the two OAI gates switches with it. A common shift of about 19 ps would add to the static phase error, a listed miss, at the samples where the pump's offset has the skew's sign (up to 19 ps on 162.9 ps at ss seed 3, which is over a tenth). No model run was made on this attempt; the shift is read from the sweep. The attempt was left out as a failed attempt.
3. A copy of the first stage for the guard alone, driven from `div_b` by a driver equal to the clock's, so Ts and Ts' carry the same loads again. The ss sweep stopped at its reading, since one run had no refr edge at its least lead: every cycle at 150 and 200 ps was marked, and none at 0 to 100 ps (76.2 CPU minutes, the marks read from the runs' files). The threshold, between 100 and 150 ps at ss, lay inside the PFD's lock window there (188.7 ps), so a settled loop could drop the randomizer, and the attempt was left out.
4. A copy of the first three stages, as above. It was committed (4b1a6c3) and reverted: its lead sweeps passed, as below, but the clean-clone CI run of 4b1a6c3 ended sign-off's spec stage in ERROR. The model bench gave no value at four of its twelve runs, all start-up or operating-point failures of decks that hold the randomizer, none of which was run before CI:
   - ss, no mismatch: the supply bench's static randomizer run (`benches/supply/randomizer_ripple.sp`) failed its transient operating point, after gmin and source stepping failed with a singular matrix;
   - ff, no mismatch: ngspice failed in the line-step run at code 29;
   - ff seed 1: the tap-skew run's set B decoded tap 0 in its first randomized cycle, where tap 1 was due, so the tap order check stopped the reading;
   - ff seed 2: the tap-skew run reached ngspice's transient start and left the line's bias out of its running state (span 12.56 ns).

   The samples that did give values read a static phase error of 37.4, 119.5 and 81.8 ps at tt seeds 1 to 3, 51.5, 185.6 and 99.9 ps at ss and 78.7 ps at ff seed 3, against 47.8 to 162.9 ps before, so the row's worst sample rose from 162.9 to 185.6 ps. The pump offsets were the same as before, but adding devices to the randomizer drew its mismatch anew, so sample by sample the figures are not comparable. The supply-induced jitter at tt read 24.04 ps pp, against 22.0 before (+9.3%). One cause was found after the revert. The failing ss deck, run again from the CI run's folder with the same cells, failed the same way. With the guard's two registers held in reset (their reset inputs tied to the supply in a copy of the cells), it found its operating point by true gmin stepping. So the operating point could not solve the loop that holds each mark: the register's output back through its own OAI gate, through a dynamic flip-flop whose clock is static there. A register clocked only on its own set's edges, through a gate on the falling-edge copy of the parity, which is steady at the rising edge, would need no such loop. A variant with no such loop was then tried on the failing decks, as development runs with the CI run's decks and a copy of the cells, not committed. Each set's register was clocked only on its own set's edges, through a NAND of the guard clock and the falling-edge parity copy, and took the copy's output through an inverter. Four decks were run with it:
- the ss static deck found its operating point and ran to its end;
- the ff line-step deck at code 29 measured its line;
- the ff seed 1 tap-skew run (its transient try) gave its refr edges in tap order;
- the ff seed 2 tap-skew run kept the line's bias running (nbias 0.963 V), but gave 14 of its 16 refr edges, with taps about 1.3 ns apart. The bench's reading was not run on it.

The later clock lowered the threshold, though. A lead sweep at ss (leads 0, 150, 200, 250, 300 and 350 ps, three runs, 40.9 CPU minutes) guarded every cycle from 150 ps and none at 0 ps, so the variant's threshold lies inside the PFD's lock window at ss. A next attempt would take this register with a longer copy of Ts, about five stages, and would run the model bench at ss and ff before CI.

### Lead sweeps of attempt 4

Development runs of 4b1a6c3's circuits (the working tree before that commit, whose later changes were comments), `benches/run.sh lead-sweep CORNER FOLDER`, no mismatch, 20 ps step. The sweep's deck saved the marks and `early`, and its reading took a cycle without edges as guarded when its set's mark and `early` were set, and judged it wrong only above a tenth of its due charge. It searched 4 ns ahead of refr for the pair at its tap, since 3 ns missed the first pulse at ss with the longer Ts'. That reading went out with the revert. The ff sweep shared the machine with a CI run and the tt sweep's last run.

| Figure | tt | ss | ff |
|---|---|---|---|
| `wrong_sign_pairs` (of 160 judged) | 0 | 0 | 0 |
| Guarded cycles | 48 | 59 | 48 |
| Leads with some, and with every cycle guarded | 400, 400 ps | 350, 400 ps | 400, 400 ps |
| Guarded at 350 ps | none | 11 of 16 | none |
| Charge of the guarded cycles | -0.67 to +0.03 fC | -0.74 to +0.02 fC | -0.66 to +0.04 fC |
| Charge of the unguarded pairs, leads 50 ps and up | -11.1 to -57.0 fC | -14.4 to -64.1 fC | -6.7 to -67.0 fC |
| Charge at lead 0 (not judged; before the guard) | -3.7 to -2.2 fC (-3.9 to -2.4) | -7.1 to -5.7 fC (-7.7 to -6.5) | +1.2 to +4.0 fC (+1.8 to +3.8) |
| Spacing at lead 0 | -12.8 to -6.9 ps | -17.0 to -15.0 ps | -10.6 to -3.3 ps |
| Gap at tap 0, lead 0 and 500 ps | 923, 424 ps | 909, 408 ps | 924, 423 ps |
| Guarded pairs at 500 ps merged at their tap, and lost flags | 6 (taps 5 to 7), 6 | 8 (taps 4 to 7), 8 | 6 (taps 5 to 7), 8 (taps 4 to 7) |
| divr before its window end at lead 0 | 268 to 404 ps | 32 to 181 ps | 414 to 528 ps |
| CPU, four runs and the pump run | 88.9 min | 84.9 min | 113.3 min |

No pair was ended or flagged below 500 ps, and none of the unguarded pairs read "ended". The guard's threshold lies between 300 and 350 ps at ss and between 350 and 400 ps at tt and ff. The PFD's lock window is ±120.7 ps at tt and ±188.7 ps at ss, so the guard sits about 110 ps or more above it at ss. Without the guard the pairs would merge on the later taps from a lead between 450 and 500 ps at every corner (at 500 ps the guarded pairs show it). The margin between the threshold and the merge is therefore between 100 and 200 ps at ss and between 50 and 150 ps at tt and ff, at 50 ps resolution. The architecture asks for at least one stage delay (about 106 ps), so at tt and ff the sweep cannot tell whether it is met. At ff the lead at the pins read up to 2.4 ps above the set lead, and every run took ngspice's transient start after its gmin try (about 2.5 CPU minutes each), as before the guard.

## Not covered

- The step from tap 7 to tap 0 with an ended tap-7 pair is not in the plan, because the two cycles' pairs share their time and their charges cannot be told apart (a model test checks that such a pair fails the reading). At every failing lead the ended divr comes after the next cycle's tap-0 divr, so that cycle's charge will also be wrong.
- The divider behind the reference, mismatch, the 97.5 and 102.5 MHz references and a span off the period were not run.
- No run at half the step was made, so the least failing leads (50 ps resolution) and the gaps and spacings are not confirmed against the step. The sign of the ended pairs' charge (+132 fC and more against 0) is far outside what the step can move.
- vctrl starts at the deck's 0.9 V preset at tt and ss and near 0.75 V at ff, where every run needed the 100 ns transient start, and moves over 0.69 to 1.10 V during the runs. The due charge takes the pump's current at 0.9 V.
- At ff the gmin try reached ngspice's transient start in all four runs (2.0 CPU minutes each), and with the transient start the corner took 91.0 CPU minutes, over the 60 the sweep aims at. tt and ss took 65.0 and 63.9.
