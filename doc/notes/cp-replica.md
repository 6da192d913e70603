# Pump replica loop

The replica branch sets the up current equal to the down current at vctrl. Its mid node is tied through 60 kohm to a copy of vctrl so that the loop has one dominant pole. Two earlier versions failed in `benches/blocks/cp_current.sp`:

| version | result |
|---|---|
| resistor to vctrl | 57 nA flows into vctrl in the idle state (the amplifier offset of 3.4 mV across 60 kohm), against 1 nA allowed for leakage |
| resistor to the dump node | with one current held on, the other current pulls the dump node to ground because the small follower cannot carry 200 uA, and the up current rises to 489 uA at code 20 (mismatch 84%) |

A third rail-to-rail follower now drives the far end of the resistor. The idle current into vctrl is below 0.1 nA and the worst mismatch at 1.71 V is 1.55%.

A scratch step of 50 mV on vctrl showed the loop ringing at about 50 MHz with 2 pF on vbp. With 8 pF on vbp and half the tail current in the replica amplifier the step settles in about 60 ns with under 2 mV of overshoot (scratch transient, not kept).
