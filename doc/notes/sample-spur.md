# Spur and static phase error of a mismatch sample

Every mismatch sample of the model bench runs the randomizer, PFD, pump and filter once through both ping-pong sets at all eight taps (`benches/phase/tap_skew.sp`, one deck of 16 cycles at a 20 ps step). The same run now gives each pair's pump charge as well as its skew, so the sample's spur and static phase error come from the same mismatch as its jitter.

## Pair charges

We take the pump's current from the filter's own nodes, so no sense source sits between the pump and the filter. The charge that the filter holds is q(t) = Csh·v(vctrl) + Cz·v(zero), where Csh is the filter's Cp plus the deck's 1.2 pF varactor stand-in and the 15 fF vctrl wire, and Cz and Cp come from the sample's AC fit of the filter alone. The pump's current is dq/dt, but it is never differentiated. Each pair's net charge is the change of q over its window, and its component at fr about its own reference edge, X = ∫ i(t)·exp(−jω(t − t_ref)) dt, is taken by parts from q. A pair's window runs from halfway to the previous refr edge to halfway to the next, at most 2 ns either side of its own. At tt seed 1 the charge settles within 0.6 ns of refr and is flat within 0.06 fC before it.

## Composition

The logic's LFSR (seed 0x5b, three bits a cycle, tap = lfsr[2:0]) gives 127 taps. Since 127 is odd, the composition runs two periods, 254 cycles, with the sets alternating, so every position is served by each set once. Each cycle takes its pair's coefficient, moved later by k·(S − S_run)/8 for a span S against the span S_run of the run that measured it. In lock the loop nulls the mean net charge with a common phase shift, so each cycle also gets a pulse of the mean's charge at the pump's measured current, a down pulse ending at divr for a net up charge and an up pulse ending at refr for a net down charge. The line is Icp(fr) = 2·|ΣX|·fr/M over the M cycles, and

spur_dbc = 20·log10(Icp(fr)·|Zlp(fr)|·Kvco/(2·fr))

with the sample's R, Cz and Cp (the varactors' measured capacitance included) and its own Kvco. With the randomizer off every cycle sits on tap 0 and the sets still alternate. Until the sample's span after trim is measured, S is the span that the skew runs show at the stored code.

## Results at tt, seed 1

| Figure | 20 ps step | 10 ps step |
|---|---|---|
| Span of the skew runs at code 46 | 9.595 ns | 9.574 ns |
| Pair charges, set A | −1.86 to −2.77 fC | −1.88 to −2.67 fC |
| Pair charges, set B | +0.08 to +1.35 fC | +0.54 to +1.47 fC |
| Mean charge, randomizer on | −0.71 fC | |
| icp_fr_on_na, at the run's span | 28.05 | 26.45 |
| icp_fr_off_na | 182.2 | 189.8 |
| spur_dbc, spur_off_dbc | −97.72, −81.47 | −98.23, −81.12 |
| spur_dbc at a 10.0 ns span | −98.79 | −99.95 |

The 20 ps column is the model bench's run (`benches/run.sh model tt build/runs/model-tt-1 --seed 1`, 12.25 CPU minutes for the whole sample, 8.0 of them the skew runs). The 10 ps column is `pllchar tap-skews --step 10` on the same sample, composed with the 20 ps run's filter, pump currents and Kvco (15.1 CPU minutes). Halving the step moved spur_dbc by 0.51 dB against about 55 dB of margin to −42 dBc, and no skew by more than 1.6 ps. Only tt seed 1 has had the half-step run.

The on figure is only 16 dB under the off figure because the pairs' charges vary with tap by about 1 fC and the span is 4% short of the period at the stored code, so the positions no longer fall on the eight roots of unity.

## Direct check

`make spur-check CORNER=tt SEED=1` runs the same deck through consecutive PRBS cycles from the seed and compares its measured Icp(fr) with the composition over the same cycles and sets, without the loop's shift, because the direct run is not in lock. It needs the model bench's run of the same sample in `build/runs/model-CORNER-SEED` and fails beyond 2 dB. The whole 254-cycle sequence would take over an hour of CPU, so the check covers the first `SPUR_CYCLES` cycles (24 unless set).

| Figure (tt, seed 1, 48 cycles, 20 ps) | Value |
|---|---|
| Net charge, direct and composed | −34.58, −33.58 fC |
| Icp(fr), direct and composed | 77.58, 66.82 nA |
| Direct less composed | +1.30 dB |
| CPU of the direct run | 1156 s |

The direct run has had no run at a 10 ps step.

## Static phase error

`phase_error_ps` is the largest |offset(v) + skew(tap, set)| over the 16 pairs and the pump's offsets at the lock vctrl of 3.12, 3.2 and 3.28 GHz, both positive when they give the pump a net up charge. The pump offsets are not measured by the sample yet, so the bench prints the skews, each set's mean and spread and the sets' offset, and leaves `phase_error_ps` unprinted, which fails its row. At tt seed 1 set A's mean is −27.38 ps with 1.08 ps of spread, set B's −9.26 ps with 0.90 ps, and the sets' offset −18.12 ps.

## Sets' offset line

The sets' offset a alternates the reference edge by ±a/2. Sampled once a cycle, that line reaches the output through both images at ±fr/2, so the jitter adds √2·|H(fr/2)|·|a|/2 rms (0.037 ps at tt seed 1). The loop model's event simulator, with ±5 ps on alternate cycles, reads an alternating error of 2·|H(fr/2)|·5 ps·π²/8 within 1%. The extra π²/8 comes from the lines at 3fr/2, 5fr/2 and so on, which fold onto fr/2 at the divider's edges because the loop gain falls as 1/f² there. They lie outside the jitter band and are not added.
