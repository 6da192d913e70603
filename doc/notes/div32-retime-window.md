# div32: single retime flop sampled inside its setup window

The first cut retimed q5 with one TSPC flop on the input clock. The ripple from the first-stage clock to q5 is five TSPC delays, about 0.45 to 0.5 ns at tt, which is longer than one 3.2 GHz period. The q5 edge then landed 12 ps after a sampling edge (`retime_hold_ps_3200 = 12.11` in `benches/blocks/div32_ratio.sp` at tt), and at 3.6 GHz the output no longer divided by 32. A ripple delay that spans more than a period also moves across the sampling edge between corners, so no choice of clock phase fixes it.

We now take q5 back one stage at a time. A flop on q2 (the stage 3 clock) samples q5, a flop on q1 samples that, and a flop on the input clock samples the last. Each flop sees its data about two gate delays after its own clock edge, so its window no longer depends on the whole chain. The retime clock is one inverter later than the first-stage clock, which puts the last data edge near the middle of the 3.2 GHz period. The deck prints the setup and hold of all three flops at each frequency.

A later try moved stages 3 to 5 to 2x Lmin. Their ripple from q2 to q5 grew to 0.87 ns, and the q2-clocked flop was left with 21 ps of setup at 3.6 GHz (`retime3_setup_ps_3600 = 21.26`, same deck). All five stages stay at Lmin, where that flop keeps 731 ps of setup and 307 ps of hold at 3.6 GHz.
