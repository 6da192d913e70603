# Randomizer: ping-pong sets on a starved line

The first randomizer had one mux and one decoder, cleared and switched a little after every reference edge. Its pulse pair filled 1.07 ns of a 1.22 ns tap slot, so at 102.5 MHz or with the span a few percent long the tap-7 pair met the next clear and lost its divr, and the settling run only held lock at a 20 ps step (review findings L1 to L9). The rebuilt randomizer takes the clear and the select change away from every pair.

## Line

The line has 12 stages a tap and runs on from tap 8 (one period after tap 0) to tap 9. Each stage starves both edges with a head and a foot device on `pbias` and `nbias`. A small buffer at every tap drives the tap's gates and registers, so they do not slow the tapped stage. The bias forces VDD/3 across a kit resistor and copies that current through a 7-bit DAC: a 32-unit floor, `trim[5:0]` adds 0 to 63 units and `coarse` adds 64, so {coarse, trim} is one monotonic code. A weak start-up device pulls the reference diode on while no current flows.

The encoder makes a pulse W of 5 stage delays from the reference edge and the same pulse from the divider edge delayed by Ts (12 stages). One NAND with both inputs in symmetric stacks merges them onto the line. The pair is about 18 stage delays long in lock (W, a gap of about 6, W), which is 1.5 tap slots.

## Sets, enables and decoders

Two sets of tap gates, mux and decoder serve alternate reference cycles (set A when the parity flop `t` is low). Every tap has an enable register for each set, clocked by the line's own pulses at tap k + 2, which is 24 stage delays past tap k and so about 6 stage delays after the pair has left tap k. The register loads the enable for the next cycle, so an enable changes only while no pair is at its tap, and each set is quiet for the whole cycle it does not serve.

The registers of taps 0 to 3 clock 2.5 to about 6.5 ns after the reference edge and take the logic's select straight. Those of taps 4 to 7 clock up to about 3.3 ns into the next cycle and take a copy made on the falling reference edge. The select set just after cycle n's reference edge therefore picks cycle n + 1's tap, as before. The enables are held clear while the line is off; they are released when the entry opens and cleared one cycle after it closes.

In each decoder the first rising edge from the mux sets `first` and the second sets `second`. `first` drives Ts' (the same 12-stage cell as Ts) into the output pulse cell, and `second` drives the same pulse cell directly. Both flip-flops are clocked through the same gate, and the dummy load on `first_b` matches the status register on `second_b`, so the mean skew is zero by construction rather than by a trimming load. The set's window ends when its last enable falls at the register clock two taps on. That edge also clocks `second`, so a pair that lost its divider pulse still sends divr, about 1.2 ns after refr at tt, and the status output `lost` is high until that set's next window end. Each decoder is cleared just after the falling reference edge of a cycle it does not serve.

The outputs of the two sets are merged by NAND gates and pass the bypass switch, which moves to the decoders two rising edges after the entry opens, when the first pair with valid enables is due. The bypass path is slower than that switch, so its edge of that cycle is dropped and the decoders' edge takes its place. At turn-off the decoders are quiet for one cycle before the bypass edges return, so one cycle is dropped.

In trim mode (`trim_mode` high) the line runs on reference pulses alone with the enables clear and the outputs in bypass. The bang-bang sampler's clock is the first pulse at tap 8, taken by a flip-flop, and its data is the next reference edge passed through a copy of the pulse's gates into the line and an identical flip-flop, so the sampler compares like with like.

## Ports

| Port | Direction | Function |
|---|---|---|
| `ref`, `div` | in | reference and divider edges |
| `sel[2:0]` | in | tap of the next cycle, set just after the reference edge |
| `rnd_en` | in | randomization; the decoders serve from the second cycle after it rises |
| `trim_mode` | in | line on reference pulses alone, outputs in bypass |
| `trim[5:0]`, `coarse` | in | line trim code, coarse band in bit 6 |
| `refr`, `divr` | out | rising edges to the PFD |
| `bb` | out | high when the span is longer than the period |
| `lost` | out | high after a pair that was ended at its window end |

## Timing budget

The plan asks for the budget at 102.5 MHz with the span 5% long and the divider 100 ps ahead and behind, at ss and ff. Development runs of the randomizer alone (circuits of commit 5633ef8, the PFD and kit cells as loads, a 20 ps maximum step, select sequence 0, 7, 0, 7, 7, 0, 0, 3, 4, 7, 0) gave the figures below. ss ran at line code 77 (span 10.25 ns, 5.1% long) and ff at code 26 (span 10.18 ns, 4.4% long, so slightly short of the case). The deck and its analysis script were not kept. `benches/blocks/randomizer_select.sp` carries the same case at tt, where with code 43 (span 4.7% long) and the divider 100 ps ahead and behind every cycle passed with skews of -7.6 to -14.6 ps; the review decks' skews at tt read about 12 ps more negative than these development runs, which has not been explained.

