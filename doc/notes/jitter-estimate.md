# Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the integrated jitter is an estimate. Each source is a noise density from `.noise` at the block's bias points (or a timing figure from a transient), it enters the loop where it acts, and the loop model's linear view carries it to the output (`model/loop/noise.hpp`, table in `model/loop/README.md`). The model bench prints each source's rms over 10 kHz to 50 MHz and their sum at every mismatch sample (`jitter_ps_NAME`, `jitter_ps`). A run without mismatch does not compute it, because the row is judged on samples alone. In the CI run of 3af5049 the sum read 0.58 to 1.06 ps rms over the nine samples, with the breakdown in the README.

## Sources

| Source | Enters as | Deck | How the density is formed |
|---|---|---|---|
| `vco` | oscillator phase | `benches/noise/vco_isf.sp`, `vco_noise.sp` | impulse sensitivity from charge kicks on tank_p, ctap and one gate of each varactor section in one settled transient; device currents from `.noise` with the tank held at 8 points of the cycle; the linear time-variant sum, flicker through each node's mean sensitivity |
| `pump` | current into vctrl | `pump_on.sp`, `pump_duty.sp` | output current with both switches on at the lock vctrl, gated by the PFD's reset pulses (below) |
| `filter_resistor` | vctrl voltage, loop open | `filter.sp` | `.noise` of the filter cell alone |
| `reference_path`, `divider_path` | time at the PFD | `gate_noise.sp`, `gate_edges.sp` | each gate of the randomizer that its input's edge crosses in lock and the other input's edge does not (below) |
| `divider` | time at the PFD | `gate_noise.sp`, `tank_edges.sp` | div32's retiming flop and output drivers |
| `line` | time at the PFD | `gate_noise.sp`, `gate_edges.sp` | one line stage, the difference of two edges Ts apart through it (4 sin²(πfTs)), times the stages a tap's pair crosses, rms over the 8 taps |
| `clock_buffer` | time at the output | `gate_noise.sp`, `tank_edges.sp` | clkbuf's three stages, per output edge |
| `tap_skew` | time at the PFD | `benches/phase/tap_skew.sp` | the sample's 16 tap skews (8 taps of each set, one run of 16 cycles at a 20 ps step); their spread about each set's own mean is a white error, because the PRBS picks a tap every cycle |
| set offset line | (added to the sum) | same run | the difference a of the two sets' means alternates every cycle, a line at fr/2 at the top of the band; sampled once a cycle it reaches the output through both images at ±fr/2, so it adds √2·|H(fr/2)|·|a|/2 rms |

The loop's view is taken at the corner's stored codes: Icp and the filter from the pump alone at the noise point's vctrl, Kvco from the noise point and a settled point 50 mV above it, the varactors' capacitance from that point, the line trimmed to the period.

## Gates at their trip point

A gate's edge jitter was first taken as its output noise, with the input held where the output crosses mid-supply, over its output slope. In the first development run at tt that gave 5.84 ps per cycle for the reference path and 3.15 ps rms for the line, and 4.5 ps of output jitter from the reference path alone. At the trip point a CMOS gate is an amplifier with a static gain of 11 to 23 (109 for the randomizer's slow bypass gates), so its input's flicker noise reached the output multiplied by that gain, while a real edge crosses the threshold once. Low-frequency noise moves the trip point and acts as input-referred noise over the input slope. Only noise above the gate's bandwidth acts on the output node during the output's transition. Each gate now takes, at every frequency, the smaller of input-referred noise over input slope and output noise over output slope, because each form overstates the other's regime. The reference path then read 0.41 ps and the line 0.90 ps at tt (development run).

## The randomized path

In lock `rnd_out` is high, so refr and divr come from the decoders and the bypass gates (br1 to br4, bd1 to bd4) carry no edge. The two path terms time the gates that each edge crosses alone:

| Path | Gates |
|---|---|
| reference | ref_in, the pulse cell's input inverter and NAND3, the entry NAND's own input; the set's ck1 NOR and inverter, the first flop's output inverter, the edge cell's NAND3, the refr merge NAND, the output transmission gate, inverter and driver |
| divider | div_in, the inverter ahead of Ts, the pulse cell's NAND3, the entry NAND's own input; the set's ck2 NOR and inverter, the second flop's output inverter, the edge cell's NAND3, the divr merge NAND, the output transmission gate, inverter and driver |

The line, the tap gates and the set's mux carry both pulses of a pair and are left out of these terms. Ts and Ts' are starved stages, whose noise the line term already holds (two offsets of 12 stages), so their chains only shape the next gate's input edge. The TSPC flops have no bias point to hold them at, so each one is in its chain transient (cleared before the chain's first edge) but is not timed. Each timed gate prints its own sigma (`sigma_ps_reference_decoder_edge` and so on). At tt seed 1 the reference path read 0.224 ps and the divider path 0.223 ps, with no gate above 0.104 ps (development run, 94 CPU s for the whole block-noise run).

Under mismatch every device draws its own sample in netlist order, so the held copies place the latch loads after every gate. Otherwise a flop load between two gates would give each later gate another sample than the one whose switching point the trip search found, and the first such run held the decoder's gates up to 0.6 V away from mid-supply.

## The pump's pulses

The pump's noise flows only during the PFD's reset pulse, about 196 ps of the 10 ns period at tt (duty 0.0197). Taking the on-state density times the duty is right only for noise far wider than the reference rate. Noise narrower than it, such as the mirrors' flicker, is sampled by the pulse and comes out as duty squared times its density, 50 times less. The density is now the on-state spectrum folded about every harmonic of fr with the pulse's Fourier coefficients, S(f) = Σ d² sinc²(kd) S_on(|f − k fr|), from `.noise` up to 100 GHz. At tt it gave 4.1e-24 A²/Hz at 1 MHz against 8.9e-23 from duty times density (development runs).

## Step and cost

The tap skews do not stand at a 40 ps step: a single skew moved by up to 11 ps from running one deck instead of two, and the spread without mismatch read 6.3 ps rms at 40 ps against 1.18 at 20 ps. From 20 to 10 ps at tt seed 1 the spread moved by 0.02 ps and no skew by more than 0.77 ps. The kicked transient runs at 3 ps, where against 1.5 ps at tt L moved by 1.1 to 1.7 dB and Γ_rms by 0.1%. The block decks' transients moved by at most 0.1% in slope from 2 to 1 ps (`pllchar block-noise --halving`). The second oscillator point starts from the noise point's learned start and settles in two attempts instead of four (40 against 75 CPU s at tt seed 1), and at ff the noise point takes its gmin try first, since the plain one fails there (doc/notes/model-bench-cpu.md).
