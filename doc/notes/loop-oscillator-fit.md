# Oscillator fit off the settled tuning

The loop bench's settling run uses a behavioural oscillator fitted to the transistor VCO at the bench's corner. The first fit came from 14 ns runs from start-up at seven vctrl points, and at tt it put 3.2 GHz at 0.656 V in band 4, where the settled tuning table (`benches/blocks/vco_tune.sp`) has it at 0.882 V. The ten-cycle transistor run, started from the fitted lock point, then drifted about 210 ps off within its ten cycles, so the two runs of the bench did not describe the same loop.

Two things were wrong with the point deck. The varactor gates sit behind 200 kohm and about 1.5 pF, so they need about a microsecond to lose the offset that the start of oscillation pumps onto them, and a 14 ns run still has most of it. The deck also drove vctrl through 11 kohm with nothing on the node, while the loop has the filter's 2 pF MIM right there. Without it the varactors put a ripple at twice the tank frequency on vctrl, which pulls the tank about 11 MHz fast at tt. The gates' offset adds about 6 MHz. Development runs of the new deck at tt, 0.9 V, gave 3.2202 GHz settled against 3.2374 GHz from the old one.

`benches/loop/vco_point.sp` now gives the settled point in a few short runs instead of one long one. Each attempt starts the tank on its oscillating common mode with a small differential offset, starts every varactor gate, vctrl and the divider and buffer input bias nodes from values learned in the attempt before, and measures their means over one divider cycle. The next attempt corrects each start value by its mean's error, and the point is settled when every gate mean lies within 1.5 mV of its ladder tap and vctrl's within 1.5 mV of its set value (at most six attempts, three in most points). The filter's 2 pF MIM is on vctrl. A settled point costs about 70 to 90 CPU seconds. The deck prints its last attempt's start values, and the loop bench interpolates them at the fitted lock point to start the ten-cycle transistor run settled.

The rest of the gap to the tuning table is the table's own load. It uses a 50 fF stand-in on each tank side, heavier than the divider, buffer and spine, and with that stand-in the new deck gives 3.2025 GHz at 0.9 V against the table's 3.2026 GHz. The settled lock point at tt is therefore 0.764 V in band 4 with the real loads, about 17 MHz above the table throughout.

The imposed start state makes ngspice's initial operating point harder to find. Without a 1 Tohm shunt on every node (`rshunt`) it hung in development runs at ff. With the shunt, one of about 45 development points (ff, band 2, 1.1 V) still hung there. The loop bench's points at the stored band have all finished so far, but the bench has no guard against such a hang other than signoff's time-out.
