# div32: input latch stopped the divider at low tank swing

A weak cross-coupled inverter pair (n 0.42 um, p 0.84 um) between the two input inverter outputs was meant to keep the two clock phases complementary. It held its state against the input inverters below about 0.4 V of tank amplitude a side, so the divider stopped (`min_amplitude_mv = 400` in `benches/blocks/div32_ratio.sp` at tt). A weaker pair at 2x Lmin still stopped at 0.2 V in a scratch run of the same bench.

We removed the latch. The two sides now run independently, the tank_p side clocking the first stage and the tank_n side giving the retime clock. The smallest amplitude that divides at 3.2 GHz is now 150 mV a side (0.1 V fails), against the 0.4 to 0.6 V that the tank delivers.