| 102.5 MHz | ss, divider ahead | ss, behind | ff, ahead | ff, behind |
|---|---|---|---|---|
| Longest pair at its tap | 1.79 ns | 1.99 ns | 1.78 ns | 1.98 ns |
| Pair end to the enable register's clock (tap k + 2) | 0.76 ns | 0.56 ns | 0.73 ns | 0.53 ns |
| Set's last mux edge to its clear | 3.54 ns | 3.34 ns | 3.79 ns | 3.59 ns |
| Set's clear to its next mux edge | 4.94 ns | 4.94 ns | 4.85 ns | 4.85 ns |
| Up and dn fallen to the next refr (tap 7 then tap 0) | 0.173 ns | 0.044 ns | 0.444 ns | 0.314 ns |
| Longest up or dn pulse | 18.85 ns (up) | 18.81 ns (dn) | 0.28 ns | 0.31 ns |
| Skew mean, spread (rms), worst | -5.4, 2.4, -9.9 ps | -3.4, 3.1, -7.8 ps | 6.1, 2.3, 9.7 ps | 4.2, 3.3, 10.2 ps |

Every cycle gave one refr and one divr edge at the randomizer's outputs, and the pair and the clears have room to spare. The step from tap 7 to the next cycle's tap 0 fails at ss. With the span 5% long the two taps' pairs are only 0.08 Tr apart (0.79 ns), and at ss the PFD takes about 0.59 ns from the later input edge until up and dn have both fallen. Its internal reset lasts longer than its outputs show, so at each of the three tap 7 to tap 0 steps of both ss runs the PFD missed the tap-0 edge and up (divider ahead) or dn (divider behind) stayed on for about 18.8 ns, nearly two periods of pump current. The waveforms of the ss run with the divider behind were plotted and looked at after the figures above were first written. ff passed, with no up or dn pulse over 0.31 ns. The line trim keeps the span near the period in operation, so the case is the edge of the range, but at ss it is a failure, and it needs a faster PFD reset or more room between tap 7 and tap 0.

At tt and 100 MHz with the divider in step (code 46, span 10.00 ns) the skew over taps 0 to 7 read -4.2 to 0.6 ps (1.7 ps rms). At 102.5 MHz with the divider 100 ps ahead and one divider edge removed, every other cycle read -1.6 to 3.0 ps; the cycle without a divider edge sent divr 1.16 ns after refr at its window end and raised `lost`, and the cycles after it were normal.

## What is not met

The line is not truly starved. With the heads and feet fully on, the span is 0.58, 0.76 and 0.44 of the locked span at tt, ss and ff, where the plan asks at most a third. The four-device stage's own delay is 44 to 76 ps of the 104 ps a stage needs, and a three-device stage with lvt switches still gave about 0.45 at ss. The rule needs fewer and slower stages a tap, which stretches the pair in tap slots and so moves the enable registers' clock further down the line.

Ts moves -1.2 to -1.6 ps/mV, worse than on the first line, because the part of the delay that the VDD-proportional current does not set falls with supply. Even with an ideal VDD-proportional current the stage moves about 1 ps/mV, so the supply rule (0.7 ps for 20 mV at ss) needs the local regulator of the plan.

The step from tap 7 to the next cycle's tap 0 fails at ss with the span 5% long: the PFD misses the tap-0 edge and holds up or dn for about 18.8 ns. It is set by the PFD's reset time.

A pair ended at its window end at tap 7 collides with the next cycle's tap 0. The window ends at the register clock two taps on, so the ended pair's divr comes about 0.15 ns before the next cycle's tap-0 refr, which Ts' delays by one slot. The two sets' divr pulses then overlap in the merge gate and the tap-0 cycle loses its divr, a whole cycle of pump current (`randomizer_order.sp` at tt, a divider pulse laid on the reference pulse at tap 7, and the lost-pulse case at tap 7). A shorter output pulse alone would move the collision into the PFD's reset, so the cure needs the window end or Ts' to move.

The sampler turns over at a span of 9.80 ns at tt (`randomizer_line.sp`), 2.0% short against the plan's 0.5%, so its replica path does not yet match the clock path.

The tap-skew spread (1.5 to 3.3 ps rms without mismatch) is over the 1.0 ps rms budget, and the runs above used a 20 ps step without a half-step run, so the spread may partly be the step. The skews under mismatch and the Ts against Ts' match under mismatch have not been measured.

Simulating the rebuilt randomizer with the PFD costs about 3.4 CPU seconds per simulated ns at a 20 ps maximum step, more than the whole loop core did before, because it has 1374 devices against 1046 and slower edges. In the loop's settling run a 40 ps maximum step took 80.6 CPU minutes and 20 ps 126.2 CPU minutes, so the longer step saves less than the factor of three it saved on the first line.
