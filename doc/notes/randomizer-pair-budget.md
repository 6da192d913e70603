# Randomizer: pair budget after the width fix

Pulses on the line of three-transistor starved stages hold their width only from about 4.5 stage delays up (see the pulse-shrink note), so the plan's W of 2.5 stages cannot be built on this stage. The first cut now uses W of four stages and an inverter (about 340 ps at the tap) and Ts of twelve stages (about 0.75 ns). With Ts of ten stages the second pulse gained about 13 ps a tap on the first, because it still rode on the first pulse's tail. With twelve stages the gap is near 400 ps and a development run at tt (not kept) gave about 3 ps of drift over the eight taps with the divider aligned. `benches/blocks/randomizer_pairs.sp` later measured more drift at the line's end when the divider leads (-15 to -62 ps for leads of 0 to 100 ps, on an earlier revision of the decoder), so the pulses still interact.

The decoder is a pair of flip-flops clocked by the mux output and cleared by a short pulse after every reference edge. The pair at tap 7 of one cycle must reach the decoder before that clear, and the pair at tap 0 of the next cycle after it, so the budget is Ts plus the phase lag plus the gate and mux delays within one tap slot (1.25 ns at 100 MHz). The select must also reach the tap gates between the end of the tap-7 pair on its tap and the start of the tap-0 pair, about 0.23 ns at 100 MHz. At 102.5 MHz with a span 5% long it does not fit, so the first cut needs the trim to hold the span within about 2% and short rather than long. That is tighter than the specification's 5% row, and the case stays open.

The select first moved on the second pulse and the block locked up on tap 7 when that pair fell across the clear, because a missing second pulse then held the select. The tap mux is a NAND on each tap and a NAND-NOR tree (about 0.33 ns) instead of a three-level transmission-gate tree (about 0.44 ns with buffers, and too weak without them). The final select and clear timing is in the decoder-timing note.
