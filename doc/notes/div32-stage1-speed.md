# div32: first stage divided by 3 at 3.6 GHz

The first cut clocked the first TSPC stage and the retime flop straight from the self-biased input inverter (n 1 um, p 2 um). At 3.6 GHz that node only swung from 0.20 to 1.43 V under the load of eight clock gates, and the first stage missed toggles: `benches/blocks/div32_ratio.sp` at tt printed a div period of 48 input cycles (`div_count_a_3600 = 48.0008`).

The cause is a slow, incomplete clock edge at the first stage, not the stage itself. We now buffer the input inverter with one more inverter of the same size on each tank side (`stage_clock`, `stage_clock_b`), so the first stage sees a full-swing clock. With the buffers the same deck gives exactly 32 at 2.8, 3.2 and 3.6 GHz.
