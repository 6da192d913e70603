# Randomizer: pair budget after the width fix

Pulses on the line of three-transistor starved stages hold their width only from about 4.5 stage delays up (see the pulse-shrink note), so the plan's W of 2.5 stages cannot be built on this stage. The first cut now uses W of four stages and an inverter (about 340 ps at the tap) and Ts of twelve stages (about 0.75 ns). With Ts of ten stages the second pulse gained about 13 ps a tap on the first, because it still rode on the first pulse's tail; twelve stages leave a gap near 400 ps and the drift fell to about 3 ps over the eight taps (development runs at tt, not kept).

The decoder is a pair of flip-flops clocked by the mux output and cleared by a short pulse just after every reference edge. The pair at tap 7 of one cycle must reach the decoder before that clear, and the pair at tap 0 of the next cycle after it, so the budget is Ts plus the phase lag plus about 0.25 ns of gate and mux delay within one tap slot (1.25 ns at 100 MHz). At 100 MHz with the span trimmed to 10 ns this leaves about 0.2 ns. At 102.5 MHz with a span 5% long it does not fit, so the first cut needs the trim to hold the span within about 1.5%. That is tighter than the specification's 5% row, and the case stays open in the review table until the select cases of the line bench are run at 102.5 MHz.

Two fixes came with this. The mux select now moves on the decoder's first pulse delayed by Ts', which is just after the second pulse, so a missing second pulse can no longer freeze the select (with the select clocked by the second pulse the block locked up on tap 7 when its pair fell across the clear). The tap mux is a NAND on each tap and a NAND-NOR tree (about 0.33 ns) instead of a three-level transmission-gate tree (about 0.44 ns with buffers, and too weak without them).
